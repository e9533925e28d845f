* ----------------------------------------------------------------------------
* lo_gen.sp  33% four-phase LO generator with gap pulses
* ----------------------------------------------------------------------------

* Every line edge is a 3xLO clock edge through one kind of mux, so a width
* depends on the clocks alone. The muxes' inputs come from a ring of six
* latches and only have to hold still around the select edges.

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt inv_receiver in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=2
XM2 out in vss vss sg13_lv_nmos w=3u  l=0.13u ng=1
.ends inv_receiver

.subckt inv_clock in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XM2 out in vss vss sg13_lv_nmos w=8u  l=0.13u ng=2
.ends inv_clock

.subckt inv_logic in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XM2 out in vss vss sg13_lv_nmos w=12u l=0.13u ng=2
.ends inv_logic

* latch clock gates as seen from a logic receiver, for the Q pins
.subckt clock_load in vdd vss
XM1 vdd in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XM2 vss in vss vss sg13_lv_nmos w=12u l=0.13u ng=4
.ends clock_load

* Dynamic latch, transparent while ck is high. The output inverter drives
* one I mux, one Q mux and the next latch, so every enable sees one load.
.subckt latch d ck ckb q qb vdd vss
XM1 p1 d   vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XM2 qb ckb p1  vdd sg13_lv_pmos w=12u l=0.13u ng=2
XM3 qb ck  n1  vss sg13_lv_nmos w=6u  l=0.13u ng=1
XM4 n1 d   vss vss sg13_lv_nmos w=6u  l=0.13u ng=1
XM5 q  qb  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XM6 q  qb  vss vss sg13_lv_nmos w=12u l=0.13u ng=2
.ends latch

* data input of one latch, for the ring's last output
.subckt latch_load d vdd vss
XM1 p1 d   vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XM2 n1 d   vss vss sg13_lv_nmos w=6u  l=0.13u ng=1
.ends latch_load

* start gate of the ring
.subckt nand a b out vdd vss
XM1 out a  vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=1
XM2 out b  vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=1
XM3 out a  n1  vss sg13_lv_nmos w=8u  l=0.13u ng=2
XM4 n1  b  vss vss sg13_lv_nmos w=8u  l=0.13u ng=2
.ends nand

* out = NOT(x) while ck is high, NOT(y) while ckb is high
* The last stage's pull-up is four times as wide as its pull-down, so lines
* rise before they fall (make before break). Each width spans one rise and one fall
* of this same cell, so the skew does not move it. Stage widths scale with the
* switch gate area; python3 -m upmixer.sizing_lo derives them.
.subckt line_mux x y ck ckb out vdd vss
XM1 m   ck  x   vss sg13_lv_nmos w=4u  l=0.13u ng=1
XM2 m   ckb x   vdd sg13_lv_pmos w=6u  l=0.13u ng=1
XM3 m   ckb y   vss sg13_lv_nmos w=4u  l=0.13u ng=1
XM4 m   ck  y   vdd sg13_lv_pmos w=6u  l=0.13u ng=1
XM5 a   m   vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XM6 a   m   vss vss sg13_lv_nmos w=5u  l=0.13u ng=1
XM7 b   a   vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2
XM8 b   a   vss vss sg13_lv_nmos w=8u  l=0.13u ng=2
XM9 out b   vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XM10 out b  vss vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends line_mux

* ----------------------------------------------------------------------------
* LO generator
* ----------------------------------------------------------------------------

.subckt lo_gen ck3i_p ck3i_n ck3q_p ck3q_n lo_ip lo_in lo_qp lo_qn gap_i gap_q vdd vss

* clock receivers
xrx_ip  ck3i_p rx_ip  vdd vss inv_receiver
xrx_in  ck3i_n rx_in  vdd vss inv_receiver
xrx_qp  ck3q_p rx_qp  vdd vss inv_receiver
xrx_qn  ck3q_n rx_qn  vdd vss inv_receiver

* mux select clocks
xbf_ip  rx_ip  cki_p  vdd vss inv_clock
xbf_in  rx_in  cki_n  vdd vss inv_clock
xbf_qp  rx_qp  ckq_p  vdd vss inv_clock
xbf_qn  rx_qn  ckq_n  vdd vss inv_clock

* latch clocks
* The Q pins carry the same receivers, so all four pins see one load. The
* latches switch one stage ahead of the muxes, so each enable moves after the
* I select edge that launches it and settles before the Q select edge 107 ps
* later. python3 -m upmixer.sizing_lo prints the margins at three corners.
xlg_ip  ck3i_p lg_ip  vdd vss inv_logic
xlg_in  ck3i_n lg_in  vdd vss inv_logic
xlg_qp  ck3q_p lg_qp  vdd vss inv_logic
xlg_qn  ck3q_n lg_qn  vdd vss inv_logic
xcl_qp  lg_qp  vdd vss clock_load
xcl_qn  lg_qn  vdd vss clock_load

* one-cold ring
* enN_b is low from N LO degrees after the edge at N (lg_in follows ck3i_p).
* The first latch takes NAND(en0_b, en120_b), which leaves exactly one output
* low from any state within three clocks.
xst  en0_b   en120_b start vdd vss nand
xm0  start   lg_ip lg_in en300_b s300 vdd vss latch
xs0  en300_b lg_in lg_ip en0_b   r0  vdd vss latch
xm1  en0_b   lg_ip lg_in en60_b  s60 vdd vss latch
xs1  en60_b  lg_in lg_ip en120_b r1  vdd vss latch
xm2  en120_b lg_ip lg_in en180_b s180 vdd vss latch
xs2  en180_b lg_in lg_ip en240_b r2  vdd vss latch
xdl  en240_b vdd vss latch_load

* line muxes
* Each enable feeds one I and one Q mux; an I mux's x is taken while ck3i_p is
* high, a Q mux's while ck3q_p is high.
xmx_ip  en300_b en0_b   cki_p cki_n lo_ip vdd vss line_mux
xmx_i   en60_b  en240_b cki_p cki_n gap_i vdd vss line_mux
xmx_in  en180_b en120_b cki_p cki_n lo_in vdd vss line_mux
xmx_qp  en120_b en60_b  ckq_p ckq_n lo_qp vdd vss line_mux
xmx_q   en0_b   en180_b ckq_p ckq_n gap_q vdd vss line_mux
xmx_qn  en240_b en300_b ckq_p ckq_n lo_qn vdd vss line_mux

.ends lo_gen
