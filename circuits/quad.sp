* ----------------------------------------------------------------------------
* quad.sp  double-balanced switching quad with split dump
* ----------------------------------------------------------------------------

.subckt quad d_p d_n lo_p lo_n gap out_p out_n vss

* switches
* A VT offset between the two switches on one drain moves that drain by the
* offset from one phase to the next, and the drain's 1 pF turns the step into
* an LO-rate current. At 15 um x 0.5 um LO feedthrough reached -30.4 dBc in
* eight samples, so the gate area is four times that, still under half of
* the 45 um x 1.5 um that loaded the LO lines before.
XM1 out_p lo_p d_p vss sg13_lv_nmos w=30u l=1u ng=8  $ 25 uA/um at 0.75 mA, W/L 30, area for LO feedthrough
XM2 out_n lo_n d_p vss sg13_lv_nmos w=30u l=1u ng=8  $ same as XM1
XM3 out_n lo_p d_n vss sg13_lv_nmos w=30u l=1u ng=8  $ same as XM1
XM4 out_p lo_n d_n vss sg13_lv_nmos w=30u l=1u ng=8  $ same as XM1

* dump halves
* Each side's dump is split into one half per load, so both loads carry the
* same current whether the path is in a phase or in its gap. The halves must
* keep the switches' length and current density. At any other VGS the gm drain
* steps at every gap edge, and 3fLO - fBB rose to -12 dBc when the dumps were
* drawn at 2 um against 0.5 um switches.
XM5 out_p gap d_p vss sg13_lv_nmos w=15u l=1u ng=4  $ half switch width, same density and length
XM6 out_n gap d_p vss sg13_lv_nmos w=15u l=1u ng=4  $ same as XM5
XM7 out_p gap d_n vss sg13_lv_nmos w=15u l=1u ng=4  $ same as XM5
XM8 out_n gap d_n vss sg13_lv_nmos w=15u l=1u ng=4  $ same as XM5

.ends quad
