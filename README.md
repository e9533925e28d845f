# Quadrature upconverter for an LTE handset transmitter

This IP translates baseband I and Q to 782 MHz on IHP SG13G2 (sg13_lv devices,
1.2 V) and drives the 100 Ω differential input of an off-chip power amplifier
through a centre-tapped balun of 4:1 impedance ratio (400 nH primary, 100 nH
secondary, Q of 20), for which the gain and compression figures hold. Its LO
is a 33 % duty-cycle four-phase LO made on chip from the 3xLO clocks. The
three-level drive of each double-balanced quad then has no third harmonic, so
CIM3 is met without a 3LO filter. The output is I·cos(ωt) − Q·sin(ωt), so a
baseband with I = cos(bt) and Q = +sin(bt) comes out on the upper sideband.

```
bbi_p/n ─▶ gm I ─▶ quad I + dump I ─┐
                                    ├─▶ rsil loads ─▶ MIM ─▶ out_driver ─▶ rf_p/n ─▶ balun ─▶ 100 Ω
bbq_p/n ─▶ gm Q ─▶ quad Q + dump Q ─┘
ck3i_p/n, ck3q_p/n ─▶ lo_gen ─▶ lo_ip lo_in gap_i, lo_qp lo_qn gap_q
bias ─▶ driver tails and gate bias, vcm (baseband common mode)
```

Every LO line is a transmission-gate mux selected by its path's 3xLO clocks,
followed by three inverters. Each handover has one rising and one falling line
set off by the same clock edge through identical stages, so every width is the
spacing of two clock edges over P/N skew, supply and temperature. The mux
inputs come from a self-starting divide-by-three of TSPC flip-flops, with a
half-latch copy of each slot 60 LO degrees later, and only have to hold still
around the select edges. The quad switches are 30 µm by 1 µm, the least gate
that keeps LO feedthrough in every mismatch sample, because the LO lines'
gate load sets the generator's edges and 3fLO − fBB. A loop in the bias block holds the drop across
a replica's rsil degeneration at vdd/9, so the core current is a voltage over
rsil and the load drop is vdd/6 by the rsil ratio. The driver is biased from a
reference device of its own length and current density, cascoded so that its
gm does not follow the supply. Every bench that drives rf_p and rf_n loads
each with its bond pad (90 fF) and the kit's 2 kV ESD diodes to vdd and vss
(benches/pad.inc). The mixer core is drawn common-centroid by
layout/mixer_core.py, with one degeneration resistor a transconductor unit,
vdd and vss on TopMetal1 straps pinned at both ends and each LO line fed at
the centre of its column, and simulated from its extraction. Its wiring is
shown once on signoff's own extraction with resistance by the wiring bench
(signoff/mixer_core_rc.toml, design note "Mixer core wiring").

## 1 Results

All figures are from the sign-off run of CI (`.ci/run`, which runs `make
check`) on a clean clone of commit e6ee542, with the pads and ESD diodes on
rf_p and rf_n. The mixer core is the drawn layout with 30 µm by 1 µm
switches, extracted with its fingers merged, and the LO generator, driver and
bias are schematics. Every configuration ends in SIGNOFF OPEN or PASS, and
every binding row is met at every corner. That run took 35 minutes on 8 cores
and 176.7 CPU-minutes (174.4 user and 2.3 system of the children from
`times`), within the budget of 200. The commit after it changes one comment
in circuits/bias.sp, with the planted start-up fault's context, and the
documents. The datasheet (doc/datasheet.rst) gives the figures by row, with
the model's.

The whole upconverter gives the following figures in the tone bench.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| SSB gain at 100 mVpp (dB) | 9.61 | 9.43 | 6.92 | 10.02 | 12.33 | at least 6 |
| Wanted over image at 100 mVpp (dB) | 65.0 | 48.3 | 62.0 | 66.7 | 71.8 | at least 20 |
| CIM3 at -6 dBm (dBc) | -72.4 | -70.8 | -64.5 | -79.5 | -78.1 | at most -50 |
| 3fLO - fBB at -6 dBm (dBc) | -48.1 | -42.8 | -43.3 | -51.5 | -54.4 | at most -45 (stretch) |
| Output 1 dB compression (dBm) | +2.27 | +2.55 | +1.57 | +1.52 | +2.49 | at least -3 |
| Transconductor VDS - VDSAT (V) | 0.156 | 0.074 | 0.071 | 0.220 | 0.260 | at least 0 |
| Largest VDS or VGS (V) | 1.23 | 1.29 | 1.09 | 1.32 | 1.35 | at most 1.65 |
| Supply power (mW) | 36.4 | 26.5 | 28.9 | 51.0 | 47.6 | at most 40 at tt |

The solver settings of the tone and imbalance benches, and their comparison
with a reltol 1e-4, 2 ps run, are in doc/solver_settings.md. CIM3 below
-65 dBc is read with a 3.5 dB tolerance there. On the circuits of commit
e1eb00b every tone figure at tt lies within that tolerance of the reference
run, CIM3 by 0.5 dB and 3fLO - fBB by 0.22 dB. The eight
mismatch samples of the imbalance bench at tt give an image rejection of 45.3
to 58.4 dB (limit at least 35 dB) and an LO feedthrough of -46.5 to -38.7 dBc
(limit at most -30 dBc).

The LO generator bench, with the drawn core as its load, gives the following
figures. Start and slack include runs with a 5 % duty error on both clocks
alike.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| Width error (ps) | 0.60 | 2.33 | 1.18 | 0.40 | 0.47 | at most 3 |
| I/Q skew (ps) | 0.93 | 2.19 | 1.09 | 0.27 | 0.29 | at most 1 at tt, 5 elsewhere |
| Crossing below vdd (V) | 0.065 | 0.038 | 0.054 | 0.105 | 0.085 | at most 0.15 |
| Setup slack (ps) | 48.6 | 14.7 | 41.9 | 65.1 | 67.9 | at least 0 |
| Hold slack (ps) | 14.2 | 28.0 | 18.0 | 9.0 | 9.3 | at least 0 |
| Start from the worst state (cycles) | 2 | 2 | 2 | 1 | 1 | at most 4 |
| LO generator power (mW) | 13.1 | 10.2 | 10.5 | 17.1 | 16.8 | |

The core bench drives the extracted core with ideal LO lines at the -6 dBm
output level of its own chain, into the real driver, pads and balun, in three
common-mode cases (vcm and 25 mV either side). It gives the following
figures, the margins being the worst over the three cases.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| Core gain (dB) | -7.25 | -6.64 | -8.53 | -7.69 | -6.06 | |
| Driver gain (dB) | 17.00 | 16.32 | 15.66 | 17.78 | 18.46 | |
| Core CIM3 at -6 dBm (dBc) | -70.4 | -68.2 | -63.4 | -73.8 | -77.6 | at most -50 |
| Core 3fLO - fBB (dBc) | -47.4 | -48.0 | -45.8 | -46.0 | -48.8 | |
| Switch VDS - VDSAT (V) | 0.115 | 0.206 | 0.089 | 0.033 | 0.119 | at least 0 |
| Dump half VDS - VDSAT (V) | 0.109 | 0.199 | 0.081 | 0.027 | 0.114 | at least 0 |
| Transconductor VDS - VDSAT (V) | 0.159 | 0.073 | 0.053 | 0.227 | 0.280 | at least 0 |

The wiring bench runs the core extracted with resistance, finger by finger,
through an operating point and one pair of handovers. It gives the following
figures, and its configuration ends in SIGNOFF PASS.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| Largest drop on vdd or vss (mV) | 2.37 | 2.30 | 1.65 | 2.62 | 3.65 | at most 5 |
| Source spread in one device (mV) | 2.03 | 1.97 | 1.41 | 2.24 | 3.13 | at most 5 |
| Unit current spread (%) | 0.24 | 0.28 | 0.17 | 0.22 | 0.37 | at most 0.5 |
| I against Q current (%) | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | at most 0.5 |
| Tap skew along a line (ps) | 0.04 | 0.03 | 0.05 | 0.07 | 0.04 | at most 1 |
| Handover skew (ps) | 0.10 | 0.08 | 0.16 | 0.23 | 0.09 | at most 1 |

The stretch row on 3fLO - fBB is missed at ss_m40C_1v08 and sf_85C_1v08.
The lo3_split bench on one chain (extracted core, `make lo3-split` on the
circuits of that commit) gives -48.3 dBc at tt with the generator's lines
and -62.6 dBc with bench lines, and -42.9 against -62.5 dBc at
ss_m40C_1v08, so the generator's line shape still sets it (design
note "3fLO - fBB of the LO generator against bench lines"). A dump half gives
10.7 kOhm at tt against the project's 25 kOhm, which stays pending, and does
not decide 3fLO - fBB. The reference current settles within 0.27 us of
supply ramps from 10 ns to 100 us, and within 1.06 us of a release from the
zero-current state with the supply up (limit 2 us, startup bench,
schematic), and the vcm loop has 22.2 to 24.1 dB
of loop gain and 91 to 93 degrees of phase margin over the corners. The drawn
core is 65,398 um2 (543.8 um by 120.3 um), clean in the kit's KLayout DRC and
matched in LVS. The block benches at the crossings of the ranges are in
doc/crossings.md, run before the pads and the redraw. signoff/pending lists
every row still missed, with its reason, and doc/failures.md the causes found
so far.

![Mixer core layout](doc/plots/core_layout.png)

The behavioural model (upmixer/model.py) takes its parameters at each corner
from block decks of the same CI run (benches/model_blocks.sp and
benches/model_lo.sp): the transconductors' transfer under switching, each
path's steering from the core's short-circuit output current, the LO
crossings, the load and driver responses, the driver's compression and the
output noise from .noise. At tt it also runs the whole circuit on transistors
for one step near -6 dBm, and in the CI run of commit e6ee542 its CIM3 there
stands 2.07 dB from the transistors' (extracted core, limit 3 dB). Its worst
CIM3 at -6 dBm over the corners is -65.6 dBc at sf_85C_1v08. Its figures at every corner, its
LTE-20 ACLR and EVM and its noise estimate are in the datasheet
(doc/datasheet.rst), and every figure that it prints says that it comes from
the model. `make duty50` compares the 33 % LO with a 50 % LO on the extracted
core, and doc/duty50.md records that run with the model's comparison through a
power amplifier.

## 2 Use

The tone bench at the typical corner prints its figures with

    make tone

and the whole test, the product code's tests followed by the sign-off of every
configuration in signoff/, runs with

    make check

Both install the Python packages of requirements.txt first. Sign-off needs the
`signoff` command, with ngspice, Magic, netgen, KLayout, `PYTHON_EXE` (a Python
with the klayout module) and the IHP SG13G2 kit under `PDK_ROOT`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which CI prints. `.ci/run`
installs what the test needs and runs `make check` from a clean state.

The other targets are as follows.

| Target | Does |
|---|---|
| make sizes | Reruns the sizing scripts, which derive the device sizes from gm/ID and delay tables of the kit's models |
| make gds | Draws the mixer core into build/gds/mixer_core.gds |
| make extracted | Extracts the drawn core and merges its fingers into build/extracted/mixer_core_merged.spice |
| make tone-reference | Runs the tone bench at tt with reltol 1e-4 and a 2 ps step |
| make crossings | Runs the lo, core, driver and startup benches at the crossings of benches/crossings.toml |
| make duty50 | Runs the chain with a 33 % and a 50 % LO at tt and ff_m40C_1v32 on the extracted core, and writes build/duty50/summary.md |
| make datasheet | Draws the datasheet's plots into doc/plots/ from the last sign-off run and the drawn core |
| make lo, core, driver, startup, imbalance | Runs one bench at tt |
| make wiring | Runs the wiring bench at tt on the core extracted with resistance |
| make core-rc | Runs the core bench at tt and ff_85C_1v32 on the core extracted with resistance, finger by finger |
| make startup-top | Runs the bias start-up cases in the whole upconverter, clocks stopped, at every corner |
| make lo3-split | Runs one chain with the generator's LO lines and with bench lines at every corner, and writes build/lo3_split/summary.md |

## 3 Files

The project is laid out as the following table shows.

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a block, hand-written SPICE, and the top level upconverter.sp |
| benches/ | ngspice decks of the tone, imbalance, startup, startup_top, lo, core, driver, model and duty50 benches, and the crossing corners |
| layout/ | The mixer core's gdstk layout script, its PCell runner, the finger merge and the layout picture |
| upmixer/ | Sizing scripts, FFT and sideband code, loop-gain bench, post-processing of the benches, the behavioural model with its bench and LTE-20 code, and the plot generator |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests of the product code, their cases, and the planted faults |
| doc/ | Datasheet and its plots, design review record, design failures, solver settings, crossings and the 50 % LO record |
