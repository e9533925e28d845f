* duty50: mixer core into the real driver, 33 % or 50 % LO lines

* ----------------------------------------------------------------------------
* duty50.sp  CIM3 and 3fLO - fBB of a 33 % against a 50 % LO
* ----------------------------------------------------------------------------

.include "../circuits/mixer_core.sp"
.include "../circuits/out_driver.sp"
.include "../circuits/bias.sp"

.param flo    = 782e6
.param tlo    = {1/flo}
.param fbb    = {flo/86}
.param tbb    = {86/flo}
.param settle = 30n
.param guard  = 10n
.param ramp   = 1n
.param edge   = 30p
.param cross  = {1-0.15/vdd}

* LO mode, 33 (three-level) or 50 (two-level squares, gaps off)
.param duty  = 33
.param fifty = {ternary_fcn(duty == 50, 1, 0)}

Vdd vdd 0 {vdd}

xbias vcm vgate nbias vdd 0 bias
xcore bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q mix_p mix_n vdd 0 mixer_core
xdrv  mix_p mix_n rf_p rf_n vgate nbias vdd 0 out_driver

* The reference also has a zero-current solution, which the nodeset avoids.
.nodeset v(xbias.ngate)=0.6 v(xbias.pgate)=0.6

* estimated wire loads, as in the core bench
Cw_mix_p  mix_p  0 12f
Cw_mix_n  mix_n  0 12f
Cw_rf_p   rf_p   0 20f
Cw_rf_n   rf_n   0 20f
Cw_vgate  vgate  0 20f
Cw_nbias  nbias  0 20f
Cw_vcm    vcm    0 20f
Cw_lo_ip  lo_ip  0 30f
Cw_lo_in  lo_in  0 30f
Cw_lo_qp  lo_qp  0 30f
Cw_lo_qn  lo_qn  0 30f
Cw_gap_i  gap_i  0 30f
Cw_gap_q  gap_q  0 30f

* ----------------------------------------------------------------------------
* Balun and amplifier input
* ----------------------------------------------------------------------------

.include "balun.inc"

* ----------------------------------------------------------------------------
* Baseband
* ----------------------------------------------------------------------------

* I = A cos and Q = A sin through 50 ohm a pin, so the wanted line is fLO + fBB.
* Step 0 is 80 mVpp differential and step 1 is 240 mVpp. The low step sits
* under the core bench's 100 mVpp, because the 50 % LO's larger fundamental
* brings 100 mVpp close to -6 dBm at ff_m40C_1v32.
.param a0 = 0.04
.param a1 = 0.12
.param t1 = {settle+tbb}
Vamp amp 0 pwl(0 {a0} {t1} {a0} {t1+ramp} {a1})
Bi_p si_p vcm v = v(amp)/2*cos(2*pi*fbb*(time-settle))
Bi_n si_n vcm v = -v(amp)/2*cos(2*pi*fbb*(time-settle))
Bq_p sq_p vcm v = v(amp)/2*sin(2*pi*fbb*(time-settle))
Bq_n sq_n vcm v = -v(amp)/2*sin(2*pi*fbb*(time-settle))
Ri_p si_p bbi_p 50
Ri_n si_n bbi_n 50
Rq_p sq_p bbq_p 50
Rq_n sq_n bbq_n 50

* ----------------------------------------------------------------------------
* LO lines
* ----------------------------------------------------------------------------

* Every handover crosses at vdd - 0.15 V at its nominal edge, as in the core
* bench, so each rising line starts edge*cross early and each falling line
* edge*(1-cross) early. The run starts at 15 degrees of LO with lo_ip and
* lo_qn high in both modes.
* Phases in LO degrees, high from rise to fall:
*   duty = 33  lo_ip 0-120   lo_qp 90-210  lo_in 180-300  lo_qn 270-30,  gaps on
*   duty = 50  lo_ip 330-150 lo_qp 60-240  lo_in 150-330  lo_qn 240-60,  gaps at 0 V
* Both modes keep each phase centred where it is, so every falling-first line
* moves 30 degrees later and every rising-first line 30 degrees earlier.
.param width = {ternary_fcn(fifty, tlo/2, tlo/3)}
.param shift = {fifty*tlo/12}
.param lead  = {edge*cross}
.param lag   = {edge*(1-cross)}
.param phase = {width+lead-lag-edge}
.param low   = {tlo-width-lead+lag-edge}
.param gap   = {tlo/6+lead-lag-edge}
.param gap_high = {ternary_fcn(fifty, 0, vdd)}
.param t0    = {-tlo*15/360}
Vlo_ip lo_ip 0 pulse({vdd} 0 {t0+tlo/3-lag+shift}    {edge} {edge} {low}   {tlo})
Vlo_qp lo_qp 0 pulse(0 {vdd} {t0+tlo/4-lead-shift}   {edge} {edge} {phase} {tlo})
Vlo_in lo_in 0 pulse(0 {vdd} {t0+tlo/2-lead-shift}   {edge} {edge} {phase} {tlo})
Vlo_qn lo_qn 0 pulse({vdd} 0 {t0+tlo/12-lag+shift}   {edge} {edge} {low}   {tlo})
Vgap_i gap_i 0 pulse(0 {gap_high} {t0+tlo/3-lead}    {edge} {edge} {gap}   {tlo/2})
Vgap_q gap_q 0 pulse(0 {gap_high} {t0+tlo/12-lead}   {edge} {edge} {gap}   {tlo/2})

* ----------------------------------------------------------------------------
* Run and record
* ----------------------------------------------------------------------------

* One transient holds both steps, and upmixer/duty50_post.py takes the spectra
* from the record. The run starts from the control block, because batch mode
* repeats a .tran card at exit.
.csparam duty = {duty}
.csparam stop = {settle+2*tbb+guard}

.control
if (duty ne 33) & (duty ne 50)
  echo "Error: duty is $&duty, and only 33 and 50 are LO modes"
  quit
end
save v(amp) v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
tran 4p $&stop 0 2p

* The record is resampled on the 4 ps grid, because the solver can keep
* several points at one time where it cuts its step.
let output = v(out_p) - v(out_n)
let input_i = v(bbi_p) - v(bbi_n)
let input_q = v(bbq_p) - v(bbq_n)
let control = v(amp)
linearize control output input_i input_q
wrdata duty50.dat control output input_i input_q
echo "duty_pct = $&duty"
quit
.endc

.end
