* tone: seven amplitude steps through the whole upconverter

* ----------------------------------------------------------------------------
* tone.sp  gain, sidebands, CIM3 and compression in one run
* ----------------------------------------------------------------------------

.include "drive.inc"

* amplitude steps
* Step 0 is 100 mVpp differential a path. The others give linear outputs of
* -7, -4, -1, +2 and +5 dBm at the typical corner's gain.
.param gain_tt = 2.95   $ 9.4 dB, tone bench at tt with the pads, extracted core
.param settle  = 30n
.param guard   = 10n
.param ramp    = 1n
.param a0 = 0.05
.param a1 = {0.4472*pow(10,  -7/20)/gain_tt}
.param a2 = {0.4472*pow(10,  -4/20)/gain_tt}
.param a3 = {0.4472*pow(10,  -1/20)/gain_tt}
.param a4 = {0.4472*pow(10,   2/20)/gain_tt}
.param a5 = {0.4472*pow(10,   5/20)/gain_tt}
.param t1 = {settle+tbb}
.param t2 = {t1+tbb+guard}
.param t3s = {t2+tbb+guard}
.param t4 = {t3s+tbb+guard}
.param t5 = {t4+tbb+guard}
Vamp amp 0 pwl(0 {a0} {t1} {a0} {t1+ramp} {a1} {t2} {a1} {t2+ramp} {a2} {t3s} {a2} {t3s+ramp} {a3}
+ {t4} {a3} {t4+ramp} {a4} {t5} {a4} {t5+ramp} {a5})

* solver settings
* reltol 1e-3 with a 5 ps maximum step is the CI setting; reference = 1 gives
* the reltol 1e-4, 2 ps run that it is compared with (make tone-reference).
.param reference = 0
.csparam run_reltol = {ternary_fcn(reference, 1e-4, 1e-3)}
.csparam run_step   = {ternary_fcn(reference, 2p, 5p)}

* run
* The transient and its measures run from the control block alone, because
* batch mode repeats a .tran card at exit and measures twice. 30 ns to settle,
* six baseband periods and five guards.
.csparam vdd  = {vdd}
.csparam stop = {settle+6*tbb+5*guard}
.csparam last = {settle+4*tbb+3*guard}

.control
save v(amp) v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) i(Vdd)
+ @n.xdut.xcore.xgmi.xm1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xgmi.xm2.nsg13_lv_nmos[vsat]
+ @n.xdut.xcore.xgmq.xm1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xgmq.xm2.nsg13_lv_nmos[vsat]
+ v(rf_p) v(rf_n) v(xdut.xdrv.c_p) v(xdut.xdrv.c_n) v(xdut.xdrv.tail)
+ v(xdut.xdrv.g_p) v(xdut.xdrv.g_n)
option reltol=$&run_reltol
tran 5p $&stop 0 $&run_step

* supply power over the first step
meas tran supply_a avg i(Vdd) from=30n to=139.97n
let power_mw = -1e3*vdd*supply_a
echo "power_mw = $&power_mw"

* transconductor headroom
* PSP reports VDS - VDSAT as the op variable vsat, so the margin is taken at
* every time point from settling through the -1 dBm step.
meas tran margin_ip min @n.xdut.xcore.xgmi.xm1.nsg13_lv_nmos[vsat] from=30n to=$&last
meas tran margin_in min @n.xdut.xcore.xgmi.xm2.nsg13_lv_nmos[vsat] from=30n to=$&last
meas tran margin_qp min @n.xdut.xcore.xgmq.xm1.nsg13_lv_nmos[vsat] from=30n to=$&last
meas tran margin_qn min @n.xdut.xcore.xgmq.xm2.nsg13_lv_nmos[vsat] from=30n to=$&last
let vds_margin_v = min(min(margin_ip, margin_in), min(margin_qp, margin_qn))
echo "vds_margin_v = $&vds_margin_v"

* device stress
* Only the driver's nodes leave the rails, through the balun. Every other
* device sits between vss and vdd, so vdd bounds it, and vmax_v is the larger
* of vdd and the driver's worst VDS or VGS over the whole run, +5 dBm included.
let vds_cascode = max(v(rf_p) - v(xdut.xdrv.c_p), v(rf_n) - v(xdut.xdrv.c_n))
let vdg_cascode = max(v(rf_p) - vdd, v(rf_n) - vdd)
let vgs_cascode = max(vdd - v(xdut.xdrv.c_p), vdd - v(xdut.xdrv.c_n))
let vds_input   = max(v(xdut.xdrv.c_p), v(xdut.xdrv.c_n)) - v(xdut.xdrv.tail)
let vgs_input   = max(v(xdut.xdrv.g_p), v(xdut.xdrv.g_n)) - v(xdut.xdrv.tail)
let vmax_v = max(vecmax(vds_cascode), vecmax(vdg_cascode))
let vmax_v = max(vmax_v, max(vecmax(vgs_cascode), vecmax(vds_input)))
let vmax_v = max(vmax_v, max(vecmax(vgs_input), vdd))
echo "vmax_v = $&vmax_v"

* record for the spectra
* The record is resampled on the 5 ps grid, because the solver can keep
* several points at one time where it cuts its step.
let output = v(out_p) - v(out_n)
let input_i = v(bbi_p) - v(bbi_n)
let input_q = v(bbq_p) - v(bbq_n)
let control = v(amp)
linearize control output input_i input_q
wrdata tone.dat control output input_i input_q
quit
.endc
.end
