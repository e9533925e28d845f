* ----------------------------------------------------------------------------
* gm.sp  source-degenerated NMOS transconductor, one path
* ----------------------------------------------------------------------------

.subckt gm in_p in_n d_p d_n vss

* input pair
XM1 d_p in_p s_p vss sg13_lv_nmos w=256u l=0.5u ng=64  $ gm/ID 14 at 1 mA, L for offset
XM2 d_n in_n s_n vss sg13_lv_nmos w=256u l=0.5u ng=64  $ same as XM1

* degeneration
XR1 s_p vss vss rsil w=4u l=50.4u  $ 90 ohm, 0.09 V at 1 mA, gm*R about 1.2
XR2 s_n vss vss rsil w=4u l=50.4u  $ same as XR1

.ends gm
