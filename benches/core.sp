* core: mixer core alone with ideal 33 % LO lines

* ----------------------------------------------------------------------------
* core.sp  mixer core bench, CIM3 and 3fLO - fBB
* ----------------------------------------------------------------------------

.include "../circuits/mixer_core.sp"

.param flo    = 782e6
.param tlo    = {1/flo}
.param fbb    = {flo/86}
.param tbb    = {86/flo}
.param settle = 30n
.param amp    = 0.062
.param edge   = 30p
.param start  = 400p
.param cross  = {1-0.15/vdd}

Vdd vdd 0 {vdd}

xcore bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q out_p out_n vdd 0 mixer_core

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* driver input, coupling capacitor and gate bias
Cdrv_p out_p 0 100f
Cdrv_n out_n 0 100f

* ----------------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------------

* Quarter replica of one transconductor side under a quarter switch. The ideal
* loop holds its drain at the load level, so the core runs at 1 mA a side at
* every corner where the bias block would follow its own reference instead.
* The loop output is clamped to the rails because the unclamped loop also
* solves with the gate far below ground, fed by the replica's gate leakage.
* Its 1 us pole keeps vcm at the operating point over the run and the loop
* stable.
Iref  vdd rtop 250u
XMrs  rtop vdd rmid 0 sg13_lv_nmos w=12u l=0.5u ng=3
XMrg  rmid vcm rsrc 0 sg13_lv_nmos w=64u l=0.5u ng=16
XRr1  rsrc r1 0 rsil w=4u l=50.4u
XRr2  r1   r2 0 rsil w=4u l=50.4u
XRr3  r2   r3 0 rsil w=4u l=50.4u
XRr4  r3   0  0 rsil w=4u l=50.4u
Vlevel rlevel vdd -0.3
Bloop loop 0 v = max(0, min(vdd, 100*(v(rtop)-v(rlevel))))
Rloop loop vcm 10
Cloop vcm 0 100n

* ----------------------------------------------------------------------------
* Baseband
* ----------------------------------------------------------------------------

* I = A cos and Q = A sin through 50 ohm a pin, so the wanted line is fLO + fBB
Bi_p si_p vcm v = amp/2*cos(2*pi*fbb*(time-settle))
Bi_n si_n vcm v = -amp/2*cos(2*pi*fbb*(time-settle))
Bq_p sq_p vcm v = amp/2*sin(2*pi*fbb*(time-settle))
Bq_n sq_n vcm v = -amp/2*sin(2*pi*fbb*(time-settle))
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
.param lead  = {edge*cross}
.param lag   = {edge*(1-cross)}
.param phase = {tlo/3+lead-lag-edge}
.param gap   = {tlo/6+lead-lag-edge}
Vlo_ip lo_ip 0 pulse(0 {vdd} {start-lead}           {edge} {edge} {phase} {tlo})
Vlo_qp lo_qp 0 pulse(0 {vdd} {start+tlo/4-lead}     {edge} {edge} {phase} {tlo})
Vlo_in lo_in 0 pulse(0 {vdd} {start+tlo/2-lead}     {edge} {edge} {phase} {tlo})
Vlo_qn lo_qn 0 pulse(0 {vdd} {start+3*tlo/4-lead}   {edge} {edge} {phase} {tlo})
Vgap_i gap_i 0 pulse(0 {vdd} {start+tlo/3-lead}     {edge} {edge} {gap}   {tlo/2})
Vgap_q gap_q 0 pulse(0 {vdd} {start+tlo/12-lead}    {edge} {edge} {gap}   {tlo/2})

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.csparam fbb={fbb}
.csparam settle={settle}
.csparam stop={settle+tbb}
.csparam gap_middle={start+5*tlo/12+25*tlo}

* The run is started from the control block and the deck holds no .tran or
* .meas line, because batch mode otherwise repeats the transient at exit and
* measures twice.
.control
save v(out_p) v(out_n) v(bbi_p) v(bbi_n) i(Vdd)
save @n.xcore.xgmi.xm1.nsg13_lv_nmos[vsat] @n.xcore.xgmi.xm2.nsg13_lv_nmos[vsat]
save @n.xcore.xgmq.xm1.nsg13_lv_nmos[vsat] @n.xcore.xgmq.xm2.nsg13_lv_nmos[vsat]
save @n.xcore.xquadi.xm1.nsg13_lv_nmos[vsat] @n.xcore.xquadi.xm5.nsg13_lv_nmos[vsat]
save @n.xcore.xquadi.xm5.nsg13_lv_nmos[gds]
tran 2p $&stop $&settle 2p

* transconductor headroom, VDS - VDSAT as PSP reports it
let margin_ip = vecmin(@n.xcore.xgmi.xm1.nsg13_lv_nmos[vsat])
let margin_in = vecmin(@n.xcore.xgmi.xm2.nsg13_lv_nmos[vsat])
let margin_qp = vecmin(@n.xcore.xgmq.xm1.nsg13_lv_nmos[vsat])
let margin_qn = vecmin(@n.xcore.xgmq.xm2.nsg13_lv_nmos[vsat])
let margin_i = margin_ip
if margin_in < margin_i
  let margin_i = margin_in
end
let margin_q = margin_qp
if margin_qn < margin_q
  let margin_q = margin_qn
end
let vds_margin_v = margin_i
if margin_q < vds_margin_v
  let vds_margin_v = margin_q
end

* quad headroom and dump half output resistance in the middle of an I gap
let switch_margin_v = vecmin(@n.xcore.xquadi.xm1.nsg13_lv_nmos[vsat])
let dump_margin_v = vecmin(@n.xcore.xquadi.xm5.nsg13_lv_nmos[vsat])
meas tran dump_gds find @n.xcore.xquadi.xm5.nsg13_lv_nmos[gds] at=$&gap_middle
let dump_rout_kohm = 1e-3/dump_gds

linearize v(out_p) v(out_n) v(bbi_p) v(bbi_n) i(Vdd)
let output = v(out_p) - v(out_n)
let input = v(bbi_p) - v(bbi_n)
let phase = 2*pi*fbb*(time - settle)

* line amplitudes over one baseband period
let in_re = mean(input*cos(phase))
let in_im = mean(input*sin(phase))
let in_amp = 2*sqrt(in_re^2 + in_im^2)
foreach line 83 85 86 87 257
  let re = mean(output*cos($line*phase))
  let im = mean(output*sin($line*phase))
  let line_$line = 2*sqrt(re^2 + im^2)
end

let core_gain_db = db(line_87/in_amp)
let core_image_dbc = db(line_85/line_87)
let core_lo_dbc = db(line_86/line_87)
let core_cim3_dbc = db(line_83/line_87)
let core_lo3_dbc = db(line_257/line_87)
let core_ma = -1e3*mean(i(Vdd))
let out_dc_v = mean(v(out_p))
echo "core_gain_db = $&core_gain_db"
echo "core_image_dbc = $&core_image_dbc"
echo "core_lo_dbc = $&core_lo_dbc"
echo "core_cim3_dbc = $&core_cim3_dbc"
echo "core_lo3_dbc = $&core_lo3_dbc"
echo "core_ma = $&core_ma"
echo "out_dc_v = $&out_dc_v"
echo "vds_margin_v = $&tran1.vds_margin_v"
echo "switch_margin_v = $&tran1.switch_margin_v"
echo "dump_margin_v = $&tran1.dump_margin_v"
echo "dump_rout_kohm = $&tran1.dump_rout_kohm"
.endc

.end
