* mixer_core with two units a transconductor device and one tap a quad device, for the wiring figures
.subckt mixer_core bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q out_p out_n vdd vss
X0 di_p__t0 bbi_p__t0 xgmi_s_p__t0 vss__b sg13_lv_nmos w=4u l=0.5u
X1 di_p__t1 bbi_p__t1 xgmi_s_p__t1 vss__b sg13_lv_nmos w=4u l=0.5u
X2 xgmi_s_p__n vss__f vss__b rsil w=4u l=100.8u
X3 di_n__t0 bbi_n__t0 xgmi_s_n__t0 vss__b sg13_lv_nmos w=4u l=0.5u
X4 di_n__t1 bbi_n__t1 xgmi_s_n__t1 vss__b sg13_lv_nmos w=4u l=0.5u
X5 xgmi_s_n__n vss__f vss__b rsil w=4u l=100.8u
X6 dq_p__t0 bbq_p__t0 xgmq_s_p__t0 vss__b sg13_lv_nmos w=4u l=0.5u
X7 dq_p__t1 bbq_p__t1 xgmq_s_p__t1 vss__b sg13_lv_nmos w=4u l=0.5u
X8 xgmq_s_p__n vss__f vss__b rsil w=4u l=100.8u
X9 dq_n__t0 bbq_n__t0 xgmq_s_n__t0 vss__b sg13_lv_nmos w=4u l=0.5u
X10 dq_n__t1 bbq_n__t1 xgmq_s_n__t1 vss__b sg13_lv_nmos w=4u l=0.5u
X11 xgmq_s_n__n vss__f vss__b rsil w=4u l=100.8u
X12 out_p lo_ip__t0 di_p__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X13 out_p lo_ip__t1 di_n__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X14 out_p lo_in__t0 di_p__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X15 out_p lo_in__t1 di_n__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X16 out_p gap_i__t0 di_p__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X17 out_p gap_i__t1 di_n__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X18 out_p lo_qp__t0 dq_p__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X19 out_p lo_qp__t1 dq_n__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X20 out_p lo_qn__t0 dq_p__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X21 out_p lo_qn__t1 dq_n__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X22 out_p gap_q__t0 dq_p__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X23 out_p gap_q__t1 dq_n__t2 vss__b sg13_lv_nmos w=45u l=1.5u
X24 out_p vdd__t0 vss__b rsil w=3u l=56.2u
X25 out_n vdd__t1 vss__b rsil w=3u l=56.2u
Rw0 xgmi_s_p__t0 xgmi_s_p__n 2
Rw1 xgmi_s_p__t1 xgmi_s_p__n 2
Rw2 xgmi_s_n__t0 xgmi_s_n__n 2
Rw3 xgmi_s_n__t1 xgmi_s_n__n 2
Rw4 xgmq_s_p__t0 xgmq_s_p__n 2
Rw5 xgmq_s_p__t1 xgmq_s_p__n 2
Rw6 xgmq_s_n__t0 xgmq_s_n__n 2
Rw7 xgmq_s_n__t1 xgmq_s_n__n 2
Rw8 lo_ip lo_ip__t0 5
Rw9 lo_ip lo_ip__t1 5
Rw10 lo_in lo_in__t0 5
Rw11 lo_in lo_in__t1 5
Rw12 gap_i gap_i__t0 5
Rw13 gap_i gap_i__t1 5
Rw14 lo_qp lo_qp__t0 5
Rw15 lo_qp lo_qp__t1 5
Rw16 lo_qn lo_qn__t0 5
Rw17 lo_qn lo_qn__t1 5
Rw18 gap_q gap_q__t0 5
Rw19 gap_q gap_q__t1 5
Rw20 vdd vdd__t0 1
Rw21 vdd vdd__t1 1
Rw22 vss__f vss 0.5
Rw23 vss__b vss 1
.ends mixer_core
