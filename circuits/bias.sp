* ----------------------------------------------------------------------------
* bias.sp  constant-gm reference, vcm loop and driver bias
* ----------------------------------------------------------------------------

.subckt bias vcm vgate nbias vdd vss

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------

* XM1 is the driver input device at its own length and current density, so
* the driver's gm follows 1/R of XR1 and not the mobility.
* XM1 and XM2 sit under cascodes from vgate. At 0.13 um their drain voltage
* moves the current, and uncascoded XM2's VDS followed the supply from 0.41 to
* 0.61 V, which moved gm by 14 % between 1.08 and 1.32 V.
XM1  d1    ngate vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ half a driver finger, 21 uA/um at 25 uA
XM2  d2    ngate sref  vss sg13_lv_nmos w=4.8u l=0.13u ng=4 $ K = 4 units
XM20 ngate vgate d1    vss sg13_lv_nmos w=4.8u l=0.13u ng=4 $ cascode, drain of XM1 near the driver input's VDS
XM21 pgate vgate d2    vss sg13_lv_nmos w=4.8u l=0.13u ng=4 $ same as XM20
XR1  sref  vss   vss   rppd w=1u l=14.2u                   $ sets gm of XM1 to 1/R, 25 uA at tt
XM3  ngate pgate vdd   vdd sg13_lv_pmos w=10u  l=1u ng=2   $ long channel for mirror accuracy
XM4  pgate pgate vdd   vdd sg13_lv_pmos w=10u  l=1u ng=2   $ same as XM3

* The gate lines are filtered to the rails they are referred to. The core then
* stays off through a fast supply edge until XM7 starts it.
XC1  vdd   pgate cap_cmim w=37u l=37u                      $ 2 pF
XC2  ngate vss   cap_cmim w=37u l=37u                      $ 2 pF

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* kick compares the core's current with XM4's. XM22 under XM6 copies half of
* XM1 under its cascode and sinks kick, against a weak pull-up and an eighth of
* XM4. While XM7 carries XM4's current, or the cascodes starve the core with
* ngate up, kick stays high and XM7 keeps pulling pgate down.
XM5  kick  vss   vdd   vdd sg13_lv_pmos w=0.5u  l=10u ng=1  $ about 2 uA, lifts kick with no current
XM23 kick  pgate vdd   vdd sg13_lv_pmos w=1.25u l=1u ng=1   $ XM4 / 8
XM6  kick  vgate skick vss sg13_lv_nmos w=2.4u  l=0.13u ng=2 $ half of XM20
XM22 skick ngate vss   vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ half of XM1, would pass 12 uA
XM7  pgate kick  vss   vss sg13_lv_nmos w=1u    l=1u ng=1   $ weak, so it leaks nothing at ff_85C_1v32

* ----------------------------------------------------------------------------
* Baseband common mode
* ----------------------------------------------------------------------------

* Quarter replica of one transconductor side under a quarter switch, with its
* share of one load. The loop holds the replica's degeneration drop at vdd/9,
* so the core current is that voltage over rsil, and the load drop is vdd/6
* by the ratio of the rsil loads to the degenerations.
XR2  vdd   rl1   vss   rsil w=5u l=94.4u                  $ eight loads in series, I/4 on 8 R gives the 2 I R drop
XR3  rl1   rl2   vss   rsil w=5u l=94.4u                  $ same as XR2
XR4  rl2   rl3   vss   rsil w=5u l=94.4u                  $ same as XR2
XR5  rl3   rl4   vss   rsil w=5u l=94.4u                  $ same as XR2
XR6  rl4   rl5   vss   rsil w=5u l=94.4u                  $ same as XR2
XR7  rl5   rl6   vss   rsil w=5u l=94.4u                  $ same as XR2
XR8  rl6   rl7   vss   rsil w=5u l=94.4u                  $ same as XR2
XR9  rl7   rload vss   rsil w=5u l=94.4u                  $ same as XR2
XM8  rload vdd   rsw   vss sg13_lv_nmos w=7.5u l=1u ng=2    $ a quarter switch, gate at vdd
XM9  rsw   vcm   svcm  vss sg13_lv_nmos w=284u l=0.5u ng=71 $ a quarter transconductor device
XR10 svcm  deg1  vss   rsil w=4u l=100.8u                  $ four degenerations in series
XR11 deg1  deg2  vss   rsil w=4u l=100.8u                  $ same as XR10
XR12 deg2  deg3  vss   rsil w=4u l=100.8u                  $ same as XR10
XR13 deg3  vss   vss   rsil w=4u l=100.8u                  $ same as XR10

* set point, vdd/9
XR14 vdd   div1  vss   rhigh w=1u l=14.7u                  $ 20 kohm unit
XR15 div1  div2  vss   rhigh w=1u l=14.7u                  $ same as XR14
XR16 div2  div3  vss   rhigh w=1u l=14.7u                  $ same as XR14
XR17 div3  div4  vss   rhigh w=1u l=14.7u                  $ same as XR14
XR18 div4  div5  vss   rhigh w=1u l=14.7u                  $ same as XR14
XR19 div5  div6  vss   rhigh w=1u l=14.7u                  $ same as XR14
XR20 div6  div7  vss   rhigh w=1u l=14.7u                  $ same as XR14
XR21 div7  vset  vss   rhigh w=1u l=14.7u                  $ same as XR14
XR22 vset  vss   vss   rhigh w=1u l=14.7u                  $ same as XR14
XC5  vset  vss   cap_cmim w=37u l=37u                      $ 2 pF, filters the supply

* error amplifier
* PMOS pair for the 0.13 V input level. svcm drives the output side, so vcm
* falls as the replica current grows.
XM15 amir  vset  atail vdd sg13_lv_pmos w=40u l=1u ng=8    $ 25 uA, long for gain
XM16 vcm   svcm  atail vdd sg13_lv_pmos w=40u l=1u ng=8    $ same as XM15
XM17 amir  amir  vss   vss sg13_lv_nmos w=8u  l=2u ng=2    $ mirror
XM18 vcm   amir  vss   vss sg13_lv_nmos w=8u  l=2u ng=2    $ same as XM17
XM19 atail pgate vdd   vdd sg13_lv_pmos w=20u l=1u ng=4    $ 2 x XM4, 50 uA
XC3  vcm   vss   cap_cmim w=58u l=58u                      $ 5 pF, dominant pole of the loop

* ----------------------------------------------------------------------------
* Driver gate bias
* ----------------------------------------------------------------------------

XM10 vgate pgate vdd   vdd sg13_lv_pmos w=20u  l=1u ng=4   $ 2 x XM4, 50 uA
XM11 vgate vgate svg   vss sg13_lv_nmos w=2.4u l=0.13u ng=1 $ one finger of the driver input device
XR23 svg   vss   vss   rppd w=1u l=23.2u                   $ drop sets the tail VDS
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
