* driver: output driver with its bias into the balun and 100 ohm

* ----------------------------------------------------------------------------
* driver.sp  output driver gain, input load, headroom and stress
* ----------------------------------------------------------------------------

.include "../circuits/bias.sp"
.include "../circuits/out_driver.sp"

.param flo = 782e6
.csparam flo = {flo}
.csparam tstop = {20/flo}
.csparam tstart = {10/flo}
.csparam vdd = {vdd}

Vdd vdd 0 {vdd}

xbias vcm vgate nbias vdd 0 bias
xdrv  in_p in_n rf_p rf_n vgate nbias vdd 0 out_driver

* keeps the operating point off the reference's zero-current solution
.nodeset v(xbias.ngate)=0.6 v(xbias.pgate)=0.6

* mixer core loads
* 200 ohm rsil loads at vdd/6 below vdd, as the core presents them. The tone
* amplitude is a source that the control block sets for +2 dBm at the balun.
Vmix  mix   vdd dc {-vdd/6}
.param amp_set = 0
Vamp  amp   0   dc {amp_set}
Bsig_p tone_p mix v = v(amp)/2*sin(2*pi*flo*time)
Bsig_n tone_n mix v = -v(amp)/2*sin(2*pi*flo*time)
Vsig_p sig_p tone_p dc 0 ac 0.5
Vsig_n sig_n tone_n dc 0 ac -0.5
Rmix_p sig_p in_p 200
Rmix_n sig_n in_n 200
Cw_mix_p in_p 0 12f
Cw_mix_n in_n 0 12f

* balun and amplifier input
.include "balun.inc"

* ESD probe
* A copy of the vdd diode, held at a drain's peak after the +5 dBm run, gives
* the conduction current at the peak. The diodes' [id] in a transient also
* carries their junction's displacement current.
.param probe_set = 0
Vesd_probe esd_probe 0 dc {probe_set}
Xesd_probe vdd esd_probe 0 diodevdd_2kv
Cw_rf_p rf_p 0 20f
Cw_rf_n rf_n 0 20f

.control
op
let tail_ma    = 1e3*@n.xdrv.xm3.nsg13_lv_nmos[ids]
let supply_ma  = -1e3*i(vdd)
let tap_ma     = 1e3*i(vtap)
let vgate_v    = v(vgate)
let nbias_v    = v(nbias)
let vcm_v      = v(vcm)
let in_sat_v   = @n.xdrv.xm1.nsg13_lv_nmos[vds] - @n.xdrv.xm1.nsg13_lv_nmos[vdss]
let tail_sat_v = @n.xdrv.xm3.nsg13_lv_nmos[vds] - @n.xdrv.xm3.nsg13_lv_nmos[vdss]
let casc_sat_v = @n.xdrv.xm5.nsg13_lv_nmos[vds] - @n.xdrv.xm5.nsg13_lv_nmos[vdss]
print tail_ma supply_ma tap_ma vgate_v nbias_v vcm_v in_sat_v tail_sat_v casc_sat_v

* ESD diode leakage at the operating point, worst of the four
let esd_dc_pa = 1e12*max(abs(@d.xesd_vdd_p.diodevdd_2kv[id]), abs(@d.xesd_vdd_n.diodevdd_2kv[id]))
let esd_dc_pa = max(esd_dc_pa, 1e12*max(abs(@d.xesd_vss_p.diodevss_2kv[id]), abs(@d.xesd_vss_n.diodevss_2kv[id])))
print esd_dc_pa

ac lin 1 782e6 782e6
let gain_db     = vdb(out_p, out_n) - vdb(xdrv.g_p, xdrv.g_n)
let input_db    = vdb(out_p, out_n) - vdb(in_p, in_n)
let coupling_db = vdb(xdrv.g_p, xdrv.g_n) - vdb(in_p, in_n)
let yin         = -i(vsig_p)/v(in_p)
let cin_ff      = 1e15*imag(yin)/(2*pi*782e6)
let rin_ohm     = 1/real(yin)
print gain_db input_db coupling_db cin_ff rin_ohm

* stress at the +2 dBm swing
* The source amplitude is set from the small-signal gain for +2 dBm at the
* balun. Twenty LO periods settle the coupling and the balun, and the worst
* voltages are taken over the last ten.
let target = sqrt(2*100*10^(0.2)*1e-3)
let source_amp = target/mag(v(out_p) - v(out_n))
let source_top = source_amp*10^(0.15)
set top_amp = $&source_top
alterparam amp_set = $&source_amp
reset
save v(out_p) v(out_n) v(rf_p) v(rf_n)
save @n.xdrv.xm1.nsg13_lv_nmos[vds] @n.xdrv.xm1.nsg13_lv_nmos[vgs]
save @n.xdrv.xm3.nsg13_lv_nmos[vds] @n.xdrv.xm3.nsg13_lv_nmos[vgs]
save @n.xdrv.xm5.nsg13_lv_nmos[vds] @n.xdrv.xm5.nsg13_lv_nmos[vgs]
save @n.xdrv.xm2.nsg13_lv_nmos[vds] @n.xdrv.xm6.nsg13_lv_nmos[vds]
tran 5p $&tstop $&tstart 2p
let output = v(out_p) - v(out_n)
let swing_dbm = 10*log10((vecmax(output) - vecmin(output))^2/8/100*1e3)
set vds = ".nsg13_lv_nmos[vds]"
set vgs = ".nsg13_lv_nmos[vgs]"
let max_vds_v = vecmax(@n.xdrv.xm5.nsg13_lv_nmos[vds])
foreach name xm1 xm2 xm3 xm6
  let value = vecmax(@n.xdrv.$name$vds)
  if value > max_vds_v
    let max_vds_v = value
  end
end
let max_vgs_v = vecmax(@n.xdrv.xm1.nsg13_lv_nmos[vgs])
foreach name xm3 xm5
  let value = vecmax(@n.xdrv.$name$vgs)
  if value > max_vgs_v
    let max_vgs_v = value
  end
end
let max_drain_v = vecmax(v(rf_p))
if vecmax(v(rf_n)) > max_drain_v
  let max_drain_v = vecmax(v(rf_n))
end
let min_drain_v = vecmin(v(rf_p))
print swing_dbm max_vds_v max_vgs_v max_drain_v min_drain_v

* ESD diodes at the +5 dBm drive
* The source is set 3 dB above the +2 dBm one, as the tone bench's top step
* is. The drains' peaks above vdd forward-bias the vdd diodes.
alterparam amp_set = $top_amp
reset
save v(out_p) v(out_n) v(rf_p) v(rf_n)
tran 5p $&tstop $&tstart 2p
let output = v(out_p) - v(out_n)
let top_dbm = 10*log10((vecmax(output) - vecmin(output))^2/8/100*1e3)
let top_drain_v = max(vecmax(v(rf_p)), vecmax(v(rf_n)))
let top_min_drain_v = min(vecmin(v(rf_p)), vecmin(v(rf_n)))
print top_dbm top_drain_v top_min_drain_v
set peak = $&top_drain_v
alterparam probe_set = $peak
reset
op
let esd_peak_ua = -1e6*i(vesd_probe)
print esd_peak_ua
.endc

.end
