* imbalance: image and LO feedthrough near -6 dBm output

* ----------------------------------------------------------------------------
* imbalance.sp  one step near -6 dBm for the mismatch samples
* ----------------------------------------------------------------------------

.include "drive.inc"

* one step at the typical corner's gain
.param gain_tt = 2.71   $ 8.67 dB, tone at tt on the schematic, 2 ps steps
Vamp amp 0 dc {0.4472*pow(10, -6/20)/gain_tt}

* run
* 30 ns to settle, then one baseband period. The transient runs from the
* control block alone, because batch mode repeats every analysis at exit unless the block quits.
.control
save v(amp) v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
tran 5p 139.98n 0 2p
let output = v(out_p) - v(out_n)
let input_i = v(bbi_p) - v(bbi_n)
let input_q = v(bbq_p) - v(bbq_n)
let control = v(amp)
linearize control output input_i input_q
wrdata imbalance.dat control output input_i input_q
quit
.endc
.end
