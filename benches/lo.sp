lo generator on the mixer core, started from every counter state
* ----------------------------------------------------------------------------
* lo.sp  LO generator bench on the mixer core load
* ----------------------------------------------------------------------------

.include "../circuits/lo_gen.sp"
.include "../circuits/mixer_core.sp"

.param t3      = {1/(3*782e6)}
.param tedge   = 25p
.param tstart  = 100p
.param vbb     = 0.46
.param duty    = 0
.param start_a = 0
.param start_b = 0

* The flip-flops' dynamic nodes float at DC, and the operating point fails at
* ss_m40C_1v08 without a path to ground. 1 Tohm per node adds 1 pA/V.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and baseband
* ----------------------------------------------------------------------------

Vdd  vdd    0 {vdd}
Vlo  vdd_lo 0 {vdd}
Vbb  bb     0 {vbb}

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
xmc  bb bb bb bb lo_ip lo_in lo_qp lo_qn gap_i gap_q out_p out_n vdd 0 mixer_core

* the same 30 fF per line as at the top level
Cw_ip  lo_ip 0 30f
Cw_in  lo_in 0 30f
Cw_qp  lo_qp 0 30f
Cw_qn  lo_qn 0 30f
Cw_gi  gap_i 0 30f
Cw_gq  gap_q 0 30f

.ic v(xlo.a)={start_a*vdd} v(xlo.qb_a)={(1-start_a)*vdd}
.ic v(xlo.b)={start_b*vdd} v(xlo.qb_b)={(1-start_b)*vdd}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* One run per counter state (a, b), each five LO periods long. States 00 and
* 11 run on the nominal clocks, 10 on +5 % and 01 on -5 % duty error.
* upmixer.lo_post reads the four waveform files and prints the figures.
.control
set wr_singlescale
set wr_vecnames
save v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q)
save v(xlo.cki_p) v(xlo.ckq_n) v(xlo.cki_n) v(xlo.ckq_p)
save v(xlo.a) v(xlo.q_ip) v(xlo.q_qp) v(xlo.q_in)
* A 5 ps step moved the widths by 0.14 ps against a 2 ps step at tt.
let step = 5p
let stop = 6.5n

tran $&step $&stop
wrdata lo_waves_00.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.ckq_n) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.a) v(xlo.q_ip) v(xlo.q_qp) v(xlo.q_in)

alterparam start_a = 1
alterparam start_b = 1
reset
tran $&step $&stop
wrdata lo_waves_11.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.ckq_n) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.a) v(xlo.q_ip) v(xlo.q_qp) v(xlo.q_in)

alterparam start_a = 1
alterparam start_b = 0
alterparam duty = 0.05
reset
tran $&step $&stop
wrdata lo_waves_10.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.ckq_n) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.a) v(xlo.q_ip) v(xlo.q_qp) v(xlo.q_in)

alterparam start_a = 0
alterparam start_b = 1
alterparam duty = -0.05
reset
tran $&step $&stop
wrdata lo_waves_01.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.ckq_n) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.a) v(xlo.q_ip) v(xlo.q_qp) v(xlo.q_in)
.endc

.end
