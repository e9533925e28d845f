* ----------------------------------------------------------------------------
* lo_gen.sp  divide-by-three 33% LO generator with gap pulses
* ----------------------------------------------------------------------------

.include "tspc_dff.sp"

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt inv_clock in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ 2x the NMOS
XM2 out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ one flip-flop clock or two dummies
.ends inv_clock

.subckt inv_delay in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ 2x the NMOS
XM2 out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small, about 27 ps per stage at tt
.ends inv_delay

* Two pull-up stacks with the inputs in opposite order give both inputs the
* same delay, so the two gap pulses of a path come out equal.
.subckt nor_gap a b out vdd vss
XM1 n1  a vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ 1u lost the gap pulse at ss_m40C_1v08
XM2 out b n1  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as XM1
XM3 n2  b vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as XM1, inputs swapped
XM4 out a n2  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as XM1
XM5 out a vss vss sg13_lv_nmos w=0.82u l=0.13u ng=1  $ trims phase against gap width at tt, see sizing_lo
XM6 out b vss vss sg13_lv_nmos w=0.82u l=0.13u ng=1  $ same as XM5
.ends nor_gap

* out = OR(in, late); late is a delayed copy of in, so the line rises with
* in and falls with late, which sets the overlap between lines.
.subckt line_driver in late out vdd vss
XM1 n1  in   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2   $ series pair, 2x inverter pull-up
XM2 nor late n1  vdd sg13_lv_pmos w=4u   l=0.13u ng=2   $ late input next to the output
XM3 nor in   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ fan-out 4 into the first buffer
XM4 nor late vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ same as XM3
XM5 b1  nor  vdd vdd sg13_lv_pmos w=5u   l=0.13u ng=2   $ taper 4 per stage
XM6 b1  nor  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ taper 4 per stage
XM7 b2  b1   vdd vdd sg13_lv_pmos w=20u  l=0.13u ng=4   $ taper 4 per stage
XM8 b2  b1   vss vss sg13_lv_nmos w=8u   l=0.13u ng=2   $ taper 4 per stage
XM9 out b2   vdd vdd sg13_lv_pmos w=80u  l=0.13u ng=16  $ 2.5x for a rise near the fall
XM10 out b2  vss vss sg13_lv_nmos w=32u  l=0.13u ng=8   $ drives two switch widths of gate
.ends line_driver

* ----------------------------------------------------------------------------
* Overlap delays
* ----------------------------------------------------------------------------

* The gap path reaches its line two stages earlier on the falling edge than a
* phase path (fast flip-flop edge plus the NOR), so it gets two stages more.
.subckt delay_phase in out vdd vss
x1 in n1  vdd vss inv_delay
x2 n1 out vdd vss inv_delay
.ends delay_phase

.subckt delay_gap in out vdd vss
x1 in n1  vdd vss inv_delay
x2 n1 n2  vdd vss inv_delay
x3 n2 n3  vdd vss inv_delay
x4 n3 out vdd vss inv_delay
.ends delay_gap

* ----------------------------------------------------------------------------
* LO generator
* ----------------------------------------------------------------------------

.subckt lo_gen ck3i_p ck3i_n ck3q_p ck3q_n lo_ip lo_in lo_qp lo_qn gap_i gap_q vdd vss

* clock receivers
* Every clock drives one retiming buffer and one counter buffer. Only ck3q_p
* clocks the counter; the other three counter buffers drive dummy loads.
xrx_ip  ck3i_p rx_ip   vdd vss inv_clock
xrx_in  ck3i_n rx_in   vdd vss inv_clock
xrx_qp  ck3q_p rx_qp   vdd vss inv_clock
xrx_qn  ck3q_n rx_qn   vdd vss inv_clock
xbf_ip  rx_ip  cki_p   vdd vss inv_clock
xbf_in  rx_in  cki_n   vdd vss inv_clock
xbf_qp  rx_qp  ckq_p   vdd vss inv_clock
xbf_qn  rx_qn  ckq_n   vdd vss inv_clock
xbc_ip  rx_ip  ckd_ip  vdd vss inv_clock
xbc_in  rx_in  ckd_in  vdd vss inv_clock
xbc_qp  rx_qp  ck_cnt  vdd vss inv_clock
xbc_qn  rx_qn  ckd_qn  vdd vss inv_clock
xcl_ip1 ckd_ip vdd vss tspc_clock_load
xcl_ip2 ckd_ip vdd vss tspc_clock_load
xcl_in1 ckd_in vdd vss tspc_clock_load
xcl_in2 ckd_in vdd vss tspc_clock_load
xcl_qn1 ckd_qn vdd vss tspc_clock_load
xcl_qn2 ckd_qn vdd vss tspc_clock_load

* divide-by-three counter on ck3q_p
* (a, b) steps 00, 10, 01; the unused state 11 goes to 01 on the next edge.
xcnt1   qb_a qb_b ck_cnt a qb_a vdd vss tspc_nand
xcnt2   a         ck_cnt b qb_b vdd vss tspc_dff

* retiming chain
* Each flip-flop samples the one before it 90 LO degrees after that one was
* clocked, which leaves 30 degrees plus a clock-to-output for hold.
xff_ip  a    cki_p q_ip qb_ip vdd vss tspc_dff
xff_qp  q_ip ckq_n q_qp qb_qp vdd vss tspc_dff
xff_in  q_qp cki_n q_in qb_in vdd vss tspc_dff
xff_qn  q_in ckq_p q_qn qb_qn vdd vss tspc_dff
xdl_qn  q_qn vdd vss tspc_data_load

* gap logic
xnor_i  q_ip q_in g_i vdd vss nor_gap
xnor_q  q_qp q_qn g_q vdd vss nor_gap

* phase paths
* The two inverters stand in for the flip-flop's extra stage and the NOR of a
* gap path, so a phase and a gap rise through stages of the same kind.
xpa_ip  q_ip   pa_ip   vdd vss inv_delay
xpb_ip  pa_ip  p_ip    vdd vss inv_delay
xpa_in  q_in   pa_in   vdd vss inv_delay
xpb_in  pa_in  p_in    vdd vss inv_delay
xpa_qp  q_qp   pa_qp   vdd vss inv_delay
xpb_qp  pa_qp  p_qp    vdd vss inv_delay
xpa_qn  q_qn   pa_qn   vdd vss inv_delay
xpb_qn  pa_qn  p_qn    vdd vss inv_delay

* overlap delays
xdp_ip  p_ip   late_ip vdd vss delay_phase
xdp_in  p_in   late_in vdd vss delay_phase
xdp_qp  p_qp   late_qp vdd vss delay_phase
xdp_qn  p_qn   late_qn vdd vss delay_phase
xdg_i   g_i    late_i  vdd vss delay_gap
xdg_q   g_q    late_q  vdd vss delay_gap

* line drivers
xld_ip  p_ip   late_ip lo_ip vdd vss line_driver
xld_in  p_in   late_in lo_in vdd vss line_driver
xld_qp  p_qp   late_qp lo_qp vdd vss line_driver
xld_qn  p_qn   late_qn lo_qn vdd vss line_driver
xld_i   g_i    late_i  gap_i vdd vss line_driver
xld_q   g_q    late_q  gap_q vdd vss line_driver

.ends lo_gen
