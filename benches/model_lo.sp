model_lo: LO lines, steering and transfer of the mixer core for the model

* ----------------------------------------------------------------------------
* model_lo.sp  LO line waveforms and quad currents over eight periods
* ----------------------------------------------------------------------------

.include "lo.inc"

* The counter starts from state 100 (start0 = 1 from the model bench), which
* holds lo_ip and lo_qp high at the operating point, so both transconductors
* conduct from the start and vcm is not kicked. It has the right pattern within
* one LO period at every corner (lo bench), and the last of eight is measured.
*
* The core outputs are held at vdd - vdd/6, the load drop that the bias loop
* sets, and the clamps' current is the core's short-circuit output current.
* It holds what the quads' channel currents miss: the handover charge that
* reaches the outputs through the switches' capacitance, which carries most
* of the third harmonic (-25 dB against -44 dB of the fundamental at tt).
*
* Runs, as (I, Q) offsets in multiples of swing: (1, 1), (-1, -1), (1, -1),
* (-1, 1), which part the two paths' steering, then (3, 3), (-3, -3), (5, 5)
* and (-5, -5) for the transfer curve. runs = 6 stops after (-3, -3).
.param swing = 0.05
.param runs  = 8
.csparam swing = {swing}
.csparam runs  = {runs}

Vclamp_p out_p 0 dc {vdd*5/6}
Vclamp_n out_n 0 dc {vdd*5/6}

.control
set wr_singlescale
set wr_vecnames
set suffix = ".nsg13_lv_nmos[ids]"
set files = ( model_lo_a.txt model_lo_b.txt model_lo_c.txt model_lo_d.txt )
set files = ( $files model_lo_p3.txt model_lo_m3.txt model_lo_p5.txt model_lo_m5.txt )
let offsets_i = vector(8)
let offsets_q = vector(8)
let offsets_i[0] = swing
let offsets_q[0] = swing
let offsets_i[1] = -swing
let offsets_q[1] = -swing
let offsets_i[2] = swing
let offsets_q[2] = -swing
let offsets_i[3] = -swing
let offsets_q[3] = swing
let offsets_i[4] = 3*swing
let offsets_q[4] = 3*swing
let offsets_i[5] = -3*swing
let offsets_q[5] = -3*swing
let offsets_i[6] = 5*swing
let offsets_q[6] = 5*swing
let offsets_i[7] = -5*swing
let offsets_q[7] = -5*swing
let run = 0
foreach file $files
  if run >= runs
    break
  end
  let offset_i = offsets_i[run]
  let offset_q = offsets_q[run]
  alterparam offset_i = $&offset_i
  alterparam offset_q = $&offset_q
  reset
  save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) i(vclamp_p) i(vclamp_n)
  save @n.xmc.xgmi.xm1$suffix @n.xmc.xgmi.xm2$suffix @n.xmc.xgmq.xm1$suffix @n.xmc.xgmq.xm2$suffix
  tran 2p 10.23n 0 2p
  linearize
  let core = i(vclamp_n) - i(vclamp_p)
  let i_gm = @n.xmc.xgmi.xm1$suffix - @n.xmc.xgmi.xm2$suffix
  let q_gm = @n.xmc.xgmq.xm1$suffix - @n.xmc.xgmq.xm2$suffix
  wrdata $file v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(gap_i) v(gap_q) core i_gm q_gm
  let run = run + 1
end
quit
.endc

.end
