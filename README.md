# bumtbf

bumtbf characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice. For each flip-flop and latch it measures the launching and clear delays, setup, hold, recovery, removal, minimum pulse widths and pin capacitance on the kit's own index grids, adding points to the delay, clear, setup, hold, recovery and removal tables where interpolation between them misses, sweeps the data-to-clock offset around the balance point to fit the metastability resolution constant tau and window Tw, and writes Liberty that OpenSTA and Yosys read and Verilog models with specify blocks. Every number in a written model comes from the project's own ngspice runs on the kit's transistor netlists. These netlists carry no layout parasitics, so every table, tau and window describes the unextracted cell, and the laid-out cells are not characterised. The kit's shipped Liberty gives only the header (units, thresholds, templates, operating conditions) and the cell interfaces, and serves as the reference that the models are compared with.

The reference manual is in doc/, starting with doc/index.rst.

## Set-up

Both commands run from a clone, with `PDK_ROOT` pointing at the folder that holds ihp-sg13g2.

The main job, which characterises the CI sample (sg13g2_dfrbp_1 and sg13g2_dlhq_1 at typ) and writes its Liberty to build/lib/typ/bumtbf_typ.lib:

    python3 -m pip install -e . && bumtbf char && bumtbf emit --liberty

The tests:

    python3 -m pip install -e . && python3 -m pytest -q

`.ci/run` calls the second command, then characterises the sample afresh, emits it, runs the metastability checks and model playback, measures every setup, hold, recovery, removal and minimum pulse width again against the kit's own netlist, maps the test design with Yosys, writes and reads back its SDF and that of the flow's gcd (tests/fixtures/gcd), prints the open items and runs the sign-off.

## Requirements

| tool | use |
|---|---|
| Python 3.11 with numpy, scipy, matplotlib, liberty-parser and pytest | the package and its tests, installed by pip from pyproject.toml |
| ngspice 45 with libngspice | every simulation, driven in process |
| the ihp-sg13g2 kit in `$PDK_ROOT` | models (cornerMOSlv), cell netlists, Liberty header, LEF |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests |
| `git` | lists the tracked files under a build folder inside a work tree |
| `signoff` | the project's sign-off (see below) |

libngspice is driven through the project's own ctypes binding (bumtbf/spice.py) in place of InSpice, whose version served for Python 3.11 (1.6.3.3) uses an f-string form that needs Python 3.12. InSpice is not installed or used here, and its import was not tried on this project's machines.

## Commands

| command | writes |
|---|---|
| `bumtbf char --corner typ --cells sg13g2_dfrbp_1` | build/char/CORNER/CELL/FAMILY.json, one file for each measurement family |
| `bumtbf emit --liberty` | build/lib/CORNER/bumtbf_CORNER.lib |
| | build/reports/metastability_CORNER.csv, one row for each cell and data edge |
| | build/reports/scan_metastability_CORNER.csv, the same for the scan cells with data through SCD |
| `bumtbf emit --specify` | build/verilog/CELL.v, a Verilog model of each cell with its specify block |
| `bumtbf emit --sdf NETLIST --sdc SDC [--top MODULE] [--library LIB]` | build/sdf/TOP_CORNER.sdf, SDF of a mapped netlist |
| | build/lib/CORNER/kit_CORNER.lib, the kit's Liberty without the characterised cells |

The families are delay, capacitance, metastability, balance (the second method for tau), the four parts of the constraint family (constraint_setup_rise, constraint_setup_fall, constraint_hold_rise and constraint_hold_fall) and pulse (minimum pulse widths), and for a cell with a clear or preset pin also clear (its delay arcs), constraint_recovery and constraint_removal, and for a scan cell scan_metastability (the metastability and balance-point runs with data through SCD), each a unit of work with its own file. A scan cell's clock arcs are measured through D with SCE low and through SCD with SCE high, and each carries the `when` and `sdf_cond` of the kit's arc, the arc without a condition taking the slower of the two at each entry. Its constraint parts hold D, SCD and SCE, SCE with D and SCD at opposite levels. Units start longest first.

`char` resumes. A family whose file holds the current inputs hash is not simulated again, and `--force` redoes it. The hash of a family covers what that family reads: its settings sections with the kit, corner and simulation sections, its decks and measuring code, the shared simulation code, the kit files, the cell's netlist and the package version. A change to one family's code or settings therefore redoes that family alone. A damaged, misplaced or stale file is simulated again. `--only delay,constraint` limits a call to some families, `constraint` standing for its four parts. A named family that does not apply to a cell is reported for that cell, and char fails when none applies to any cell named. `--jobs N` sets the number of workers, each with its own libngspice, one thread and its own run folder under build/runs, and is capped at the number of units to run. `--build` and `--pdk` are taken before or after the command. The build folder must be a writable folder and is checked before any worker starts.

char and emit refuse a build folder that is the top of a git work tree or holds files that git tracks, before anything is written, because outputs written there would replace committed files, such as the reports that `emit --build .` writes at the top of a clone. The top is known by its .git entry. Below it git must list the tracked files, so a folder inside a work tree is refused when git is not on PATH or cannot list them. A folder outside any work tree needs no git, and the ignored build/ of a clone is taken.

SIGINT, SIGTERM or SIGHUP ends char with exit status 128 plus the signal number, after cancelling the queued units and ending the workers, and leaves no partial family file. A worker also ends when its main process ends in any other way, and it writes no family file once that process is gone.

The same signals end emit, `emit --sdf` included, with one line and exit status 128 plus the signal number. A signal that arrives before the outputs are renamed into place leaves the previous outputs as they were and removes the staging folder. The renames and the removal of the staging folder hold the signal back until they are done, so that no output set is left half placed. OpenSTA runs in a session of its own, which is ended whole on a signal or a time-out, and the kernel kills OpenSTA if emit itself is killed.

`emit` writes Liberty and the metastability report beside it when `--liberty` is given or no other output is named. It joins the constraint parts into the setup and hold arcs, and refuses a cell with a missing, damaged or stale family file, or a folder under build/char/CORNER that is no cell of the kit, with one line for each problem.

Every output of one emit, the SDF and the kit copy included, is written first to a staging folder inside the build folder and renamed into place only when all of them have been written and every destination can take its file. An error at any step is reported in one line, and the outputs of the previous emit are left as they were.

`emit --specify` writes one Verilog model for each cell from the same families: a register or latch built from the ff or latch group, and a specify block whose paths, setup and hold, recovery and removal and pulse widths are the Liberty tables read at the input transition and load of settings.toml [specify], in ns. A missing or garbled table stops emit before any model is written.

`emit --sdf NETLIST --sdc SDC` writes the SDF of a mapped netlist with OpenSTA's write_sdf, run from bumtbf/tcl/sdf.tcl. OpenSTA reads the written Liberty of the corner first and links the other cells from a copy of the kit's Liberty of the same corner without the characterised cells, because the kit's cells have no pg_pins and OpenSTA warns (1110) when one cell name comes from two libraries whose ports differ. The copy names its generator in its first line. The SDF's PROGRAM field names the cells that were linked from the kit. Times are in the Liberty's time unit with the decimals that resolve 0.1 ps (four in ns). Clear and preset arcs are enabled in delay calculation, which OpenSTA otherwise leaves out, so that write_sdf does not write them as zero. write_sdf writes no non_seq checks, so emit adds the SETUP and HOLD of SET_B against RESET_B of each sg13g2_sdfbbp_1 with OpenSTA's values. OpenSTA then reads the SDF back onto the same netlist, and every timing arc of each characterised register must be annotated, the non_seq checks with their written values.

The top is the module that `--top` names, else the one that the SDC's current_design names, else the one module of the netlist that no other instantiates. A netlist with several such modules and neither of the other two, a `--top` that names no module, an SDC whose current_design is not the top, and an instance under the top whose module neither the netlist nor a Liberty defines are each refused with one line. `--library LIB` links the netlist to that written Liberty in place of build/lib/CORNER/bumtbf_CORNER.lib, so that a netlist of cells outside the characterised sample, such as the flow's gcd, is written against the committed liberty/bumtbf_library_typ.lib:

    bumtbf emit --sdf tests/fixtures/gcd/flat/1_2_yosys.v --sdc tests/fixtures/gcd/flat/1_2_yosys.sdc --library liberty/bumtbf_library_typ.lib --corner typ

The Liberty must be of the corner, and it is not taken together with `--liberty`, whose staged Liberty the SDF otherwise reads. With `--library` the build folder is made when it is missing.

Any warning or error that OpenSTA prints, a netlist without a cell of the written library, or an arc left unannotated stops `emit --sdf` with one line, and no output of that emit is placed. A failed `emit --liberty --sdf` therefore leaves the previous Liberty and report as they were. Given alone, `--sdf` needs no characterised families. Without `--liberty` OpenSTA reads the Liberty already in the build folder, and with it the Liberty staged by the same emit.

A cell's metastability model is written as cell attributes in ps (metastability_tau_ps, metastability_window_ps, metastability_tcq0_ps and the figures of each data edge), described in the reference manual. A cell whose model misses a check keeps its timing in the Liberty without the model, and emit names each miss. `bumtbf.model.read_model` is the one reader of these attributes.

## Sign-off

The project needs the `signoff` command that is installed on the machine. CI runs `signoff run signoff/bumtbf.toml` whole on what it has just built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, which lists every part of the specification that is not built or not met yet. No release is cut while that list holds a row.

The library configuration, signoff/library.toml, judges every cell characterised at typ and is run outside CI on a build of them all:

    bumtbf char --corner typ --cells sg13g2_dfrbp_1,sg13g2_dlhq_1,sg13g2_dfrbp_2,sg13g2_dfrbpq_1,sg13g2_sdfrbpq_1,sg13g2_sdfbbp_1
    bumtbf emit --liberty --specify --corner typ
    signoff run signoff/library.toml

Its Liberty is committed as liberty/bumtbf_library_typ.lib, which CI maps the whole test design with because it characterises only the sample. Its metastability report is committed as reports/metastability_library_typ.csv, the scan cells' figures with data through SCD as reports/scan_metastability_library_typ.csv, and its last verdict and figures are in the reference manual's results section. The configuration holds all three files to the build.
