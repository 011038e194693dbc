# gm/ID tables: build report

Written by `cowlregsizer tables --report doc/reports/tables.md` on 2 cores (x86_64), ngspice 45.

Each corner is one ngspice deck of 28 instances, one for each device type and length, run through 108 DC sweeps of VGS (three temperatures, six VSB and six VDS values). The decks ran on 2 workers, one ngspice thread each.

| Deck | Time (s) |
|---|---|
| ss | 29 |
| tt | 30 |
| ff | 28 |
| sf | 28 |
| fs | 27 |
| all decks, wall clock | 84 |
| whole run, with reading the results and writing the tables | 109 |

| Device | Points |
|---|---|
| nfet_01v8_lvt | 197,100 |
| pfet_01v8_lvt | 236,520 |
| nfet_03v3_nvt | 423,900 |
| nfet_05v0_nvt | 486,000 |
| nfet_g5v0d10v5 | 434,160 |
| pfet_g5v0d10v5 | 434,160 |
| all | 2,211,840 |
