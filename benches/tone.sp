* tone: seven amplitude steps through the whole upconverter

* ----------------------------------------------------------------------------
* tone.sp  gain, sidebands, CIM3 and compression in one run
* ----------------------------------------------------------------------------

.include "drive.inc"

* amplitude steps
* Step 0 is 100 mVpp differential a path. The others give linear outputs of
* -10, -7, -4, -1, +2 and +5 dBm at the typical corner's gain.
.param gain_tt = 2.71   $ 8.67 dB, tone at tt on the schematic, 2 ps steps
.param settle  = 30n
.param guard   = 10n
.param ramp    = 1n
.param a0 = 0.05
.param a1 = {0.4472*pow(10, -10/20)/gain_tt}
.param a2 = {0.4472*pow(10,  -7/20)/gain_tt}
.param a3 = {0.4472*pow(10,  -4/20)/gain_tt}
.param a4 = {0.4472*pow(10,  -1/20)/gain_tt}
.param a5 = {0.4472*pow(10,   2/20)/gain_tt}
.param a6 = {0.4472*pow(10,   5/20)/gain_tt}
.param t1 = {settle+tbb}
.param t2 = {t1+tbb+guard}
.param t3s = {t2+tbb+guard}
.param t4 = {t3s+tbb+guard}
.param t5 = {t4+tbb+guard}
.param t6 = {t5+tbb+guard}
Vamp amp 0 pwl(0 {a0} {t1} {a0} {t1+ramp} {a1} {t2} {a1} {t2+ramp} {a2} {t3s} {a2} {t3s+ramp} {a3}
+ {t4} {a3} {t4+ramp} {a4} {t5} {a4} {t5+ramp} {a5} {t6} {a5} {t6+ramp} {a6})

* run
* The transient and its measures run from the control block alone, because
* batch mode repeats a .tran card at exit and measures twice. 30 ns to settle,
* seven baseband periods and six guards end at 859.83 ns.
.csparam vdd = {vdd}

.control
save v(amp) v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) i(Vdd)
+ @n.xdut.xcore.xgmi.xm1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xgmi.xm2.nsg13_lv_nmos[vsat]
+ @n.xdut.xcore.xgmq.xm1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xgmq.xm2.nsg13_lv_nmos[vsat]
tran 5p 859.83n 0 2p

* supply power over the first step
meas tran supply_a avg i(Vdd) from=30n to=139.97n
let power_mw = -1e3*vdd*supply_a
echo "power_mw = $&power_mw"

* transconductor headroom
* PSP reports VDS - VDSAT as the op variable vsat, so the margin is taken at
* every time point from settling through the -1 dBm step.
meas tran margin_ip min @n.xdut.xcore.xgmi.xm1.nsg13_lv_nmos[vsat] from=30n to=619.87n
meas tran margin_in min @n.xdut.xcore.xgmi.xm2.nsg13_lv_nmos[vsat] from=30n to=619.87n
meas tran margin_qp min @n.xdut.xcore.xgmq.xm1.nsg13_lv_nmos[vsat] from=30n to=619.87n
meas tran margin_qn min @n.xdut.xcore.xgmq.xm2.nsg13_lv_nmos[vsat] from=30n to=619.87n
let vds_margin_v = min(min(margin_ip, margin_in), min(margin_qp, margin_qn))
echo "vds_margin_v = $&vds_margin_v"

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
