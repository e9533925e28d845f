* ----------------------------------------------------------------------------
* tspc_dff.sp  true single-phase-clock flip-flops and gates
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Rising-edge flip-flop
* ----------------------------------------------------------------------------

.subckt tspc_dff d clk q qb vdd vss

* input stage, transparent while clk is low
XM1  n1 d   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ 2x the NMOS for equal edges
XM2  x  clk n1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ same as XM1
XM3  x  d   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum practical width

* precharged stage
XM4  y  clk vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ precharge within half a clock
XM5  y  x   n2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ wider than XM8 and XM9, so y falls first
XM6  n2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ same as XM5

* output latch stage
XM7  qb y   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ drives the output inverter
XM8  qb clk n3  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ see XM5; y high with clk high pulls qb
XM9  n3 y   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ same as XM8

* output inverter
XM10 q  qb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ drives next D, NOR input and line
XM11 q  qb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ half of XM10

.ends tspc_dff

* ----------------------------------------------------------------------------
* Counter flip-flop with a merged NAND input
* ----------------------------------------------------------------------------

* q takes AND(a, b) at the rising edge, so a = qb of this flip-flop and
* b = qb of the second one give q = NOR(q, q2), the divide-by-three step.
.subckt tspc_nand a b clk q qb vdd vss

* input stage
XM1a n1 a   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ parallel pull-up
XM1b n1 b   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ same as XM1a
XM2  x  clk n1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ as in tspc_dff
XM3a x  a   n0  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ series pull-down, twice the width
XM3b n0 b   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ same as XM3a

* precharged stage
XM4  y  clk vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ as in tspc_dff
XM5  y  x   n2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ as in tspc_dff
XM6  n2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ as in tspc_dff

* output latch stage
XM7  qb y   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ as in tspc_dff
XM8  qb clk n3  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ as in tspc_dff
XM9  n3 y   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ as in tspc_dff

* output inverter
XM10 q  qb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ as in tspc_dff
XM11 q  qb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ as in tspc_dff

.ends tspc_nand

* ----------------------------------------------------------------------------
* Dummy loads
* ----------------------------------------------------------------------------

* gate area of one flip-flop clock input (XM2, XM4, XM6, XM8)
.subckt tspc_clock_load clk vdd vss
XM1  vdd clk vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=2  $ XM2 plus XM4
XM2  vss clk vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2  $ XM6 plus XM8
.ends tspc_clock_load

* input stage of one flip-flop, held transparent
.subckt tspc_data_load d vdd vss
XM1  n1 d   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ as XM1 of tspc_dff
XM2  x  vss n1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ as XM2, gate held low
XM3  x  d   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XM3
.ends tspc_data_load
