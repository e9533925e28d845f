* wiring: supply drops, source spread and LO tap delays of the core with resistance

* ----------------------------------------------------------------------------
* wiring.sp  operating point and one LO edge on the rc extraction
* ----------------------------------------------------------------------------

.include "../circuits/mixer_core.sp"
.include "../circuits/bias.sp"

.param edge   = 30p
.param first  = 20p
.param second = 120p
.param stop   = 220p

Vdd vdd 0 {vdd}

xbias vcm vgate nbias vdd 0 bias
xcore vcm vcm vcm vcm lo_ip lo_in lo_qp lo_qn gap_i gap_q out_p out_n vdd 0 mixer_core

.nodeset v(xbias.ngate)=0.6 v(xbias.pgate)=0.6

* ----------------------------------------------------------------------------
* LO lines
* ----------------------------------------------------------------------------

* The operating point has lo_ip and lo_qn high. Two handovers follow on
* both paths at once, as in the LO sequence: the phase lines fall while the
* gaps rise, then the gaps fall while the other phase lines rise.
.param one = {first+edge}
.param two = {second+edge}
Vlo_ip lo_ip 0 pwl(0 {vdd} {first} {vdd} {one} 0)
Vlo_qn lo_qn 0 pwl(0 {vdd} {first} {vdd} {one} 0)
Vgap_i gap_i 0 pwl(0 0 {first} 0 {one} {vdd} {second} {vdd} {two} 0)
Vgap_q gap_q 0 pwl(0 0 {first} 0 {one} {vdd} {second} {vdd} {two} 0)
Vlo_in lo_in 0 pwl(0 0 {second} 0 {two} {vdd})
Vlo_qp lo_qp 0 pwl(0 0 {second} 0 {two} {vdd})

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Every node is kept, because the post script finds the device terminals in
* the netlist.
.csparam stop = {stop}
.control
set filetype = binary
op
write wiring_op.raw
tran 0.2p $&stop 0 0.2p
write wiring_tran.raw
.endc

.end
