* ----------------------------------------------------------------------------
* quad.sp  double-balanced switching quad with split dump
* ----------------------------------------------------------------------------

.subckt quad d_p d_n lo_p lo_n gap out_p out_n vss

* switches
XM1 out_p lo_p d_p vss sg13_lv_nmos w=15u l=0.5u ng=4  $ 50 uA/um at 0.75 mA, W/L 30, short gate for a light LO line
XM2 out_n lo_n d_p vss sg13_lv_nmos w=15u l=0.5u ng=4  $ same as XM1
XM3 out_n lo_p d_n vss sg13_lv_nmos w=15u l=0.5u ng=4  $ same as XM1
XM4 out_p lo_n d_n vss sg13_lv_nmos w=15u l=0.5u ng=4  $ same as XM1

* dump halves
* Each side's dump is split into one half per load, so both loads carry the
* same current whether the path is in a phase or in its gap. The halves must
* keep the switches' length and current density. At any other VGS the gm drain
* steps at every gap edge, and 3fLO - fBB rose to -12 dBc when the dumps were
* drawn at 2 um against 0.5 um switches.
XM5 out_p gap d_p vss sg13_lv_nmos w=7.5u l=0.5u ng=2  $ half switch width, same density and length
XM6 out_n gap d_p vss sg13_lv_nmos w=7.5u l=0.5u ng=2  $ same as XM5
XM7 out_p gap d_n vss sg13_lv_nmos w=7.5u l=0.5u ng=2  $ same as XM5
XM8 out_n gap d_n vss sg13_lv_nmos w=7.5u l=0.5u ng=2  $ same as XM5

.ends quad
