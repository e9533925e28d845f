# 3fLO - fBB of the LO generator against bench lines

## 1 Design

Each handover of the LO generator has one rising and one falling line set
off by one clock edge, so a delay common to one clock's edges adds no odd
harmonic. What the generator can still add to 3fLO - fBB is the shape of its
lines at the switch gates. While both gates of a handover are high, the
transconductor drain's common mode moves, and the charge of its capacitance
leaves through the phase switch at one edge of a phase and through the dump
pair at the other. The lo3_split bench separates that share from the core's
own.

## 2 Testbench

The lo3_split bench (benches/lo3_split.sp, configuration
benches/lo3_split.toml) holds the chain of the core bench: the mixer core,
the output driver and bias, the balun and the 100 Ω differential load, with
the baseband through 50 Ω a pin on vcm and the top level's 10 fF wire load
on each LO line. The parameter generator selects the LO lines as follows.

| generator | LO lines |
|---|---|
| 1 | The product's LO generator, driven by the whole-circuit benches' 3xLO clocks (25 ps edges through 100 Ω), started with slot 0 asserted |
| 0 | Bench lines of the core bench, 30 ps edges, every handover crossing at vdd - 0.15 V at its nominal edge |

Both sources stay in the deck, and the one not used is parted from the
lines by 1 GΩ. With bench lines the generator's clocks stay low.

One transient holds two steps of one baseband period, 100 mVpp and 240 mVpp
differential a path, after 30 ns to settle and with a 10 ns guard. It runs at
the tone bench's reltol 1e-3 with a 5 ps step. upmixer/split_post.py takes
the spectra at the balun output and at the core output (mix_p - mix_n) by
the project's FFT code and interpolates 3fLO - fBB at -6 dBm at the balun
output, the level of the lo3_stretch row. The core's ratio is read at the
same input. A run whose steps do not bracket -6 dBm fails. From the last four
LO periods the post script also prints the line shape: the worst crossing
below vdd of a phase and its gap, the largest overshoot above vdd, the
slowest 10 to 90 % rise and fall of any line, and the peak-to-peak movement
of each transconductor drain pair's common mode (drain step).

`make lo3-split` runs both sources at the five sign-off corners and writes
build/lo3_split/summary.md. It needs `make extracted` first, and is not part
of CI.

## 3 Results

The figures below come from the schematic blocks, the core included
(--schematic), with the 30 um x 1 um quad and the line driver of Design
failures, 5.26 (middle stage 21 um and 23 um, last stage 96 um and 40 um).
Each is a single run of `signoff sim benches/lo3_split.toml lo3_split
--schematic` at the corner named. The generator runs are in
build/split_e_CORNER (--at generator=1). The bench lines do not depend on
the generator, and their runs are those of build/split_d_CORNER
(--at generator=1,0). tt, sf_85C_1v08 and ss_m40C_1v08 were run, and
ff_85C_1v32 and ff_m40C_1v32 were not.

| Corner | LO lines | Balun output (dBc) | Core output (dBc) | Crossing below vdd (V) | Overshoot (V) | Rise (ps) | Fall (ps) | Drain step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | generator | -51.7 | -35.3 | 0.061 | 0.056 | 34 | 34 | 64 |
| tt | bench lines | -61.6 | -46.0 | 0.152 | 0.000 | 24 | 24 | 30 |
| sf_85C_1v08 | generator | -45.6 | -32.3 | 0.054 | 0.050 | 40 | 43 | 55 |
| sf_85C_1v08 | bench lines | -56.8 | -44.9 | 0.151 | 0.000 | 24 | 24 | 25 |
| ss_m40C_1v08 | generator | -46.7 | -31.7 | 0.033 | 0.081 | 42 | 46 | 63 |
| ss_m40C_1v08 | bench lines | -61.7 | -46.7 | 0.151 | 0.000 | 24 | 24 | 21 |

The generator costs the following against bench lines, at the balun output.

| Corner | Generator (dBc) | Bench lines (dBc) | Cost (dB) |
|---|---|---|---|
| tt | -51.7 | -61.6 | 9.9 |
| sf_85C_1v08 | -45.6 | -56.8 | 11.2 |
| ss_m40C_1v08 | -46.7 | -61.7 | 14.9 |

The generator stays within the -45 dBc of the lo3_stretch row at the three
corners run, by 0.6 dB at sf_85C_1v08. Its figure on the signed-off chain comes from the
tone bench, which was not run with this driver. The generator's lines
still rise before their neighbours fall, so both switches of a handover
are on together and the drain's common mode moves two to three times as
much as with bench lines. How far the lines can cross below vdd is bounded
by lo_crossing at ff_85C_1v32 (0.122 V in the lo bench), and the slow
corners, where the lines cross nearest vdd, cost the most.

The middle stage of 20 um and 24 um (commit 8a93aa1, runs
build/split_d_CORNER) gave the figures below.

| Corner | LO lines | Balun output (dBc) | Core output (dBc) | Crossing below vdd (V) | Overshoot (V) | Rise (ps) | Fall (ps) | Drain step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | generator | -50.7 | -34.2 | 0.049 | 0.057 | 34 | 35 | 66 |
| sf_85C_1v08 | generator | -44.5 | -31.2 | 0.043 | 0.051 | 39 | 44 | 58 |
| ss_m40C_1v08 | generator | -45.4 | -30.4 | 0.026 | 0.081 | 42 | 47 | 65 |

The generator of commit 329fac1 on the 45 um x 1.5 um quad, with the
extracted core, gave -41.1 dBc at tt and -40.9 dBc at ss_m40C_1v08 against
-52.8 and -54.2 dBc with bench lines (uncommitted tree of branch wt-lo).
Its lines crossed 0.063 V below vdd at tt and fell in 53 ps, and its drain
step was 74 mV. Drivers tried on that quad are in Design failures, 5.14 to
5.16.
