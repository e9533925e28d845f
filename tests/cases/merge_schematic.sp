* ----------------------------------------------------------------------------
* merge_schematic.sp  two-level cell for the finger merge tests
* ----------------------------------------------------------------------------

.subckt pair in_p in_n d_p d_n vss
XM1 d_p in_p s vss sg13_lv_nmos w=8u l=0.5u ng=2
XM2 d_n in_n s vss sg13_lv_nmos w=8u l=0.5u ng=2
XR1 s vss vss rsil w=4u l=10u
.ends pair

.subckt merge_schematic a b c d y vss
xp a b c d vss pair
XM3 y c d vss sg13_lv_nmos w=2u l=1u ng=1
.ends merge_schematic
