# Quadrature upconverter for an LTE handset transmitter

This IP translates baseband I and Q to 782 MHz on IHP SG13G2 (sg13_lv devices,
1.2 V) and drives the 100 Ω differential input of an off-chip power amplifier
through a centre-tapped balun. Its LO is a 33 % duty-cycle four-phase LO made on
chip by a divide-by-three of TSPC flip-flops. The three-level drive of each
double-balanced quad then has no third harmonic, so CIM3 is met without a 3LO
filter. The output is I·cos(ωt) − Q·sin(ωt), so a baseband with I = cos(bt)
and Q = +sin(bt) comes out on the upper sideband.

```
bbi_p/n ─▶ gm I ─▶ quad I + dump I ─┐
                                    ├─▶ rsil loads ─▶ MIM ─▶ out_driver ─▶ rf_p/n ─▶ balun ─▶ 100 Ω
bbq_p/n ─▶ gm Q ─▶ quad Q + dump Q ─┘
ck3i_p/n, ck3q_p/n ─▶ lo_gen ─▶ lo_ip lo_in gap_i, lo_qp lo_qn gap_q
bias ─▶ driver tails and gate bias, vcm (baseband common mode)
```

## 1 Results

All figures are from the schematic, from the sign-off run of CI (`make check`)
on a clean clone of commit 5336135. That run took 69 minutes on 8 cores and
406 CPU-minutes.

The whole upconverter gives the following figures in the tone bench.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| SSB gain at 100 mVpp (dB) | 8.66 | 7.37 | 5.21 | 6.72 | 9.84 | at least 6 |
| Wanted over image at 100 mVpp (dB) | 60.4 | 48.9 | 61.0 | 60.8 | 64.0 | at least 20 |
| CIM3 at -6 dBm (dBc) | -64.9 | -55.5 | -58.4 | -68.2 | -63.2 | at most -50 |
| 3fLO - fBB at -6 dBm (dBc) | -43.9 | -28.1 | -43.4 | -35.3 | -46.0 | at most -45 (stretch) |
| Output 1 dB compression (dBm) | +2.59 | +2.07 | above +0.63 | +2.04 | +3.21 | at least -3 |
| Supply power (mW) | 26.9 | | | | | at most 40 |

Where no step reached 1 dB of compression, the table gives the top step's
output as a bound. The eight mismatch samples of the imbalance bench at tt
give an image rejection of 32.5 to 52.5 dB (limit at least 35 dB) and an LO
feedthrough of -51.1 to -37.0 dBc (limit at most -30 dBc).

The LO generator bench gives the following figures.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| Width error (ps) | 1.11 | 32.5 | 6.45 | 1.04 | 2.21 | at most 3 |
| I/Q skew (ps) | 0.76 | 1.34 | 0.93 | 0.76 | 0.78 | at most 1 at tt, 5 elsewhere |
| Crossing below vdd (V) | 0.010 | 0.016 | 0.006 | 0.022 | 0.015 | at most 0.15 |
| Setup slack (ps) | 122.6 | 21.1 | 83.9 | 172.3 | 178.5 | at least 0 |
| Hold slack (ps) | 129.8 | 150.4 | 136.0 | 117.8 | 111.8 | at least 0 |
| Start from the worst state (cycles) | 2 | 6 | 2 | 2 | 2 | at most 4 |

The reference current settles within 0.22 to 0.40 us of the slower supply
ramp at every corner (limit 2 us). In the core bench, with an ideal LO, the
quad switches keep 0.021 V of VDS - VDSAT at tt but lose 0.092 V at
sf_85C_1v08, and a dump half gives 3.24 kOhm at tt against 25 kOhm.
signoff/pending lists every row still missed, with its reason, and
doc/failures.md the causes found so far.

## 2 Use

The tone bench at the typical corner prints its figures with

    make tone

and the whole test, the product code's tests followed by the sign-off of every
configuration in signoff/, runs with

    make check

Sign-off needs the `signoff` command, with ngspice and the IHP SG13G2 kit under
`PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which
CI prints. `make sizes` reruns the sizing scripts, which derive the device
sizes from gm/ID and delay tables of the kit's models. `.ci/run` installs what
the test needs and runs `make check` from a clean state.

## 3 Files

The project is laid out as the following table shows.

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a block, hand-written SPICE, and the top level upconverter.sp |
| benches/ | ngspice decks of the tone, imbalance, startup, lo, core and driver benches |
| upmixer/ | Sizing scripts, FFT and sideband code, post-processing of the benches |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the product code, and the planted faults |
| doc/ | Design review record and design failures |
