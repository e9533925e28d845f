* wiring case: the core instance as the bench writes it
xcore vcm vcm vcm vcm lo_ip lo_in lo_qp lo_qn gap_i gap_q out_p out_n vdd 0 mixer_core
.end
