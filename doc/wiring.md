# Mixer core wiring

## 1 Design

The capacitance-only extraction that the long benches simulate shows neither
IR drop nor RC delay, so the core's wiring is sized by hand for its DC currents
and LO edges and shown once on signoff's own extraction with resistance. The
core draws about 3 mA from vdd through the two loads and returns it to vss
through the four degenerations. Each LO line drives about 15 µm² of gate,
two switches of 15 µm by 0.5 µm or four dump halves of 7.5 µm by 0.5 µm.
Sections 3 to 5 record the layouts drawn for the earlier quad of 45 µm by
1.5 µm switches, and sections 6 and 7 the present one.

The wiring is held to the following rows at every corner.

| Row | Figure | Limit |
|---|---|---|
| wiring_supply_drop | Largest drop on vdd or vss at any device terminal, against its port | 5 mV |
| wiring_source_spread | Spread of the device terminals on one transconductor device's source net, degeneration included | 5 mV |
| wiring_unit_spread | Spread of the unit currents within one transconductor, against their mean | 0.5 % |
| wiring_iq_current | Mean unit current of path I against path Q | 0.5 % |
| wiring_tap_skew | Skew between the gate taps of one LO line | 1 ps |
| wiring_handover_skew | Skew between the two lines of a handover, at taps on one transconductor drain | 1 ps |

## 2 Testbench

The wiring bench (benches/wiring.sp, configuration signoff/mixer_core_rc.toml)
simulates the core as Magic extracts it with resistance (`parasitics = "rc"`),
finger by finger, with the bias block's vcm on all four baseband inputs and
ideal sources on vdd and the LO ports. The extraction is written under the
run's own folder (build/signoff/mixer_core_rc/netlists), never under
build/extracted, where `make extracted` keeps the merged capacitance-only
netlist, so the two can run in either order.

The operating point has lo_ip and lo_qn high. A transient then makes two
handovers on both paths, 100 ps apart, with 30 ps ramps at the ports: lo_ip
and lo_qn fall while gap_i and gap_q rise, then the gaps fall while lo_in and
lo_qp rise. upmixer/wiring_post.py reads the netlist and both raw files.

- Magic gives each gate strap one terminal node. The fingers on one gate node
  are one transconductor unit, and on a quad gate node that node is the tap.
- A unit's current is the current that leaves its source terminals into the
  wiring resistors.
- A tap's delay is taken at the middle of the port's swing, against the port's
  own crossing. A handover's skew is the worst difference between the taps of
  its two lines on the same transconductor drain at that edge.

A run takes 3.4 to 4.0 minutes of one core on the redrawn layout, of which
Magic's extraction with resistance is about 1 minute.

## 3 Drawn core before the redraw

The layout of commit 329fac1 was run with `signoff sim
signoff/mixer_core_rc.toml wiring --corner CORNER` (extracted layout with
resistance, uncommitted tree of branch wt-core holding this bench). The
following table gives its figures. Every row fails at every corner run.

| Figure | tt | ff_85C_1v32 | ss_m40C_1v08 |
|---|---|---|---|
| vdd drop (mV) | 88.8 | 98.5 | 85.0 |
| vss drop (mV) | 2.5 | 2.8 | 2.4 |
| Source spread, path I (mV) | 20.3 | 22.6 | 19.2 |
| Source spread, path Q (mV) | 15.0 | 16.7 | 14.3 |
| Unit current spread, path I (%) | 33.6 | 31.7 | 38.9 |
| Unit current spread, path Q (%) | 16.6 | 15.6 | 19.2 |
| I against Q current (%) | 2.2 | 2.2 | 2.4 |
| Tap skew, worst line (ps) | 6.2 (gap_i) | 6.5 (gap_i) | 5.9 (gap_i) |
| Handover skew (ps) | 7.2 | 8.1 | 6.5 |
| Latest tap (ps) | 11.0 (lo_qn) | 12.0 (lo_qn) | 10.2 (lo_qn) |

The loads' supply ends hang on one 0.8 µm Metal4 track fed from its left end.
Each transconductor device's four units reach their one degeneration along a
shared 0.8 µm Metal4 source track, so the far units run at a higher source
voltage and up to a third less current, and the far columns differ between
I and Q. Each LO line is one 0.8 µm Metal4 track fed from its left end, and
gap_i's two columns at the two ends of the quad arrays lie 6 ps apart.

## 4 Redrawn core

The redraw keeps the common-centroid placement of the rows and changes only
the wiring, as follows.

- Each transconductor device's degeneration is drawn as one rsil a unit, of
  the device's length and a quarter of its width, so each unit's current goes
  down its own Metal3 branch to its own resistor and the shared source tracks
  carry no DC. LVS merges the four resistors back into the schematic's one,
  so circuits/gm.sp and the device names in the benches are unchanged. Both
  rows' branches join their source straps 0.2 of a unit from its middle, and
  the shorter lower branch is narrowed to the upper branch's resistance.
- The resistors of the columns right of the centre are drawn mirrored.
- vdd and vss are TopMetal1 straps over their halves of the core, each a comb
  of strips under 30 um (the width above which the deck asks for slits),
  joined and pinned at both ends. The loads' supply ends and the
  degenerations' feet climb to them through full via arrays.
- Each load's out end joins both tracks of its output right beside the load.
- Each LO line owns one column of the quad array, one switch or two dump
  halves in each row, and is fed by a Metal2 to Metal5 stack that covers both
  gate straps of its column and carries the pin. Every line is fed alike.
- Each pair of drain tracks is joined beside the quad array and in the gaps
  between transconductor units as well as at the row ends.

Note that the unit resistors are 1 um wide, so the rsil model's width
offset (0.01 um) gives the four in parallel about 0.7 % less resistance than
the schematic's single 4 um resistor. LVS matches within its 1 % tolerance.

The redrawn layout (commit 7f2ec40) was run with `signoff sim
signoff/mixer_core_rc.toml wiring --corner CORNER` (extracted layout with
resistance). The following table gives its figures. DRC has no error and LVS
matches (`signoff run signoff/mixer_core.toml --only drc,lvs`).

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| vdd drop (mV) | 3.93 | 3.80 | 2.72 | 4.35 | 6.06 | 5 |
| vss drop (mV) | 1.92 | 1.85 | 1.33 | 2.12 | 2.95 | 5 |
| Source spread, path I (mV) | 2.07 | 2.00 | 1.44 | 2.29 | 3.18 | 5 |
| Source spread, path Q (mV) | 2.08 | 2.01 | 1.44 | 2.30 | 3.20 | 5 |
| Unit current spread, path I (%) | 0.42 | 0.48 | 0.29 | 0.39 | 0.62 | 0.5 |
| Unit current spread, path Q (%) | 0.34 | 0.39 | 0.25 | 0.31 | 0.49 | 0.5 |
| I against Q current (%) | 0.000 | 0.000 | 0.000 | 0.001 | 0.000 | 0.5 |
| Tap skew, worst line (ps) | 0.06 | 0.07 | 0.05 | 0.05 | 0.08 | 1 |
| Handover skew (ps) | 0.49 | 0.31 | 0.47 | 0.57 | 0.48 | 1 |
| Latest tap (ps) | 0.86 | 0.65 | 0.89 | 1.00 | 0.83 |  |

Two rows are unmet at ff_m40C_1v32: wiring_supply_drop (6.06 mV against
5 mV) and wiring_unit_spread (0.62 % against 0.5 %). The rsil loads and
degenerations are about a fifth lower in value at -40 C, so the core draws
more current there, and the load's own contact head (eight poly contacts of
15 ohm) alone drops about 3 mV of it. The other four corners meet every row.

## 5 Core bench on the redrawn core

The core bench was run on the capacitance-only merged extraction of the
redrawn layout (commit 7f2ec40, `make extracted`, then `signoff sim
signoff/mixer_core.toml core --corner CORNER`). The following table gives its
rows.

| Row | tt | ff_85C_1v32 | Limit |
|---|---|---|---|
| core_switch, switch VDS - VDSAT (V) | 0.106 | 0.027 | at least 0 |
| core_dump, dump half VDS - VDSAT (V) | 0.099 | 0.021 | at least 0 |
| core_vds_margin, transconductor VDS - VDSAT (V) | 0.175 | 0.243 | at least 0 |
| core_cim3 (dBc) | -68.8 | -72.3 | at most -50 |
| core_dump_rout (kohm) | 12.2 | 9.2 | at least 25, tt only |

core_dump_rout was already open before the redraw (12.36 kohm at tt) and
stands in the pending list for the dump halves' sizing.

The core bench on the extraction with resistance, finger by finger, is `make
core-rc` (benches/core_rc.toml). One run at tt and one at ff_85C_1v32 were
started on the files of commit c9b67de and had not finished after about
30 CPU-minutes each, so this record gives no figure from them. The CI run of
commit c9b67de gives the capacitance-only rows at every corner: switch margin
0.020 V, dump margin 0.015 V and core CIM3 -73.3 dBc at ff_85C_1v32, the
thinnest corner for the margins.

## 6 Core with the smaller quad

The quad switches are 30 µm by 1 µm (ng = 8) and the dump halves 15 µm by
1 µm (ng = 4), which gives each LO line 4/9 of the gate of section 4. The
layout keeps the placement and supply wiring of section 4 and changes the
following.

- Each switch is drawn as two halves of a dump half's size, so every quad
  column holds two equal devices in each row, on either side of a 2 µm feed
  gap. LVS and the netlist reduction merge the halves into the schematic's
  switch.
- Each LO line is fed in the feed gap of its own column. Metal2, Metal4 and
  Metal5 cover the column between its two gate straps, and Metal3 only the
  gap, because the column's source and drain lanes cross there. The pin is
  on Metal5 at the middle of the column.
- Each source or drain net of a column has one 0.8 µm Metal3 lane from its
  track past all of its straps. A lane that stays on one side of the feed
  takes the gap, and the others run over the edges of the halves.
- The loads are w = 5 µm, l = 94.4 µm, the same 132 Ω as w = 3 µm,
  l = 56.2 µm, so that each head has 14 contacts instead of 8. Their supply
  pads are 20 µm long. The vcm replica in the bias block carries eight loads
  of the same shape and a quarter switch of the same length.
- The transconductor units right of the centre take their gate, source and
  drain stubs mirrored, as their resistors already were.

The layout was first drawn with switches of 15 µm by 0.5 µm (design review,
F17), and the wiring rows were closed on it (build/wiring_v3 of that tree,
3.61 mV and 0.33 % at ff_m40C_1v32). That quad gave too much LO feedthrough
(design failures, 3.7), and the same script with the 30 µm by 1 µm devices
is DRC clean and matches in LVS with no other change. The output tracks stop
just past the quad array and are 72.4 µm long. The drain tracks keep the full
543.8 µm of the core, because they also serve the transconductor units along
both rows.

The layout was run with `signoff sim signoff/mixer_core_rc.toml wiring
--corner CORNER` (extracted layout with resistance, build/wiring_q30). The
following table gives its figures. Every row is met at every corner.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| vdd drop (mV) | 2.36 | 2.29 | 1.64 | 2.61 | 3.64 | 5 |
| vss drop (mV) | 1.91 | 1.85 | 1.32 | 2.11 | 2.94 | 5 |
| Source spread, path I (mV) | 2.03 | 1.96 | 1.41 | 2.24 | 3.12 | 5 |
| Source spread, path Q (mV) | 2.02 | 1.96 | 1.40 | 2.23 | 3.11 | 5 |
| Unit current spread, path I (%) | 0.18 | 0.20 | 0.12 | 0.16 | 0.28 | 0.5 |
| Unit current spread, path Q (%) | 0.24 | 0.28 | 0.17 | 0.22 | 0.37 | 0.5 |
| I against Q current (%) | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.5 |
| Tap skew, worst line (ps) | 0.038 | 0.035 | 0.051 | 0.067 | 0.035 | 1 |
| Handover skew (ps) | 0.10 | 0.08 | 0.16 | 0.23 | 0.09 | 1 |
| Latest tap (ps) | 0.35 | 0.32 | 0.44 | 0.51 | 0.34 |  |

A load's vdd terminal sits 1.3 Ω from the shared strap node at ff_m40C_1v32,
of which about 1.1 Ω is its contact head. The causes of the two rows that
missed at ff_m40C_1v32 before are in the design failures, 7.14.

## 7 Core bench on the smaller quad

The core bench was run on the capacitance-only merged extraction of the
layout of section 6 (`make extracted`, then `signoff sim
signoff/mixer_core.toml core` at every corner, build/core_q30). The following
table gives the core rows and the bench's other figures.

| Figure | tt | ss_m40C_1v08 | sf_85C_1v08 | ff_85C_1v32 | ff_m40C_1v32 | Limit |
|---|---|---|---|---|---|---|
| core_cim3 (dBc) | -70.3 | -68.1 | -63.3 | -73.7 | -77.5 | at most -50 |
| core_switch, switch VDS - VDSAT (V) | 0.116 | 0.206 | 0.090 | 0.033 | 0.120 | at least 0 |
| core_dump, dump half VDS - VDSAT (V) | 0.110 | 0.200 | 0.082 | 0.027 | 0.115 | at least 0 |
| core_vds_margin, transconductor VDS - VDSAT (V) | 0.160 | 0.074 | 0.054 | 0.228 | 0.281 | at least 0 |
| core_dump_rout (kohm) | 10.8 | 11.2 | 14.6 | 8.06 | 6.99 | at least 25, tt only |
| Core gain (dB) | -7.25 | -6.64 | -8.54 | -7.69 | -6.06 |  |
| Driver gain (dB) | 17.00 | 16.32 | 15.66 | 17.78 | 18.45 |  |
| Core 3fLO - fBB (dBc) | -47.4 | -48.0 | -45.8 | -46.0 | -48.8 |  |

Every row is met but core_dump_rout, which stays in the pending list. Against
the CI run of commit c9b67de on the long quad, the switch and dump margins at
ff_85C_1v32 grow from 0.020 and 0.015 V to 0.033 and 0.027 V, and the core's
3fLO - fBB with ideal lines improves from -42.1 to -47.4 dBc at tt. The short
quad of 15 µm by 0.5 µm had left the transconductor only 0.022 V at
sf_85C_1v08 (build/core_signoff of that tree), and the 1 µm switches give
0.054 V.

The core bench on the extraction with resistance, finger by finger, was
started on the short-quad layout with `signoff sim benches/core_rc.toml core
--corner tt,ff_85C_1v32 -j 2 --out build/core_rc`. After 51 CPU-minutes at
each corner neither run had finished its first of three common-mode cases,
and the runs were stopped when the quad changed. This record therefore gives
no figure from the resistance extraction, and the capacitance-only figures
above stand alone. The drops and skews that the resistance adds are the
wiring bench's rows above.
