* core: mixer core into the real driver, ideal 33 % LO lines

* ----------------------------------------------------------------------------
* core.sp  mixer core bench, levels, headroom, CIM3 and 3fLO - fBB
* ----------------------------------------------------------------------------

.include "../circuits/mixer_core.sp"
.include "../circuits/out_driver.sp"
.include "../circuits/bias.sp"

.param flo    = 782e6
.param tlo    = {1/flo}
.param fbb    = {flo/86}
.param tbb    = {86/flo}
.param settle = 30n
.param edge   = 30p
.param cross  = {1-0.15/vdd}

Vdd vdd 0 {vdd}

xbias vcm vgate nbias vdd 0 bias
xcore bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q mix_p mix_n vdd 0 mixer_core
xdrv  mix_p mix_n rf_p rf_n vgate nbias vdd 0 out_driver

* The reference also has a zero-current solution. The nodeset keeps each
* run's operating point off it, and the startup bench shows the start-up.
.nodeset v(xbias.ngate)=0.6 v(xbias.pgate)=0.6

* estimated wire loads
* The LO lines keep the first estimate of 30 fF, above the 10 fF to the drawn
* core's edge that upconverter.sp now gives them.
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
* The amplitude and the common-mode offset from vcm are parameters that the
* control block sets between runs.
.param amp_set = 0.05
.param cm_set  = 0
Vamp  amp    0   dc {amp_set}
Vcmo  bbcm   vcm dc {cm_set}
Bi_p si_p bbcm v = v(amp)/2*cos(2*pi*fbb*(time-settle))
Bi_n si_n bbcm v = -v(amp)/2*cos(2*pi*fbb*(time-settle))
Bq_p sq_p bbcm v = v(amp)/2*sin(2*pi*fbb*(time-settle))
Bq_n sq_n bbcm v = -v(amp)/2*sin(2*pi*fbb*(time-settle))
Ri_p si_p bbi_p 50
Ri_n si_n bbi_n 50
Rq_p sq_p bbq_p 50
Rq_n sq_n bbq_n 50

* ----------------------------------------------------------------------------
* LO lines
* ----------------------------------------------------------------------------

* Every line crosses its neighbour at vdd - 0.15 V, so each starts to rise
* edge*cross before its nominal edge and to fall edge*(1-cross) before it. The
* widths are then exact from crossing to crossing.
* The run starts at 15 degrees of LO, with lo_ip and lo_qn high, so the
* operating point already has both transconductors in saturation. Started
* with every line low, the gm devices' gate charge moved vcm by about 0.1 V,
* and the vcm loop took over 60 ns to recover.
.param lead  = {edge*cross}
.param lag   = {edge*(1-cross)}
.param phase = {tlo/3+lead-lag-edge}
.param low   = {2*tlo/3-lead+lag-edge}
.param gap   = {tlo/6+lead-lag-edge}
.param t0    = {-tlo*15/360}
Vlo_ip lo_ip 0 pulse({vdd} 0 {t0+tlo/3-lag}          {edge} {edge} {low}   {tlo})
Vlo_qp lo_qp 0 pulse(0 {vdd} {t0+tlo/4-lead}         {edge} {edge} {phase} {tlo})
Vlo_in lo_in 0 pulse(0 {vdd} {t0+tlo/2-lead}         {edge} {edge} {phase} {tlo})
Vlo_qn lo_qn 0 pulse({vdd} 0 {t0+tlo/12-lag}         {edge} {edge} {low}   {tlo})
Vgap_i gap_i 0 pulse(0 {vdd} {t0+tlo/3-lead}         {edge} {edge} {gap}   {tlo/2})
Vgap_q gap_q 0 pulse(0 {vdd} {t0+tlo/12-lead}        {edge} {edge} {gap}   {tlo/2})

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.csparam fbb={fbb}
.csparam settle={settle}
.csparam stop={settle+tbb}
.csparam gap_middle={t0+5*tlo/12+25*tlo}

* Four transients of one baseband period: 100 mVpp and 240 mVpp, which
* bracket -6 dBm at the balun output at every corner, then the -6 dBm level
* found from them with the baseband common mode 25 mV above and 25 mV below
* vcm. The runs start from the control block, because batch mode repeats a
* .tran card at exit.
.control
set suffix = ".nsg13_lv_nmos[vsat]"
set gmlist = ( xgmi.xm1 xgmi.xm2 xgmq.xm1 xgmq.xm2 )
set swlist = ( xquadi.xm1 xquadi.xm2 xquadi.xm3 xquadi.xm4 xquadq.xm1 xquadq.xm2 xquadq.xm3 xquadq.xm4 )
set dulist = ( xquadi.xm5 xquadi.xm6 xquadi.xm7 xquadi.xm8 xquadq.xm5 xquadq.xm6 xquadq.xm7 xquadq.xm8 )
let target = sqrt(2*100*10^(-0.6)*1e-3)
let amps = vector(4)
let amps[0] = 0.05
let amps[1] = 0.12
let offsets = 0*vector(4)
let offsets[2] = 0.025
let offsets[3] = -0.025
let res_out = vector(4)
let res_gain = vector(4)
let res_core = vector(4)
let res_cim3 = vector(4)
let res_lo3 = vector(4)
let res_out_cim3 = vector(4)
let res_sw = vector(4)
let res_du = vector(4)
let res_gm = vector(4)
let res_ma = vector(4)
let res_vcm = vector(4)
let res_rout = 0
let res_image = 0
let res_lo = 0

foreach run 0 1 2 3
  if $run = 2
    * -6 dBm input from the two steps, interpolated in log amplitude
    let slope = (ln(res_out[1]) - ln(res_out[0]))/(ln(amps[1]) - ln(amps[0]))
    let amps[2] = amps[0]*exp((ln(target) - ln(res_out[0]))/slope)
    let amps[3] = amps[2]
  end
  let amp_now = amps[$run]
  let off_now = offsets[$run]
  * alter on a source loses the balun's DC path in the next operating point
  * (mutual inductors), so the runs change parameters and reset instead.
  alterparam amp_set = $&amp_now
  alterparam cm_set = $&off_now
  reset
  save v(out_p) v(out_n) v(mix_p) v(mix_n) v(bbi_p) v(bbi_n) i(Vdd) v(vcm)
  foreach dev $gmlist $swlist $dulist
    save @n.xcore.$dev$suffix
  end
  save @n.xcore.xquadi.xm5.nsg13_lv_nmos[gds]
  tran 4p $&stop $&settle 2p
  let supply_start = -1e3*i(Vdd)[0]
  echo "run $run: input $&amp_now V, offset $&off_now V, supply $&supply_start mA at the start"

  * headroom, VDS - VDSAT as PSP reports it, worst device over the period
  let worst = 1
  foreach dev $gmlist
    let m = vecmin(@n.xcore.$dev$suffix)
    if m < worst
      let worst = m
    end
  end
  let res_gm[$run] = worst
  let worst = 1
  foreach dev $swlist
    let m = vecmin(@n.xcore.$dev$suffix)
    if m < worst
      let worst = m
    end
  end
  let res_sw[$run] = worst
  let worst = 1
  foreach dev $dulist
    let m = vecmin(@n.xcore.$dev$suffix)
    if m < worst
      let worst = m
    end
  end
  let res_du[$run] = worst
  if $run = 0
    meas tran dump_gds find @n.xcore.xquadi.xm5.nsg13_lv_nmos[gds] at=$&gap_middle
    let res_rout = 1e-3/dump_gds
  end
  let res_ma[$run] = -1e3*mean(i(Vdd))
  let res_vcm[$run] = mean(v(vcm))

  * line amplitudes over one baseband period
  linearize v(out_p) v(out_n) v(mix_p) v(mix_n) v(bbi_p) v(bbi_n)
  let final = v(out_p) - v(out_n)
  let core = v(mix_p) - v(mix_n)
  let input = v(bbi_p) - v(bbi_n)
  let phase = 2*pi*fbb*(time - settle)
  let in_re = mean(input*cos(phase))
  let in_im = mean(input*sin(phase))
  let in_amp = 2*sqrt(in_re^2 + in_im^2)
  foreach line 83 85 86 87 257
    let re = mean(core*cos($line*phase))
    let im = mean(core*sin($line*phase))
    let core_$line = 2*sqrt(re^2 + im^2)
    let re = mean(final*cos($line*phase))
    let im = mean(final*sin($line*phase))
    let out_$line = 2*sqrt(re^2 + im^2)
  end
  let res_out[$run] = out_87
  let res_gain[$run] = db(out_87/in_amp)
  let res_core[$run] = db(core_87/in_amp)
  let res_cim3[$run] = db(core_83/core_87)
  let res_lo3[$run] = db(core_257/core_87)
  let res_out_cim3[$run] = db(out_83/out_87)
  if $run = 0
    let res_image = db(out_85/out_87)
    let res_lo = db(out_86/out_87)
  end
end

* gains at 100 mVpp
let chain_gain_db = res_gain[0]
let core_gain_db = res_core[0]
let driver_gain_db = res_gain[0] - res_core[0]
let image_dbc = res_image
let lo_dbc = res_lo

* spectra interpolated at -6 dBm from the two steps, in dB against output dBm
let level0 = db(res_out[0]/target)
let level1 = db(res_out[1]/target)
let share = -level0/(level1 - level0)
let core_cim3_dbc = res_cim3[0] + share*(res_cim3[1] - res_cim3[0])
let core_lo3_dbc = res_lo3[0] + share*(res_lo3[1] - res_lo3[0])
let out_cim3_dbc = res_out_cim3[0] + share*(res_out_cim3[1] - res_out_cim3[0])
let input_mvpp = 2e3*amps[2]
let bracketed = 1
if share < 0
  let bracketed = 0
end
if share > 1
  let bracketed = 0
end

* margins at -6 dBm on vcm, and in the two common-mode cases
let sw_nominal = res_sw[0] + share*(res_sw[1] - res_sw[0])
let du_nominal = res_du[0] + share*(res_du[1] - res_du[0])
let gm_nominal = res_gm[0] + share*(res_gm[1] - res_gm[0])
let switch_margin_v = sw_nominal
let dump_margin_v = du_nominal
let vds_margin_v = gm_nominal
foreach run 2 3
  if res_sw[$run] < switch_margin_v
    let switch_margin_v = res_sw[$run]
  end
  if res_du[$run] < dump_margin_v
    let dump_margin_v = res_du[$run]
  end
  if res_gm[$run] < vds_margin_v
    let vds_margin_v = res_gm[$run]
  end
end
let dump_rout_kohm = res_rout

* The steps did not bracket -6 dBm, so the level figures fail.
if bracketed = 0
  echo "the two steps do not bracket -6 dBm at the output"
  let core_cim3_dbc = 0
  let core_lo3_dbc = 0
  let out_cim3_dbc = 0
  let switch_margin_v = -1
  let dump_margin_v = -1
  let vds_margin_v = -1
end
let core_ma = res_ma[0]
let vcm_v = res_vcm[0]
let switch_cm_high_v = res_sw[2]
let switch_cm_low_v = res_sw[3]
let dump_cm_high_v = res_du[2]
let dump_cm_low_v = res_du[3]
let vds_cm_high_v = res_gm[2]
let vds_cm_low_v = res_gm[3]
let out_cm_high_dbm = 10*log10(res_out[2]^2/200*1e3)
let out_cm_low_dbm = 10*log10(res_out[3]^2/200*1e3)

echo "chain_gain_db = $&chain_gain_db"
echo "core_gain_db = $&core_gain_db"
echo "driver_gain_db = $&driver_gain_db"
echo "image_dbc = $&image_dbc"
echo "lo_dbc = $&lo_dbc"
echo "input_mvpp = $&input_mvpp"
echo "core_cim3_dbc = $&core_cim3_dbc"
echo "core_lo3_dbc = $&core_lo3_dbc"
echo "out_cim3_dbc = $&out_cim3_dbc"
echo "switch_margin_v = $&switch_margin_v"
echo "dump_margin_v = $&dump_margin_v"
echo "vds_margin_v = $&vds_margin_v"
echo "switch_nominal_v = $&sw_nominal"
echo "dump_nominal_v = $&du_nominal"
echo "vds_nominal_v = $&gm_nominal"
echo "switch_cm_high_v = $&switch_cm_high_v"
echo "switch_cm_low_v = $&switch_cm_low_v"
echo "dump_cm_high_v = $&dump_cm_high_v"
echo "dump_cm_low_v = $&dump_cm_low_v"
echo "vds_cm_high_v = $&vds_cm_high_v"
echo "vds_cm_low_v = $&vds_cm_low_v"
echo "out_cm_high_dbm = $&out_cm_high_dbm"
echo "out_cm_low_dbm = $&out_cm_low_dbm"
echo "dump_rout_kohm = $&dump_rout_kohm"
echo "core_ma = $&core_ma"
echo "vcm_v = $&vcm_v"
.endc

.end
