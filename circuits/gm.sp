* ----------------------------------------------------------------------------
* gm.sp  source-degenerated NMOS transconductor, one path
* ----------------------------------------------------------------------------

.subckt gm in_p in_n d_p d_n vss

* input pair
XM1 d_p in_p s_p vss sg13_lv_nmos w=1136u l=0.5u ng=284  $ gm/ID 23 at 0.75 mA, L for offset
XM2 d_n in_n s_n vss sg13_lv_nmos w=1136u l=0.5u ng=284  $ same as XM1

* degeneration
XR1 s_p vss vss rsil w=4u l=100.8u  $ 178 ohm, vdd/9 at 0.75 mA, gm*R 3
XR2 s_n vss vss rsil w=4u l=100.8u  $ same as XR1

.ends gm
