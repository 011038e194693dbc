# gm/ID tables: build report

Written by `cowlregsizer tables --report doc/reports/tables.md` on 2 cores (x86_64), ngspice 45.

Each corner is one ngspice deck of 76 instances, one for each device type and length, run through 234 DC sweeps of VGS (3 temperatures, 6 VSB and 13 VDS values). The decks ran on 2 workers, one ngspice thread each.

## Grid

Every device type is swept at -40, 27, 85 C and VSB of 0, 0.3, 0.6, 0.9, 1.2, 1.35 V, with VGS in 25 mV steps. The model bins are those of the kit's model files at the table's finger width. A lookup interpolates L only among the nodes of one bin.

| Device | W (um) | L nodes (um) | Model bins (um) | VDS nodes (V) | VGS (V) | Points |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 2 | 0.5, 0.705, 0.995, 1, 1.41, 1.995, 2, 2.825, 3.995, 4, 7.995, 8 | 0.5 to 1; 1 to 2; 2 to 4; 4 to 8; 8 to 20.2 | 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8, 1, 1.2, 1.5, 1.8 | 0 to 1.8 | 1,024,920 |
| pfet_01v8_lvt | 2 | 0.35, 0.415, 0.495, 0.5, 0.705, 0.995, 1, 1.495, 1.5, 1.995, 2, 3.995, 4, 5.655, 7.995, 8 | 0.35 to 0.5; 0.5 to 1; 1 to 1.5; 1.5 to 2; 2 to 4; 4 to 8; 8 to 20.2 | 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8, 1, 1.2, 1.5, 1.8 | 0 to 1.8 | 1,366,560 |
| nfet_03v3_nvt | 10 | 0.5, 0.545, 0.595, 0.6, 0.735, 0.9 | 0.5 to 0.6; 0.6 to 0.908 | 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1, 1.3, 1.7, 2.2, 2.75, 3.3 | -0.6 to 3.3 | 1,102,140 |
| nfet_05v0_nvt | 10 | 0.9, 0.945, 0.995, 2, 2.825, 3.995, 4, 5.655, 7.995, 8 | 0.9 to 1; 1 to 2 (left out); 2 to 4; 4 to 8; 8 to 25.25 | 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 2.75, 3.5, 4.25, 5 | -0.6 to 5 | 2,632,500 |
| nfet_g5v0d10v5 | 5 | 0.5, 0.545, 0.595, 0.6, 0.69, 0.795, 0.8, 0.89, 0.995, 1, 1.41, 1.995, 2, 2.825, 3.995, 4 | 0.5 to 0.6; 0.6 to 0.8; 0.8 to 1; 1 to 2; 2 to 4; 4 to 8 | 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 2.75, 3.5, 4.25, 5 | 0 to 5 | 3,762,720 |
| pfet_g5v0d10v5 | 5 | 0.5, 0.545, 0.595, 0.6, 0.69, 0.795, 0.8, 0.89, 0.995, 1, 1.41, 1.995, 2, 2.825, 3.995, 4 | 0.5 to 0.6; 0.6 to 0.8; 0.8 to 1; 1 to 2; 2 to 4; 4 to 8 | 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1, 1.5, 2, 2.75, 3.5, 4.25, 5 | 0 to 5 | 3,762,720 |
| all | | | | | | 13,651,560 |

## Run time

| Deck | Time (s) |
|---|---|
| tt | 62 |
| ss | 63 |
| ff | 61 |
| sf | 63 |
| fs | 65 |
| all decks, wall clock | 188 |
| whole run, with reading the results and writing the tables | 190 |

| Build | Cores | Instances a deck | Sweeps a deck | Points | All decks (s) | Whole run (s) |
|---|---|---|---|---|---|---|
| previous grid (`cowlregsizer tables --report doc/reports/tables.md`) | 2 | 28 | 108 | 2,211,840 | 47 | 60 |
| this grid | 2 | 76 | 234 | 13,651,560 | 188 | 190 |
