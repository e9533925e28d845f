* ----------------------------------------------------------------------------
* mixer_core.sp  I and Q transconductors and quads on shared loads
* ----------------------------------------------------------------------------

.include "gm.sp"
.include "quad.sp"

.subckt mixer_core bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q out_p out_n vdd vss

* transconductors
xgmi bbi_p bbi_n di_p di_n vss gm
xgmq bbq_p bbq_n dq_p dq_n vss gm

* quads
* The Q quad takes its phases swapped, so the loads carry I cos - Q sin.
xquadi di_p di_n lo_ip lo_in gap_i out_p out_n vss quad
xquadq dq_p dq_n lo_qn lo_qp gap_q out_p out_n vss quad

* loads
XRL1 vdd out_p vss rsil w=5u l=94.4u  $ 132 ohm, 0.2 V at 1.5 mA, wide for 14 contacts a head
XRL2 vdd out_n vss rsil w=5u l=94.4u  $ same as XRL1

.ends mixer_core
