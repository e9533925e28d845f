* merge_schematic, extracted by Magic
.subckt merge_schematic a b c d y vss
X0 c a xp_s vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.5u pre_layout=0
X1 xp_s a c vss sg13_lv_nmos ad=3p pd=7u as=1p ps=5u w=4u l=0.5u pre_layout=0
X2 d b xp_s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X3 d b xp_s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X4 y c d vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X6 xp_s mid vss rsil l=4u w=4u
X7 mid vss vss rsil l=6u w=4u
C1 mid vss 2e-15
C2 a body 3e-15
C3 body b 6e-15
Rfloat0 body 0 1e15
.ends merge_schematic
C0 a b 1e-15
