* ----------------------------------------------------------------------------
* lo.inc  LO generator on the mixer core load, with its clocks
* ----------------------------------------------------------------------------

.include "../circuits/lo_gen.sp"
.include "../circuits/mixer_core.sp"
.include "../circuits/bias.sp"

.param t3      = {1/(3*782e6)}
.param tedge   = 25p
.param tstart  = 100p
.param duty    = 0
.param start0  = 0
.param start1  = 0
.param start2  = 0
.param halves  = 0

* The counter's dynamic nodes float at DC. With 1 Tohm per node the operating
* point failed in three of eight mismatch samples at tt, and with 1 Gohm it
* solves. 1 nA/V moves a dynamic node by about 0.02 mV in a 60-degree hold.
.option rshunt=1e9

* ----------------------------------------------------------------------------
* Supplies and baseband
* ----------------------------------------------------------------------------

Vdd  vdd    0 {vdd}
Vlo  vdd_lo 0 {vdd}

* baseband inputs through 50 ohm a pin at the common mode of the bias block,
* with a DC differential offset a path for the model's steering runs
* The source resistance matters. Every handover kicks the gm drains, and the
* kick reaches the gates through the transconductors' gate-drain capacitance.
.param offset_i = 0
.param offset_q = 0
xbias vcm vgate nbias vdd 0 bias
Vbi_p si_p vcm dc {offset_i/2}
Vbi_n si_n vcm dc {-offset_i/2}
Vbq_p sq_p vcm dc {offset_q/2}
Vbq_n sq_n vcm dc {-offset_q/2}
Rbi_p si_p bbi_p 50
Rbi_n si_n bbi_n 50
Rbq_p sq_p bbq_p 50
Rbq_n sq_n bbq_n 50

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* Each n clock is the exact complement of its p clock, so a duty error moves
* the rising edges of n. ck3q lags ck3i by a quarter period of 3xLO.
Vip  sip  0 pulse(0     {vdd} {tstart}      {tedge} {tedge} {(0.5+duty)*t3-tedge} {t3})
Vin  sin  0 pulse({vdd} 0     {tstart}      {tedge} {tedge} {(0.5+duty)*t3-tedge} {t3})
Vqp  sqp  0 pulse(0     {vdd} {tstart+t3/4} {tedge} {tedge} {(0.5+duty)*t3-tedge} {t3})
Vqn  sqn  0 pulse({vdd} 0     {tstart+t3/4} {tedge} {tedge} {(0.5+duty)*t3-tedge} {t3})
Rip  sip  ck3i_p 100
Rin  sin  ck3i_n 100
Rqp  sqp  ck3q_p 100
Rqn  sqn  ck3q_n 100

* ----------------------------------------------------------------------------
* LO generator and its load
* ----------------------------------------------------------------------------

xlo  ck3i_p ck3i_n ck3q_p ck3q_n lo_ip lo_in lo_qp lo_qn gap_i gap_q vdd_lo 0 lo_gen
xmc  bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q out_p out_n vdd 0 mixer_core

* the same 10 fF per line as at the top level, to the drawn core's edge
Cw_ip  lo_ip 0 10f
Cw_in  lo_in 0 10f
Cw_qp  lo_qp 0 10f
Cw_qn  lo_qn 0 10f
Cw_gi  gap_i 0 10f
Cw_gq  gap_q 0 10f

* start state of the counter's three flip-flops, 1 for an asserted slot
* The halves evaluate while ck3i_p is low, as it is at the operating point.
* They start as copies of their flip-flops, or with halves = 1 asserted,
* which is the one state a half can hold against a flip-flop at that point.
.param h0 = {max(start0, halves)}
.param h1 = {max(start1, halves)}
.param h2 = {max(start2, halves)}
.ic v(xlo.s0)={start0*vdd}   v(xlo.en0_b)={(1-start0)*vdd}
.ic v(xlo.s120)={start1*vdd} v(xlo.en120_b)={(1-start1)*vdd}
.ic v(xlo.s240)={start2*vdd} v(xlo.en240_b)={(1-start2)*vdd}
.ic v(xlo.s60)={h0*vdd}      v(xlo.en60_b)={(1-h0)*vdd}  v(xlo.xh60.b)={(1-h0)*vdd}
.ic v(xlo.s180)={h1*vdd}     v(xlo.en180_b)={(1-h1)*vdd} v(xlo.xh180.b)={(1-h1)*vdd}
.ic v(xlo.s300)={h2*vdd}     v(xlo.en300_b)={(1-h2)*vdd} v(xlo.xh300.b)={(1-h2)*vdd}
