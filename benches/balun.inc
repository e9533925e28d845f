* ----------------------------------------------------------------------------
* balun.inc  pads, balun and amplifier input on rf_p and rf_n
* ----------------------------------------------------------------------------

.include "pad.inc"

* 400 nH centre-tapped primary, 100 nH secondary, Q 20 at 782 MHz
* Two 101 nH halves at k = 0.98 make the 400 nH primary.
Lp1 rf_p tap 101n
Lp2 tap  rf_n 101n
Ls  out_p out_n 100n
K12 Lp1 Lp2 0.98
K1s Lp1 Ls  0.95
K2s Lp2 Ls  0.95
Rqp rf_p  rf_n  39.3k
Rqs out_p out_n 9.83k
Vtap tap vdd 0

* amplifier input, 100 ohm differential
Rl_p out_p 0 50
Rl_n out_n 0 50
