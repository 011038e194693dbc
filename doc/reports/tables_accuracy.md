# gm/ID tables: lookups beside ngspice

Written by `cowlregsizer accuracy --report doc/reports/tables_accuracy.md --misses tests/cases/table_misses.txt`. Each point is looked up in its table and compared with ngspice's own operating point of the same device, width and library. The aim is 3% in id, 3% in gm, 10% in gds.

| Points | Count | id median / 95th / worst (%) | gm median / 95th / worst (%) | gds median / 95th / worst (%) |
|---|---|---|---|---|
| all | 571 | 0.42 / 1.03 / -1.9 | 0.42 / 1.27 / -4.6 | 0.46 / 3.54 / +25.9 |
| dr2 | 1 | 0.00 / 0.00 / +0.0 | 0.00 / 0.00 / -0.0 | 0.00 / 0.00 / +0.0 |
| edge | 144 | 0.41 / 0.73 / +1.3 | 0.41 / 0.61 / -1.1 | 0.32 / 0.99 / +3.5 |
| length | 138 | 0.46 / 1.10 / -1.8 | 0.45 / 1.24 / -2.0 | 0.57 / 3.92 / -4.6 |
| triode | 36 | 0.08 / 0.26 / -0.4 | 0.50 / 0.79 / -0.9 | 0.39 / 1.61 / +1.9 |
| vds | 216 | 0.42 / 0.96 / -1.2 | 0.41 / 1.23 / -2.1 | 0.55 / 4.51 / +25.9 |
| weak | 36 | 0.55 / 1.58 / -1.9 | 0.70 / 2.41 / -4.6 | 0.79 / 3.89 / -5.7 |

| Quantity | Worst point | VGS (V) | Error (%) |
|---|---|---|---|
| id | nfet_05v0_nvt ss -40 weak L2.41 VDS0.425 VSB0.45 | 0.3875 | -1.89 |
| gm | nfet_g5v0d10v5 ss -40 weak L1.205 VDS0.425 VSB0.45 | 1.0875 | -4.62 |
| gds | nfet_05v0_nvt ff 85 vds L2.825 VDS0.275 VSB0.3 | 0.2625 | +25.92 |

| Weak-inversion point | VGS (V) | gm/ID, ngspice (1/V) |
|---|---|---|
| nfet_01v8_lvt tt 27 weak L1.7 VDS0.275 VSB0.45 | 0.5375 | 22.6 |
| nfet_01v8_lvt tt 27 weak L0.6 VDS0.575 VSB0.15 | 0.5125 | 22.4 |
| pfet_01v8_lvt tt 27 weak L1.75 VDS0.275 VSB0.45 | 0.3875 | 21.5 |
| pfet_01v8_lvt tt 27 weak L0.38 VDS0.575 VSB0.15 | 0.1375 | 21.8 |
| nfet_03v3_nvt tt 27 weak L0.67 VDS0.375 VSB0.45 | 0.0375 | 22.7 |
| nfet_03v3_nvt tt 27 weak L0.52 VDS0.9 VSB0.15 | -0.1875 | 22.8 |
| nfet_05v0_nvt tt 27 weak L2.41 VDS0.425 VSB0.45 | 0.2875 | 21.7 |
| nfet_05v0_nvt tt 27 weak L0.92 VDS1.25 VSB0.15 | 0.1875 | 21.3 |
| nfet_g5v0d10v5 tt 27 weak L1.205 VDS0.425 VSB0.45 | 0.9625 | 18.8 |
| nfet_g5v0d10v5 tt 27 weak L0.52 VDS1.25 VSB0.15 | 0.8125 | 17.5 |
| pfet_g5v0d10v5 tt 27 weak L1.205 VDS0.425 VSB0.45 | 1.0375 | 21.6 |
| pfet_g5v0d10v5 tt 27 weak L0.52 VDS1.25 VSB0.15 | 0.8125 | 20.5 |
| nfet_01v8_lvt ss -40 weak L1.7 VDS0.275 VSB0.45 | 0.6625 | 21.1 |
| nfet_01v8_lvt ss -40 weak L0.6 VDS0.575 VSB0.15 | 0.6375 | 21.8 |
| pfet_01v8_lvt ss -40 weak L1.75 VDS0.275 VSB0.45 | 0.6875 | 21.8 |
| pfet_01v8_lvt ss -40 weak L0.38 VDS0.575 VSB0.15 | 0.4625 | 21.8 |
| nfet_03v3_nvt ss -40 weak L0.67 VDS0.375 VSB0.45 | 0.1625 | 23.0 |
| nfet_03v3_nvt ss -40 weak L0.52 VDS0.9 VSB0.15 | 0.0125 | 20.4 |
| nfet_05v0_nvt ss -40 weak L2.41 VDS0.425 VSB0.45 | 0.3875 | 22.9 |
| nfet_05v0_nvt ss -40 weak L0.92 VDS1.25 VSB0.15 | 0.3125 | 20.2 |
| nfet_g5v0d10v5 ss -40 weak L1.205 VDS0.425 VSB0.45 | 1.0875 | 23.4 |
| nfet_g5v0d10v5 ss -40 weak L0.52 VDS1.25 VSB0.15 | 0.9625 | 21.9 |
| pfet_g5v0d10v5 ss -40 weak L1.205 VDS0.425 VSB0.45 | 1.3125 | 21.8 |
| pfet_g5v0d10v5 ss -40 weak L0.52 VDS1.25 VSB0.15 | 1.1125 | 22.5 |
| nfet_01v8_lvt ff 85 weak L1.7 VDS0.275 VSB0.45 | 0.4375 | 21.9 |
| nfet_01v8_lvt ff 85 weak L0.6 VDS0.575 VSB0.15 | 0.3375 | 22.0 |
| pfet_01v8_lvt ff 85 weak L1.75 VDS0.275 VSB0.45 | 0.1875 | 19.4 |
| pfet_01v8_lvt ff 85 weak L0.38 VDS0.575 VSB0.15 | 0.0375 | 15.4 |
| nfet_03v3_nvt ff 85 weak L0.67 VDS0.375 VSB0.45 | -0.0875 | 22.7 |
| nfet_03v3_nvt ff 85 weak L0.52 VDS0.9 VSB0.15 | -0.4125 | 21.1 |
| nfet_05v0_nvt ff 85 weak L2.41 VDS0.425 VSB0.45 | 0.1375 | 22.1 |
| nfet_05v0_nvt ff 85 weak L0.92 VDS1.25 VSB0.15 | -0.0125 | 22.1 |
| nfet_g5v0d10v5 ff 85 weak L1.205 VDS0.425 VSB0.45 | 0.8625 | 15.7 |
| nfet_g5v0d10v5 ff 85 weak L0.52 VDS1.25 VSB0.15 | 0.6875 | 14.7 |
| pfet_g5v0d10v5 ff 85 weak L1.205 VDS0.425 VSB0.45 | 0.8875 | 18.3 |
| pfet_g5v0d10v5 ff 85 weak L0.52 VDS1.25 VSB0.15 | 0.6375 | 17.2 |

4 of 1713 figures miss the aim.
