* lo3_split: one chain with the product's LO lines or with bench lines

* ----------------------------------------------------------------------------
* lo3_split.sp  3fLO - fBB of the generator against bench lines
* ----------------------------------------------------------------------------

.include "../circuits/lo_gen.sp"
.include "../circuits/mixer_core.sp"
.include "../circuits/out_driver.sp"
.include "../circuits/bias.sp"

.param flo    = 782e6
.param tlo    = {1/flo}
.param fbb    = {flo/86}
.param tbb    = {86/flo}
.param t3     = {1/(3*flo)}
.param settle = 30n
.param guard  = 10n
.param ramp   = 1n
.param edge   = 30p
.param cross  = {1-0.15/vdd}
.param clock_edge = 25p

* LO source, 1 for the generator and 0 for bench lines
* Both sources stay in the deck, and the one not used is parted from the
* lines by 1 Gohm. With bench lines the generator's clocks stay low, so it
* sits still and costs little.
.param generator = 1
.param product   = {ternary_fcn(generator > 0.5, 1, 0)}
.param r_product = {ternary_fcn(product, 1m, 1G)}
.param r_bench   = {ternary_fcn(product, 1G, 1m)}

.option rshunt=1e9

Vdd vdd 0 {vdd}

xbias vcm vgate nbias vdd 0 bias
xcore bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q mix_p mix_n vdd 0 mixer_core
xdrv  mix_p mix_n rf_p rf_n vgate nbias vdd 0 out_driver

* The reference also has a zero-current solution, which the nodeset avoids.
.nodeset v(xbias.ngate)=0.6 v(xbias.pgate)=0.6

* estimated wire loads, as at the top level
Cw_lo_ip  lo_ip  0 10f
Cw_lo_in  lo_in  0 10f
Cw_lo_qp  lo_qp  0 10f
Cw_lo_qn  lo_qn  0 10f
Cw_gap_i  gap_i  0 10f
Cw_gap_q  gap_q  0 10f
Cw_mix_p  mix_p  0 12f
Cw_mix_n  mix_n  0 12f
Cw_rf_p   rf_p   0 20f
Cw_rf_n   rf_n   0 20f
Cw_vgate  vgate  0 20f
Cw_nbias  nbias  0 20f
Cw_vcm    vcm    0 20f

* ----------------------------------------------------------------------------
* Balun and amplifier input
* ----------------------------------------------------------------------------

.include "balun.inc"

* ----------------------------------------------------------------------------
* Baseband
* ----------------------------------------------------------------------------

* Steps of 100 mVpp and 240 mVpp differential a path, which bracket -6 dBm
* at the balun output at every corner, as in the core bench.
.param a0 = 0.05
.param a1 = 0.12
.param t1 = {settle+tbb}
Vamp amp 0 pwl(0 {a0} {t1} {a0} {t1+ramp} {a1})
Bi_p si_p vcm v = v(amp)/2*cos(2*pi*fbb*time)
Bi_n si_n vcm v = -v(amp)/2*cos(2*pi*fbb*time)
Bq_p sq_p vcm v = v(amp)/2*sin(2*pi*fbb*time)
Bq_n sq_n vcm v = -v(amp)/2*sin(2*pi*fbb*time)
Ri_p si_p bbi_p 50
Ri_n si_n bbi_n 50
Rq_p sq_p bbq_p 50
Rq_n sq_n bbq_n 50

* ----------------------------------------------------------------------------
* Product's LO lines
* ----------------------------------------------------------------------------

* clocks as in the whole-circuit benches, 25 ps edges through 100 ohm
.param clock_high = {product*vdd}
Vci_p ci_p 0 pulse(0            {clock_high} {clock_edge}      {clock_edge} {clock_edge} {t3/2-clock_edge} {t3})
Vci_n ci_n 0 pulse({clock_high} 0            {clock_edge}      {clock_edge} {clock_edge} {t3/2-clock_edge} {t3})
Vcq_p cq_p 0 pulse(0            {clock_high} {clock_edge+t3/4} {clock_edge} {clock_edge} {t3/2-clock_edge} {t3})
Vcq_n cq_n 0 pulse({clock_high} 0            {clock_edge+t3/4} {clock_edge} {clock_edge} {t3/2-clock_edge} {t3})
Rci_p ci_p ck3i_p 100
Rci_n ci_n ck3i_n 100
Rcq_p cq_p ck3q_p 100
Rcq_n cq_n ck3q_n 100

xlo ck3i_p ck3i_n ck3q_p ck3q_n g_ip g_in g_qp g_qn g_gi g_gq vdd 0 lo_gen
Rg_ip g_ip lo_ip {r_product}
Rg_in g_in lo_in {r_product}
Rg_qp g_qp lo_qp {r_product}
Rg_qn g_qn lo_qn {r_product}
Rg_gi g_gi gap_i {r_product}
Rg_gq g_gq gap_q {r_product}

* start state of the counter, slot 0 asserted as in the whole-circuit benches
.ic v(xlo.s0)={vdd}  v(xlo.en0_b)=0
.ic v(xlo.s120)=0    v(xlo.en120_b)={vdd}
.ic v(xlo.s240)=0    v(xlo.en240_b)={vdd}
.ic v(xlo.s60)={vdd} v(xlo.en60_b)=0      v(xlo.xh60.b)=0
.ic v(xlo.s180)=0    v(xlo.en180_b)={vdd} v(xlo.xh180.b)={vdd}
.ic v(xlo.s300)=0    v(xlo.en300_b)={vdd} v(xlo.xh300.b)={vdd}

* ----------------------------------------------------------------------------
* Bench lines
* ----------------------------------------------------------------------------

* The core bench's lines: 30 ps edges, every handover crossing at
* vdd - 0.15 V at its nominal edge, starting at 15 degrees of LO.
.param lead  = {edge*cross}
.param lag   = {edge*(1-cross)}
.param phase = {tlo/3+lead-lag-edge}
.param low   = {2*tlo/3-lead+lag-edge}
.param gap   = {tlo/6+lead-lag-edge}
.param t0    = {-tlo*15/360}
Vlo_ip b_ip 0 pulse({vdd} 0 {t0+tlo/3-lag}   {edge} {edge} {low}   {tlo})
Vlo_qp b_qp 0 pulse(0 {vdd} {t0+tlo/4-lead}  {edge} {edge} {phase} {tlo})
Vlo_in b_in 0 pulse(0 {vdd} {t0+tlo/2-lead}  {edge} {edge} {phase} {tlo})
Vlo_qn b_qn 0 pulse({vdd} 0 {t0+tlo/12-lag}  {edge} {edge} {low}   {tlo})
Vgap_i b_gi 0 pulse(0 {vdd} {t0+tlo/3-lead}  {edge} {edge} {gap}   {tlo/2})
Vgap_q b_gq 0 pulse(0 {vdd} {t0+tlo/12-lead} {edge} {edge} {gap}   {tlo/2})
Rb_ip b_ip lo_ip {r_bench}
Rb_in b_in lo_in {r_bench}
Rb_qp b_qp lo_qp {r_bench}
Rb_qn b_qn lo_qn {r_bench}
Rb_gi b_gi gap_i {r_bench}
Rb_gq b_gq gap_q {r_bench}

* ----------------------------------------------------------------------------
* Run and record
* ----------------------------------------------------------------------------

* The tone bench's solver settings, reltol 1e-3 with a 5 ps step. The record
* is resampled on the 5 ps grid, because the solver can keep several points
* at one time where it cuts its step. The line and drain waveforms go to a
* second file for the line shape.
.csparam generator = {product}
.csparam stop  = {settle+2*tbb+guard}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3
save v(amp) v(out_p) v(out_n) v(mix_p) v(mix_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(vdd)
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q)
save v(xcore.di_p) v(xcore.di_n) v(xcore.dq_p) v(xcore.dq_n)
tran 5p $&stop 0 5p

let output = v(out_p) - v(out_n)
let core = v(mix_p) - v(mix_n)
let input_i = v(bbi_p) - v(bbi_n)
let input_q = v(bbq_p) - v(bbq_n)
let control = v(amp)
let supply = v(vdd)
let line_ip = v(lo_ip)
let line_in = v(lo_in)
let line_qp = v(lo_qp)
let line_qn = v(lo_qn)
let line_gi = v(gap_i)
let line_gq = v(gap_q)
let drain_ip = v(xcore.di_p)
let drain_in = v(xcore.di_n)
let drain_qp = v(xcore.dq_p)
let drain_qn = v(xcore.dq_n)
linearize control output core input_i input_q supply line_ip line_in line_qp line_qn line_gi line_gq drain_ip drain_in drain_qp drain_qn
wrdata lo3_split_shape.txt supply line_ip line_in line_qp line_qn line_gi line_gq drain_ip drain_in drain_qp drain_qn
unset wr_vecnames
unset wr_singlescale
wrdata lo3_split.dat control output core input_i input_q
echo "generator = $&generator"
quit
.endc

.end
