# Design failures

Each entry is a failure met while designing, with its cause and the fix.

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

## 2 Output driver

### 2.1 Coupling loss of 1.66 dB

With 2.4 pF coupling capacitors, the 150 ohm loads and the driver's input
capacitance lost 1.66 dB. The capacitors were raised to 7 pF, for 0.88 to
1.13 dB over the corners.

### 2.2 Input device margin of 0.044 V at sf_85C_1v08

The cascode dropped too much VGS under the input pair. The cascode was widened
from 576 um to 864 um, which gives 0.081 V.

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

### 3.2 Quad and dump out of saturation at the hot corners

The core bench, with an ideal loop forcing 1 mA a side, gives a switch margin
of -0.100 V at sf_85C_1v08 and -0.059 V at ff_85C_1v32. At sf_85C_1v08 the
load drop is 0.40 V, not 0.3 V, because rsil is at its high corner and its
temperature coefficient adds. At ff_85C_1v32 the threshold is lowest, and the
bias block's reference is 1.52 times its tt value, which takes the margin to
-0.18 V. Not fixed.

### 3.3 DC estimate of transconductor headroom optimistic

The sizing's DC estimate of VDS - VDSAT at ss_m40C_1v08 was 0.14 V to 0.17 V
above the core bench's figure, because the drain node dips at each switch
handover. The sizing keeps a 0.2 V allowance.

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
20 ns test run. Not fixed.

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

## 5 LO generator

### 5.1 Flip-flop output rises earlier than it falls

A TSPC flip-flop with a 2 um output-latch pull-down rose 56 ps earlier than it
fell at tt, because its fall passes through the precharged node first. A 1 um
pull-down cut the difference to 13 ps at tt but left 19 ps at sf_85C_1v08, and
0.6 um overshot by 31 ps. A skew set by one device size does not hold the 3 ps
width budget over the corners, so each line's last stage is an OR of the line
and its own delayed copy, and both edges of a phase and of a gap pass through
stages of the same kind.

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
stacked PMOS at the cold low-supply corner. Not fixed. A fix must time the
phase and the gap of every handover through stages of the same kind.

### 5.4 Gap pulse lost with a 5 % clock duty error at ss_m40C_1v08

With a 45 % or 55 % duty 3xLO clock, the lo bench at ss_m40C_1v08 (CI run of
commit d8bd7e2, schematic) never reaches the right phase pattern, because one
of the two gap pulses of each path is lost. The retiming flip-flops rise earlier than they fall at this corner, so
their outputs stay high for 483 ps instead of 426 ps, and both I outputs are
low together for only 157 ps. The duty error moves the negative-clock outputs
by 21 ps and cuts one of these intervals to 132 ps, which the NOR's stacked
pull-up does not turn into a gap pulse at the cold low-supply corner. Setup
slack stays positive (21 ps at least). Not fixed. The fix is the same as for
5.1 and 5.3: the gap must not depend on the flip-flop's rise and fall being
equal.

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
devices, which does not scale with width, gives about half of the error. Not
fixed. The LO generator needs fewer stages between the common clock and the
lines, or longer channels on them.

## 6 Whole circuit

### 6.1 Conversion gain of 5.2 dB at sf_85C_1v08

The tone bench in the CI run of commit d8bd7e2 (schematic) gave an SSB gain of 8.66 dB at tt but 5.21 dB at
sf_85C_1v08 and 6.72 dB at ff_85C_1v32, against 6 dB. Both hot corners lose
gain, and the slow low-supply one most. The split of the loss between the
transconductor, the loads and the output driver has not been measured yet.
Not fixed.
