=================================
Upconverter design review record
=================================

1 Findings
==========

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corner of each element. A second set of cases was
read from the plan and the specification later, and was checked by simulation
where a circuit existed. The table gives each fault that was shown, its
severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gap and phase lines that switch at the same instant cross at VDD/2
       (0.54 V at ss_m40C_1v08), so the transconductor drain is pulled below
       its headroom and the device enters triode at each of four handovers a
       period.
     - Serious
     - Make-before-break LO lines crossing at or above VDD - 0.15 V, widths
       taken crossing to crossing.
     - lo bench, crossing_drop_v at every corner. tone bench, vds_margin_v.
   * - R2
     - With a 0.5 V load drop the switches and dump halves leave saturation at
       the lowest threshold, and CIM3 rises to about -45 dBc.
     - Serious
     - Load drop of at most 0.3 V, judged at ff_85C_1v32, and the gain moved
       into the output driver.
     - tone bench, vds_margin_v and the cim3 row at every corner.
   * - R3
     - The transconductor has 0.02 V of VDS above VDSAT at ss_m40C_1v08 and
       is in triode on the crest at -6 dBm.
     - Serious
     - Headroom budgeted per element at its own worst corner, transconductor
       at gm/ID about 14.
     - vds_margin_v, and the op1db and cim3 rows at every corner.
   * - R4
     - A driver transconductance referred to rsil falls with temperature and
       process, and the gain drops to about 5.4 dB at sf_85C_1v08.
     - Serious
     - Reference resistor and driver degeneration in rppd, gain target 11 dB
       at tt.
     - gain row at every corner.
   * - R5
     - Steps fixed in input amplitude do not bracket -6 dBm or the 1 dB point
       at the high-gain corners.
     - Serious
     - Steps at linear outputs of -10 to +5 dBm at tt. A level that no two
       steps bracket prints a failing value, never an extrapolation.
     - Tests of the sideband code with unbracketed records. tone bench at
       every corner.
   * - R6
     - The TSPC flip-flop falls one stage after it rises, and the 10 to 20 ps
       difference widens all four phases alike, giving a 3LO line near
       -31 dBc.
     - Serious
     - 3 ps width budget including this difference, matched stages for both
       edges in each line's last stage.
     - lo bench, width_err_ps at every corner. lo3_stretch row.
   * - R7
     - A retiming path of 60 degrees fails setup at the slow corner, and one
       flip-flop sampled the counter on the edge that changes it.
     - Serious
     - Counter on ck3q_p and the chain lo_ip, lo_qp, lo_in, lo_qn, each with
       90 degrees of setup and 30 degrees plus a clock-to-output of hold.
     - lo bench, setup_slack_ps and hold_slack_ps at every corner, with a
       copy clocked at 5 % duty error.
   * - R8
     - Unequal clock and flip-flop loads put about 5.5 ps of systematic skew
       on I against Q.
     - Moderate
     - Equal loads on the four clocks and four flip-flop outputs, dummy
       inputs where needed.
     - lo bench, skew_ps at tt (1 ps) and every corner (5 ps). irr row.
   * - R9
     - During a gap the two dump halves switch a conductance between the load
       nodes at 4fLO, which moves the wanted signal to 3fLO - fBB at -30 to
       -36 dBc for 2.5 to 5 kOhm a half.
     - Serious
     - At least 25 kOhm a half at tt, by longer channels on switches and dumps
       alike.
     - tone bench, lo3_dbc and the lo3_stretch row. The core bench's
       3fLO - fBB line comes with the drawn core.
   * - R10
     - A start-up figure taken against the final current passes a dead
       reference, whose final current is leakage.
     - Serious
     - Settling judged against the current that the sizing gives at each
       corner, and the run length printed when the final current is more
       than 20 % off.
     - startup row at every corner, and the planted start-up fault.
   * - R11
     - Offsets of the two paths add in quadrature and 1.7 mV a path gives
       -29.9 dBc of LO feedthrough. The CPU plan of 200 CPU-minutes does not
       fit a 2-core machine.
     - Moderate
     - 1.5 mV a path in the worst sample. The imbalance bench is one step
       near -6 dBm, and the whole CI run is held to 160 CPU-minutes.
     - loft row, and the CPU time of each CI run. The CI run of commit
       d8bd7e2 took 406 CPU-minutes, and that of commit a2c8b8b 124 against
       the 200 that F9 sets.
   * - Q1
     - With I and Q paths wired alike, the output is I cos + Q sin, so a
       baseband with I = cos and Q = +sin (a positive-frequency tone) comes
       out on the lower sideband. A bench that drives Q = -sin would pass
       every row while every LTE spectrum is mirrored in the handset.
     - Serious
     - The Q quad takes lo_qn on its lo_p input and lo_qp on its lo_n input,
       so the output is I cos - Q sin. The benches drive I = cos and Q = +sin
       and take the upper sideband as wanted.
     - function_tt and function rows (the wanted upper sideband over the
       image), and the swapped-sideband test of the sideband code.

2 Review of the first cut
=========================

The first circuit to land met every row at tt and was then reviewed with its
CI figures, reruns of the tone and lo benches at tt and ss_m40C_1v08, and a
reading of every circuit and bench. Three fixes of the plan review were
present in form but not in effect (R2, R4 and R6), and R9's output resistance
was not reached. The table gives each fault found there and the run or test
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss_m40C_1v08 the phases were 455 ps and the gaps 183 ps wide
       (426 and 213 ps nominal), so 3fLO - fBB rose to -28.1 dBc and CIM3 to
       -55.5 dBc. A phase and a gap of one handover took paths of different
       parity, and with a 5 % clock duty error one gap pulse a path was lost.
     - Serious
     - Both lines of every handover are set off by one clock event through
       identical stages, so their rise and fall delays cancel in every width.
     - lo bench, width_err_ps and start_cycles at every corner, start with
       5 % duty error. make crossings.
   * - F2
     - Mismatch sample 1 at tt gave 32.5 dB of image rejection, from up to
       9 ps of I/Q skew built up along a long chain of minimum-length
       devices.
     - Serious
     - Fewer stages between the shared clock edge and the lines, with
       channels longer than minimum where delay mismatch matters.
     - irr row in all eight samples (imbalance bench).
   * - F3
     - The load drop exceeded the lowest threshold, so the switches lost
       0.092 V of saturation margin at sf_85C_1v08 and 0.050 V at
       ff_85C_1v32, and a dump half gave 3.24 kOhm at tt.
     - Serious
     - A load drop that tracks rsil and stays below the lowest threshold with
       the signal swing.
     - core_switch and core_dump rows at every corner, core_dump_rout at tt.
   * - F4
     - The gain fell to 5.21 dB at sf_85C_1v08, because each gain stage's
       degeneration was smaller than its own 1/gm and the gain followed
       mobility.
     - Serious
     - Degeneration of at least 3/gm, or a bias from a reference device of the
       stage's own length and current density.
     - gain row at every corner. The core bench prints the core's and the
       driver's gain apart.
   * - F5
     - The core bench drove 0.062 V, the planned chain's -6 dBm input, where
       the built chain needs 0.083 V at tt and 0.123 V at sf_85C_1v08, and
       100 fF stood for about 0.5 pF of driver input.
     - Moderate
     - The core bench finds the -6 dBm level of its own chain and is loaded by
       the real driver.
     - Core bench at every corner, and the drawn core's own row.
   * - F6
     - The transconductor has no tail, so 20 mV of baseband common-mode error
       adds about 37 mV of load drop, more than the switches' margin at tt.
     - Serious
     - A core bench case 25 mV either side of vcm, and a headroom that holds
       there.
     - Core bench, margins taken over the common-mode cases.
   * - F7
     - The lo bench biased the core at a fixed 0.46 V, while vcm moves by
       about 0.1 V over the corners, which changes the switch gate load.
     - Moderate
     - The lo bench biases the core from the bias block's vcm.
     - lo rows on that bench.
   * - F8
     - The transconductor headroom was printed but held no row, and the open
       drains swing about 0.6 V above vdd at OP1dB with no bound on device
       voltages.
     - Moderate
     - Rows on vds_margin_v and on the largest VDS and VGS of any sg13_lv
       device.
     - vds_margin and vmax rows of the tone bench at every corner.
   * - F9
     - CI took 406 CPU-minutes, over 200 minutes on a 2-core machine against
       CI's 120.
     - Serious
     - Solver settings checked against a reference run, one redundant step
       removed, and fewer transistors in the LO generator.
     - CI CPU time in the README. The comparison with the reference run is in
       the design note "Solver settings of
       the tone and imbalance benches".

3 Review with the behavioural model
===================================

The behavioural model was compared with the whole circuit on transistors at
tt, run at every corner and on eight mismatch samples, and the 50 % LO was run
on the extracted core (`make duty50`). Figures come from the CI run of commit
c8778c9 unless a row names another run. The table gives each fault or case
found there and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F10
     - The tone and imbalance benches started with path I's gm drain
       discharged, and the kick of the first handovers moved vcm by 0.1 V
       for about 200 ns (single runs of the imbalance bench at tt, Design
       failures, 6.2). The first baseband period read a CIM3 of -59 dBc and
       an LO feedthrough of -45 dBc, against -73 and -71 dBc once settled.
     - Serious
     - The ring starts with slot 0 asserted, so both paths conduct from the
       operating point.
     - Tone and imbalance benches, and the model bench's whole-circuit step,
       which reads its second baseband period.
   * - M1
     - The model's CIM3 at tt stood 4.0 dB, then 3.4 dB, from the
       transistors while its steering and transfer came from the quads'
       channel currents, which miss the handover charge and the handover
       compression.
     - Serious
     - Steering and transfer compression from the core's short-circuit output
       current. The model reads -72.1 dBc against -73.9 dBc on transistors,
       1.8 dB apart.
     - model_cim3 row at tt, and model_cim3_corners at every corner.
   * - M2
     - On the 100 Ω load the 33 % LO buys only 4.1 dB of CIM3 over a 50 % LO
       at tt (make duty50 on the files of commit df60779, bench pulses,
       extracted core), although it lowers 3fLO - fBB by
       32 dB. The margin lies in the power amplifier, whose third-order term
       turns 3fLO - fBB into CIM3.
     - Moderate
     - None in the circuit. The model carries the comparison through an
       amplifier of stated IIP3 (design note "33 % against 50 % LO", section
       4). With +5 dBm of
       IIP3 the 50 % LO gives -43 dBc and misses the specification's -50 dBc,
       while the 33 % LO gives -60 dBc.
     - make duty50, and the model's amplifier table.
   * - M3
     - The LTE-20 ACLR at -6 dBm is set by the driver's compression at the
       signal's peaks: -47.6 dBc at tt, and -70 dBc with the driver made
       linear in the model. The tone benches, which hold CIM3 at -67.7 dBc or
       better, do not show it.
     - Moderate
     - None. The specification has no ACLR row, and the figure is on the
       datasheet for the amplifier's budget. With 16QAM it misses the 45 dB
       that the same thesis, section 2.4, gives as a typical modulator's
       target by up to 1.0 dB at sf_85C_1v08 and ff_85C_1v32.
     - Model bench LTE-20 at every corner.
   * - M4
     - The output noise 31 MHz below the carrier (751 MHz, the receive band)
       is -139.8 dBc/Hz at tt, an estimate from .noise in the two LO states.
       No transistor bench measures noise.
     - Moderate
     - None. The specification sets no noise limit. The estimate is on the
       datasheet, 20 dB above the -160 dBc/Hz that the master's thesis
       "System-level analysis of a direct-digital RF modulator for LTE
       transmitters", section 2.4, gives as a typical modulator's floor, so
       the duplexer's isolation has to make up the difference.
     - Model bench noise figures at every corner.
   * - M5
     - The model's image rejection and LO feedthrough on the block decks'
       mismatch samples differ from the imbalance bench's samples of the same
       number by up to 20 dB (sample 4 gives 59.9 dB of image rejection in
       the model against 79.6 dB on transistors). The two benches were not
       checked to draw the same device offsets for one sample number.
     - Minor
     - None yet. The model's worst samples (45.8 dB, -41.2 dBc) and the
       transistors' (41.9 dB, -37.8 dBc) both meet the specification.
     - model_irr and model_loft rows, and the irr and loft rows.
   * - M6
     - The model's CIM3 at -6 dBm stands above the tone bench's at every
       corner, by 2.6 to 6.5 dB and by 12.6 dB at ff_85C_1v32 (-71.4 against
       -84.0 dBc). At tt the model bench's own transistor step at -6.62 dBm
       reads -73.9 dBc, 2.7 dB above the tone bench's -76.6 dBc at -6 dBm,
       which is interpolated between steps at -7.6 and -4.6 dBm and carries
       the tone bench's 3.5 dB solver tolerance below -65 dBc.
     - Moderate
     - None yet. The model is compared with the transistors at tt alone, as
       the model_cim3 row asks, and is the pessimistic one at every corner,
       so the datasheet gives its worst figure (-64.5 dBc at sf_85C_1v08) as
       a bound beside the tone bench's. A transistor step at each corner
       would tell the two apart.
     - model_cim3 row at tt, model_cim3_corners and cim3 rows at every corner.

4 Review of the drawn core
==========================

The circuit with the drawn core was reviewed with a whole CI run, a split of
3fLO - fBB between the LO generator and bench lines on one chain, the LO
lines' waveforms at tt, operating points of the core on signoff's own
extraction with resistance, and a reading of every circuit, bench, the layout
script and the drawn GDS. The binding rows held on the capacitance-only
extraction, which shows neither the drops nor the delays of the drawn wiring.
The table gives each fault, the figure before and after its fix, and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - On one chain at about -6 dBm, the product's LO lines give 3fLO -
       fBB of -41.1 dBc at the balun output at tt and -40.9 dBc at
       ss_m40C_1v08, against -52.8 and -54.2 dBc with bench lines on the
       same extracted core, driver and balun (lo3_split bench, before
       any fix). The last stage's pull-up of four times its pull-down
       holds both switches of a handover fully on together, so the
       transconductor drain's common mode steps 74 mV at each handover
       against 30 mV with bench lines. The pending list and the
       datasheet blamed the dump halves' output resistance.
     - Serious
     - The quad's gate cut to 4/9 and the line drivers sized for it
       (F17). The split bench on the extracted core then gives -48.3,
       -42.9 and -43.2 dBc at tt, ss_m40C_1v08 and sf_85C_1v08 with the
       generator's lines, against -62.6, -62.5 and -57.7 dBc with bench
       lines (make lo3-split on the circuits of commit e1eb00b).
       lo3_stretch stays pending at ss_m40C_1v08 and sf_85C_1v08 (Design
       failures, 5.14 to 5.16 and 5.26 to 5.28).
     - lo3_split bench at every corner (make lo3-split, design note
       "3fLO - fBB of the LO generator against bench lines"), and the
       lo3_stretch row at every corner on the extracted core.
   * - F12
     - On the drawn core extracted with resistance, the source nodes of
       one transconductor device's units spread over 20.3 mV on path I
       and 15.0 mV on path Q at tt, the unit currents by 33.6 % and 16.6
       %, and path I drew 2.2 % more than path Q (wiring bench).
     - Serious
     - One degeneration resistor a unit, each on its own branch of equal
       resistance, so no source track carries DC. After: 2.08 mV of
       spread and 0.42 % of unit spread at tt, and 3.20 mV and 0.62 % at
       ff_m40C_1v32. With the upper row's stubs mirrored, 3.12 mV and
       0.37 % at ff_m40C_1v32 (build/wiring_q30), met at every corner.
     - wiring_source_spread, wiring_unit_spread and wiring_iq_current rows of
       the wiring bench at every corner, on the core extracted with
       resistance.
   * - F13
     - The same extraction puts the loads' supply ends 88.8 mV below the
       vdd port at tt and 98.5 mV at ff_85C_1v32, on one 0.8 um Metal4
       track fed from one end (wiring bench).
     - Serious
     - vdd and vss on TopMetal1 straps pinned at both ends, each load
       joined to its out tracks beside it. After: 3.93 mV at tt and 4.35
       mV at ff_85C_1v32, and 6.06 mV at ff_m40C_1v32. Loads of 5 um
       width with 14 contacts a head then gave 3.64 mV at ff_m40C_1v32
       (build/wiring_q30), met at every corner.
     - wiring_supply_drop row at every corner, and the core bench run once on
       the resistance extraction (design note "Mixer core wiring").
   * - F14
     - With 30 ps steps at the ports, the taps of one LO line lie up to
       6.2 ps apart (gap_i) and the two lines of a handover up to 7.2 ps
       apart at tt, the latest tap 11.0 ps after the port (wiring
       bench).
     - Serious
     - Each line owns one column of the quad array and is fed at its
       centre through a Metal2 to Metal5 stack over both gate straps.
       After: at most 0.08 ps along a line and 0.57 ps across a handover
       at every corner.
     - wiring_tap_skew and wiring_handover_skew rows at every corner.
   * - F15
     - No pad or ESD load on rf_p and rf_n. The kit's bond pad and its 2
       kV diodes add 141 to 148 fF a pin, and the gain at sf_85C_1v08
       would fall below the 6.40 dB of the CI run of c8778c9.
     - Moderate
     - The pad and diodes in the benches' top level, the driver's split
       tails joined and its coupling capacitors raised to 9.8 pF. Gain
       6.92 to 11.94 dB with them (tone bench single runs on commit
       9056faa). The aim of 8 dB at every corner is not met, because the
       gain follows the reference rppd, which moves by 10 to 11 % at the
       extreme corners.
     - gain, op1db and vmax rows of the tone bench at every corner, with the
       pads and diodes in the benches' top level.
   * - F16
     - The counter is a ring of two-phase dynamic latches, not the
       specification's TSPC flip-flops, and lo_setup is -1.1 ps at
       ss_m40C_1v08 with a 5 % clock duty error.
     - Moderate
     - A divide-by-three of TSPC flip-flops clocked with ck3i_p, the
       start gate merged into the first flip-flop's input stage, and a
       half-latch copy of each slot on ck3i_n (Design failures, 5.18 to
       5.25). Setup slack at ss_m40C_1v08 14.7 ps, start in 2 cycles (lo
       bench on the extracted core, build/lo_int).
     - lo_setup, lo_hold and lo_start rows of the lo bench at every corner,
       with 5 % clock duty error in one run, and the pending list.

5 Review of the redrawn core
============================

The circuit with the redrawn core wiring, the pads and the split bench was
reviewed with a whole CI run, split-bench runs on the schematic blocks with
other quad and line-driver sizes, the imbalance bench's eight samples on one
of those sizes, and a reading of the changed circuits, benches, layout script
and netlist reduction. The table gives the fault fixed since and the figure
before and after its fix. The netlist reduction's contact heads (F18), the
drawn degeneration in the schematic and the replica (F19) and the driver's
degeneration (F20) are the output stage's work and are not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F17
     - The quad's switches of 45 um by 1.5 um put about 1.4 pF of gate
       on each LO line, which set the generator's edges, crossing and
       power. On the schematic blocks at tt the generator gave -40.4 dBc
       of 3fLO - fBB, and bench lines -52.8 dBc. Switches of 15 um by
       0.5 um gave -59.4 dBc with bench lines but an LO feedthrough of
       -33.2 dBc in the worst of eight samples.
     - Serious
     - Switches of 30 um by 1 um and dump halves of 15 um by 1 um, 4/9 of
       the gate, and line drivers of 96 um and 40 um after a 20 um and
       24 um middle stage. The short quad gave -30.4 dBc of LO
       feedthrough, because a VT offset between the two switches on a
       drain steps the drain's 1 pF at the LO rate (Design failures,
       3.7). With 30 um by 1 um, -39.2 dBc worst and 43.3 dB of image
       rejection (extracted core, build/imbalance_q30), and 3fLO - fBB
       of -48.3 dBc at tt on one chain (extracted core). The generator takes
       13.1 mW at tt against 14.8 mW. core_dump_rout falls to 10.8 kOhm
       and stays pending.
     - irr and loft rows in eight samples, the lo rows at every corner,
       lo3_stretch at every corner and the split bench (make lo3-split).
   * - B1
     - Starved cascodes held the reference off 3.4 us after a 10 us ramp,
       and for good from the zero-current state (startup bench, fbcc06e).
     - Serious
     - The kick compares a cascoded copy of XM1 with XM4.
     - startup_ramp3, 10 and 30 and startup_zero rows.
