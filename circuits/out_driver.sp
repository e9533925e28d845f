* ----------------------------------------------------------------------------
* out_driver.sp  cascoded open-drain output driver
* ----------------------------------------------------------------------------

.subckt out_driver in_p in_n rf_p rf_n vgate nbias vdd vss

* AC coupling and gate bias
* Two cells a side, because one cell holds at most 8 pF.
XC1 in_p  g_p   cap_cmim w=57u l=57u                        $ 4.9 pF, with XC3 13 x the gate capacitance
XC3 in_p  g_p   cap_cmim w=57u l=57u                        $ same as XC1
XC2 in_n  g_n   cap_cmim w=57u l=57u                        $ same as XC1
XC4 in_n  g_n   cap_cmim w=57u l=57u                        $ same as XC1
XR1 vgate g_p   vss rppd w=0.5u l=20u                       $ 10 kohm, far above the gate reactance
XR2 vgate g_n   vss rppd w=0.5u l=20u                       $ same as XR1

* input pair
* Biased from the reference's own device (bias XM1) at its length and current
* density, so gm follows 1/R of the reference rppd.
XM1 c_p   g_p   tail vss sg13_lv_nmos w=384u l=0.13u ng=160 $ 8 mA, 21 uA/um as bias XM1
XM2 c_n   g_n   tail vss sg13_lv_nmos w=384u l=0.13u ng=160 $ same as XM1

* tail sinks
XM3 tail  nbias vss vss sg13_lv_nmos w=1280u l=0.25u ng=160 $ 160 x the replica in bias, gm/ID about 14
XM4 tail  nbias vss vss sg13_lv_nmos w=1280u l=0.25u ng=160 $ same as XM3

* cascodes
XM5 rf_p  vdd   c_p vss sg13_lv_nmos w=960u  l=0.13u ng=160 $ less drain capacitance beside the pads, input VDS - VDSAT 0.09 V at sf_85C_1v08
XM6 rf_n  vdd   c_n vss sg13_lv_nmos w=960u  l=0.13u ng=160 $ same as XM5

.ends out_driver
