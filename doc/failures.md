# Design failures

Each entry is a failure met while designing, with its cause and the fix.
Figures without a named CI run come from single bench runs (signoff sim) made
while the block was designed, on the schematic unless the entry says
extracted, between commits 43071da and a2c8b8b.

## 1 Bias

### 1.1 Constant-gm loop had no operating point in the sizing sweep

The sizing sweep found no crossing of the opened constant-gm loop. ngspice
reports the current into a voltage source's positive terminal, and the sweep
read it with the wrong sign. The sign was corrected.

### 1.2 Reference started without its start-up device at tt

With the start-up device left unconnected, the reference still reached its
current in 0.19 us at tt, because the supply ramp coupled into the mirror gates
and the core's loop gain at zero current (K = 4) then took it up. The mirror
gate lines got 2 pF MIM filter capacitors to the rails that they are referred
to, which also filters those lines. The reference now needs its
start-up device at tt, ss_m40C_1v08, sf_85C_1v08 and ff_m40C_1v32. At
ff_85C_1v32 it still starts without it, in 1.56 us. Healthy settling at tt
rose from 0.11 us to 0.32 us.

### 1.3 Driver tails at 4.8 mA instead of 6 mA

A plain diode-connected replica sits at a VDS equal to its VGS, while the tail
sinks sit near 0.19 V. The replica now stacks an input-device replica over a
tail replica, so it sees about the tail's VDS. About 2 % of error remains at
tt and 7.5 % at ff_85C_1v32.

### 1.4 Driver gate bias low when set from I R alone

The diode replica of the driver input runs at a higher VDS than the driver and
needs less VGS. The sizing now adds that VGS difference from the gm/ID tables.

### 1.5 vcm error amplifier in triode

The first error amplifier of the vcm loop had an NMOS input pair that sensed
the replica's load node at about 0.97 V. With vcm near 0.47 V its output
device sat in triode, and the replica drop settled at 0.231 V instead of
0.2 V (core bench, tt, schematic). The amplifier now has a PMOS input pair
that senses the replica's degeneration node.

### 1.6 Start-up of 3.6 us at ss_m40C_1v08

With the reference device moved to L = 0.13 um, to track the driver's input
devices, the reference took 3.6 us to start at ss_m40C_1v08. XM6 turned the
start-up off with ngate at 0.39 V, against the running core's 0.66 V. XM6 is
now weak (1 um by 4 um) and XM7 is 8 um wide. The startup bench gives 0.15 to
0.61 us over the five corners (schematic).

### 1.7 Reference gm moved with the supply

At tt the reference device's gm was 7.3 % low at 1.08 V and 6.4 % high at
1.32 V (0.232, 0.250 and 0.267 mS), and the driver's gain followed it. XM2's
drain sits at pgate, so its VDS went from 0.41 to 0.61 V with the supply while
XM1's stayed at 0.60 V, and at L = 0.13 um the drain voltage moves the
current. XM1 and XM2 now sit under cascodes whose gates are on vgate, which
holds gm within -2.6 % and +2.0 % over the same supplies. A first try
cascoded XM2 alone. It left -4.5 % and +3.7 %, and gm at ss_m40C_1v08 fell to
0.141 mS from 0.202 mS. Both were driver bench runs with the core's rsil
loads as the source (schematic, uncommitted tree of branch wt-pad).

### 1.8 Start-up bench read a stale reference current

After the cascodes of 1.7 went in, the startup bench gave 5 us (never
settles) at ss_m40C_1v08, although both copies settled to 19.64 uA within
2 us of the ramps. The stored reference current of that corner was still the
uncascoded core's 16.92 uA. The opened loop in upmixer/sizing_bias.py had no
cascodes, and with them added its sweep at sf_85C_1v08 found the loop's
zero-current solution, in which pgate holds XM10 off and with it the
cascodes' gate line. The opened loop now feeds the gate line twice the test
current, as XM10 does at the crossing, and the reference currents were
written again. The startup bench then gave 0.19 to 0.92 us over the five
corners (schematic).

### 1.9 Reference held off by its own cascodes

The start-up took ngate's voltage as proof of current. With the cascodes of
1.7, ngate can stand high while the cascodes' gate line, which only XM10
charges from pgate, holds the core off. After supply ramps of 3 to 30 us
the reference crept up on subthreshold gain for 2.8 to 3.4 us at
ss_m40C_1v08, and from the zero-current state it never started, at every
corner (startup bench, commit fbcc06e, schematic). The bench had ramped the
supply in 10 ns and 100 us only, and both of those started in time.

A PMOS mirror of pgate as the kick's sense, with XM7 still into ngate,
mended the ramps but not the zero-current state, since pgate and ngate then
rose to vdd together with nothing to sink them. With XM7 to vss the kick
regulated itself at a third of the current, because the sense read XM7's own
current, and the release took 1.68 us at ss_m40C_1v08. A cascoded copy of
XM1 against the pull-up alone let go on the cascodes' overshoot and took
1.23 us. XM7 of 8 um by 0.5 um to vss leaked 2.2 % of the reference current
at ff_85C_1v32.

The kick now compares a cascoded copy of half of XM1 with the pull-up and an
eighth of XM4, and XM7 (1 um by 1 um) pulls pgate to vss until the core
carries XM4's current. Every ramp settles within 0.27 us and the release
within 1.06 us at the five corners (startup bench, commit 6e6ddb2,
schematic), and within 1.15 us in the whole upconverter (make startup-top).

## 2 Output driver

### 2.1 Coupling loss of 1.66 dB

With 2.4 pF coupling capacitors, the 150 ohm loads and the driver's input
capacitance lost 1.66 dB. The capacitors were raised to 7 pF, for 0.88 to
1.13 dB over the corners.

### 2.2 Input device margin of 0.044 V at sf_85C_1v08

The cascode dropped too much VGS under the input pair. The cascode was widened
from 576 um to 864 um, which gives 0.081 V.

### 2.3 Gain lost to the pads

The bond pads and ESD diodes on rf_p and rf_n (benches/pad.inc) took 0.39 to
0.41 dB off the driver bench's gain at every corner (schematic), so the chain
would have stood near 6.0 dB at sf_85C_1v08. The driver's cascodes were
narrowed from 1152 um to 960 um for less drain capacitance beside the pads,
XR3 went to 0.8 ohm at the kit's shortest rppd, and the reference got its
cascodes (1.7). XR3 was later removed (2.6).

### 2.4 Narrower input devices against the input pole

The core's rsil loads and the driver's input of 650 to 720 fF form a pole
that costs 1.65 dB at sf_85C_1v08, where rsil is hot and at its worst case,
and 0.67 dB at ff_m40C_1v32. Input devices of 320 and 288 um (160 fingers,
with the bias replicas scaled to them) cut that loss at sf_85C_1v08 to 1.31
and 1.14 dB. The constant-gm reference holds gm, though, so the driver
current at tt rose from 16.8 mA to 18.4 and 19.4 mA, over the power budget.
Held at 16.8 mA, the 320 um devices would lose about 0.4 dB of gm (a
square-law estimate, not run), more than the 0.23 to 0.34 dB that the pole
gives back. The devices stay at 384 um (driver bench with the core's rsil
loads as the source, schematic, uncommitted tree of branch wt-pad).

### 2.5 Coupling capacitors above the cell's limit

Coupling capacitors of 82 um by 82 um (10 pF) gained 0.15 to 0.26 dB in the
same runs, but the kit's cap_cmim cell holds at most 8 pF. Each capacitor is
now two cells of 57 um by 57 um (9.8 pF a side, 2.6).

### 2.6 Gain spread of 4.9 dB over the corners

With the pads, the tone bench gave 8.98, 8.84, 6.57, 9.36 and 11.43 dB at tt,
ss_m40C_1v08, sf_85C_1v08, ff_85C_1v32 and ff_m40C_1v32 (extracted core,
commit 7efdd21), against a centre of 8 dB. The driver from the core's rsil
loads gave 15.39, 15.05, 13.58, 15.95 and 17.23 dB of it, so the driver holds
3.7 dB of the spread and the core 1.2 dB. The constant-gm reference makes gm
follow 1/R of its rppd, which is 10.9 % high at sf_85C_1v08 and 10.5 % low at
ff_m40C_1v32, and the input pole on the hot rsil adds 1.0 dB between the two.
With gain taken as following 1/R, a flat 8 dB would need a reference
resistance about 16 % below its tt value at sf_85C_1v08 and 19 % above it at
ff_m40C_1v32. The kit's rppd, rhigh and rsil all move the other way at those
two corners (rhigh +9 % and -13 %, rsil +34 % and -32 %, operating points of
one resistor of each at the five corners), so no mix of them narrows the
spread. This was worked out from those resistances and no mixed reference was
simulated.

The spread was left, and the bottom was raised at the same supply current.
The tails now share one source node in place of the 0.8 ohm XR3, and each
coupling capacitor is two cells. The driver from the rsil loads then gave
15.82, 15.47, 13.93, 16.40 and 17.76 dB (schematic, uncommitted tree of
branch wt-pad), and the tone bench 9.40, 9.24, 6.92, 9.80 and 11.94 dB
(extracted core, commit 9056faa) at 37.94 mW at tt. The gain row is met at
every corner, but 8 dB at every corner is not, and the spread is 5.0 dB.

## 3 Mixer core

### 3.1 Dump half output resistance of 2.77 kOhm at tt

The budget needs at least 25 kOhm a dump half, so that the path that the two
halves form between the loads during a gap does not move the wanted signal to
3fLO - fBB. With the gate at vdd and the load node 0.3 V below it, each half
runs barely above VDSAT and its gds/ID is 0.5 to 0.8 /V. A sweep of switch and
dump sizes (gm/ID 4 to 10, L 0.25 um to 4 um) reached at most 7.2 kOhm. The
core bench gives 3fLO - fBB at -38.2 dBc at tt. Not fixed. A longer channel
(1 um) gave 6.66 kOhm and -42.4 dBc but left the transconductor 0.082 V of
headroom at ss_m40C_1v08, at its budget. A larger load-to-gate voltage needs a
change of the architecture or of the bias (a core current set by a fixed
voltage across rsil, or a smaller load drop with more gain in the driver).
The core current is now set by a voltage across rsil (3.2), and switches and
dump halves have L = 1.5 um, which gives 11.9 kOhm at tt (core bench,
schematic). Reaching 25 kOhm at 0.375 mA a half needs about L = 3 um, about
270 um2 of gate on each LO line, and about 0.1 V less transconductor headroom
at sf_85C_1v08. Not fixed.

### 3.2 Quad and dump out of saturation at the hot corners

The core bench, with an ideal loop forcing 1 mA a side, gives a switch margin
of -0.100 V at sf_85C_1v08 and -0.059 V at ff_85C_1v32. At sf_85C_1v08 the
load drop is 0.40 V, not 0.3 V, because rsil is at its high corner and its
temperature coefficient adds. At ff_85C_1v32 the threshold is lowest, and the
bias block's reference is 1.52 times its tt value, which takes the margin to
-0.18 V. Fixed: a loop in the bias block holds the drop across a replica's
rsil degeneration at vdd/9, so the core current is a voltage over rsil and
the load drop is vdd/6 by the rsil ratio. The switch margin is now 0.022 V at
ff_85C_1v32 and 0.074 V at sf_85C_1v08 in the worst common-mode case (core
bench, schematic).

### 3.3 DC estimate of transconductor headroom optimistic

The sizing's DC estimate of VDS - VDSAT at ss_m40C_1v08 was 0.14 V to 0.17 V
above the core bench's figure, because the drain node dips at each switch
handover. The sizing keeps a 0.2 V allowance.

### 3.4 Chain gain of 5.8 dB at tt

With 0.5 mA a side, gm R of 3 and the first cut's 11 ohm driver
degeneration, the chain gain was 5.78 dB at tt and 3.60 dB at sf_85C_1v08
(core bench, schematic). The transconductors now run 0.75 mA a side at gm/ID
23 with the drop at vdd/9, and the driver 8 mA a side from a reference device
of its own length and current density.

### 3.5 Long switches and the transconductor headroom

Switches of L = 2 um left the transconductor in triode at -6 dBm. Those
margins were read on the bench start of 4.6, so the figure is uncertain. The
switches and dump halves are 1.5 um long.

### 3.6 Dump half output resistance with the shorter quad

With switches of 15 um by 0.5 um and dump halves of 7.5 um by 0.5 um (design
review, F17), a dump half gives 9.45 kOhm at tt against 25 kOhm (core bench,
short-quad core extracted, build/core_signoff of that tree), down from
11.7 kOhm. With the 30 um by 1 um switches and 15 um by 1 um halves of 3.7 it
gives 10.8 kOhm at tt (core bench, extracted core, build/core_q30). The row is
kept as it stands. Not fixed: the quad is now sized for LO feedthrough and the
LO line's load, and the split of 3fLO - fBB shows that the dump halves do not
decide it (design review, F11).

### 3.7 LO feedthrough of -30.4 dBc with the short quad

With the short quad of 3.6, the imbalance bench gave an LO feedthrough of
-30.4 dBc in the worst of eight mismatch samples at tt, against -30 dBc
(schematic, TSPC counter, build/imbalance_tt of that tree). A VT offset
between the two switches on one transconductor drain moves the drain by the
offset from one phase to the next, and the drain's capacitance of about 1 pF
turns that step into an LO-rate current. At 15 um by 0.5 um the offset's
sigma is three times that of the 45 um by 1.5 um switches, which gave
-39.8 dBc worst in the design review's samples. The switches are now 30 um by
1 um and the dump halves 15 um by 1 um, a quarter of the old gate area and
four times the short one. The imbalance bench then gave -39.2 dBc worst and
43.3 dB of image rejection (extracted core, eight samples at tt,
build/imbalance_q30, line drivers not yet resized).

## 4 Benches

### 4.1 Tone run stopped on a timestep too small

The first whole tone run stopped at 481 ns with a timestep of 2.5e-24 s. Each
negative clock was written as its positive clock delayed by half a period, so
its edges fell a rounding error away from the other clock's edges. Each
negative clock is now the positive one inverted, with the same timing.

### 4.2 Tone run over its CPU budget

The tone run with the transistor LO generator took 32 CPU-minutes at tt alone,
against a budget of 18, and 67 to 77 CPU-minutes a corner in a CI run with
eight runs at once. A run with a 5 ps maximum step was no faster, because the
step is set by the LO edges and not by the limit. The model evaluation of the
234 transistors, 193 of them in the LO generator, took 89 % of the time in a
20 ns test run. Fixed by reltol 1e-3 with a 5 ps step, checked against a
reltol 1e-4, 2 ps run (doc/solver_settings.md), one redundant step removed,
and an LO generator of 130 transistors instead of 193. The tone bench took
10.6 CPU-minutes at tt with the drawn core (one signoff sim run on the files
of commit a2c8b8b), and the whole CI run of that commit 124 CPU-minutes.

### 4.3 Tone run stopped by the run time-out

In the first CI run, the tone bench at tt was stopped by the sign-off's
30-minute time-out of a run, so no tone row had a figure. The bench now has a
150-minute time-out of its own. The CPU time is still over its budget (4.2).

### 4.4 Tone operating point failed at ss_m40C_1v08

The tone bench stopped at ss_m40C_1v08 with "timestep too small" at the
initial time point, on a clock receiver node. The flip-flops' dynamic nodes
have no DC path, as in the lo bench, where a 1 Tohm shunt on every node had
fixed it. The shunt is now set in the common part of the tone and imbalance
benches.

### 4.5 Balun without a DC path after alter

Changing a source with `alter` between two transients lost the coupled
balun's DC path at the next operating point (rf_p at 0 V, 0.3 mA of supply
instead of 17 mA), which a 10-line deck reproduced. The core and driver
benches use `alterparam` and `reset`. Note also that `vector(4)` in ngspice
holds 0, 1, 2 and 3, not zeros.

### 4.6 Core bench started with every LO line low

With every LO line low at the operating point, the transconductors sat in
triode. When switching began, their gate charge, drawn through the bench's
floating sources on vcm, moved vcm by about 0.1 V, and the loop took over
60 ns to recover, so the bench read a switch margin of 0.009 V and CIM3 of
-40 dBc. The core bench now starts at 15 LO degrees, with lo_ip and lo_qn
high.

### 4.7 Operating point lost in mismatch samples

With a 1 Tohm shunt on every node, three of eight mismatch samples at tt
found no operating point in the imbalance bench, with NaN on the LO
generator's nodes. A 1 Gohm shunt solves all eight and moves a latch node by
about 0.02 mV in a 60-degree hold.

### 4.8 Bench targets that could not run on a fresh clone

`make tone` on a fresh clone stopped, because its configuration simulates the
merged core netlist that only `make extracted` writes. `make core` and `make
crossings` named the core bench in the upconverter's configuration, which does
not hold it, and signoff refused them. The bench targets now depend on the
merged netlist, which is rebuilt when it is missing or older than the
layout's sources, `make core` runs the core's own configuration, and
benches/crossings.toml names the core bench. `make tone` on a fresh clone now
runs `make extracted` first (dry run on commit 507f288, and the netlist built
alone in 9 s).

### 4.9 CI over its CPU budget

The CI run of commit e1eb00b took 209 CPU-minutes (205.1 user and 4.0 system
of the children from `times`, 43 minutes on 8 cores), against 200, where the
run of commit c9b67de took 176. From the file times of its run folders, the
tone bench took about 61 CPU-minutes over five corners, the model benches
about 49 with the fault that reruns eight model samples, the core bench 29,
the wiring bench 18, the imbalance bench 17 and the lo bench 9. The TSPC
counter has 147 transistors in the generator against 130 for the latch ring,
and every whole-circuit transient pays for them at every corner and sample.
The core bench at reltol 1e-3 (one `signoff sim` at tt) ran 2 of its 4
transients in 4.3 minutes, no faster than at 1e-4, because its 2 ps step
bounds the step count, so it was stopped and the setting kept.

The CI run of commit e6ee542, with the same benches, four more start-up
copies in the startup bench and nothing else running on the machine, took
176.7 CPU-minutes (174.4 user and 2.3 system, 35 minutes on 8 cores). The two
runs differ by 32 CPU-minutes for nearly the same work, and the one known
difference is that line-driver runs of the split bench shared the machine
during the run of e1eb00b. No bench was cut. The budget is met by that run, with 23 CPU-minutes to
spare, and the row left the pending list.

## 5 LO generator

### 5.1 Flip-flop output rises earlier than it falls

A TSPC flip-flop with a 2 um output-latch pull-down rose 56 ps earlier than it
fell at tt, because its fall passes through the precharged node first. A 1 um
pull-down cut the difference to 13 ps at tt but left 19 ps at sf_85C_1v08, and
0.6 um overshot by 31 ps. A skew set by one device size does not hold the 3 ps
width budget over the corners, so each line's last stage is an OR of the line
and its own delayed copy, and both edges of a phase and of a gap pass through
stages of the same kind. This did not hold over the corners (5.3), and the
flip-flop chain was replaced by the mux design of 5.6.

### 5.2 Control-block names in the lo bench

In ngspice control code, "$copy.node" is read as the variable copy.node. Names
are built as $prefix$suffix with the suffix set to ".node".

### 5.3 Phase and gap widths off by 30 ps at ss_m40C_1v08

At ss_m40C_1v08 the phase lines hold for 455 ps and the gaps for 183 ps,
against 426 ps and 213 ps, while tt is within 1.1 ps (lo bench, CI run of
commit d8bd7e2, schematic). Each handover
is timed by one flip-flop edge through two different paths: a phase falls
through four inverters and rises through two, and a gap rises through the
stacked pull-up of its NOR and falls through its pull-down and four inverters.
The NOR pull-down width that equalises the two at tt does not track the slow
stacked PMOS at the cold low-supply corner. Fixed by the mux design of 5.6, in which every line edge is a clock edge
through one kind of mux and chain.

### 5.4 Gap pulse lost with a 5 % clock duty error at ss_m40C_1v08

With a 45 % or 55 % duty 3xLO clock, the lo bench at ss_m40C_1v08 (CI run of
commit d8bd7e2, schematic) never reaches the right phase pattern, because one
of the two gap pulses of each path is lost. The retiming flip-flops rise earlier than they fall at this corner, so
their outputs stay high for 483 ps instead of 426 ps, and both I outputs are
low together for only 157 ps. The duty error moves the negative-clock outputs
by 21 ps and cuts one of these intervals to 132 ps, which the NOR's stacked
pull-up does not turn into a gap pulse at the cold low-supply corner. Setup
slack stays positive (21 ps at least). Fixed by the mux design of 5.6, in which a gap is bounded by two clock edges
and no flip-flop edge.

### 5.5 Image rejection of 32.5 dB in a mismatch sample

The imbalance bench (CI run of commit d8bd7e2, schematic) gave 32.5 dB of
image rejection in mismatch sample 1 at tt,
against 35 dB. The same sample, rerun with the LO lines saved, showed a Q/I
phase error of 1.5 degrees in the lines' fundamentals and handover skews up to
20 ps. In scratch runs of the lo bench with mismatch at tt (eight seeds), the
phase error was 3.9 ps rms and 9.1 ps at worst. It builds up along the path
from the clock receivers through the flip-flops and the phase inverters to the
line drivers. Four times wider delay inverters and twice wider flip-flops
left the worst case at 8.2 and 7.8 ps. With the kit's 2 nm length mismatch set
to zero, the rms fell to 2.7 ps, so the length mismatch of the minimum-length
devices, which does not scale with width, gives about half of the error. The
mux design of 5.6 has six stages after each shared clock edge instead of
eleven, and the imbalance bench (schematic, eight samples at tt, run of
2026-12-22 on commit 1c984bc) gives 39.5 to 58.4 dB.

### 5.6 Mux LO generator

The LO generator was rebuilt around six identical transmission-gate muxes
selected by the buffered 3xLO clocks, each followed by three inverters. Their
inputs come from a self-starting ring of six dynamic latches. The entries
5.7 to 5.12 were met while it was designed.

### 5.7 Enables too slow for their window

The mux inputs must settle within 30 LO degrees (107 ps) of the select edge
that releases them. Latches clocked from the mux clock buffers settled 20 to 30
degrees after the I edge at tt and over 30 at ss_m40C_1v08, so the lo_qp edges
followed the enable instead of the clock. The latch clocks now come from
receivers of their own on the clock pins, and the latches were widened.

### 5.8 Start gate on dynamic nodes

An OR taken from the latches' dynamic nodes slowed two latches by about 10
degrees. It was replaced by a static NAND of two enables. At 1 um that NAND
was 95 ps late at ss_m40C_1v08, and it is now 6 um and 8 um wide.

### 5.9 Systematic I/Q skew of 2.7 ps at tt

MOS-capacitor dummies on the Q clock receivers did not load them as the real
latch clock gates load the I receivers. Identical receivers now hang on all
four pins.

### 5.10 Gaps 10 ps narrow at ss_m40C_1v08

An overloaded first inverter after the mux (2 um pull-down) did not settle
within a 60-degree gap pulse. Weakening the middle stage's pull-up for overlap
then gave gaps 16 ps wide. The chain is now balanced, and the overlap comes
from the last stage alone, whose pull-up is four times its pull-down.

### 5.11 Q edges late from shared enables

At an I edge the enables that feed the switching I muxes also drive the
input node of a Q mux, which made the Q lines 1.3 to 1.9 ps late at tt and up
to 5.2 ps at ss_m40C_1v08. Enable drivers of 24 um and 12 um cut this to 0.4
to 0.7 ps at tt.

### 5.12 Clocked-inverter mux

A mux of two clocked inverters gave 0.2 ps of skew at tt, but its widths were
4 to 11 ps off at ss_m40C_1v08 and sf_85C_1v08, so the transmission-gate mux
was kept.

### 5.13 Setup slack of -1.2 ps at ss_m40C_1v08

With a 5 % clock duty error at ss_m40C_1v08, the first latch of the ring,
which takes the start NAND's output, brings its enable within 10 % of the rail
1.2 ps after the select edge that takes it (lo bench, schematic). The other
corners keep 23 to 61 ps. Three sizings were run: an OR from the latches'
dynamic nodes, which slowed two latches by about 10 degrees, a 1 um NAND,
95 ps late at that corner, and a NAND wider than the present 6 um and 8 um,
which gave -4.7 ps. Not fixed. A start gate merged into the first latch's
clocked stage would take one gate delay out of that path. Fixed by the
TSPC counter of 5.18, whose start gate works in the first flip-flop's
transparent phase and adds nothing to the clock-to-enable delay.

### 5.14 Line shape sets 3fLO - fBB

On one chain of the extracted core, driver and balun (lo3_split bench at tt,
uncommitted tree of branch wt-lo, schematic generator), the generator of
commit 329fac1 gives -41.1 dBc of 3fLO - fBB at the balun output and
-29.5 dBc at the core output, where bench lines with 30 ps edges crossing at
vdd - 0.15 V give -52.8 and -41.7 dBc. The waveforms show the cause. The
driver's pull-up is four times its pull-down, so each rising line reaches
1.1 V about 40 ps before its neighbour starts to fall, and both switches of a
handover are fully on together. The transconductor drain's common mode then
rises by 74 mV (30 mV with bench lines) and falls again at every handover,
and that charge leaves through the phase switch at one edge of a phase and
through the dump at the other. The outgoing line is pushed 0.056 V above
vdd through its switch's gate-source capacitance while its driver hands
over, and the lines' 10 to 90 % edges are 42 ps (rise) and 53 ps (fall)
against the bench lines' 24 ps.

### 5.15 Stronger last stage alone

Four last stages were run in the lo3_split bench at tt with one step at
-6 dBm (one baseband period, uncommitted tree of branch wt-lo, extracted
core), against -41.1 dBc for the 138 um and 36 um stage: 96 um and 56 um
gave -42.2 dBc (crossing 0.166 V below vdd, drain step 61 mV), 110 um and
44 um -41.8 dBc, 138 um and 72 um -42.5 dBc, and 180 um and 72 um with a
36 um middle stage -43.5 dBc (crossing 0.086 V below vdd, drain step
65 mV). The edges stayed at 40 to 64 ps, and the waveforms show the end of
each edge slowed where the drain node moves under the switch gates, so the
overlap of the two gates stayed long.

### 5.16 Two-stage line driver with a TSPC counter

A generator of 127 transistors was tried: a divide-by-three of three TSPC
flip-flops on ck3i_p (the start NOR merged into the first as a clocked NAND
of the inverted states), three slot copies on ck3i_n made of the evaluating
half of a TSPC flip-flop, the counter clocked from the I pins with gate
dummies on the Q pins, and each line its mux and two inverters, a first
stage skewed so that lines rise before they fall and a last stage of 180 um
and 72 um. In the lo3_split bench at tt with one step at -6 dBm (uncommitted
tree of branch wt-lo, extracted core), a first stage of 40 um and 24 um
crossed 0.62 V below vdd (break before make, drain dip of 149 mV,
-39.7 dBc), 32 um and 24 um with a 150 um last stage 0.48 V below
(-41.3 dBc), 16 um and 32 um 0.042 V below (drain bump of 76 mV, -40.4 dBc),
12 um and 24 um with a 60 um pull-down 0.020 V below (-38.6 dBc), 24 um and
28 um 0.182 V below (drain step 32 mV, -43.7 dBc), and 20 um and 32 um with
a 90 um pull-down 0.106 V below (55 mV, -42.6 dBc). The product is least
where the drain's common mode moves least, near a crossing 0.15 to 0.2 V
below vdd, and stays 8 to 9 dB over the bench lines' at the driver's 45 to
50 ps edges.

With a first stage of 22 um and 28 um, the lo bench (same tree, schematic)
gave a width error of 2.56 ps, a skew of 3.42 ps, a crossing 0.152 V below
vdd, setup and hold slack of -168 and -10.4 ps, a start of 6 cycles and
16.5 mW at tt, and at ss_m40C_1v08 16.1 ps, 6.8 ps, 0.286 V, -178 ps and
-12.8 ps. The counter itself ran one-hot (slots 447 ps wide at tt), but
every enable dipped by up to 0.15 V when a mux's transmission gate joined
it to the 50 um first stage at the opposite level, and the slack figures
count those dips as enable changes. The design was not kept. It needs
enable drivers sized for the larger first stage, the TSPC output glitch
bounded at the slow corner, and a line driver within the 15 mW.

The specification's -45 dBc stretch row needs line edges near those of the
bench lines, with less movement of the drain node than any driver above
gave. The 180 um and 72 um last stage already took the generator to
16.5 mW at tt, over the 15 mW that it must keep. Not fixed.

### 5.17 TSPC counter clocked through an inverter

The counter of 5.16 was clocked through about 250 ohm of rppd from the I
pins. At ss_m40C_1v08 those clocks rose in about 150 ps and never reached
the rails, and the flip-flops ran two-hot (lo bench, schematic, width error
407 ps, skew 1072 ps). Each counter clock was then taken from the opposite I
pin through one inverter of 24 um and 12 um, with the same gate load on the
Q pins, and the counter ran one-hot at both corners run. The first stage of
each flip-flop (4 um and 2 um) could not hold its node high against the
gate-drain coupling of the 16 um evaluating device, which sagged to 0.6 V at
ss_m40C_1v08, so it was widened to 10 um and 5 um. With a last stage of
120 um and 48 um, a first stage of 16 um and 20 um, 12 um output pull-down
stacks and 48 um and 24 um slot drivers, the lo bench (uncommitted tree of
branch wt-lo, schematic) gave the figures below.

| Corner | Width error (ps) | Skew (ps) | Crossing (V) | Setup (ps) | Hold (ps) | Start (cycles) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.59 | 2.58 | 0.134 | 15.5 | 19.8 | 1 | 17.6 |
| ss_m40C_1v08 | 7.0 | 3.1 | 0.129 | -34.2 | -226 | 2 | 13.4 |

At ss_m40C_1v08 the falling slots settled 132 to 140 ps after the I select
edge, later than the Q select edge 107 ps after it, and with the duty error
the width error rose to 32 ps. Halving the slot drivers to 24 um and 12 um
raised the dips that a mux handover puts on its enable to 0.11 V at tt,
which the bench counts as enable changes (setup -111 ps). The design was not
kept, and the generator of commit 329fac1 stays in place. Not fixed. The
counter's slots need about 40 ps less delay at ss_m40C_1v08, the line
drivers about 2.6 mW less power at tt, and the I and Q loads on the slots
matched to 1 ps. The counter of 5.18 settles its
enables in time at every corner.

### 5.18 TSPC counter with half copies

The latch ring was replaced by three TSPC flip-flops clocked by lg_in, which
rises with ck3i_p, and three evaluating halves of the same flip-flop clocked
by lg_ip, which copy each slot 60 LO degrees later. The first flip-flop
takes NOR(s0, s120) in its clocked first stage, which brings every one of
the eight states to a single asserted slot within two clocks. Each slot
drives its enable through a static inverter of 24 um and 12 um, as in the
ring. The Q receivers carry MOS gate area equal to the counter's clock
gates. The entries 5.19 to 5.25 were met while it was sized.

The lo bench, which starts the duty-error runs with every half asserted,
gave the figures below (schematic blocks, line driver with an 8 um and 8 um
middle stage and a 32 um and 32 um last stage, commit 77bd562).

| Corner | Width error (ps) | Skew (ps) | Crossing (V) | Setup (ps) | Hold (ps) | Start (cycles) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.46 | 0.56 | 0.151 | 48.6 | 14.4 | 1 | 9.0 |
| ss_m40C_1v08 | 1.41 | 1.75 | 0.083 | 14.9 | 28.0 | 2 | 7.0 |
| sf_85C_1v08 | 0.75 | 0.80 | 0.168 | 41.9 | 18.0 | 2 | 7.2 |
| ff_85C_1v32 | 0.33 | 0.25 | 0.272 | 65.1 | 9.0 | 1 | 11.6 |
| ff_m40C_1v32 | 0.39 | 0.25 | 0.210 | 67.9 | 9.3 | 1 | 11.4 |

The generator has 147 transistors against 130 with the ring, 60 of them in
the line muxes, and draws 9.0 mW at tt against 7.2 mW with the ring on the
same line driver (lo bench at tt, schematic). The crossing misses its
0.15 V at four corners (5.24).

### 5.19 Enable dips with 16 um enable drivers

With enable drivers of 16 um and 8 um and each flip-flop taking the enable
of the one before it, a Q mux joining its node m to an enable at the
opposite level pulled en180_b down by 0.12 V at tt, and it recovered over
about 100 ps. The bench counts such a dip as an enable change, so
setup read -455 ps at tt and -27 ps at ss_m40C_1v08 (lo bench, schematic,
uncommitted tree of branch wt-tspc). The drivers are now 24 um and 12 um.

### 5.20 Flip-flops fed from the halves

Each flip-flop was then fed from the half before it (en60_b for slot 120),
whose enable holds still across the flip-flop's edge. At ss_m40C_1v08 that
enable settled about 125 ps after its select edge, which left the
flip-flop's first stage about 40 ps of its low phase, and node a reached only 0.6 V. The
counter stopped (lo bench, ss_m40C_1v08, schematic, uncommitted tree,
width error 1066 ps, no right pattern). The flip-flops take the enable of
the flip-flop before them again, and the weak 2 um pull-down of node a
keeps that enable's rise just after the edge from cutting the discharge of
node b.

### 5.21 Node a pulled down by the discharge of node b

With the input device next to node b in the second stage, node a fell from
1.2 V to 0.68 V while b discharged at ss_m40C_1v08, through the input
device's gate-channel capacitance, and the slow tail of b made en120_b
settle 40 ps after the Q select edge (scratch run of the lo bench's +5 %
duty case, schematic). The clock device now sits next to the output in the
second and third stages, so the input device's drain stays at vss.

### 5.22 Precharge too weak with a 5 % duty error

With precharge devices of 4 um and a 16 um second stage, node b did not
reach vdd within the 45 % low phase at ss_m40C_1v08 with +5 % duty error,
and the rising enables settled up to 254 ps after the I select edge (setup
-146 ps, lo bench, schematic, uncommitted tree). The precharge devices are
now 8 um. The same run gave hold of -1.5 ps at tt, because the halves'
enables rose 4 ps after the release edge. The halves' last pull-down is now
8 um, against 12 um in the flip-flops.

### 5.23 Systematic skew from unequal clock loads

The Q receivers' dummy gate area had not followed the resized counter, and
the skew read 1.21 ps at tt. Equal gate area gave 0.60 ps, and the same
receivers without dummies gave 2.33 ps (lo bench at tt, schematic,
uncommitted tree).

### 5.24 Crossing moved by the counter

On the same line driver, the ring gives crossings 0.142 V below vdd at tt,
0.165 V at sf_85C_1v08 and 0.256 V at ff_85C_1v32, and the counter 0.151,
0.168 and 0.272 V (lo bench, schematic, commit 18656e3 for the ring and
d6cc44a for the counter). Every handover moved by about the same amount.
The counter's receivers sit on the pins beside the select receivers and
drive about 120 um and 84 um of clock gate, against about 54 um in the
ring, and with the counter cki_n fell 0.8 ps closer to the rise of cki_p
(scratch run at tt, schematic). Four variants were run at tt: receivers of
32 um and 16 um (0.1504 V), of 24 um and 12 um (0.1510 V), gate area added
on lg_ip to match lg_in (0.1520 V), and clock devices about a quarter
narrower (0.1524 V, with setup down to 9.4 ps at ss_m40C_1v08). None
brought the crossing back, and the load does not move it in one direction.
Not fixed. The line driver misses 0.15 V at sf_85C_1v08 and ff_85C_1v32
with the ring too, so the crossing is to be set when the line driver is
sized on this counter.

### 5.25 Start taken from a garbled gap

The lo bench read a start of 6 cycles, the value for a run that is never
right, in the 111 run at ss_m40C_1v08 although the pattern was right from
1.27 ns. Both phases of path I handed over to gap_i within 1 ps, and the
gap after them was judged against that garbled interval, so the pattern
was taken to start at the gap and the quadrature check from there failed.
A gap no longer starts the pattern, because what follows it depends on the
phase before it, and the phase after it does (upmixer/lo_post.py).

### 5.26 Line driver for the 30 um x 1 um quad

Each LO line now drives two switch gates of 30 um x 1 um, four times the
gate of the 15 um x 0.5 um quad, and the 8 um and 8 um middle stage and
32 um and 32 um last stage left the crossing over 0.15 V at four corners.
The mux and first stage were kept, so the enables see the mux input that
the counter was timed with. The middle stage is 20 um and 24 um, its strong
pull-down making each line rise before its neighbour falls, and the last
stage is 96 um and 40 um, equal drive both ways at tt. The lo bench gave
the figures below (schematic blocks, commit 8a93aa1, runs build/lo_d at
ff_85C_1v32 and ss_m40C_1v08, build/lo_d2 at tt and sf_85C_1v08 and
build/lo_d3 at ff_m40C_1v32).

| Corner | Width error (ps) | Skew (ps) | Crossing (V) | Setup (ps) | Hold (ps) | Start (cycles) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.59 | 0.89 | 0.066 | 48.6 | 14.2 | 2 | 13.0 |
| ss_m40C_1v08 | 2.32 | 2.18 | 0.038 | 14.7 | 28.0 | 2 | 10.1 |
| sf_85C_1v08 | 1.17 | 1.08 | 0.053 | 41.8 | 18.0 | 2 | 10.5 |
| ff_85C_1v32 | 0.42 | 0.28 | 0.105 | 65.1 | 9.0 | 1 | 17.0 |
| ff_m40C_1v32 | 0.49 | 0.32 | 0.087 | 67.9 | 9.3 | 1 | 16.7 |

Every LO row is met at every corner. In the lo3_split bench (schematic
core, build/split_d_CORNER), 3fLO - fBB at the balun output is -50.7,
-44.5 and -45.4 dBc at tt, sf_85C_1v08 and ss_m40C_1v08, so the -45 dBc
stretch row is missed at sf_85C_1v08 (5.28). The entries 5.27 and 5.28 were
met while it was sized.

### 5.27 Gaps 10 ps narrow with an 88 um middle stage

A middle stage of 48 um and 40 um and a last stage of 192 um and 80 um
overloaded the 10 um and 5 um first stage, whose output did not settle
within a 60-degree gap at ss_m40C_1v08, as in 5.10. The gaps came out
202 to 205 ps wide against 213 ps (width error 12.0 ps, skew 3.8 ps), the
gap's handovers crossed 0.21 V below vdd and the phases' 0.08 V (lo bench,
schematic, build/lo_a). The driver drew 22.4 mW at ff_85C_1v32, because its
own gate and drain capacitance is as large as the switch gates. The middle
stage was cut to 44 um in all and the last stage to 136 um.

### 5.28 Crossing against 3fLO - fBB

With the last stage at 96 um and 40 um, three middle stages were run in
the lo bench (schematic) before the one kept. The table below gives the
crossing below vdd at the two corners that bound it.

| Middle stage (um) | ff_85C_1v32 (V) | ss_m40C_1v08 (V) | Runs |
|---|---|---|---|
| 24 and 20 | 0.179 | 0.085 | build/lo_b, build/lo_b2 |
| 18 and 26 | 0.080 | 0.025 | build/lo_c |
| 20 and 24 | 0.105 | 0.038 | build/lo_d, build/lo_d2, build/lo_d3 |
| 21 and 23 | 0.122 | 0.048 | build/lo_e, build/lo_e2 |

24 um and 20 um missed lo_crossing at ff_85C_1v32. 20 um and 24 um met
every LO row at every corner (13.0 mW at tt, width error 2.32 ps at
ss_m40C_1v08, commit 8a93aa1), but in the lo3_split bench (schematic core,
build/split_d_CORNER) it gave -50.7, -44.5 and -45.4 dBc of 3fLO - fBB at
the balun output at tt, sf_85C_1v08 and ss_m40C_1v08, missing the -45 dBc
stretch row at sf_85C_1v08, with the lines crossing 0.043 V below vdd there
and the drain step at 58 mV. 21 um and 23 um gave -45.6 dBc at
sf_85C_1v08, crossing 0.054 V below vdd with a 55 mV drain step
(build/split_e_sf_85C_1v08), and -51.7 and -46.7 dBc at tt and
ss_m40C_1v08, with every LO row met (schematic, commit 37be587). That run
came after the whole CI run had started on 20 um and 24 um, so the product
keeps 20 um and 24 um, the stage that the CI run judged, and the 1.1 dB at
sf_85C_1v08 is left for the next change of the generator. The crossing at
ff_85C_1v32 bounds how far the lines can move from vdd at the slow corners,
where 3fLO - fBB is worst.

### 5.29 Enable window of the sizing script

python3 -m upmixer.sizing_lo derives the middle and last stages, but its
enable-window check stops, because upmixer/delay.py builds the lo bench's
first run from lo.sp with its includes resolved as "../circuits/" paths,
and lo.sp now includes lo.inc, which ngspice does not find from the
sizing folder ("Could not find include file lo.inc"). delay.py now gives
lo.inc by its full path, and ngspice resolves lo.inc's own "../circuits/"
includes from lo.inc's folder, which a three-file deck in a scratch folder
showed. The sizing script was not run end to end after the fix, and the
enable timing stays the lo bench's (5.26).

## 6 Whole circuit

### 6.1 Conversion gain of 5.2 dB at sf_85C_1v08

The tone bench in the CI run of commit d8bd7e2 (schematic) gave an SSB gain of 8.66 dB at tt but 5.21 dB at
sf_85C_1v08 and 6.72 dB at ff_85C_1v32, against 6 dB. Both hot corners lose
gain, and the slow low-supply one most. Fixed by the core current set across
rsil and the driver biased from a reference device of its own length and
density (3.2, 3.4). The core bench gives the core's and the driver's gain apart
at every corner.

### 6.2 Whole-circuit benches started with path I off

The tone and imbalance benches started from an operating point with lo_qn
high and every line of path I low, so path I's gm drain sat discharged. When
switching began, its charge kicked vcm up by 0.1 V, and the vcm loop took
about 200 ns to bring it back (single runs of the imbalance bench at tt,
extracted core, three baseband periods). The first period read a CIM3 of
-59 dBc, an LO feedthrough of -45 dBc and 0.2 dB more gain than the third,
which read -73 dBc and -71 dBc. The benches now start the ring with slot 0
asserted, which holds lo_ip and lo_qp high at the operating point; vcm then
stays within 3 mV of its level, and the first period reads within 2.5 dB of
the third for CIM3 and 0.01 dB for the gain.

## 7 Layout and extraction

### 7.1 Segmented rsil drawn as overlapping segments

The kit's rsil PCell with more than one segment draws segments that overlap,
each the full length. Each degeneration is drawn as five PCells in series,
joined on Metal1, which LVS merges back into one resistor.

### 7.2 Loads open in LVS

The first mirrored load was drawn with its pads facing the wrong way, which
left both loads open in LVS. The mirror was corrected.

### 7.3 Coupling between the core's tracks

In the first layout lo_ip coupled 18.5 fF into di_n through adjacent tracks,
gap_i and gap_q differed by 12 %, out_p and out_n shared 63 fF, and di_p
carried 9 % more than the other drains (extraction, Magic). Every LO, drain and
output track now has a vss shield on each side and stops just past the quad
rows, which leaves 4.5 fF between the outputs and the drains within 0.3 % of
each other.

### 7.4 Quad out of centroid

The first quad placed every device on out_p to the left and every device on
out_n to the right, with centroids 95 um apart. The devices were placed again
so that each source and drain net has its centroid at the array centre. The
gate nets are not centred, because each switch is one unit.

### 7.5 Extracted core too slow to simulate

Magic writes each finger as a device, 1,296 of them, and one transient of the
core bench on that netlist took about 33 CPU-minutes at tt. layout/merge_fingers.py
merges the fingers of each device back into one instance under the
schematic's name, with summed width and junction areas and every capacitor
kept, and the benches simulate that netlist. The core bench then takes about
6.5 CPU-minutes a corner.

### 7.6 Imbalance operating point with the drawn core

With the drawn core, one of the eight mismatch samples at tt found no
operating point (CI run of commit 31af311), although the schematic core had
solved in all eight. The imbalance bench now starts vcm at its tt level by a
nodeset.

### 7.7 Drawn core wiring on the extraction with resistance

The core of commit 329fac1 missed every wiring row at tt (wiring bench,
extracted with resistance): 88.8 mV vdd drop, 20.3 mV source spread, 33.6 %
unit current spread and 7.2 ps handover skew. The loads hung on one Metal4
track fed from one end, each device's units shared one degeneration along a
0.8 um source track, and each LO line was one Metal4 track fed from its left
end. The wiring was redrawn as in the wiring document's section 4.

### 7.8 First redraw of the core wiring

The first redraw (LO stack 1.2 um, load supply pads 3.6 um, 10 um TopMetal1
straps, drain tracks joined at the row ends only) read 5.6 mV vdd drop, 0.62 %
unit spread and 2.4 ps handover skew at tt (wiring bench, build/wiring_v1).
A falling gate crosses mid-swing later than a rising one, because the switch
is on above it, so the handover skew grows with the feed resistance. The LO
stacks were widened to 4 um over both gate straps (8 ohm to 1 ohm a tap), the
load pads to 10 um, the straps to cover the core, and the drain tracks joined
beside the quad array, which gave 3.9 mV, 0.52 % and 0.53 ps (build/wiring_v2_tt).

### 7.9 TopMetal1 slits

Straps over half the core failed the deck's Slt.c.TM1 rule (30 um without
slits). Each strap is now a comb of strips under 28 um joined at the ends.

### 7.10 Unit current spread at 0.52 %

After 7.8 the Q units still spread by 0.52 % at tt. Their drains sat 1.8 mV
apart along the drain tracks, and the two rows' branches joined their source
straps 0.2 and 0.3 of a unit from its middle, which set 0.1 mV apart on the
units' mean source. Drain jumpers were added in the gaps between units and
both branches now join 0.2 from the middle (build/wiring_v4_tt, 0.42 %).

### 7.11 Wiring rows at ff_m40C_1v32

The redrawn core (commit 7f2ec40) misses two wiring rows at ff_m40C_1v32
(wiring bench, extracted with resistance): 6.06 mV vdd drop and 0.62 % unit
current spread, where the other four corners read at most 4.35 mV and
0.48 %. The cold fast corner draws the most current. The straps, pads and
drain tracks were taken to be the cause. Fixed by the layout of 7.14, which
found other causes.

### 7.12 Redrawn core four times slower to simulate

With a degeneration per transconductor unit, the merged netlist of the
redrawn core held 168 nets against 62 before, most of them the inner nodes of
80 rsil segments and 82 floating nets of the resistor bodies. The core bench
at tt took 1,371 CPU-seconds on it, against about 390 on the first drawn core.
layout/merge_fingers.py now folds each floating net into its neighbours by the
star-to-mesh transform and joins the series segments of each resistor,
splitting an inner node's capacitors between the two ends. The netlist then
holds 22 nets, and the core bench at tt took 330 CPU-seconds
(`signoff sim signoff/mixer_core.toml core --corner tt` on the layout of
commit 7f2ec40, extracted). It gave a core CIM3 of -70.5 dBc and a switch margin of
0.101 V, against -68.8 dBc and 0.106 V on the unreduced netlist.

### 7.13 LO stacks over the short quad's lanes

With the switches cut to 15 um (ng = 4, 3.8 um of Activ) in the old column
drawing, each 4 um LO stack covered the Metal3 stubs that cross the quad, so
every LO line was shorted to the outputs and DRC failed on Via2 and Via3
(build/core_v1_drclvs). Each switch is now drawn as two halves of a dump
half's size about a 2 um feed gap. The feed has Metal3 only in that gap, and
each source or drain net of a column has one Metal3 lane past all of its
straps (commit 030eb08, DRC clean and LVS matched, build/core_v2_drclvs).

### 7.14 Wiring rows on the short quad

On the layout of 7.13 the wiring bench gave 5.99 mV of vdd drop and 0.57 %
unit spread at ff_m40C_1v32, and 3.88 mV and 0.37 % at tt (build/wiring_v1,
extracted with resistance). The operating point showed two causes.

- A load's vdd terminal sat 2.6 ohm from the port, 1.9 ohm of it in the
  load's own contact head (eight contacts of 15 ohm at w = 3 um), and the
  load carries 2.17 mA at that corner.
- The upper transconductor row's source stubs were not mirrored with the
  resistors, so each upper unit's source track tapped its strap 0.07 of a unit
  from its branch on the left of the centre and 0.33 on the right. Current
  then ran along the shared source track between a device's units, and their
  finger sources spread by 0.24 mV, which is 0.55 % of current at gm/ID 23.
  The units' currents did not follow their drain voltages, so the drain
  tracks were not the cause.

Fixed: the loads are 5 um wide and 94.4 um long (the same 132 ohm, 14
contacts a head) with 20 um supply pads, and the units right of the centre
take every stub mirrored. The bench then gave 3.61 mV and 0.33 % at
ff_m40C_1v32 (build/wiring_v2, commit 3f9ea6d), and every wiring row is met
at all five corners (build/wiring_v3, commit 01eb247).

## 8 Behavioural model

Figures in this section come from single runs of the model bench at tt
(signoff sim, extracted core, schematic LO generator, driver and bias) between
commits df60779 and cf33cd7, unless the entry names another run.

### 8.1 Transconductor transfer from a static quad

The first model took each path's transfer curve from a DC sweep with the quad
held static, and its gain stood 0.7 dB under the tone bench at tt. The
transfer is now the mean transconductor current under switching, from runs at
+-50, +-150 and +-250 mV of DC input on the real LO lines. Once the switching
runs started with both paths conducting (8.2), their a3 came out equal to the
static sweep's, so the static quad had not set the model's CIM3 error; that
came from the steering (8.3, 8.6). The model's gain now stands 0.3 dB under
the tone bench at tt (8.53 against 8.83 dB).

### 8.2 Steering runs started with path I off

The first switching runs started the ring from state 000, like the first
whole-circuit benches (6.2). Within their 10 ns vcm stood 0.1 V high, the
current and a1 were 7 % high, and a3 came out with the wrong sign (-0.024 per
V^2 against 0.107 from the DC sweep, both referred to a1). Started from state
100, the switching runs give a1 2 % above the DC sweep and the same a3.

### 8.3 3fLO - fBB from trapezoids and from the channel currents

Trapezoids on the measured crossings gave a 3fLO - fBB of -73 dBc at tt,
where the tone bench reads -40 dBc at the output. The quads hand over in
about 60 ps, not in the gates' 18 ps, because the gm drain must move at every
handover. Taken next from the quads' channel currents over one LO period, the
steering's third harmonic stood 44 dB under its fundamental, and from a probe
of the core's output node 57 dB under. Both miss the handover charge that
reaches the outputs through the switches' capacitance. The steering is now
the core's short-circuit output current, with the outputs clamped at their
operating level: its third harmonic stands 25 dB under the fundamental, the
core output carries a 3fLO - fBB of -29.5 dBc, and the model reads -38.5 dBc
at the output against the tone bench's -40.1 dBc.

### 8.4 I/Q phase of the measured steering

The measured steering put the I and Q fundamentals 93.9 degrees apart where
the crossings give 89.8, and the model's image rejection fell to 29 dB against
58 dB in the tone bench. The fundamental now keeps the crossings' timing, and
only the higher harmonics come from the steering.

### 8.5 Driver nonlinearity at its input

With the driver's fitted compression applied to its input, the 50 % LO's
3fLO - fBB at the core output (about -13 dBc) made a CIM3 of -50.5 dBc, where
the duty50 bench reads -65.9 dBc on transistors. The driver compresses on its
drain swing, so its nonlinearity now acts on the output, after the output
network has cut 3fLO - fBB by 13 dB, and the model reads -63.3 dBc.

### 8.6 CIM3 3.4 dB from the transistors

With the steering of 8.3, the model read a CIM3 of -70.5 dBc at the
transistor step's input at tt, where the whole circuit on transistors reads
-73.9 dBc: 3.4 dB apart, against the 3 dB of the model_cim3 row. The
transfer took the transconductors' channel current, but the quads steer a
larger current later, because the gm drains must move further at each
handover. The core's output fundamental therefore compresses faster than the
channel current, with a3 of -0.19 per V^2 of a1 against -0.23. The transfer's
odd part now takes that compression, from the core's short-circuit current in
the same runs, and the model reads -72.1 dBc, 1.8 dB from the transistors.
