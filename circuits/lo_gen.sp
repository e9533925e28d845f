* ----------------------------------------------------------------------------
* lo_gen.sp  33% four-phase LO generator with gap pulses
* ----------------------------------------------------------------------------

* Every line edge is a 3xLO clock edge through one kind of mux, so a width
* depends on the clocks alone. The muxes' inputs come from a divide-by-three
* of TSPC flip-flops and only have to hold still around the select edges.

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

* The pins' 100 ohm source sees this gate beside the select receiver, so its
* size and its load move the select clocks' edges and the lines' crossing
* (Design failures, 5.24).
.subckt inv_logic in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ drives up to 122 um of clock gate, 36 um on each pin
XM2 out in vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ same as XM1
.ends inv_logic

* TSPC flip-flop on the rising edge of ck, q = NOT(d) and qb = d
* q floats while ck is low, so only the static qb drives the muxes.
.subckt tspc_dff d ck q qb vdd vss
XM1  x  d  vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1 $ a rises within the 45 % low phase at ss
XM2  a  ck x   vdd sg13_lv_pmos w=4u  l=0.13u ng=1 $ same as XM1
XM3  a  d  vss vss sg13_lv_nmos w=2u  l=0.13u ng=1 $ weak, so d moving just after the edge lags the discharge of b
XM4  b  ck vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2 $ precharges b within the 45 % low phase at ss
XM5  b  ck y   vss sg13_lv_nmos w=16u l=0.13u ng=4 $ clock next to b, so y sits at vss and a does not sag
XM6  y  a  vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ b falls first on the path that sets the enable's setup
XM7  q  b  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ q rises into the driver's 36 um of gate
XM8  q  ck z   vss sg13_lv_nmos w=12u l=0.13u ng=3 $ q falls, and the enable rises, in time for the Q select edge at ss
XM9  z  b  vss vss sg13_lv_nmos w=12u l=0.13u ng=3 $ same as XM8
XM10 qb q  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ enable driver, holds a mux kick on the enable within 10 %
XM11 qb q  vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ same as XM10
.ends tspc_dff

* the same with a clocked NOR as first stage, q = NOR(d1, d2)
.subckt tspc_nor d1 d2 ck q qb vdd vss
XM1  x1 d1 vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=1 $ three in series, 1.5 times XM1 of tspc_dff
XM2  x2 d2 x1  vdd sg13_lv_pmos w=6u  l=0.13u ng=1 $ same as XM1
XM3  a  ck x2  vdd sg13_lv_pmos w=6u  l=0.13u ng=1 $ same as XM1
XM4  a  d1 vss vss sg13_lv_nmos w=2u  l=0.13u ng=1 $ as XM3 of tspc_dff
XM5  a  d2 vss vss sg13_lv_nmos w=2u  l=0.13u ng=1 $ same as XM4
XM6  b  ck vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2 $ as XM4 of tspc_dff
XM7  b  ck y   vss sg13_lv_nmos w=16u l=0.13u ng=4 $ as XM5 of tspc_dff
XM8  y  a  vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ as XM6 of tspc_dff
XM9  q  b  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ as XM7 of tspc_dff
XM10 q  ck z   vss sg13_lv_nmos w=12u l=0.13u ng=3 $ as XM8 of tspc_dff
XM11 z  b  vss vss sg13_lv_nmos w=12u l=0.13u ng=3 $ as XM9 of tspc_dff
XM12 qb q  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ as XM10 of tspc_dff
XM13 qb q  vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ as XM11 of tspc_dff
.ends tspc_nor

* evaluating half of tspc_dff, q = a while ck is high, held while it is low
* a comes from a flip-flop that moves only while ck is low.
.subckt tspc_half a ck q qb vdd vss
XM1  b  ck vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2 $ as XM4 of tspc_dff
XM2  b  ck y   vss sg13_lv_nmos w=12u l=0.13u ng=3 $ the halves settle before the flip-flops, so narrower
XM3  y  a  vss vss sg13_lv_nmos w=12u l=0.13u ng=3 $ same as XM2
XM4  q  b  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ as XM7 of tspc_dff
XM5  q  ck z   vss sg13_lv_nmos w=8u  l=0.13u ng=2 $ narrower than XM8 of tspc_dff, so the enable rises late enough for hold at ff
XM6  z  b  vss vss sg13_lv_nmos w=8u  l=0.13u ng=2 $ same as XM5
XM7  qb q  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ as XM10 of tspc_dff
XM8  qb q  vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ same as XM7
.ends tspc_half

* gates on lg_in, for lg_qn
.subckt dff_clock_load in vdd vss
XM1 vdd in vdd vdd sg13_lv_pmos w=38u l=0.13u ng=10 $ XM2 and XM4 of the flip-flops
XM2 vss in vss vss sg13_lv_nmos w=84u l=0.13u ng=21 $ XM5 and XM8 of the flip-flops
.ends dff_clock_load

* gates on lg_ip, for lg_qp
.subckt half_clock_load in vdd vss
XM1 vdd in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6  $ XM1 of the halves
XM2 vss in vss vss sg13_lv_nmos w=60u l=0.13u ng=15 $ XM2 and XM5 of the halves
.ends half_clock_load

* out = NOT(x) while ck is high, NOT(y) while ckb is high
* Each width spans one rise and one fall of this same cell, so the skew does
* not move it. The middle stage's pull-down is wider than its pull-up, so a
* line rises before its neighbour falls, and the last stage drives equally
* both ways, so lines rise and fall alike. The mux and first stage stay as
* the counter's enables were timed with them. python3 -m upmixer.sizing_lo
* derives the last two stages.
.subckt line_mux x y ck ckb out vdd vss
XM1 m   ck  x   vss sg13_lv_nmos w=4u  l=0.13u ng=1   $ mux, the enables' only load here
XM2 m   ckb x   vdd sg13_lv_pmos w=6u  l=0.13u ng=1   $ same
XM3 m   ckb y   vss sg13_lv_nmos w=4u  l=0.13u ng=1   $ same
XM4 m   ck  y   vdd sg13_lv_pmos w=6u  l=0.13u ng=1   $ same
XM5 a   m   vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2   $ balanced, the only load on m
XM6 a   m   vss vss sg13_lv_nmos w=5u  l=0.13u ng=1   $ same
XM7 b   a   vdd vdd sg13_lv_pmos w=20u l=0.13u ng=3   $ 44 um in all, so a settles within a 60-degree gap at ss
XM8 b   a   vss vss sg13_lv_nmos w=24u l=0.13u ng=6   $ rise leads fall, crossing 0.11 V below vdd at ff_85C_1v32
XM9 out b   vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16  $ rise within 62 ps at ss_m40C_1v08 into two 30 um x 1 um gates
XM10 out b  vss vss sg13_lv_nmos w=40u l=0.13u ng=10  $ drive equal to the pull-up at tt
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

* counter clocks
* The Q pins carry the same receivers and the same gate area behind them, so
* all four pins see one load. lg_in rises with ck3i_p and lg_ip with ck3i_n.
xlg_ip  ck3i_p lg_ip  vdd vss inv_logic
xlg_in  ck3i_n lg_in  vdd vss inv_logic
xlg_qp  ck3q_p lg_qp  vdd vss inv_logic
xlg_qn  ck3q_n lg_qn  vdd vss inv_logic
xcl_qp  lg_qp  vdd vss half_clock_load
xcl_qn  lg_qn  vdd vss dff_clock_load

* divide-by-three
* sN is high and enN_b low for 120 LO degrees from N degrees on. The first
* flip-flop takes NOR(s0, s120), which leaves exactly one slot asserted
* from any state within two clocks.
xc0    s0   s120  lg_in s0   en0_b   vdd vss tspc_nor
xc120  en0_b      lg_in s120 en120_b vdd vss tspc_dff
xc240  en120_b    lg_in s240 en240_b vdd vss tspc_dff

* slots 60 degrees later
xh60   s0   lg_ip s60  en60_b  vdd vss tspc_half
xh180  s120 lg_ip s180 en180_b vdd vss tspc_half
xh300  s240 lg_ip s300 en300_b vdd vss tspc_half

* line muxes
* Each enable feeds one I and one Q mux; an I mux's x is taken while ck3i_p is
* high, a Q mux's while ck3q_p is high. An enable launched by an I edge must
* settle before the Q select edge 30 LO degrees (107 ps) later.
xmx_ip  en300_b en0_b   cki_p cki_n lo_ip vdd vss line_mux
xmx_i   en60_b  en240_b cki_p cki_n gap_i vdd vss line_mux
xmx_in  en180_b en120_b cki_p cki_n lo_in vdd vss line_mux
xmx_qp  en120_b en60_b  ckq_p ckq_n lo_qp vdd vss line_mux
xmx_q   en0_b   en180_b ckq_p ckq_n gap_q vdd vss line_mux
xmx_qn  en240_b en300_b ckq_p ckq_n lo_qn vdd vss line_mux

.ends lo_gen
