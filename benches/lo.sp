lo generator on the mixer core, started from every counter state
* ----------------------------------------------------------------------------
* lo.sp  LO generator bench on the mixer core load
* ----------------------------------------------------------------------------

.include "lo.inc"

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* One run per start state of the counter, each five LO periods long. States
* 000, 111, 100 and 010 run on the nominal clocks with the halves as copies,
* and 110 and 011 on +5 % and 101 and 001 on -5 % duty error with every half
* asserted. upmixer.lo_post reads the eight waveform files.
.control
set wr_singlescale
set wr_vecnames
save v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q)
save v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n)
save v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)
let step = 5p
let stop = 6.5n

tran $&step $&stop
wrdata lo_waves_000.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)

alterparam start0 = 1
alterparam start1 = 1
alterparam start2 = 1
alterparam duty = 0
reset
tran $&step $&stop
wrdata lo_waves_111.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)

alterparam start0 = 1
alterparam start1 = 0
alterparam start2 = 0
alterparam duty = 0
reset
tran $&step $&stop
wrdata lo_waves_100.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)

alterparam start0 = 0
alterparam start1 = 1
alterparam start2 = 0
alterparam duty = 0
reset
tran $&step $&stop
wrdata lo_waves_010.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)

alterparam start0 = 1
alterparam start1 = 1
alterparam start2 = 0
alterparam duty = 0.05
alterparam halves = 1
reset
tran $&step $&stop
wrdata lo_waves_110.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)

alterparam start0 = 0
alterparam start1 = 1
alterparam start2 = 1
alterparam duty = 0.05
alterparam halves = 1
reset
tran $&step $&stop
wrdata lo_waves_011.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)

alterparam start0 = 1
alterparam start1 = 0
alterparam start2 = 1
alterparam duty = -0.05
alterparam halves = 1
reset
tran $&step $&stop
wrdata lo_waves_101.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)

alterparam start0 = 0
alterparam start1 = 0
alterparam start2 = 1
alterparam duty = -0.05
alterparam halves = 1
reset
tran $&step $&stop
wrdata lo_waves_001.txt v(vdd_lo) i(vlo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) v(xlo.cki_p) v(xlo.cki_n) v(xlo.ckq_p) v(xlo.ckq_n) v(xlo.en0_b) v(xlo.en60_b) v(xlo.en120_b) v(xlo.en180_b) v(xlo.en240_b) v(xlo.en300_b)
.endc

.end
