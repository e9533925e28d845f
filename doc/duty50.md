# 33 % against 50 % LO

## 1 Design

Each path's quad sees a positive phase of 120 degrees, a gap of 60 degrees and
a negative phase of 120 degrees, and during each gap its dump pair carries the
transconductor current into both loads equally. This three-level drive has no
third harmonic, so no 3LO filter is needed. A 50 % LO, with no gaps, has a
strong third harmonic, which puts the baseband on 3fLO - fBB. In the handset
the power amplifier's third-order term mixes that line with the wanted one onto
fLO - 3fBB, where it adds to CIM3.

## 2 Testbench

The duty50 bench (benches/duty50.sp) holds the chain of the core bench: the
mixer core, the output driver and bias, the balun and the 100 Ω differential
load, with the baseband through 50 Ω a pin on vcm. The six LO lines are bench
pulse sources with 30 ps edges, and every handover crosses at vdd - 0.15 V at
its nominal edge. The parameter duty selects the LO. With duty = 33 the lines
are those of the core bench. With duty = 50, lo_ip and lo_in are complementary
50 % squares, lo_qp and lo_qn are the same a quarter period later, and gap_i
and gap_q are held at 0 V, so the dump pairs are off and the quads switch the
whole current. Each phase keeps its centre in both modes. The gap sources and
every wire load stay in place with duty = 50, so only the duty differs.

One transient holds two steps of one baseband period, 80 mVpp and 240 mVpp
differential a path, after 30 ns to settle and with a 10 ns guard after the
change. The low step is below the core bench's 100 mVpp because the 50 % LO has
the larger fundamental. The spectra are taken at the balun output by the
project's FFT code over whole baseband periods, and CIM3 and 3fLO - fBB are
interpolated at -6 dBm between the two steps, in dB against output level. A
run whose steps do not bracket -6 dBm fails. The transient runs with reltol
1e-4 and a 2 ps maximum step, as the core bench does.

## 3 Results

All figures are from one run of `make duty50` on the files of commit df60779
with the duty50 bench, its configuration and its post-processing added. The
mixer core is the extracted layout with its fingers merged, and the driver and
bias are schematics. The run took 5.6 minutes on 2 cores and 11.1 CPU-minutes
(user and system time of make and its children). Both LO columns are bench
pulses, so the table compares the two LO shapes and not the LO generator.

The following table gives the figures at -6 dBm output, and the margin that the
33 % LO buys as the 50 % figure minus the 33 % figure.

| Corner | CIM3, 33 % (dBc) | CIM3, 50 % (dBc) | CIM3 margin (dB) | 3fLO - fBB, 33 % (dBc) | 3fLO - fBB, 50 % (dBc) | 3fLO - fBB margin (dB) |
|---|---|---|---|---|---|---|
| tt | -70.0 | -65.9 | 4.1 | -52.9 | -21.1 | 31.9 |
| ff_m40C_1v32 | -79.5 | -64.0 | 15.5 | -55.1 | -21.0 | 34.2 |

On the 100 Ω load the CIM3 margin is small. It is 4.1 dB at tt, and the 50 %
LO meets the specification's -50 dBc by 14 dB or more at both corners. The
33 % LO's benefit is in 3fLO - fBB, which it lowers by about 32 dB at tt and
34 dB at ff_m40C_1v32. The 33 % CIM3 at ff_m40C_1v32 lies 79.5 dB below the
wanted line, and no solver comparison was run for this bench, so its 15.5 dB
margin carries the solver error of a line that small. The run does not
separate the core's share of CIM3 from the driver's.

The 50 % LO gives 1.26 dB more gain at 80 mVpp at tt (10.17 dB against
8.91 dB) and 1.28 dB more at ff_m40C_1v32 (12.85 dB against 11.57 dB). The
product's own LO generator adds width errors that bench pulses do not have. In
the tone bench of the CI run of commit 1a496fc, on the extracted core, 3fLO - fBB
is -41.0 dBc at tt and -48.0 dBc at ff_m40C_1v32, so the margin of the product
over a 50 % LO is smaller than the 33 % column shows.

## 4 With the power amplifier

In the handset the power amplifier's third-order term mixes 3fLO - fBB with
the wanted line onto fLO - 3fBB, so the margin of the 33 % LO grows as the
amplifier's IIP3 falls. The behavioural model (upmixer/model.py) carries both
LOs through an amplifier of stated IIP3, a memoryless cubic at the amplifier's
input referred to the upconverter's output. The 33 % LO is the product's own,
with the crossings and the measured steering of the LO generator. The 50 %
LO is an ideal square centred on each positive phase, with the mean edge time
of the handovers that it replaces, no gaps and no dump current.

The following table gives the model's figures at tt with -6 dBm at the
amplifier input, on the parameters of the model bench in the CI run of commit
c8778c9 (`python3 -m upmixer.model model_parameters.json --pa 0,5,10,15,20`).

| Amplifier IIP3 (dBm) | CIM3, 33 % (dBc) | CIM3, 50 % (dBc) | CIM3 margin (dB) | 3fLO - fBB, 33 % (dBc) | 3fLO - fBB, 50 % (dBc) |
|---|---|---|---|---|---|
| +0 | -48.0 | -32.3 | 15.7 | -38.7 | -26.5 |
| +5 | -59.5 | -43.4 | 16.1 | -38.6 | -23.7 |
| +10 | -67.2 | -51.9 | 15.3 | -38.5 | -23.1 |
| +15 | -69.7 | -57.8 | 11.9 | -38.5 | -23.0 |
| +20 | -70.1 | -60.9 | 9.2 | -38.5 | -22.9 |

Without an amplifier the model gives -70.1 dBc for the 33 % LO and -62.7 dBc
for the 50 % LO, a margin of 7.4 dB where the bench pulses on transistors give
4.1 dB (section 3). With an amplifier of +10 dBm IIP3 or less the margin is
15 dB or more, and with +5 dBm the 50 % LO misses the specification's -50 dBc
by 6.6 dB while the 33 % LO meets it by 9.5 dB. With 0 dBm both miss. The
product's 3fLO - fBB of about -38.5 dBc, against the -52.9 dBc of bench pulses at tt,
is what limits the 33 % LO there, and the open rows core_dump_rout and
lo3_stretch name its causes.

The same command on the parameters of the same CI run at sf_85C_1v08, the
worst corner of the CIM3 row, and at ss_m40C_1v08, where the model gives the
50 % LO 1.0 dB less CIM3 than the 33 % LO on the 100 Ω load, gives the
following CIM3 figures.

| Corner | No amplifier, 33 % | No amplifier, 50 % | +5 dBm IIP3, 33 % | +5 dBm IIP3, 50 % | +10 dBm IIP3, 33 % | +10 dBm IIP3, 50 % |
|---|---|---|---|---|---|---|
| tt | -70.1 | -62.7 | -59.5 | -43.4 | -67.2 | -51.9 |
| ss_m40C_1v08 | -68.0 | -69.0 | -60.0 | -43.8 | -67.5 | -53.2 |
| sf_85C_1v08 | -64.5 | -62.8 | -56.7 | -44.4 | -64.2 | -52.8 |

Through an amplifier of +10 dBm IIP3 or less the 33 % LO gains 11 dB or more
of CIM3 at all three corners, and with +5 dBm the 50 % LO misses -50 dBc at
each of them while the 33 % LO meets it by 6.7 dB or more. Without an amplifier
the margin is 1.7 dB at sf_85C_1v08 and none at ss_m40C_1v08.
