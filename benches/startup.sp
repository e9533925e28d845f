* startup: bias start-up under a fast and a slow supply ramp

* ----------------------------------------------------------------------------
* startup.sp  reference start-up under two supply ramps
* ----------------------------------------------------------------------------

.include "../circuits/bias.sp"
.include "../circuits/out_driver.sp"

.param tend  = 100u
.param tstop = 105u
.csparam tend  = {tend}
.csparam tstop = {tstop}

* supplies
* Both ramps end at tend, so each copy is timed from the end of the slower ramp.
Vfast vdd_f 0 pwl(0 0 {tend-10n} 0 {tend} {vdd})
Vslow vdd_s 0 pwl(0 0 {tend} {vdd})

* ----------------------------------------------------------------------------
* Copy on the 10 ns ramp
* ----------------------------------------------------------------------------

xbias_f vcm_f vgate_f nbias_f vdd_f 0 bias
xdrv_f  vdd_f vdd_f vdd_f vdd_f vgate_f nbias_f vdd_f 0 out_driver

* transconductor pairs of both paths on vcm, sized as in gm.sp
XMgm1_f vdd_f vcm_f sgm1_f 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm2_f vdd_f vcm_f sgm2_f 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm3_f vdd_f vcm_f sgm3_f 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm4_f vdd_f vcm_f sgm4_f 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XRgm1_f sgm1_f 0 0 rsil w=4u l=100.8u
XRgm2_f sgm2_f 0 0 rsil w=4u l=100.8u
XRgm3_f sgm3_f 0 0 rsil w=4u l=100.8u
XRgm4_f sgm4_f 0 0 rsil w=4u l=100.8u

* ----------------------------------------------------------------------------
* Copy on the 100 us ramp
* ----------------------------------------------------------------------------

xbias_s vcm_s vgate_s nbias_s vdd_s 0 bias
xdrv_s  vdd_s vdd_s vdd_s vdd_s vgate_s nbias_s vdd_s 0 out_driver

XMgm1_s vdd_s vcm_s sgm1_s 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm2_s vdd_s vcm_s sgm2_s 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm3_s vdd_s vcm_s sgm3_s 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XMgm4_s vdd_s vcm_s sgm4_s 0 sg13_lv_nmos w=1136u l=0.5u ng=284
XRgm1_s sgm1_s 0 0 rsil w=4u l=100.8u
XRgm2_s sgm2_s 0 0 rsil w=4u l=100.8u
XRgm3_s sgm3_s 0 0 rsil w=4u l=100.8u
XRgm4_s sgm4_s 0 0 rsil w=4u l=100.8u

* ----------------------------------------------------------------------------
* Reference current probes
* ----------------------------------------------------------------------------

* Each probe is a bench copy of the core's XM4 whose gate and source reach the
* block's own nodes by instance path. Its drain current is read in a 0 V
* source, so no bench element is placed inside the block.
XMprobe_fast iprobe_f xbias_f.pgate vdd_f vdd_f sg13_lv_pmos w=10u l=1u ng=2
XMprobe_slow iprobe_s xbias_s.pgate vdd_s vdd_s sg13_lv_pmos w=10u l=1u ng=2
Vprobe_fast iprobe_f 0 dc 0
Vprobe_slow iprobe_s 0 dc 0

* The transient runs from the control block, which quits, because batch mode
* otherwise repeats every analysis at exit.
.control
save v(vdd_f) v(vdd_s) i(vprobe_fast) i(vprobe_slow)
tran 2n 105u 0 20n
wrdata startup.txt v(vdd_f) v(vdd_s) i(vprobe_fast) i(vprobe_slow)
echo "$&tend $&tstop" > startup_span.txt
quit
.endc
