# Quadrature upconverter for an LTE handset transmitter

This IP translates baseband I and Q to 782 MHz on IHP SG13G2 (sg13_lv devices,
1.2 V) and drives the 100 Ω differential input of an off-chip power amplifier
through a centre-tapped balun. Its LO is a 33 % duty-cycle four-phase LO made on
chip by a divide-by-three of TSPC flip-flops. The three-level drive of each
double-balanced quad then has no third harmonic, so CIM3 is met without a 3LO
filter. The output is I·cos(ωt) − Q·sin(ωt), so a baseband with I = cos(bt)
and Q = +sin(bt) comes out on the upper sideband.

```
bbi_p/n ─▶ gm I ─▶ quad I + dump I ─┐
                                    ├─▶ rsil loads ─▶ MIM ─▶ out_driver ─▶ rf_p/n ─▶ balun ─▶ 100 Ω
bbq_p/n ─▶ gm Q ─▶ quad Q + dump Q ─┘
ck3i_p/n, ck3q_p/n ─▶ lo_gen ─▶ lo_ip lo_in gap_i, lo_qp lo_qn gap_q
bias ─▶ driver tails and gate bias, vcm (baseband common mode)
```

## 1 Results

The figures below are from the schematic at the typical corner (tt). The
tone figures come from one run of benches/tone.sp through ngspice on the kit's
tt models (2 ps maximum step, 32 CPU-minutes), the LO figures from
`signoff sim signoff/upconverter.toml lo --corner tt`, and the start-up figure
from `signoff sim signoff/upconverter.toml startup --corner tt`. The other
corners and the mismatch samples have not been run on this version as a whole.

| Figure | tt, schematic | Limit |
|---|---|---|
| SSB conversion gain at 100 mVpp | 8.67 dB | at least 6 dB |
| Wanted over image at 100 mVpp | 68.0 dB | at least 20 dB |
| CIM3 at -6 dBm | -65.6 dBc | at most -50 dBc |
| 3fLO - fBB at -6 dBm | -38.2 dBc | at most -45 dBc (stretch) |
| Image rejection at -6 dBm, no mismatch | 67.9 dB | at least 35 dB |
| LO feedthrough at -6 dBm, no mismatch | -103 dBc | at most -30 dBc |
| Output 1 dB compression | +2.53 dBm | at least -3 dBm |
| Supply power | 27.3 mW | at most 40 mW |
| Transconductor VDS - VDSAT, worst | 0.252 V | |
| LO width error | 1.11 ps | at most 3 ps |
| LO I/Q skew | 0.76 ps | at most 1 ps |
| LO crossing below vdd | 0.0095 V | at most 0.15 V |
| Retiming setup and hold slack | 122.6 ps, 129.7 ps | at least 0 |
| LO start from the worst counter state | 2 cycles | at most 4 |
| LO generator power | 6.69 mW | |
| Reference settling after power-up | 0.32 us | at most 2 us |

## 2 Use

The tone bench at the typical corner prints its figures with

    make tone

and the whole test, the product code's tests followed by the sign-off of every
configuration in signoff/, runs with

    make check

Sign-off needs the `signoff` command, with ngspice and the IHP SG13G2 kit under
`PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which
CI prints. `make sizes` reruns the sizing scripts, which derive the device
sizes from gm/ID and delay tables of the kit's models. `.ci/run` installs what
the test needs and runs `make check` from a clean state.

## 3 Files

The project is laid out as the following table shows.

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a block, hand-written SPICE, and the top level upconverter.sp |
| benches/ | ngspice decks of the tone, imbalance, startup, lo, core and driver benches |
| upmixer/ | Sizing scripts, FFT and sideband code, post-processing of the benches |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the product code, and the planted faults |
| doc/ | Design review record and design failures |
