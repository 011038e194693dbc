# cowlregsizer

cowlregsizer sizes circuits on SKY130 from their design equations and gm/ID tables, and writes their netlists, testbenches and grid-based layouts (laygo2 on the project's own sky130 technology). Its first block is a self-referenced 1.2 V pre-regulator for duty-cycled sensor tiles, `prereg`, built from its error amplifier `prereg_ea` and its bias core `prereg_core`.

## Set-up

    make
    make test

`make` creates a virtual environment in `.venv` with the pinned packages of `pyproject.toml`, then writes the gm/ID tables and every netlist, testbench and layout under `build/`. `make help` lists the targets and `make clean` removes `build/`. `make test` runs the pytest suite on what `make` built, a worker a core (pytest-xdist), and makes it first where it is out of date. `.ci/run` does both on a clean clone, runs the sign-off and prints the pending list.

The tables take most of the time and the disk. The committed build report `doc/reports/tables.md`, written by `cowlregsizer tables --report doc/reports/tables.md` on two cores with two workers, gives 190 s for the whole run. The six tables take 1.3 GB (`du -sh build/tables`), because they are stored uncompressed.

Every target depends on the sources that its step reads, so a second `make` rebuilds nothing (`make -q all` exits 0) and an edit runs again only the steps that follow from it:

| Source edited | Steps run again |
|---|---|
| `cowlregsizer/tables/devices.yaml`, `sweep.py`, `report.py`, `plot.py` or `lookup.py`, `cowlregsizer/ngspice.py`, `cowlregsizer/netlist/__init__.py`, the template `tables.sp.j2`, or a common module (`cowlregsizer/__init__.py`, `__main__.py`, `cli.py`, `kit.py`) | tables, size, netlist and layout |
| `cowlregsizer/sizing/`, `cowlregsizer/equations/`, `spec/prereg.toml`, `signoff/prereg.limits.toml` | size, netlist and layout |
| any other template in `cowlregsizer/netlist/templates/` | netlist |
| `cowlregsizer/layout/` | layout |

An edit to `lookup.py` sweeps the tables again, because `tables --plot` draws the plots through it. The outputs wait for the virtual environment but are never rebuilt because it was reinstalled.

## Tools the project needs

| Tool | Use |
|---|---|
| Python 3.11 with venv, gcc | the package and its pinned dependencies (gdspy builds from source) |
| sky130A under `PDK_ROOT` | device models and rule decks |
| `signoff` | the sign-off: the kit's DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the testbenches on extracted netlists over corners |
| ngspice, Magic, netgen, KLayout | run by `signoff` |

A cell or block is signed off only where `signoff run signoff/prereg.toml` prints SIGNOFF PASS on its last line. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is not a sign-off.

## Flow

| Command | Writes |
|---|---|
| `python -m cowlregsizer tables [--plot]` | `build/tables/DEVICE.npz` for the six device types, at five corners and three temperatures, and `build/tables/report.md`; with `--plot`, `build/tables/plots/DEVICE.png` (ID/W, gm/gds and fT against gm/ID at tt, 27 C, VSB 0 and the middle VDS node, one curve a length) |
| `python -m cowlregsizer accuracy` (`make accuracy`) | `build/reports/tables_accuracy.md`: table lookups beside ngspice's own operating points at points off the grid |
| `python -m cowlregsizer size spec/prereg.toml` (`make size`) | `build/prereg/sizing.json`: every size of the block and its predictions at every corner, from the specification and the tables |
| `python -m cowlregsizer netlist` | from the sizing: `build/netlist/prereg_ea.spice` (the LVS reference), `build/netlist/prereg_core.spice`, `build/prereg/prereg.spice` (the block's schematic with the core), `build/benches/ea.sp`, and the block's benches `dc.sp`, `loop.sp`, `psrr.sp`, `leak.sp` and `startup.sp` under `build/benches/` |
| `python -m cowlregsizer layout` | `build/gds/prereg_ea.gds`, from the sizing |
| `signoff run signoff/prereg.toml` | `build/signoff/prereg/report.json` |
| `python -m cowlregsizer compare` (`make compare`) | `build/reports/compare.md`: Ib and Vref of the core, and the block's EA gain, EA, buffer and output poles, VOUT at the middle code, phase margin and lower gain margin, predicted beside ngspice at five process corners and three temperatures, failing on a ratio outside 0.5 to 2; `--core` runs the core's part alone into `build/reports/compare_core.md` |
| `python -m cowlregsizer read BENCH FOLDER` | nothing: run by `signoff` after each run of the dc, loop, psrr, leak and startup benches; it fails the run unless the loop regulated where the bench measured (the leak bench: unless the block rests in its EN-low state), prints the loop bench's gain_margin_low, and prints the startup bench's settling times, peak and releases |
| `make crossings` | `build/signoff/prereg-crossings.sim.dc/`: the dc bench on the schematic at the PVT crossings of `signoff/prereg.crossings.toml`, beyond the locked corners; run outside CI |

Every command takes `--build FOLDER` (default `build`), which must come before the subcommand, as in `python -m cowlregsizer --build FOLDER size spec/prereg.toml`. The paths above then lie under FOLDER in place of `build/`, and `make BUILD=FOLDER` passes it on.

Every output is written to a hidden file beside its path (`.NAME.PID.part.EXT`) and renamed onto that path once it is complete. A step that fails or is interrupted therefore leaves the earlier file whole, or no file where there was none. A process that is killed outright can leave its hidden file behind, which no step reads and `make clean` removes. No output holds an absolute path of the machine that built it. The ngspice decks, logs and raw files in the run folders (`build/tables/run`, `build/tables/accuracy`, `build/compare`) are scratch files, not outputs, and do hold such paths.

The tables are read through `cowlregsizer.tables.lookup`: a stored quantity (id, gm, gds, gmb, cgg, cgs, cgd, cdd, cgso, cgdo, vth, vdsat, per um of width) or a ratio (GM_ID, ID_W, GM_GDS, FT) at a corner, temperature, L, VSB and VDS, either at one VGS or gm/ID (`look_up`) or as a whole curve against VGS (`curve`). A point outside a table's axes is an error, never an extrapolation, and so is a length that would need two model bins of the kit. `doc/tables.rst` describes the grid and the interpolation, `doc/reports/tables.md` gives the grid, points and run times of the last committed build, and `doc/reports/tables_accuracy.md` the lookups beside ngspice.

The design equations are in `cowlregsizer/equations`, one function each, with the equation numbers of "Modeling and Implementation of a Self-Reference Voltage Pre-Regulator". The block, its sizing steps, its benches and its predictions beside ngspice are described in `doc/prereg.rst`, the core in `doc/prereg_core.rst`. `spec/prereg.toml` holds the block's operating conditions and the sizer's own targets. Its `limits` key names the locked specification, from which the sizer reads every limit, corner and range, by a path relative to the folder of the specification file itself (`limits = "../signoff/prereg.limits.toml"`).

The sizes of `prereg_ea` are the defaults in `cowlregsizer/sizing/prereg_ea.yaml`, derived in `doc/prereg_ea.rst`. The sky130 technology for laygo2 (grids, template sizes, layers and rules) is `cowlregsizer/layout/tech.yaml`.

## Sign-off files

`signoff/prereg.limits.toml` is a copy of the locked specification and is never edited here. `signoff/pending` lists every row, cell and planted fault not yet met or built, with its reason. Planted faults are patches in `tests/faults/`, each applied by `signoff` to a copy of the project. The copy keeps the times of the project's files, so with `build/` current (`make -q all` exits 0) a fault's build (`make netlist` or `make layout`) runs only the step that its patch touches, never the tables, the sizing or the installation.
