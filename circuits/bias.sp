* ----------------------------------------------------------------------------
* bias.sp  constant-gm reference with start-up and output mirrors
* ----------------------------------------------------------------------------

.subckt bias vcm vgate nbias vdd vss

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------

XM1  ngate ngate vss   vss sg13_lv_nmos w=5u   l=1u ng=1   $ unit, gm/ID about 10 at 25 uA
XM2  pgate ngate sref  vss sg13_lv_nmos w=20u  l=1u ng=4   $ K = 4 units
XR1  sref  vss   vss   rppd w=1u l=15.1u                   $ sets gm of XM1 to 1/R
XM3  ngate pgate vdd   vdd sg13_lv_pmos w=10u  l=1u ng=2   $ long channel for mirror accuracy
XM4  pgate pgate vdd   vdd sg13_lv_pmos w=10u  l=1u ng=2   $ same as XM3

* The gate lines are filtered to the rails they are referred to. The core then
* stays off through a fast supply edge until XM7 starts it.
XC1  vdd   pgate cap_cmim w=37u l=37u                      $ 2 pF
XC2  ngate vss   cap_cmim w=37u l=37u                      $ 2 pF

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* A weak pull-up holds kick high while the core is off, so XM7 pulls pgate
* down into ngate. XM6 turns XM7 off once ngate is up.
XM5  kick  vss   vdd   vdd sg13_lv_pmos w=0.5u l=10u ng=1  $ about 2 uA pull-up
XM6  kick  ngate vss   vss sg13_lv_nmos w=2u   l=1u ng=1   $ sinks well above the pull-up
XM7  pgate kick  ngate vss sg13_lv_nmos w=2u   l=0.5u ng=1 $ off by about 0.4 V once running

* ----------------------------------------------------------------------------
* Baseband common mode
* ----------------------------------------------------------------------------

* quarter-scale replica of one transconductor side
* Its sizes follow gm.sp. python3 -m upmixer.sizing_bias reports any that differ.
XM8  vcm   pgate vdd   vdd sg13_lv_pmos w=100u l=1u ng=20  $ 10 x XM4, 250 uA
XM9  vcm   vcm   svcm  vss sg13_lv_nmos w=64u  l=0.5u ng=16 $ a quarter of the transconductor device
XR2  svcm  deg1  vss   rsil w=4u l=50.3u                   $ four transconductor degenerations in series
XR3  deg1  deg2  vss   rsil w=4u l=50.3u                   $ same as XR2
XR4  deg2  deg3  vss   rsil w=4u l=50.3u                   $ same as XR2
XR5  deg3  vss   vss   rsil w=4u l=50.3u                   $ same as XR2
XC3  vcm   vss   cap_cmim w=58u l=58u                      $ 5 pF bypass

* ----------------------------------------------------------------------------
* Driver gate bias
* ----------------------------------------------------------------------------

XM10 vgate pgate vdd   vdd sg13_lv_pmos w=20u  l=1u ng=4   $ 2 x XM4, 50 uA
XM11 vgate vgate svg   vss sg13_lv_nmos w=2.4u l=0.13u ng=1 $ one finger of the driver input device
XR6  svg   vss   vss   rppd w=1u l=23.2u                   $ drop sets the tail VDS
XC4  vgate vss   cap_cmim w=37u l=37u                      $ 2 pF bypass

* ----------------------------------------------------------------------------
* Driver tail bias
* ----------------------------------------------------------------------------

* The tail replica sits under an input replica, so it sees about the VDS of
* the driver's own tail. XM13 runs close to triode, more so at the fast
* corners, so stail sits low and the tails run up to 8 % high (ff_85C_1v32).
XM12 nbias pgate vdd   vdd sg13_lv_pmos w=20u  l=1u ng=4   $ 2 x XM4, 50 uA
XM13 nbias vgate stail vss sg13_lv_nmos w=2.4u l=0.13u ng=1 $ one finger of the driver input device
XM14 stail nbias vss   vss sg13_lv_nmos w=8u   l=0.25u ng=1 $ one finger of the driver tail

.ends bias
