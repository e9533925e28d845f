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

The figures below are from the extracted core with its fingers merged, and
the generator, driver and bias are schematics. They come from single runs of
`signoff sim benches/lo3_split.toml lo3_split --at generator=1,0` at the
corner named, on the uncommitted tree of branch wt-lo with the generator of
commit 329fac1. The other three corners were not run, and no fix has been
measured yet.

| Corner | LO lines | Balun output (dBc) | Core output (dBc) | Crossing below vdd (V) | Overshoot (V) | Rise (ps) | Fall (ps) | Drain step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | generator | -41.1 | -29.5 | 0.063 | 0.056 | 43 | 53 | 74 |
| tt | bench lines | -52.8 | -41.7 | 0.152 | 0.000 | 24 | 24 | 30 |
| ss_m40C_1v08 | generator | -40.9 | -28.8 | 0.043 | 0.072 | 54 | 73 | 68 |
| ss_m40C_1v08 | bench lines | -54.2 | -42.5 | 0.151 | 0.000 | 24 | 24 | 20 |

The generator costs the following against bench lines, at the balun output.

| Corner | Generator (dBc) | Bench lines (dBc) | Cost (dB) |
|---|---|---|---|
| tt | -41.1 | -52.8 | 11.7 |
| ss_m40C_1v08 | -40.9 | -54.2 | 13.3 |

The run at tt took 4.6 minutes on 2 cores and 8.6 CPU-minutes for both
sources, and the run at ss_m40C_1v08 4.9 minutes and 9.2 CPU-minutes. The generator's rising line reaches 1.1 V about 40 ps before its
neighbour starts to fall, so both switches are fully on together and the
drain's common mode rises by 74 mV at every handover. Drivers tried against
this, none of which reached the -45 dBc of the stretch row, are in Design
failures, 5.14 to 5.16.
