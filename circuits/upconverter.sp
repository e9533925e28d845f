* ----------------------------------------------------------------------------
* upconverter.sp  quadrature upconverter top level
* ----------------------------------------------------------------------------

.include "lo_gen.sp"
.include "mixer_core.sp"
.include "out_driver.sp"
.include "bias.sp"

.subckt upconverter bbi_p bbi_n bbq_p bbq_n vcm ck3i_p ck3i_n ck3q_p ck3q_n rf_p rf_n vdd vss

* blocks
xlo    ck3i_p ck3i_n ck3q_p ck3q_n lo_ip lo_in lo_qp lo_qn gap_i gap_q vdd vss lo_gen
xcore  bbi_p bbi_n bbq_p bbq_n lo_ip lo_in lo_qp lo_qn gap_i gap_q mix_p mix_n vdd vss mixer_core
xdrv   mix_p mix_n rf_p rf_n vgate nbias vdd vss out_driver
xbias  vcm vgate nbias vdd vss bias

* estimated wire loads
* About 0.2 fF/um of Metal3 over substrate. The six LO lines run about 50 um
* from the drivers to the core's edge, the core outputs 60 um to the driver,
* and the open drains 100 um to the pad ring. The lines inside the drawn core
* come from its extraction.
Cw_lo_ip  lo_ip  vss 10f
Cw_lo_in  lo_in  vss 10f
Cw_lo_qp  lo_qp  vss 10f
Cw_lo_qn  lo_qn  vss 10f
Cw_gap_i  gap_i  vss 10f
Cw_gap_q  gap_q  vss 10f
Cw_mix_p  mix_p  vss 12f
Cw_mix_n  mix_n  vss 12f
Cw_rf_p   rf_p   vss 20f
Cw_rf_n   rf_n   vss 20f
Cw_vgate  vgate  vss 20f
Cw_nbias  nbias  vss 20f
Cw_vcm    vcm    vss 20f

.ends upconverter
