* driver: output driver with its bias into the balun and 100 ohm

* ----------------------------------------------------------------------------
* driver.sp  output driver gain, input load and headroom
* ----------------------------------------------------------------------------

.include "../circuits/bias.sp"
.include "../circuits/out_driver.sp"

Vdd vdd 0 {vdd}

xbias vcm vgate nbias vdd 0 bias
xdrv  in_p in_n rf_p rf_n vgate nbias vdd 0 out_driver

* mixer core loads
* 150 ohm rsil loads at 0.3 V below vdd, as the core presents them
Vmix mix vdd dc -0.3
Vsig_p sig_p mix dc 0 ac 0.5
Vsig_n sig_n mix dc 0 ac -0.5
Rmix_p sig_p in_p 150
Rmix_n sig_n in_n 150

* balun, 400 nH centre-tapped primary, 100 nH secondary, Q 20 at 782 MHz
Lp1 rf_p tap 101n
Lp2 tap  rf_n 101n
Ls  out_p out_n 100n
K12 Lp1 Lp2 0.98
K1s Lp1 Ls  0.95
K2s Lp2 Ls  0.95
Rqp rf_p  rf_n  39.3k
Rqs out_p out_n 9.83k
Vtap tap vdd 0

* amplifier input
Rl_p out_p 0 50
Rl_n out_n 0 50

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

ac lin 1 782e6 782e6
let gain_db     = vdb(out_p, out_n) - vdb(xdrv.g_p, xdrv.g_n)
let coupling_db = vdb(xdrv.g_p, xdrv.g_n)
let yin         = -i(vsig_p)/v(in_p)
let cin_ff      = 1e15*imag(yin)/(2*pi*782e6)
let rin_ohm     = 1/real(yin)
print gain_db coupling_db cin_ff rin_ohm
.endc
