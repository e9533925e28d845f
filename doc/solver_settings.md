# Solver settings of the tone and imbalance benches

## 1 Settings

The tone and imbalance benches run their transient with reltol 1e-3 and a
5 ps maximum step, set in each deck's control block ahead of the transient.
Every other bench keeps the configuration's reltol 1e-4. The tone bench holds
six steps: the 100 mVpp step and linear outputs of -7, -4, -1, +2 and +5 dBm at
the typical corner's gain. The first cut's seventh step, at -10 dBm, gave
-10.4 dBm at tt like the 100 mVpp step and was removed. `make tone-reference`
reruns the tone bench at tt with reltol 1e-4 and a 2 ps maximum step.

## 2 Tolerance

A figure at CI's settings may differ from the reference run by at most 0.3 dB
for the gain, OP1dB and 3fLO - fBB, 0.1 mW for the supply power and 0.01 V for
the headroom and stress figures. Lines more than 65 dB below the wanted line
(CIM3 of the present circuit, image, LO feedthrough) may differ by up to 3.5 dB,
because the solver's error is then a large share of the line. CIM3 at tt then
still lies more than 15 dB inside the specification's -50 dBc. Each row's
margin is read against the CI figure with this tolerance in mind.

## 3 Comparison on the present circuit

The following table compares the tone bench at tt on the circuits of commit
e1eb00b, with the drawn core of 30 um by 1 um switches (fingers merged), the
TSPC counter and the other blocks on their schematics. The reference column
is one `signoff sim ... tone --corner tt --at reference=1` run (reltol 1e-4,
2 ps maximum step, build/tone_reference) on those circuits. The CI column is
the tone bench at tt in the CI run of commit e1eb00b.

| Figure | Reference | CI settings | Difference |
|---|---|---|---|
| SSB gain at 100 mVpp (dB) | 9.609 | 9.609 | 0.000 |
| Wanted over image at 100 mVpp (dB) | 64.90 | 65.04 | +0.14 |
| CIM3 at -6 dBm (dBc) | -72.94 | -72.44 | +0.50 |
| 3fLO - fBB at -6 dBm (dBc) | -47.85 | -48.07 | -0.22 |
| Image rejection at -6 dBm (dB) | 65.53 | 65.76 | +0.23 |
| LO feedthrough at -6 dBm (dBc) | -67.62 | -67.65 | -0.03 |
| Output 1 dB compression (dBm) | +2.268 | +2.266 | -0.002 |
| Supply power (mW) | 36.387 | 36.401 | +0.014 |
| Transconductor VDS - VDSAT (V) | 0.1558 | 0.1558 | 0.0000 |
| Largest VDS or VGS (V) | 1.2255 | 1.2258 | +0.0003 |

Every figure lies within the tolerance of section 2. The reference run took
26 minutes with two other simulations on the machine, against 12 minutes for
the CI run's tt tone bench with eight.

## 4 Comparison on the first drawn core

The following table compares the tone bench at tt on the circuits of commit
a2c8b8b, with the drawn core (fingers merged) and the other blocks on their
schematics. The reference column is one `make tone-reference` run
(`signoff sim ... tone --corner tt --at reference=1`), with reltol 1e-4 and a
2 ps maximum step. The CI column is one `signoff sim` run of the tone bench at
tt with CI's settings on the same files, which gives the same figures as the
CI run.

| Figure | Reference | CI settings | Difference |
|---|---|---|---|
| SSB gain at 100 mVpp (dB) | 9.027 | 9.025 | -0.002 |
| Wanted over image at 100 mVpp (dB) | 54.55 | 54.62 | +0.07 |
| CIM3 at -6 dBm (dBc) | -70.76 | -73.86 | -3.10 |
| 3fLO - fBB at -6 dBm (dBc) | -40.93 | -41.02 | -0.09 |
| Image rejection at -6 dBm (dB) | 57.75 | 57.52 | -0.23 |
| LO feedthrough at -6 dBm (dBc) | -63.86 | -63.91 | -0.05 |
| Output 1 dB compression (dBm) | +1.814 | +1.817 | +0.003 |
| Supply power (mW) | 38.806 | 38.804 | -0.002 |
| Transconductor VDS - VDSAT (V) | 0.1316 | 0.1317 | +0.0001 |
| Largest VDS or VGS (V) | 1.2037 | 1.2029 | -0.0008 |

The reference run took 24.6 CPU-minutes and the CI-settings run 10.6, both
with other simulations on the machine. CIM3 moved by 3.1 dB at -71 dBc, within
the tolerance of section 2 but more than on the first cut, where it sat at
-65 dBc and moved by 0.1 dB.

## 5 Comparison on the first cut

The following table compares the first cut (commit 5336135, schematic) at tt.
The reference column is that commit's CI run, with reltol 1e-4, a 2 ps
maximum step and the seven-step schedule. The CI column is one `signoff sim`
run of the tone bench at tt with reltol 1e-3, a 5 ps maximum step and six
steps, on the same circuits.

| Figure | Reference | CI settings | Difference |
|---|---|---|---|
| SSB gain at 100 mVpp (dB) | 8.66 | 8.66 | 0.00 |
| Wanted over image at 100 mVpp (dB) | 60.4 | 60.8 | +0.4 |
| CIM3 at -6 dBm (dBc) | -64.9 | -64.80 | +0.1 |
| 3fLO - fBB at -6 dBm (dBc) | -43.9 | -43.76 | +0.14 |
| Output 1 dB compression (dBm) | +2.59 | +2.59 | 0.00 |
| Supply power (mW) | 26.9 | 26.91 | 0.0 |

That run took 15.5 CPU-minutes, against 32 CPU-minutes for the reference
settings at tt alone.
