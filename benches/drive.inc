* ----------------------------------------------------------------------------
* drive.inc  supply, clocks, baseband and balun around the upconverter
* ----------------------------------------------------------------------------

.include "../circuits/upconverter.sp"

.param fbb   = {782e6/86}
.param tbb   = {86/782e6}
.param t3    = {1/(3*782e6)}
.param edge  = 25p

* The counter's dynamic nodes float at DC. With 1 Tohm per node the operating
* point failed in three of eight mismatch samples at tt, and with 1 Gohm it
* solves. 1 nA/V moves a dynamic node by about 0.02 mV in a 60-degree hold.
.option rshunt=1e9

* supply, shared by the IP and the balun centre tap
Vdd vdd 0 {vdd}

xdut bbi_p bbi_n bbq_p bbq_n vcm ck3i_p ck3i_n ck3q_p ck3q_n rf_p rf_n vdd 0 upconverter

* start state of the counter
* Slot 0 starts asserted, which holds lo_ip and lo_qp high at the operating
* point, so both transconductors conduct from the start. From the default
* operating point path I had no line high and its gm drain discharged, and
* switching then kicked vcm up by 0.1 V, which took about 200 ns to settle.
.ic v(xdut.xlo.s0)={vdd}  v(xdut.xlo.en0_b)=0
.ic v(xdut.xlo.s120)=0    v(xdut.xlo.en120_b)={vdd}
.ic v(xdut.xlo.s240)=0    v(xdut.xlo.en240_b)={vdd}
.ic v(xdut.xlo.s60)={vdd} v(xdut.xlo.en60_b)=0      v(xdut.xlo.xh60.b)=0
.ic v(xdut.xlo.s180)=0    v(xdut.xlo.en180_b)={vdd} v(xdut.xlo.xh180.b)={vdd}
.ic v(xdut.xlo.s300)=0    v(xdut.xlo.en300_b)={vdd} v(xdut.xlo.xh300.b)={vdd}

* 3xLO clocks through 100 ohm, ck3q a quarter period late
* Each negative clock is its positive one inverted, with the same timing.
* Edges computed as t3/2 offsets land a rounding error away from the other
* clock's edges, and the solver then stops on a timestep too small.
Vci_p ci_p 0 pulse(0     {vdd} {edge}        {edge} {edge} {t3/2-edge} {t3})
Vci_n ci_n 0 pulse({vdd} 0     {edge}        {edge} {edge} {t3/2-edge} {t3})
Vcq_p cq_p 0 pulse(0     {vdd} {edge+t3/4}   {edge} {edge} {t3/2-edge} {t3})
Vcq_n cq_n 0 pulse({vdd} 0     {edge+t3/4}   {edge} {edge} {t3/2-edge} {t3})
Rci_p ci_p ck3i_p 100
Rci_n ci_n ck3i_n 100
Rcq_p cq_p ck3q_p 100
Rcq_n cq_n ck3q_n 100

* baseband, floating on vcm through 50 ohm a pin
* I = A cos(wt) and Q = +A sin(wt) is a positive-frequency tone, so the wanted
* line is the upper sideband at fLO + fBB.
Bi_p si_p vcm v = v(amp)/2*cos(2*pi*fbb*time)
Bi_n si_n vcm v = -v(amp)/2*cos(2*pi*fbb*time)
Bq_p sq_p vcm v = v(amp)/2*sin(2*pi*fbb*time)
Bq_n sq_n vcm v = -v(amp)/2*sin(2*pi*fbb*time)
Ri_p si_p bbi_p 50
Ri_n si_n bbi_n 50
Rq_p sq_p bbq_p 50
Rq_n sq_n bbq_n 50

* balun and amplifier input
.include "balun.inc"
