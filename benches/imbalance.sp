* imbalance: image and LO feedthrough near -6 dBm output

* ----------------------------------------------------------------------------
* imbalance.sp  one step near -6 dBm for the mismatch samples
* ----------------------------------------------------------------------------

.include "drive.inc"

* one step at the typical corner's gain
.param gain_tt = 2.97   $ 9.44 dB, core and driver benches at tt on the schematic
Vamp amp 0 dc {0.4472*pow(10, -6/20)/gain_tt}

* operating point guess
* One mismatch sample of eight found no operating point with the drawn core
* (CI run of commit 31af311). Starting vcm at its tt level solves all eight.
.nodeset v(vcm)=0.42

* solver settings, as in the tone bench
.param reference = 0
.csparam run_reltol = {ternary_fcn(reference, 1e-4, 1e-3)}
.csparam run_step   = {ternary_fcn(reference, 2p, 5p)}

* run
* 30 ns to settle, then whole baseband periods, of which the last is read. The
* transient runs from the control block alone, because batch mode repeats
* every analysis at exit unless the block quits.
.param periods = 1
.csparam stop = {30n + periods*tbb - 20p}
.control
save v(amp) v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
option reltol=$&run_reltol
tran 5p $&stop 0 $&run_step
let output = v(out_p) - v(out_n)
let input_i = v(bbi_p) - v(bbi_n)
let input_q = v(bbq_p) - v(bbq_n)
let control = v(amp)
linearize control output input_i input_q
wrdata imbalance.dat control output input_i input_q
quit
.endc
.end
