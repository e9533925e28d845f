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

The following figures come from `make lo3-split` on the extracted core with
30 um x 1 um switches, the TSPC counter and the product's line driver (middle
stage 20 um and 24 um, last stage 96 um and 40 um), run on the files of
commit e72e3c9, whose circuits, benches and layout are those of commit
e1eb00b (build/lo3_split, every corner, single runs).

| Corner | LO lines | Balun output (dBc) | Core output (dBc) | Crossing below vdd (V) | Overshoot (V) | Rise (ps) | Fall (ps) | Drain step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | generator | -48.3 | -33.3 | 0.052 | 0.050 | 35 | 36 | 48 |
| tt | bench lines | -62.6 | -47.4 | 0.152 | 0.000 | 24 | 24 | 22 |
| ss_m40C_1v08 | generator | -42.9 | -29.0 | 0.026 | 0.072 | 43 | 49 | 52 |
| ss_m40C_1v08 | bench lines | -62.5 | -48.2 | 0.151 | 0.000 | 24 | 24 | 15 |
| sf_85C_1v08 | generator | -43.2 | -30.4 | 0.046 | 0.045 | 40 | 46 | 44 |
| sf_85C_1v08 | bench lines | -57.7 | -45.9 | 0.151 | 0.000 | 24 | 24 | 18 |
| ff_85C_1v32 | generator | -52.9 | -36.9 | 0.091 | 0.035 | 30 | 30 | 48 |
| ff_85C_1v32 | bench lines | -60.6 | -45.8 | 0.153 | 0.000 | 24 | 24 | 31 |
| ff_m40C_1v32 | generator | -54.7 | -39.3 | 0.071 | 0.047 | 25 | 25 | 51 |
| ff_m40C_1v32 | bench lines | -69.1 | -48.8 | 0.153 | 0.000 | 24 | 24 | 26 |

Cost of the generator against bench lines, at the balun output.

| Corner | Generator (dBc) | Bench lines (dBc) | Cost (dB) |
|---|---|---|---|
| tt | -48.3 | -62.6 | 14.4 |
| ss_m40C_1v08 | -42.9 | -62.5 | 19.7 |
| sf_85C_1v08 | -43.2 | -57.7 | 14.5 |
| ff_85C_1v32 | -52.9 | -60.6 | 7.7 |
| ff_m40C_1v32 | -54.7 | -69.1 | 14.3 |

The generator costs 8 to 20 dB against bench lines, and misses the -45 dBc
of the lo3_stretch row at ss_m40C_1v08 and sf_85C_1v08, as the tone bench
does in the CI run of commit e1eb00b (-42.8 and -43.3 dBc).

The runs below come from the schematic blocks, the core included
(--schematic), with the 30 um x 1 um quad and the product's line driver of
Design failures, 5.26 (middle stage 20 um and 24 um, last stage 96 um and
40 um, commit 8a93aa1). Each is a single run of `signoff sim
benches/lo3_split.toml lo3_split --schematic --at generator=1,0` at the
corner named (build/split_d_CORNER). tt, sf_85C_1v08 and ss_m40C_1v08 were
run, and ff_85C_1v32 and ff_m40C_1v32 were not.

| Corner | LO lines | Balun output (dBc) | Core output (dBc) | Crossing below vdd (V) | Overshoot (V) | Rise (ps) | Fall (ps) | Drain step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | generator | -50.7 | -34.2 | 0.049 | 0.057 | 34 | 35 | 66 |
| tt | bench lines | -61.6 | -46.0 | 0.152 | 0.000 | 24 | 24 | 30 |
| sf_85C_1v08 | generator | -44.5 | -31.2 | 0.043 | 0.051 | 39 | 44 | 58 |
| sf_85C_1v08 | bench lines | -56.8 | -44.9 | 0.151 | 0.000 | 24 | 24 | 25 |
| ss_m40C_1v08 | generator | -45.4 | -30.4 | 0.026 | 0.081 | 42 | 47 | 65 |
| ss_m40C_1v08 | bench lines | -61.7 | -46.7 | 0.151 | 0.000 | 24 | 24 | 21 |

The generator costs 10 to 16 dB against bench lines at the balun output, and
misses the -45 dBc of the lo3_stretch row by 0.5 dB at sf_85C_1v08. Its
lines still rise before their neighbours fall, so both switches of a handover
are on together and the drain's common mode moves two to three times as much
as with bench lines. How far the lines can cross below vdd is bounded by
lo_crossing at ff_85C_1v32 (0.105 V in the lo bench), and the slow corners,
where the lines cross nearest vdd, cost the most. A middle stage of 21 um and
23 um (commit 37be587, build/split_e_CORNER) gave -51.7, -45.6 and
-46.7 dBc at tt, sf_85C_1v08 and ss_m40C_1v08. It was run after the whole
CI run had started on the 20 um and 24 um stage, and is not in the product
(Design failures, 5.28).

The table below gives the split before the quad and the line drivers were
changed, on the extracted core of commit b563448 (45 um x 1.5 um switches,
generator of commit 329fac1 with its latch ring). The sf_85C_1v08 and both
ff rows are single runs of `signoff sim benches/lo3_split.toml lo3_split
--at generator=1,0` on that commit; the tt and ss_m40C_1v08 rows are the
runs of Design failures, 5.14.

| Corner | Generator, balun (dBc) | Generator, core (dBc) | Bench lines, balun (dBc) | Bench lines, core (dBc) | Crossing below vdd, generator (V) | Drain step, generator (mV) |
|---|---|---|---|---|---|---|
| tt | -41.1 | -29.5 | -52.8 | -41.7 | 0.063 | 74 |
| ss_m40C_1v08 | -40.9 | -28.8 | -54.2 | -42.5 | | |
| sf_85C_1v08 | -37.1 | -26.3 | -51.0 | -41.1 | 0.052 | 65 |
| ff_85C_1v32 | -42.4 | -30.8 | -51.1 | -40.7 | 0.090 | 77 |
| ff_m40C_1v32 | -48.4 | -34.4 | -57.1 | -43.2 | 0.073 | 77 |

The figure of the signed-off chain is the tone bench's lo3_stretch row on
the extracted core, which the README gives at every corner. Drivers tried on
the 45 um x 1.5 um quad are in Design failures, 5.14 to 5.16.
