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
for the gain, CIM3, 3fLO - fBB and OP1dB, and by at most 1 dB for lines more
than 55 dB below the wanted line (image, LO feedthrough). Every row's margin
is read against the CI figure with this tolerance in mind.

## 3 Comparison on the first cut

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

That run took 15.5 CPU-minutes (user time, with three other simulations on
the machine), against 32 CPU-minutes for the reference settings at tt alone.
