model_blocks: load, driver and noise of the chain for the model

* ----------------------------------------------------------------------------
* model_blocks.sp  block figures of the chain for the behavioural model
* ----------------------------------------------------------------------------

.include "../circuits/mixer_core.sp"
.include "../circuits/out_driver.sp"
.include "../circuits/bias.sp"

.param flo   = 782e6
.param tlo   = {1/flo}

Vdd vdd 0 {vdd}

xbias vcm vgate nbias vdd 0 bias
xcore bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q mix_p mix_n vdd 0 mixer_core
xdrv  mix_p mix_n rf_p rf_n vgate nbias vdd 0 out_driver

* keeps the operating point off the reference's zero-current solution
.nodeset v(xbias.ngate)=0.6 v(xbias.pgate)=0.6

* estimated wire loads, as at the top level
Cw_mix_p  mix_p  0 12f
Cw_mix_n  mix_n  0 12f
Cw_rf_p   rf_p   0 20f
Cw_rf_n   rf_n   0 20f
Cw_vgate  vgate  0 20f
Cw_nbias  nbias  0 20f
Cw_vcm    vcm    0 20f

* balun and amplifier input
.include "balun.inc"

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* baseband, differential on vcm through 50 ohm a pin
Vctl_i ctl_i 0 dc 0
Vctl_q ctl_q 0 dc 0
Bi_p si_p vcm v = v(ctl_i)/2
Bi_n si_n vcm v = -v(ctl_i)/2
Bq_p sq_p vcm v = v(ctl_q)/2
Bq_n sq_n vcm v = -v(ctl_q)/2
Ri_p si_p bbi_p 50
Ri_n si_n bbi_n 50
Rq_p sq_p bbq_p 50
Rq_n sq_n bbq_n 50

* LO lines held in one state, 1 for a line at vdd
* Quad Q takes lo_qn on its positive port, so lo_qn high is path Q's
* positive phase.
.param ip = 1
.param in = 0
.param gi = 0
.param qp = 0
.param qn = 1
.param gq = 0
Vlo_ip lo_ip 0 {ip*vdd}
Vlo_in lo_in 0 {in*vdd}
Vgap_i gap_i 0 {gi*vdd}
Vlo_qp lo_qp 0 {qp*vdd}
Vlo_qn lo_qn 0 {qn*vdd}
Vgap_q gap_q 0 {gq*vdd}

* reference input of the noise runs, which read only the output
Vnoise nref 0 dc 0 ac 1
Rnoise nref 0 1k

* output probe, one ampere in at mix_p and out at mix_n
Iz_p 0 mix_p dc 0 ac 1
Iz_n mix_n 0 dc 0 ac 1

* RF current into the core output, in amplitude steps of four LO periods
* Eighteen steps rise by 2 dB from 20 uA. The balun's loaded Q is about 0.2, so two
* periods settle a step and the last two are measured.
.param drive = 0
.param hold  = {4*tlo}
.param driver_steps = 1
.csparam driver_steps = {driver_steps}
Vstep step 0 pwl(0 0
+ {1*hold-1p} 0 {1*hold} 1
+ {2*hold-1p} 1 {2*hold} 2
+ {3*hold-1p} 2 {3*hold} 3
+ {4*hold-1p} 3 {4*hold} 4
+ {5*hold-1p} 4 {5*hold} 5
+ {6*hold-1p} 5 {6*hold} 6
+ {7*hold-1p} 6 {7*hold} 7
+ {8*hold-1p} 7 {8*hold} 8
+ {9*hold-1p} 8 {9*hold} 9
+ {10*hold-1p} 9 {10*hold} 10
+ {11*hold-1p} 10 {11*hold} 11
+ {12*hold-1p} 11 {12*hold} 12
+ {13*hold-1p} 12 {13*hold} 13
+ {14*hold-1p} 13 {14*hold} 14
+ {15*hold-1p} 14 {15*hold} 15
+ {16*hold-1p} 15 {16*hold} 16
+ {17*hold-1p} 16 {17*hold} 17)
Bdrive_p 0 mix_p i = drive*20e-6*pow(10, v(step)/10)*sin(2*pi*flo*time)
Bdrive_n mix_n 0 i = drive*20e-6*pow(10, v(step)/10)*sin(2*pi*flo*time)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Every state change is a parameter change and a reset, because alter on a
* source loses the balun's DC path in the next operating point.
.control
set wr_singlescale
set wr_vecnames
let stop_drive = 18*4/782e6

* load with path Q in its gap
alterparam qn = 0
alterparam gq = 1
reset
ac lin 401 1 10e9
let z_re = real(v(mix_p) - v(mix_n))
let z_im = imag(v(mix_p) - v(mix_n))
wrdata model_load_gap.txt z_re z_im

* load and driver with both paths in a phase
alterparam qn = 1
alterparam gq = 0
reset
ac lin 401 1 10e9
let z_re = real(v(mix_p) - v(mix_n))
let z_im = imag(v(mix_p) - v(mix_n))
let h = (v(out_p) - v(out_n))/(v(mix_p) - v(mix_n))
let h_re = real(h)
let h_im = imag(h)
wrdata model_load.txt z_re z_im h_re h_im

* noise with both paths in a phase, then both in their gaps
* The IP's own share is the total less the bench's resistors, written with it.
noise v(out_p, out_n) Vnoise lin 2 751e6 791.093e6 1
setplot previous
wrdata model_noise_phase.txt onoise_spectrum onoise_rl_p onoise_rl_n onoise_rqp onoise_rqs onoise_ri_p onoise_ri_n onoise_rq_p onoise_rq_n onoise_rnoise
alterparam ip = 0
alterparam gi = 1
alterparam qn = 0
alterparam gq = 1
reset
noise v(out_p, out_n) Vnoise lin 2 751e6 791.093e6 1
setplot previous
wrdata model_noise_gap.txt onoise_spectrum onoise_rl_p onoise_rl_n onoise_rqp onoise_rqs onoise_ri_p onoise_ri_n onoise_rq_p onoise_rq_n onoise_rnoise

* driver compression, both paths in a phase
if driver_steps > 0
  alterparam ip = 1
  alterparam gi = 0
  alterparam qn = 1
  alterparam gq = 0
  alterparam drive = 1
  reset
  tran 2p $&stop_drive 0 2p
  linearize v(mix_p) v(mix_n) v(out_p) v(out_n) v(step)
  let vin = v(mix_p) - v(mix_n)
  let vout = v(out_p) - v(out_n)
  let control = v(step)
  wrdata model_driver.txt control vin vout
end
quit
.endc

.end
