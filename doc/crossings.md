# Block benches at the crossings

## 1 Corners

`make crossings` runs the lo, core, driver and startup benches once at five
corners that lie between the specification's sign-off corners. They are
defined in benches/crossings.toml, outside CI, as the following table shows.

| Corner | Transistors | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| fs_m40C_1v08 | fs | 1.08 | -40 | wcs |
| fs_85C_1v08 | fs | 1.08 | 85 | wcs |
| ff_85C_1v08 | ff | 1.08 | 85 | bcs |
| ss_m40C_1v08_bcs | ss | 1.08 | -40 | bcs |
| ff_85C_1v32_wcs | ff | 1.32 | 85 | wcs |

## 2 Results

All figures are from the schematic, from one run of
`signoff sim benches/crossings.toml lo core driver startup` at these corners
on commit 1c984bc with the LO generator, core, driver and bias of that commit.
Every block worked at every corner. The rows are the sign-off rows of the
same benches.

| Figure | fs_m40C_1v08 | fs_85C_1v08 | ff_85C_1v08 | ss_m40C_1v08_bcs | ff_85C_1v32_wcs | Limit |
|---|---|---|---|---|---|---|
| Width error (ps) | 0.63 | 1.20 | 0.69 | 2.17 | 0.13 | at most 3 |
| I/Q skew (ps) | 1.41 | 1.50 | 0.75 | 2.03 | 0.45 | at most 5 |
| Crossing below vdd (V) | 0.056 | 0.073 | 0.072 | 0.051 | 0.090 | at most 0.15 |
| Setup slack (ps) | 15.7 | 13.7 | 36.7 | -1.2 | 55.9 | at least 0 |
| Hold slack (ps) | 10.9 | 10.1 | 9.1 | 12.3 | 5.3 | at least 0 |
| Start (cycles) | 1 | 1 | 1 | 1 | 1 | at most 4 |
| Switch margin (V) | 0.129 | 0.035 | 0.031 | 0.202 | 0.009 | at least 0 |
| Dump margin (V) | 0.120 | 0.027 | 0.022 | 0.193 | 0.002 | at least 0 |
| Transconductor margin (V) | 0.149 | 0.108 | 0.078 | 0.045 | 0.295 | at least 0 |
| Dump half output resistance (kOhm) | 10.6 | 13.7 | 10.6 | 10.6 | 9.8 | at least 25 at tt |
| Core CIM3 at -6 dBm (dBc) | -66.0 | -63.5 | -67.4 | -68.7 | -69.6 | at most -50 |
| Core 3fLO - fBB (dBc) | -42.0 | -40.3 | -38.8 | -41.1 | -41.3 | |
| Core gain (dB) | -6.42 | -7.94 | -7.57 | -6.21 | -7.74 | |
| Driver gain (dB) | 15.39 | 14.93 | 16.19 | 16.14 | 16.50 | |
| Chain gain, core bench (dB) | 8.97 | 6.99 | 8.63 | 9.94 | 8.75 | at least 6 |
| Driver drain, highest (V) | 1.64 | 1.61 | 1.60 | 1.68 | 1.86 | |
| Start-up (us) | 0.39 | 0.30 | 0.20 | 0.50 | 0.17 | at most 2 |

The setup slack at ss_m40C_1v08_bcs repeats the miss at ss_m40C_1v08
(doc/failures.md, 5.13), and the dump halves' output resistance misses its
limit there as at every corner (3.1). Both stay in signoff/pending. The thinnest
margins are the switches and dump halves at ff_85C_1v32_wcs, the lowest
threshold with the highest load resistance, at 9 mV and 2 mV in the case 25 mV
above vcm. They hold, and no case is added to CI for them.
