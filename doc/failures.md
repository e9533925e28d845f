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

The tone run with the transistor LO generator took 32 CPU-minutes at tt, against
a budget of 18. A run with a 5 ps maximum step was no faster, because the step
is set by the LO edges and not by the limit. Not fixed.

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
