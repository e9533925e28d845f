* startup_top: bias start-up in the whole upconverter with the clocks stopped

* ----------------------------------------------------------------------------
* startup_top.sp  reference start-up in the whole upconverter
* ----------------------------------------------------------------------------

.include "../circuits/upconverter.sp"

* ramp = 0 starts from the zero-current state with the supply up; otherwise
* the supply ramps from 0 in ramp seconds, ending at tend.
.param ramp  = 10u
.param zero  = {ramp == 0}
.param tend  = {1u + ramp}
.param tstop = {tend + 20u}
.csparam tend  = {ternary_fcn(zero, 0, tend)}
.csparam tstop = {tstop}

.option rshunt=1e9

* supply, shared by the IP and the balun centre tap
Vdd vdd 0 pwl(0 {zero*vdd} 1u {zero*vdd} {tend} {vdd})

xdut bbi_p bbi_n bbq_p bbq_n vcm ck3i_p ck3i_n ck3q_p ck3q_n rf_p rf_n vdd 0 upconverter

* clocks stopped, each pin through 50 ohm
Rci_p ck3i_p 0   50
Rci_n ck3i_n vdd 50
Rcq_p ck3q_p 0   50
Rcq_n ck3q_n vdd 50

* baseband pins on vcm through 50 ohm
Ri_p vcm bbi_p 50
Ri_n vcm bbi_n 50
Rq_p vcm bbq_p 50
Rq_n vcm bbq_n 50

.include "balun.inc"

* zero-current state, held through the operating point and released at 0
* With the supply ramping from 0, these are the operating point's own values.
.ic v(xdut.xbias.pgate)={zero*vdd} v(xdut.xbias.ngate)=0 v(xdut.vgate)=0
+ v(vcm)=0 v(xdut.nbias)=0

* reference current probe, a bench copy of the core's XM4
XMprobe iprobe xdut.xbias.pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2
Vprobe  iprobe 0 dc 0

.control
save v(vdd) i(vprobe)
tran 2n $&tstop 0 20n
wrdata startup_top.txt v(vdd) i(vprobe)
echo "$&tend $&tstop" > startup_top_span.txt
quit
.endc
