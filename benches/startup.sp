* startup: bias start-up under five supply ramps and from the zero-current state

* ----------------------------------------------------------------------------
* startup.sp  reference start-up under ramps and from no current
* ----------------------------------------------------------------------------

.include "../circuits/bias.sp"
.include "../circuits/out_driver.sp"

.param tend  = 100u
.param tstop = 120u
.csparam tend  = {tend}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* One copy of the bias with its loads
* ----------------------------------------------------------------------------

* The probe is a bench copy of the core's XM4 whose gate reaches the block's
* pgate by instance path, so no bench element is placed inside the block. Its
* drain current is read in the 0 V source on the copy's probe pin.
.subckt startup_copy vdd probe
xbias vcm vgate nbias vdd 0 bias
xdrv  vdd vdd vdd vdd vgate nbias vdd 0 out_driver

* transconductor pairs of both paths on vcm, sized as in gm.sp
XMgm1 vdd vcm sgm1 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm2 vdd vcm sgm2 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm3 vdd vcm sgm3 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm4 vdd vcm sgm4 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XRgm1 sgm1 0 0 rsil w=4u l=100.8u
XRgm2 sgm2 0 0 rsil w=4u l=100.8u
XRgm3 sgm3 0 0 rsil w=4u l=100.8u
XRgm4 sgm4 0 0 rsil w=4u l=100.8u

XMprobe probe xbias.pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2
.ends startup_copy

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every ramp ends at tend, so each ramped copy is timed from there. The
* zero-current copy has its supply up from the start and is timed from 0.
Vfast   vdd_fast   0 pwl(0 0 {tend-10n} 0 {tend} {vdd})
Vslow   vdd_slow   0 pwl(0 0 {tend} {vdd})
Vramp3  vdd_ramp3  0 pwl(0 0 {tend-3u} 0 {tend} {vdd})
Vramp10 vdd_ramp10 0 pwl(0 0 {tend-10u} 0 {tend} {vdd})
Vramp30 vdd_ramp30 0 pwl(0 0 {tend-30u} 0 {tend} {vdd})
Vzero   vdd_zero   0 dc {vdd}

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------

xfast   vdd_fast   probe_fast   startup_copy
xslow   vdd_slow   probe_slow   startup_copy
xramp3  vdd_ramp3  probe_ramp3  startup_copy
xramp10 vdd_ramp10 probe_ramp10 startup_copy
xramp30 vdd_ramp30 probe_ramp30 startup_copy
xzero   vdd_zero   probe_zero   startup_copy

Vprobe_fast   probe_fast   0 dc 0
Vprobe_slow   probe_slow   0 dc 0
Vprobe_ramp3  probe_ramp3  0 dc 0
Vprobe_ramp10 probe_ramp10 0 dc 0
Vprobe_ramp30 probe_ramp30 0 dc 0
Vprobe_zero   probe_zero   0 dc 0

* zero-current state, held through the operating point and released at 0
.ic v(xzero.xbias.pgate)={vdd} v(xzero.xbias.ngate)=0 v(xzero.vgate)=0
+ v(xzero.vcm)=0 v(xzero.nbias)=0

* The transient runs from the control block, which quits, because batch mode
* otherwise repeats every analysis at exit.
.control
save v(vdd_fast) v(vdd_slow) v(vdd_ramp3) v(vdd_ramp10) v(vdd_ramp30) v(vdd_zero)
+ i(vprobe_fast) i(vprobe_slow) i(vprobe_ramp3) i(vprobe_ramp10) i(vprobe_ramp30) i(vprobe_zero)
tran 2n 120u 0 20n
wrdata startup.txt v(vdd_fast) v(vdd_slow) v(vdd_ramp3) v(vdd_ramp10) v(vdd_ramp30) v(vdd_zero)
+ i(vprobe_fast) i(vprobe_slow) i(vprobe_ramp3) i(vprobe_ramp10) i(vprobe_ramp30) i(vprobe_zero)
echo "$&tend $&tstop" > startup_span.txt
quit
.endc
