================================================
Quadrature upconverter for LTE, 782 MHz, SG13G2
================================================

1 Description
=============

The upconverter translates baseband I and Q to 782 MHz and drives the 100 Ω
differential input of an off-chip power amplifier through a centre-tapped
balun. It is built of sg13_lv devices at 1.2 V on IHP SG13G2. A
divide-by-three LO generator turns quadrature 3xLO clocks into four 33 %
phases and a gap pulse for each path. During the gap a dump pair carries the
transconductor current into both loads equally, so each quad sees a
three-level drive with no third harmonic, and CIM3 is met without a 3LO
filter. The output is I·cos(ωt) − Q·sin(ωt), so a baseband with I = cos(bt)
and Q = +sin(bt) comes out on the upper sideband.

.. code-block:: text

   bbi_p/n ─▶ gm I ─▶ quad I + dump I ─┐
                                       ├─▶ rsil loads ─▶ out_driver ─▶ rf_p/n ─▶ balun ─▶ 100 Ω
   bbq_p/n ─▶ gm Q ─▶ quad Q + dump Q ─┘
   ck3i_p/n, ck3q_p/n ─▶ lo_gen ─▶ lo_ip lo_in gap_i, lo_qp lo_qn gap_q
   bias ─▶ driver tails and gate bias, vcm

The transconductors are degenerated with rsil, and the core current is set by
a loop in the bias block as a voltage over a replica's rsil, so the load drop
tracks the loads. The output driver is a cascoded open-drain pair with a
shared tail, biased from a reference device of its own length and current
density. The mixer core is drawn common-centroid, its wiring sized for its
currents and LO edges, and every figure of the core below comes from its
extraction. The RF outputs leave for bond pads with the kit's ESD diodes, and
every bench carries them.

2 Pins
======

The pins of the upconverter subcircuit are as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Type
     - Function
   * - bbi_p, bbi_n
     - Input
     - Baseband I, differential, at the common mode of vcm
   * - bbq_p, bbq_n
     - Input
     - Baseband Q, differential, at the common mode of vcm
   * - vcm
     - Output
     - Baseband common mode for the baseband source, from the bias block
   * - ck3i_p, ck3i_n
     - Input
     - 3xLO clock of path I (2.346 GHz), differential, full swing
   * - ck3q_p, ck3q_n
     - Input
     - 3xLO clock of path Q, a quarter 3xLO period after ck3i, with the
       same duty cycle as ck3i
   * - rf_p, rf_n
     - Output
     - Open drains of the output driver, to the balun's primary, each on a
       bond pad with ESD diodes (table below)
   * - vdd
     - Supply
     - 1.08 to 1.32 V
   * - vss
     - Ground
     - Ground and substrate

Each of rf_p and rf_n carries the following devices in the benches' top
level (benches/pad.inc).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Device
     - Value
   * - Bond pad, the kit's bondpad cell (80 µm TopMetal2 octagon on TopMetal1
       to Metal3 rings)
     - 90 fF to substrate, from Magic's extraction of the cell with the kit's
       nominal rules (upmixer/pad_capacitance.py)
   * - diodevdd_2kv, pin to vdd
     - 30.5 fF at 0 V, the kit's model values
   * - diodevss_2kv, vss to pin
     - 24 fF at 1.2 V reverse, the kit's model values
   * - Total on one pin
     - 145 fF at tt, 141 to 148 fF over the corners (single AC runs of the pad and both
       diodes on one pin at 782 MHz, schematic, made outside CI while the pads
       were designed)

3 Operating conditions
======================

Every figure of this datasheet holds over the following conditions, which the
sign-off corners span.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - −40
     - 27
     - 85
     - °C
   * - LO frequency
     -
     - 782
     -
     - MHz
   * - Baseband source resistance, per pin
     -
     - 50
     -
     - Ω
   * - Load, differential, through a centre-tapped balun of 4:1 impedance
       ratio (400 nH primary, 100 nH secondary, Q of 20)
     -
     - 100
     -
     - Ω

The balun presents the 100 Ω load as 400 Ω across rf_p and rf_n, and the
gain and compression figures hold for this ratio. ck3i and ck3q must have
equal duty cycles. The I/Q skew and image rejection figures hold for equal
duties, because a duty difference between the two clocks shifts the I/Q
phase. The lo bench's 5 % duty error is applied to both clocks alike.

The sign-off corners are tt (27 °C, 1.20 V), ss_m40C_1v08, sf_85C_1v08,
ff_85C_1v32 and ff_m40C_1v32, with the kit's worst-case passives at the slow
corners and best-case passives at the fast ones.

4 Electrical characteristics
============================

Every figure of this section is from the sign-off run of CI on a clean clone
of commit e6ee542, with the drawn core of 30 µm by 1 µm switches, the TSPC
counter and the pads and ESD diodes on the RF outputs. The limit is the
specification's where the row is one of its rows, and the project's own otherwise. The worst figure is the worst over
the five corners, or over the eight mismatch samples at tt. The source column
marks each figure as follows: extracted is the whole circuit on transistors
with the extracted mixer core and the schematic LO generator, driver and bias;
core is the extracted mixer core alone with ideal LO lines; schematic is a
schematic block alone; model is the behavioural model on parameters from
block decks at the same corner.

The following table gives the rows of the specification.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 18 20

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
   * - CIM3 (fLO − 3fBB) at −6 dBm output
     - ≤ −50 dBc
     - −64.5 dBc
     - sf_85C_1v08
     - extracted
   * - Output 1 dB compression point
     - ≥ −3 dBm
     - +1.52 dBm
     - ff_85C_1v32
     - extracted
   * - SSB voltage conversion gain at 100 mVpp
     - ≥ 6 dB
     - 6.92 dB
     - sf_85C_1v08
     - extracted
   * - Image rejection at −6 dBm, untrimmed
     - ≥ 35 dB
     - 45.3 dB
     - tt, sample 2
     - extracted
   * - LO feedthrough at −6 dBm, untrimmed
     - ≤ −30 dBc
     - −38.7 dBc
     - tt, sample 2
     - extracted
   * - Supply power
     - ≤ 40 mW
     - 36.4 mW
     - tt
     - extracted
   * - Model CIM3 against transistor CIM3
     - ≤ 3 dB
     - 2.07 dB
     - tt
     - model and extracted
   * - Wanted sideband over image, typical corner
     - ≥ 20 dB
     - 65.0 dB
     - tt
     - extracted
   * - Wanted sideband over image, every corner
     - ≥ 20 dB
     - 48.3 dB
     - ss_m40C_1v08
     - extracted
   * - Reference current settled after the supply ramp
     - ≤ 2 µs
     - 0.26 µs
     - sf_85C_1v08
     - schematic
   * - CIM3 at −6 dBm output, stretch
     - ≤ −60 dBc
     - −64.5 dBc
     - sf_85C_1v08
     - extracted
   * - 3fLO − fBB at −6 dBm output, stretch
     - ≤ −45 dBc
     - −42.8 dBc (missed)
     - ss_m40C_1v08
     - extracted

The following table gives the project's own rows, which hold the blocks to
the budgets that the specification's rows need.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 18 20

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
   * - Transconductor VDS − VDSAT, through the −1 dBm step
     - ≥ 0 V
     - 0.071 V
     - sf_85C_1v08
     - extracted
   * - Largest VDS or VGS of any sg13_lv device, +5 dBm step included
     - ≤ 1.65 V
     - 1.35 V
     - ff_m40C_1v32
     - extracted
   * - LO width error, four phases and two gaps
     - ≤ 3 ps
     - 2.33 ps
     - ss_m40C_1v08
     - extracted
   * - Systematic I/Q skew
     - ≤ 1 ps
     - 0.93 ps
     - tt
     - extracted
   * - I/Q skew
     - ≤ 5 ps
     - 2.19 ps
     - ss_m40C_1v08
     - extracted
   * - Supply minus the switch gates' crossing
     - ≤ 0.15 V
     - 0.105 V
     - ff_85C_1v32
     - extracted
   * - Setup slack of the line mux enables
     - ≥ 0 ps
     - 14.7 ps
     - ss_m40C_1v08
     - extracted
   * - Hold slack of the line mux enables
     - ≥ 0 ps
     - 9.0 ps
     - ff_85C_1v32
     - extracted
   * - LO cycles from the worst counter state
     - ≤ 4
     - 2
     - tt, ss_m40C_1v08, sf_85C_1v08
     - extracted
   * - Reference current settled after a 3, 10 or 30 µs supply ramp
     - ≤ 2 µs
     - 0 µs
     - every corner
     - schematic
   * - Reference current settled after release from the zero-current state
     - ≤ 2 µs
     - 1.06 µs
     - sf_85C_1v08
     - schematic
   * - vcm loop gain at low frequency
     - ≥ 20 dB
     - 22.2 dB
     - sf_85C_1v08
     - schematic
   * - vcm loop phase margin
     - ≥ 45°
     - 91.2°
     - ff_m40C_1v32
     - schematic
   * - Core CIM3 at −6 dBm, ideal LO lines
     - ≤ −50 dBc
     - −63.4 dBc
     - sf_85C_1v08
     - core
   * - Quad switch VDS − VDSAT
     - ≥ 0 V
     - 0.033 V
     - ff_85C_1v32
     - core
   * - Dump half VDS − VDSAT
     - ≥ 0 V
     - 0.027 V
     - ff_85C_1v32
     - core
   * - Transconductor VDS − VDSAT, core alone
     - ≥ 0 V
     - 0.053 V
     - sf_85C_1v08
     - core
   * - Output resistance of a dump half in its gap
     - ≥ 25 kΩ
     - 10.7 kΩ (missed)
     - tt
     - core
   * - Model CIM3 at −6 dBm output
     - ≤ −50 dBc
     - −65.6 dBc
     - sf_85C_1v08
     - model
   * - Model image rejection at −6 dBm
     - ≥ 35 dB
     - 44.2 dB
     - tt, sample 5
     - model
   * - Model LO feedthrough at −6 dBm
     - ≤ −30 dBc
     - −40.4 dBc
     - tt, sample 3
     - model

The startup bench runs the bias with the driver and transconductor gates as
its loads, under supply ramps of 10 ns, 3 µs, 10 µs, 30 µs and 100 µs, and
released with the supply up from the zero-current state (pgate held at vdd,
ngate, vgate, vcm and nbias at 0). The whole upconverter with the clocks
stopped gives the same cases within 0.25 µs of every ramp and within 0.48
to 1.15 µs of the release (`make startup-top`, extracted core, commit
6e6ddb2, whose circuits are those of the CI run).

The following table gives the whole circuit's main figures at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Sideband (dB)
     - CIM3 (dBc)
     - 3fLO − fBB (dBc)
     - Image (dB)
     - LO feedthrough (dBc)
     - OP1dB (dBm)
   * - tt
     - 9.61
     - 65.0
     - −72.4
     - −48.1
     - 65.8
     - −67.6
     - +2.27
   * - ss_m40C_1v08
     - 9.43
     - 48.3
     - −70.8
     - −42.8
     - 48.4
     - −70.2
     - +2.55
   * - sf_85C_1v08
     - 6.92
     - 62.0
     - −64.5
     - −43.3
     - 61.9
     - −72.4
     - +1.57
   * - ff_85C_1v32
     - 10.02
     - 66.7
     - −79.5
     - −51.5
     - 66.4
     - −66.1
     - +1.52
   * - ff_m40C_1v32
     - 12.33
     - 71.8
     - −78.1
     - −54.4
     - 71.7
     - −67.0
     - +2.49

The output spectrum at tt, from the tone bench's step nearest −6 dBm, which
is at −4.6 dBm, is the following. The tone bench reads its −6 dBm figures
between that step and the one at −7.6 dBm.

.. image:: plots/output_spectrum.png

The gain over the corners, from the tone bench, is the following.

.. image:: plots/gain_corners.png

The LO lines at the switch gates at tt and at ss_m40C_1v08, the slowest
corner, are the following, from the lo bench with the drawn core as load.

.. image:: plots/lo_lines.png

5 Linearity against output power
================================

The model figures in the tables and text of sections 5 to 7 are from the
CI run of commit c8778c9, before the pads and the redrawn core, and were not
refreshed from later runs. The plots are from the CI run of commit e1eb00b.
In that run the model's CIM3 at −6 dBm is −74.3, −74.6, −65.6, −76.3 and
−87.1 dBc at tt, ss_m40C_1v08, sf_85C_1v08, ff_85C_1v32 and ff_m40C_1v32.

The model sweeps the output from −20 dBm to +6 dBm at every corner. The
following plot gives its CIM3 and 3fLO − fBB at tt with the tone bench's
transistor points, and the table gives the model's figures at −6 dBm at each
corner with its compression point.

.. image:: plots/cim3_sweep.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - CIM3 (dBc)
     - 3fLO − fBB (dBc)
     - OP1dB (dBm)
     - CIM3, 50 % LO (dBc)
     - 3fLO − fBB, 50 % LO (dBc)
   * - tt
     - 8.53
     - −70.1
     - −38.5
     - +2.13
     - −62.7
     - −22.9
   * - ss_m40C_1v08
     - 8.01
     - −68.0
     - −38.3
     - +2.89
     - −69.0
     - −22.9
   * - sf_85C_1v08
     - 5.93
     - −64.5
     - −34.9
     - +0.85
     - −62.8
     - −23.9
   * - ff_85C_1v32
     - 9.03
     - −71.4
     - −38.6
     - +1.36
     - −59.5
     - −22.8
   * - ff_m40C_1v32
     - 11.31
     - −75.2
     - −43.0
     - +2.73
     - −61.6
     - −21.9

The model's CIM3 stands above the tone bench's at every corner: by 2.6 dB at
ss_m40C_1v08, 3.1 dB at sf_85C_1v08, 3.4 dB at ff_m40C_1v32, 6.5 dB at tt and
12.6 dB at ff_85C_1v32. The model is compared with the transistors at tt
alone, in one whole-circuit step at −6.62 dBm, where they stand 1.8 dB apart
(−72.1 against −73.9 dBc). That step reads 2.7 dB above the tone bench's
−76.6 dBc at −6 dBm, which is interpolated between two steps and carries the
tone bench's 3.5 dB solver tolerance below −65 dBc (design note "Solver
settings of the tone and imbalance benches"). The model's worst CIM3 is thus the pessimistic bound of the two.
At ss_m40C_1v08 the model gives the 50 % LO 1.0 dB less CIM3 than the 33 %
LO on the 100 Ω load; section 8 gives the comparison through an amplifier.

6 LTE-20
========

The model runs one 0.5 ms slot of a 100-resource-block LTE-20 uplink signal
(SC-FDMA, QPSK and 16QAM, fixed seed) at −6 dBm mean output. ACLR is the
power in the E-UTRA adjacent channel (18 MHz wide, 20 MHz away) over the
wanted channel, and EVM is taken after a zero-forcing equaliser estimated from
the known symbols. The
following table gives both at each corner, from the model bench of the same
CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - QPSK ACLR low (dB)
     - QPSK ACLR high (dB)
     - QPSK EVM (%)
     - 16QAM ACLR low (dB)
     - 16QAM ACLR high (dB)
     - 16QAM EVM (%)
   * - tt
     - −47.6
     - −47.7
     - 0.62
     - −46.6
     - −46.6
     - 0.82
   * - ss_m40C_1v08
     - −50.1
     - −50.2
     - 0.56
     - −49.0
     - −49.0
     - 0.69
   * - sf_85C_1v08
     - −45.1
     - −45.2
     - 0.82
     - −44.1
     - −44.0
     - 1.10
   * - ff_85C_1v32
     - −45.9
     - −46.0
     - 0.74
     - −44.9
     - −44.9
     - 0.99
   * - ff_m40C_1v32
     - −48.9
     - −49.0
     - 0.53
     - −47.9
     - −47.9
     - 0.71

With the I/Q gain and phase errors and offsets of the eight mismatch samples
at tt, the worst EVM is 0.90 % for QPSK and 0.89 % for 16QAM, both at sample
5. These runs take the driver as linear, to save time, so they give EVM and
not ACLR. The specification sets no ACLR or EVM limit. The master's thesis
"System-level analysis of a direct-digital RF modulator for LTE transmitters",
section 2.4, gives the standard's 30 dB of E-UTRA ACLR and 17.5 % and 12.5 %
of EVM for QPSK and 16QAM at the antenna, and about 45 dB of ACLR as a typical
target for an I/Q modulator, which leaves room for the amplifier. The
upconverter meets that 45 dB at tt, ss_m40C_1v08 and ff_m40C_1v32 and misses
it by up to 1.0 dB at sf_85C_1v08 and ff_85C_1v32 with 16QAM.

The ACLR is set by the output driver's compression at the signal's peaks.
With the driver made linear in the model at tt, the QPSK ACLR falls to
−70 dBc. The model's 16QAM output spectrum at tt is the following.

.. image:: plots/lte_spectrum.png

7 Noise
=======

The following figures are estimates. ngspice has no periodic noise analysis
and its devices are silent in transient, so the model takes the output noise
from two .noise runs of the chain, one with both paths in a phase and one with
both in their gaps, and weights them by the share of the period in a phase.
The LO generator's own noise is not included.
The receive frequency is 751 MHz, 31 MHz below the carrier. The following table
gives the noise at the output, referred to the 100 Ω load, from the same CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - At 782 MHz (dBm/Hz)
     - At 751 MHz (dBm/Hz)
     - At 751 MHz (dBc/Hz)
   * - tt
     - −146.0
     - −145.8
     - −139.8
   * - ss_m40C_1v08
     - −148.1
     - −148.0
     - −142.0
   * - sf_85C_1v08
     - −146.2
     - −146.0
     - −140.0
   * - ff_85C_1v32
     - −144.5
     - −144.3
     - −138.3
   * - ff_m40C_1v32
     - −146.2
     - −146.1
     - −140.1

The dBc/Hz figures are against the −6 dBm wanted line. The specification
sets no noise limit. The master's thesis "System-level analysis of a
direct-digital RF modulator for LTE transmitters", section 2.4, gives about
−160 dBc/Hz as a typical I/Q modulator's noise floor in the receive band,
20 dB below this estimate, so in the handset the duplexer's transmit-to-receive
isolation has to make up the difference.

8 33 % against 50 % LO
======================

The duty50 bench reruns the chain of the core bench with bench pulses as LO
lines, once with the 33 % LO and once with a 50 % LO whose gaps are held off
(`make duty50`, extracted core, on the files of commit df60779). The following
table gives its figures at −6 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - CIM3, 33 %
     - CIM3, 50 %
     - 3fLO − fBB, 33 %
     - 3fLO − fBB, 50 %
   * - tt
     - −70.0 dBc
     - −65.9 dBc
     - −52.9 dBc
     - −21.1 dBc
   * - ff_m40C_1v32
     - −79.5 dBc
     - −64.0 dBc
     - −55.1 dBc
     - −21.0 dBc

On the 100 Ω load the CIM3 margin is 4.1 dB at tt, and the 50 % LO also meets
the specification's −50 dBc. The 33 % LO lowers 3fLO − fBB by 32 to 34 dB,
which the power amplifier's third-order term would turn into CIM3. The
following table gives the model's CIM3 at tt through an amplifier of stated
IIP3, with −6 dBm at its input, on the parameters of the same CI run.

.. list-table::
   :header-rows: 1

   * - Amplifier IIP3
     - CIM3, 33 %
     - CIM3, 50 %
     - CIM3 margin
     - 3fLO − fBB, 33 %
     - 3fLO − fBB, 50 %
   * - +0 dBm
     - −48.0 dBc
     - −32.3 dBc
     - 15.7 dB
     - −38.7 dBc
     - −26.5 dBc
   * - +5 dBm
     - −59.5 dBc
     - −43.4 dBc
     - 16.1 dB
     - −38.6 dBc
     - −23.7 dBc
   * - +10 dBm
     - −67.2 dBc
     - −51.9 dBc
     - 15.3 dB
     - −38.5 dBc
     - −23.1 dBc
   * - +15 dBm
     - −69.7 dBc
     - −57.8 dBc
     - 11.9 dB
     - −38.5 dBc
     - −23.0 dBc
   * - +20 dBm
     - −70.1 dBc
     - −60.9 dBc
     - 9.2 dB
     - −38.5 dBc
     - −22.9 dBc

With +5 dBm of amplifier IIP3 the 50 % LO misses −50 dBc, while the 33 % LO
meets it by 9.5 dB. At sf_85C_1v08, the worst corner of the CIM3 row, the
model gives 1.7 dB of margin without an amplifier and 12.3 dB with +5 dBm of
IIP3 (−56.7 against −44.4 dBc); at ss_m40C_1v08 it gives none without an
amplifier and 16.2 dB with +5 dBm (−60.0 against −43.8 dBc). The design note "33 % against 50 % LO" gives both runs in
full.

9 Crossings of the ranges
=========================

The lo, core, driver and startup benches were run once at five corners
between the sign-off corners (`make crossings`, schematic, commit 1c984bc):
fs_m40C_1v08, fs_85C_1v08, ff_85C_1v08, ss_m40C_1v08_bcs and
ff_85C_1v32_wcs. Every block worked at each of them. The setup slack misses
by 1.2 ps at ss_m40C_1v08_bcs, as at ss_m40C_1v08, and the thinnest core
margins are 9 mV for the switches and 2 mV for the dump halves at
ff_85C_1v32_wcs. The design note "Block benches at the crossings" gives every
figure. They were not run again after the reference's cascodes, the pads and
the redrawn core, so they do not cover the present bias, driver and core.

10 Layout
=========

The mixer core, with both transconductors, quads, dump pairs and their rsil
loads, is drawn common-centroid by a gdstk script. It is 543.8 µm by 120.3 µm
(65,398 µm²), clean in the kit's KLayout DRC (antenna and density rules not
run) and matched in LVS, and every figure marked extracted or core above is
simulated from its extraction with the fingers of each device merged, the
series segments of each resistor joined and the floating nets of the
resistor bodies folded into their neighbours.

Each transconductor unit has its own degeneration resistor, so no source
track carries DC. vdd and vss run on TopMetal1 straps pinned at both ends,
each load joins its output tracks beside it, and each LO line is fed at the
centre of its own quad column through a Metal2, Metal4 and Metal5 stack. The
wiring bench, on signoff's own extraction with resistance, gives the following
worst figures over the five corners (signoff sim of the wiring bench at every
corner on the layout with 30 µm by 1 µm switches, build/wiring_q30).

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure
     - Limit
     - Worst
     - Corner
   * - Largest drop on vdd or vss at any device
     - ≤ 5 mV
     - 3.64 mV
     - ff_m40C_1v32
   * - Source spread within one transconductor device
     - ≤ 5 mV
     - 3.12 mV
     - ff_m40C_1v32
   * - Unit current spread within one transconductor
     - ≤ 0.5 %
     - 0.37 %
     - ff_m40C_1v32
   * - Unit current of path I against path Q
     - ≤ 0.5 %
     - 0.001 %
     - ss_m40C_1v08
   * - LO skew between the taps of one line
     - ≤ 1 ps
     - 0.07 ps
     - ff_85C_1v32
   * - LO skew between the two lines of a handover
     - ≤ 1 ps
     - 0.23 ps
     - ff_85C_1v32

.. image:: plots/core_layout.png

11 Known limitations
====================

The following rows stay open in signoff/pending, each with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - State
   * - core_dump_rout
     - 10.8 kΩ a dump half at tt against 25 kΩ (core bench, extracted core
       with 30 µm by 1 µm switches). The sizings run reached 15.3 kΩ at best,
       which left the chain gain at 5.8 dB. It does not decide 3fLO − fBB
       (see lo3_stretch).
   * - lo3_stretch
     - 3fLO − fBB misses the stretch −45 dBc at sf_85C_1v08, at −43.3 dBc
       in a single tone run on the extracted core before the CI run. With
       the quad cut to 30 µm by 1 µm and the line drivers sized for it, the
       lines still cross within 0.04 to 0.1 V of vdd at the slow and hot
       corners, where the two switches of a handover stay on together.
       The line drivers run are in the design failures, 5.14 to 5.16 and
       5.26 to 5.28.
   * - hv_output_stage
     - The output cascodes' drains reach 1.64 to 1.89 V above the substrate
       at +2 dBm, above the kit models' 1.6 V drain-to-bulk bound, and the
       vdd ESD diodes do not clamp them. VDS and VGS stay within 1.65 V. The
       sg13_hv output stage is later work.
   * - lo_gen_layout, bias_layout
     - The LO generator and the bias block are not drawn yet.
   * - coil
     - The tuned load with its coil is later work.
   * - netlist_reduction_heads
     - The merged core netlist of the long benches joins each
       degeneration's rsil segments and drops their joints' contact heads,
       about 4.9 % of a unit's resistance (design review, F18).
   * - driver_degeneration
     - The output driver carries no source degeneration, so its gain
       follows mobility (design review, F20).

Other limitations are as follows. The LO generator, driver and bias are
simulated as schematics with estimated wire loads. The noise figures are
estimates. The model's image rejection and LO feedthrough per mismatch sample
do not track the imbalance bench's samples of the same number, and only their
worst cases are compared. The model's gain stands up to 0.5 dB under the tone
bench's, at tt and at sf_85C_1v08, and its CIM3 stands 2.6 to 12.6 dB above
the tone bench's, being compared with the transistors at tt alone (section
5). The receive-band noise estimate of about −140 dBc/Hz and the 16QAM ACLR
of −44.0 dB at sf_85C_1v08 hold no row of the specification, and both are
short of typical modulator targets (sections 6 and 7).
