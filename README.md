# iris-pincap

iris-pincap measures the input pin capacitance of a macro's interface cells
(sky130_fd_sc_hd clkbuf_8, mux2i_1, ebufn_2, a2bb2o_4, fa_1 and sdfxtp_1) with
ngspice on sky130A, and writes it as Liberty that OpenSTA and Yosys read. You hand
that Liberty to the integrators of your macro, whose timing depends on it. Each
library also holds two mapping cells, inv_1 and nand2_1, measured the same way, so
that Yosys can map a design with it.

## Quick start

With the tools of section "Set-up" on your PATH, run two commands from the top of
the work tree.

| command | what it does |
|---|---|
| `make` | installs the pinned Python packages into `.venv` and klayout-pex into `.venv-kpex`, extracts the netlists and checks their gate areas against the kit's SPICE netlist, characterises the cells and corners built so far, writes and checks their Liberty, runs the klayout-pex peer, and writes the reports, all under `build/` |
| `make test` | runs the tests, without a full characterisation |

`make` writes the library of each corner to `build/lib/CORNER/iris_pincap__CORNER.lib`.
Today it holds these.

| part | in the written library |
|---|---|
| cells and corners | clkbuf_8, mux2i_1, ebufn_2, fa_1, a2bb2o_4 and sdfxtp_1, at tt, ss and ff |
| mapping cells | inv_1 and nand2_1, at tt, ss and ff, outside the specification's population of 17 pins |
| input pins | `capacitance`, `rise_capacitance`, `fall_capacitance` and the two ranges, from the project's own runs |
| output pins | the kit's `function`, and for ebufn_2 Z the kit's `three_state` and Z's own `capacitance`, measured with the driver off |
| each cell | the kit's header, power pins and flop `ff` group, and the area of the kit's LEF |
| timing arcs | none, so you read the kit's library beside it (section "Using the library with OpenSTA") |
| power | none |

The Makefile's variables choose what `make` builds.

| variable | default | meaning |
|---|---|---|
| `CELLS` | `clkbuf_8 mux2i_1 ebufn_2 fa_1 a2bb2o_4 sdfxtp_1 inv_1 nand2_1` | cells measured, checked and written to the merged library |
| `HELD` | none | cells measured and checked like the others but held out of the written library |
| `CORNERS` | `tt ss ff` | corners of the written libraries |
| `CHECK_CORNERS` | `tt ss ff` | corners of the kit-median check's own decks |
| `PEERS` | `kpex` | peers run after the build. Give `PEERS=` to leave out klayout-pex |
| `KPEX_CELLS` | the six interface cells | cells of the klayout-pex peer |
| `JOBS` | the cores | ngspice workers |
| `BUILD` | `build` | build folder |
| `REPORTS` | `$(BUILD)/reports` | folder of the reports of `make` and `make signoff` |
| `PUBLISH` | `reports` | folder that `make publish` copies the reports into |

Cell, corner and peer names hold letters, digits and underscores, `JOBS` is one count
and each folder is one path of letters, digits and `_ - . / +`. Any other value stops
`make` before its first step with one line that names the variable and the word.

A first run of one cell at one corner is
`make CELLS="clkbuf_8 mux2i_1 inv_1 nand2_1" HELD= CORNERS=tt CHECK_CORNERS=tt PEERS= JOBS=2`.
It builds clkbuf_8 with the cells that the checks of `make` need. The mapping check
maps a design with inv_1 and nand2_1, and the Miller check judges mux2i_1 A0. The run
also spends time on the kit-median check's own decks of the interface cells it does not
build, because the check's population is fixed at the specification's 17 pins of the
six interface cells (design review finding R19).

At commit b94b862 this run took 6 min 25 s on 2 cores (`taskset -c 0,1`), from a fresh
clone with an empty HOME, and left `git status` clean. pip took the first 28 s. The
kit-median check took 60 s, 50 s of it in the decks of ebufn_2, fa_1, a2bb2o_4 and
sdfxtp_1 that the written gate runs because the library lacks them, 35 s of that on
sdfxtp_1.

| output | where |
|---|---|
| written libraries | `build/lib/CORNER/iris_pincap__CORNER.lib` |
| reports | `build/reports/` |
| netlists, measurements, models, verdicts and the run cache | `build/` |
| committed reports | `reports/`, changed only by `make publish` |
| committed samples of the CI sample | `lib/`, changed only by `make publish` and `make samples` |

`make` leaves the work tree as it was. To refresh the committed reports and samples,
run `make publish` after `make`, and after `make signoff` where you want its report
too. It checks that every report of `make` is in `build/reports/` before it copies
any, copies them into `reports/`, copies `signoff-full.md` where `make signoff` wrote
it and says so where it did not, and then merges the CI sample into `lib/`
(`make samples`).

`make` runs the project's command, `pincap`, step by step. It is installed in
`.venv/bin`, not on your PATH. Call it as `.venv/bin/pincap`, or run
`source .venv/bin/activate` once in your shell. Run it from the top of the work tree,
where it reads `cells.toml`, `decks/` and the specification. From any other folder it
stops and names the top. `.venv/bin/pincap --help` lists its commands,
`.venv/bin/pincap COMMAND --help` explains a command's arguments, and
`.venv/bin/pincap --version` prints the version and the commit of the project's own
work tree on stdout, wherever you call it.

## The design

Each cell is extracted twice from the kit's layout with Magic. The full pass keeps
the wiring capacitance, the device pass drops it. The kit's own SPICE subcircuit is
the third, plain netlist. ngspice then drives each input pin with a linear ramp,
first up and then down, with the other inputs held at one side state, and integrates
the charge the pin's source delivers. This is the energy method of *On the Design of
Ultra-High Density 14nm FinFET based Transistor-Level Monolithic 3D ICs*, section III.

| figure | definition | where it goes |
|---|---|---|
| energy charge C | charge from the start of the edge until every node has settled, over vdd | every capacitance of the Liberty |
| edge charge C_e | charge while the input ramp moves, over vdd | `reports/pins-CORNER.md`, a table over slew |
| late charge | C minus C_e | the measurement rows |
| held C | C of an arc with every output clamped by an ideal source at its level before the edge | the model, `reports/miller-CORNER.md` |
| Miller part | C of the arc less held C, and beside it the same difference of C_e | the model, `reports/miller-CORNER.md` with a plot |

Each cell is characterised at the three corners of the specification. The header,
units, thresholds and index ranges of each corner come from the kit's own Liberty of
that corner, and the written figures are compared with it.

| corner | model section | vdd | temperature | kit Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | `sky130_fd_sc_hd__tt_025C_1v80.lib` |
| ss | ss | 1.60 V | 100 C | `sky130_fd_sc_hd__ss_100C_1v60.lib` |
| ff | ff | 1.95 V | -40 C | `sky130_fd_sc_hd__ff_n40C_1v95.lib` |

Every side state of a pin is measured. An arc is a side state in which the pin's edge
moves an output. Every state runs on a 13 x 7 grid, arcs or not, because an output
that does not switch still glitches while the input moves and so changes the edge
charge with its load. The grid's loads are the kit's 7. Its slews are the kit's 7 with
the geometric mean of each neighbouring pair between them, because the receiver
window C2 (below) peaks between the kit's slews, where the ramp lasts about as long
as the cell's delay. On the kit's 7 slews alone the C2 tables missed direct runs by up
to 7.07 % (a2bb2o_4 A2_N fall at ff and 1 ns, where the bound is 5 %). The model of a
pin, edge and state is the table of C, C_e, C1 and C2 over that grid, read bilinearly
in log slew and load. The reference point is the middle slew (the kit's 4th) and the
geometric mean of the first two loads.

The flop sdfxtp_1 takes its stored state and its clock level as side states. Before
the measured edges each point loads the stored state with a clock edge, the inputs
at their levels before the edge and one of D or SCD moved to carry the state, then
moves that input to its side level and waits `side_ns` (cells.toml). SCE, the scan
select, never moves, because a branch it cuts off leaves a node that drains for tens
of ns (finding P6 of the design review, `doc/design_review.rst`). Q moves only on a
rising CLK, so D, SCD, SCE and the falling CLK have no arc and their figures are the
mean over all 16 states.

| Liberty attribute | value at the reference point |
|---|---|
| `rise_capacitance`, `fall_capacitance` | mean of C over the edge's arc states, or over all states where the edge has no arc |
| `capacitance` | mean of rise and fall |
| `rise_capacitance_range`, `fall_capacitance_range` | least and greatest C over all side states of the edge |

Every arc state of every pin also runs with its outputs held, on the 13 grid slews at the
first, middle and last load, in decks of its own (`decks/held.sp`). The clamp holds each
output at its level before the rise, then moves, between the edges, to its level before
the fall. The Miller part is the charge the output's swing pulls through the pin. It is
near zero where the pin gates only an inner node (clkbuf_8 A, ebufn_2 A) and largest
on mux2i_1, whose input transistors sit on Y. These are the figures of `make` at commit
cb94f7f (`reports/miller-CORNER.md`), in fF.

| arc | tt | ss | ff |
|---|---|---|---|
| mux2i_1 A0 (S = 0) rise | 0.457 | 0.438 | 0.473 |
| mux2i_1 A0 (S = 0) fall | 0.556 | 0.531 | 0.570 |
| mux2i_1 A1 (A0 = 0, S = 1) fall, the largest of each corner | 0.667 | 0.644 | 0.680 |
| clkbuf_8 A rise and fall | -0.002 | -0.002 | -0.002 |
| ebufn_2 TE_B (A = 1) fall, an enable | 0.223 | 0.206 | 0.233 |

ebufn_2 has a three-state output Z. A is measured with TE_B = 0 (driver on) and
TE_B = 1 (driver off, Z floating on its load). TE_B is measured with A = 0 and A = 1,
its rise a disable and its fall an enable, with Z pulled through 20 kOhm to the other
rail while the driver is off, so that a disable moves Z and an enable starts Z at the
opposite rail. Z gets its own `capacitance`. The decks drive Z from the ramp source with
the driver off (TE_B = 1, A = 0 and A = 1) and no load, and Z's figure is the mean of
its rise and fall over those two states. `reports/pins-CORNER.md` gives every figure of
A, TE_B and Z with the driver on and off.

| pin | side states | arcs | written |
|---|---|---|---|
| ebufn_2 A | TE_B = 0 and 1 | TE_B = 0 (Z toggles) | scalars over TE_B = 0, ranges over both states |
| ebufn_2 TE_B | A = 0 and 1 | both, rise a disable and fall an enable | scalars and ranges over both states |
| ebufn_2 Z | A = 0 and 1, TE_B = 1 | none, Z is driven as a pin | `capacitance`, the mean over both states and edges |

The written figures of `make` at commit cb94f7f (`reports/pins-CORNER.md` and
`reports/kit-median-CORNER.md`), in fF. A reads the same with the driver on and off,
because it gates only the inverter in front of the output stage.

| figure | tt | ss | ff |
|---|---|---|---|
| A `capacitance`, driver on and off | 2.005 | 1.961 | 2.039 |
| TE_B `capacitance` | 4.220 | 4.149 | 4.268 |
| TE_B range, A = 0 to A = 1 | 4.134 to 4.307 | 4.063 to 4.235 | 4.181 to 4.355 |
| Z `capacitance` | 4.698 | 4.914 | 4.490 |
| Z in the kit's Liberty | 2.754 | 2.605 | 2.843 |
| Z against the kit | +70.6 % | +88.6 % | +58.0 % |

Z reads well above the kit's figure, and above the kit's first load index point of the
cell's tables (3.254, 3.105 and 3.343 fF at tt, ss and ff). `signoff/pending` keeps that
under `iris:arcs`, as the timing tables will need it.

Each figure is split into a device part and an interconnect part, as the reference
paper does in section III. The device part is the same figure on the device netlist,
and the interconnect part is the full figure minus the device part. Both go to
`reports/split-CORNER.md` with a plot, not to the Liberty.

The ranges run over every side state, arcs or not, because OpenSTA times early paths
with the range minimum. At tt a net that drives mux2i_1 A0 while S is 1 sees 1.62 to
1.64 fF, not the 2.44 fF of the arc states (`reports/pins-tt.md`, made by `make`).
`doc/liberty.md` describes the written file.

### CCS receiver capacitance

Each input pin also gets the CCS receiver model, a `receiver_capacitance ()` group of
four tables over the input slew. The model gives a pin two capacitances an edge, one
for the leading part of the input transition and one for the trailing part, as
*Static Timing Analysis for Nanometer Designs* (J. Bhasker and R. Chadha) describes it
in chapter 3, section 3.7.1 "Receiver Pin Capacitance". The project splits the edge at
the delay threshold and takes both windows in time order along the edge, with the
thresholds of the kit's header.

| table | window of the input ramp | charge over |
|---|---|---|
| `receiver_capacitance1_rise` | 20 % to 50 % | 0.3 vdd |
| `receiver_capacitance2_rise` | 50 % to 80 % | 0.3 vdd |
| `receiver_capacitance1_fall` | 80 % to 50 % | 0.3 vdd |
| `receiver_capacitance2_fall` | 50 % to 20 % | 0.3 vdd |

No new transient is run. Each point of every deck reads the charge node at the ramp's
three threshold crossings of each edge, and the driven pin's ramp has a breakpoint at
each crossing, so that the simulator steps on the times it reads. Held-output runs
read the crossings too but have no such breakpoints, as nothing uses their readings
and on sdfxtp_1 CLK at tt the breakpoints made ngspice stop with "Timestep too small".
Every state on the whole grid gets C1 and C2 tables in the model. The written tables
are at the reference load, on the 13 slews of the fitting grid, and are the mean over
the edge's arcs, or over all states where the edge has none, as the scalars are.
`reports/pins-CORNER.md` gives every table.

The receiver figures of `make` at commit cb94f7f (`reports/pins-CORNER.md` and
`reports/unseen-CORNER.md`), in fF. Every unseen-point item of every cell passed at
each corner. The largest difference by edge runs over every written table and slew.

| figure | tt | ss | ff |
|---|---|---|---|
| largest C1 rise less fall | +1.504, ebufn_2 TE_B at 1.5 ns | +1.253, a2bb2o_4 A2_N at 5 ns | +2.261, a2bb2o_4 A2_N at 1.5 ns |
| largest C2 rise less fall | +1.798, a2bb2o_4 A2_N at 0.186 ns | +1.757, a2bb2o_4 A2_N at 0.375 ns | -2.218, a2bb2o_4 A1_N at 1.5 ns |
| worst model C1 or C2 at an unseen point | +3.21 % (0.64 of the bound), mux2i_1 A1 C2 rise | +3.97 % (0.79), mux2i_1 A1 C2 rise | +4.91 % (0.98), mux2i_1 A0 C2 rise |
| worst written table at an unseen slew | -2.60 % (0.52), a2bb2o_4 A2_N C2 fall | -2.29 % (0.46), sdfxtp_1 CLK C2 fall | -2.31 % (0.46), sdfxtp_1 CLK C2 fall |

At tt and the reference point clkbuf_8 A reads C1 4.054 fF rise and 3.344 fF fall,
and C2 3.892 fF rise and 3.924 fF fall. The energy charge of both edges is 4.248 fF.

OpenSTA 3.1.0 reads the tables with no warning, but it times with the scalar
capacitance under every delay calculator while a library has no CCS driver tables
(`output_current_rise` and `output_current_fall`), and these libraries have none
(design review finding R20). `tests/test_opensta_receiver.py` holds this. It times
inv_1 driving nand2_1 A under the default, `dmp_ceff_two_pole`, `arnoldi` and `prima`
calculators with made-up figures, and the load and delay are the same with receiver
tables at one and at ten times the scalar, while scalars at ten times change them.
The tables are written for CCS-capable readers, and the unseen-point check proves them
against direct ngspice runs by edge. Don't select `ccs_ceff` in OpenSTA with these
libraries. The review saw it crash on a library without driver tables, and the
project's tests leave it out.

## Set-up

You need the tools of the machine on your PATH: ngspice 45, Magic 8.3, OpenSTA
(`sta`), Yosys, Python 3.11, GNU Make, and the sky130A kit under `$PDK_ROOT`. The
project also needs `signoff`, the sign-off command of the machine. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands
in `signoff/pending`.

`make` installs the Python packages on its first run and names them as it starts.
They are pinned in `pyproject.toml` (numpy, scipy, pandas, matplotlib, liberty-parser,
pytest). Each is served by PyPI as named. klayout-pex is pinned in
`requirements-kpex.txt` and needs Python 3.12 (section "klayout-pex peer"). pip prints
nothing while it downloads. With an empty pip cache, `pip install -e .` into a new
`.venv` took 27 s and `pip install -r requirements-kpex.txt` into a new `.venv-kpex`
took 17 s on this machine, each after about 3 s to make the environment.

## Normal operation

The written library of each corner, `build/lib/CORNER/iris_pincap__CORNER.lib`, holds
the eight cells of `CELLS`. The committed samples in `lib/` hold the CI sample of
`ci/sample.toml` (clkbuf_8, mux2i_1, ebufn_2, inv_1 and nand2_1), which CI builds again
and compares.

`make` runs `.venv/bin/pincap` step by step. You can run the steps yourself, from the
top of the work tree, where the command reads `cells.toml`. A command that writes a
report takes `--reports DIR`, which `make` sets to `build/reports`. Without it the
report goes to `reports/`, the committed reports.

| command | writes |
|---|---|
| `.venv/bin/pincap extract [CELL...]` | `build/netlists/{full,device,plain}/sky130_fd_sc_hd__CELL.spice` |
| `.venv/bin/pincap check extraction [CELL...]` | `extraction.md` and `build/checks/extraction.json`, the gate area of every input pin in both Magic passes against the kit's SPICE netlist |
| `.venv/bin/pincap measure CELL CORNER` | `build/measure/CORNER/CELL.csv`, a row for each point and edge |
| `.venv/bin/pincap fit CELL CORNER` | `build/model/CORNER/CELL.json`, tables and figures |
| `.venv/bin/pincap lib CELL CORNER` | `build/lib/cells/CORNER/CELL.lib` |
| `.venv/bin/pincap check unseen CELL CORNER` | `build/checks/unseen/CORNER/CELL.json`, the cell's verdict |
| `.venv/bin/pincap check split CELL CORNER` | `build/checks/split/CORNER/CELL.json`, the split check's verdict |
| `.venv/bin/pincap merge CORNER` | `build/lib/CORNER/iris_pincap__CORNER.lib`, the cells that passed |
| `.venv/bin/pincap check method CORNER` | `method-CORNER.md`, method checks against hand values |
| `.venv/bin/pincap check kit-median ...` | `kit-median-CORNER.md` and `kit-error-CORNER.png`, comparison with the kit's Liberty |
| `.venv/bin/pincap check map CORNER` | `map-CORNER.md` and `build/checks/map/CORNER.json`, the mapping check of the corner's library |
| `.venv/bin/pincap check miller CORNER [CELL...]` | `miller-CORNER.md` and `miller-CORNER.png`, the Miller part of every arc and the Miller check |
| `.venv/bin/pincap layers CORNER` | `layers-CORNER.md`, the wire and via values of the kit's Magic tech at the corner, each with its line |
| `.venv/bin/pincap check nets CORNER [NET...]` | `nets-CORNER.md`, `nets-CORNER.png` and `build/checks/nets/CORNER.json`, the boundary nets against ngspice |
| `.venv/bin/pincap report CORNER` | `unseen-CORNER.md`, `pins-CORNER.md`, `split-CORNER.md` and its plot |
| `.venv/bin/pincap signoff-report LOG --status N` | `signoff-full.md`, from what `signoff run signoff/pincap.toml` printed |

A cell is one of the cells of `cells.toml` and a corner is tt, ss or ff. `cells.toml`
marks inv_1 and nand2_1 with `role = "mapping"`. They run every step as the interface
cells do, and only the kit-median check treats them apart.
`pincap measure` runs three netlists, which `--variants` chooses (default
`full,plain,device`). The full netlist is Magic's extraction with the wiring
capacitance and runs the whole slew and load grid, the held-output runs of every arc
state, and each three-state output driven with its driver off. A row's `output` column
says `free` or `held`. The device netlist is Magic's
extraction without the wiring, and the plain netlist is the kit's own SPICE
subcircuit. The device and plain netlists run the reference point only. `pincap fit`
needs the rows of the full and device netlists, because the model holds the split.
`pincap merge` takes `--out FILE` to write the merged library elsewhere, as
`make samples` does. `pincap report` takes `--held "CELL..."` to mark held cells.
`pincap check unseen` and `pincap check split` take `--pin PIN` to judge one pin
alone, and `pincap check unseen` also takes a three-state output such as Z. Such a run writes `CELL-PIN.json`, which merge and the reports do not read,
and exits 1 on any miss. The planted faults use it.

Add `-j N` for N ngspice workers (1 or more, default the cores) and `--build DIR` for
another build folder, before or after the command, as in
`.venv/bin/pincap measure clkbuf_8 tt -j 4`. Each worker runs in its own folder under
`build/run/`, one thread a run. Finished decks are cached under `build/cache/` by the
hash of the deck, the ngspice version, the model files and the netlist.
`pincap extract` and `pincap kpex` key each cell's run by a hash of its inputs and
code (the layout or GDS library, the tech and startup files, the scripts in `extract/`,
the tool's version, the text of `netlist.py`, and for kpex also klayout's version, the
full netlist and `kpex.py`). Where the stamp under `build/netlists/stamps/` holds that
key and the netlists are unchanged, they keep the earlier run's netlists and say so.
Any change, a missing netlist or a garbled stamp runs the tool again.

A warm `make`, with every deck in the run cache and the extraction stamps in place,
took 68 s on 8 cores at commit b94b862 (`make JOBS=8`, run twice, 68.5 s and 68.4 s),
against 148 s at fa4f657 and the budget of 2 min. These are the steps' times of the
second run, read from timestamps on make's output lines.

| step | fa4f657 | b94b862 |
|---|---|---|
| Magic extraction and its check | 5.8 s | 0.6 s |
| measure, fit, lib and the unseen and split checks of 8 cells at 3 corners | 84.1 s | 47.6 s |
| merge, method, kit-median, map and Miller checks, and reports | 19.5 s | 16.0 s |
| klayout-pex extraction | 31.2 s | 1.1 s |
| klayout-pex checks and report | 7.8 s | 3.0 s |
| total | 148.4 s | 68.3 s |

One `pincap` process at a time uses a build folder. Each command holds the lock file
`BUILD/pincap.lock` while it runs, and a second command on the same folder stops at
once and names the process that holds it. Give the second run another `--build`.
Builds in two folders may run at once, and beside someone else's Magic, because the
extraction scripts turn Magic's file locking off. With locking on, a kit layout that
another Magic holds opens read-only as an empty cell and the extraction fails.

Ctrl-C stops a run cleanly. `pincap` cancels the queued decks, kills every ngspice it
started, keeps the cache entries of the decks that finished, prints one line and exits
130. A second Ctrl-C changes nothing. The next run takes the finished decks from the
cache. SIGTERM stops a run the same way.

| make target | what it does |
|---|---|
| `make ci` | the CI sample of `ci/sample.toml` from a cold cache, with every own check |
| `make samples` | merges the CI sample's cells into `lib/`, the committed samples |
| `make signoff` | `signoff run signoff/pincap.toml` on the whole library after `make`, recorded in `build/reports/signoff-full.md` with its verdict, command and commit |
| `make publish` | copies the reports of `make` and `make signoff` into `reports/` and runs `make samples` |

`make ci` writes its reports to `build/ci/reports/`, so that `make publish` never
copies the reports of the CI sample.

`make signoff` at commit cb94f7f gave SIGNOFF PASS for the whole library, ebufn_2
included (`reports/signoff-full.md`).

CI runs `.ci/run`. It installs, runs `make test` and `make ci`, signs off with
`signoff run signoff/ci.toml`, prints each step's time against the specification's
60 minutes, and prints `signoff/pending`.

## Using the library with OpenSTA

The written library of a corner gives the input pin capacitance of its cells, with
their ranges, and the kit's functions. It has no timing arcs and no power, so
OpenSTA needs the kit's library of the same corner beside it for delays. Today you
read the kit's library first and the written one after it.

```
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty build/lib/tt/iris_pincap__tt.lib
```

`tests/test_readme.py` runs these two lines as the README gives them, with the
committed tt sample in place of `build/lib/tt`.

The order decides which cells are linked and which loads OpenSTA takes. OpenSTA 3.1.0
read the kit's tt library and the committed tt sample, `lib/iris_pincap__tt.lib`
(clkbuf_8, mux2i_1, ebufn_2, inv_1 and nand2_1, from `make` at cb94f7f), in each order,
and timed a netlist in which clkbuf_8 drives mux2i_1 A0. The runs were
`sta -no_init -no_splash -exit tests/cases/sta/kit_first.tcl` and
`tests/cases/sta/pincap_first.tcl` from the top of the work tree, and
`tests/test_opensta_order.py` repeats them. Loads are from `report_net`, in pF.

| result | kit's library first | written library first |
|---|---|---|
| warnings | 22, each `Warning 1111` | the same 22 |
| instances linked to | the kit's cells | the written cells |
| load of clkbuf_8 A | 0.004248, the written figure | 0.003677 to 0.004157, the kit's fall and rise |
| load of mux2i_1 A0 | 0.001624 to 0.002443, the written ranges | 0.002099 to 0.002315, the kit's fall and rise |
| `report_checks` from input a to output y, 10 ns clock | timed with the kit's arcs, slack 9.8288 ns | `No paths found.` |

Each warning names a timing group of the kit's cell that the written cell lacks, such
as `Warning 1111: cell sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__clkbuf_8 A -> X
timing group combinational not found in cell iris_pincap__tt/sky130_fd_sc_hd__clkbuf_8.`
OpenSTA prints them while it reads the second library, each of the eleven timing groups
of clkbuf_8, mux2i_1, ebufn_2, inv_1 and nand2_1 twice. The library of clkbuf_8 alone from the first run of
section "Quick start" gave two.

Read the kit's library first. The kit's arcs then time every path, and the loads on
each net are the written figures. The warnings say only that the written cells have
no arcs. Read the other way round, the linked cells have no arcs, so no path is
timed, and the loads are the kit's, as if you had not read the written library.

## Mapping a design with the library

A library that only OpenSTA reads could hold the interface cells alone, but Yosys's
`abc -liberty` can't map with them. A cut of the written tt sample holding inv_1
alone, or clkbuf_8 with mux2i_1, stops ABC with `ABC: Error: Current library is not
available.` (finding R24 of the design review). Every library therefore holds the
mapping cells inv_1 and nand2_1 too, and `pincap check map CORNER` tries it as a
synthesis user would, on the small design `tests/cases/map/small.v`: an inverting mux,
an and-or with inverted inputs and a three-input XOR. `make` runs it on the library of
every corner, and `make ci` on the CI sample's.

| step | what runs | fails on |
|---|---|---|
| map | Yosys `sta/map.tcl`: `read_liberty -lib`, `synth`, `abc -liberty`, `stat -liberty` | an error, a warning other than ABC's note "The network is combinational", a mapped cell that the library lacks, a chip area other than the library's areas added up |
| prove | Yosys `sta/prove.tcl`: `read_liberty` without `-lib`, then `equiv_make`, `equiv_simple` and `equiv_status -assert`, once with the written library's functions and once with the kit's Liberty of the corner | an output that is not proven |
| read back | OpenSTA `sta/report_net.tcl`: `report_net` on the net with the most cell loads | a load, or the net's pin capacitance, further from the written figures than the six digits printed |

ABC maps with single-output cells only, so the check passes the library's multi-output
cells (fa_1) to `abc -dont_use`. The proof runs twice because a wrong `function` in
the written library misleads ABC and the proof with the same library alike. Mapped
with a copy whose mux2i_1 select is inverted, ABC swaps A0 and A1, the proof with the
written functions passes, and the proof with the kit's fails
(`tests/test_mapping.py::test_wrong_mux_function_fails`).

`make` at commit cb94f7f gave the same mapping with the library of each corner
(`reports/map-CORNER.md`). The libraries hold eight cells, the CI sample's five. ABC
leaves ebufn_2 alone, as its Z is a three-state output.

| corner | cells | area | outputs proven, written and kit functions | net read back |
|---|---|---|---|---|
| tt | 6 inv_1, 1 mux2i_1, 12 nand2_1 | 77.5744 um2 | 3 of 3, 3 of 3 | x1, 3 loads, 0.005926 to 0.007390 pF |
| ss | 6 inv_1, 1 mux2i_1, 12 nand2_1 | 77.5744 um2 | 3 of 3, 3 of 3 | x1, 3 loads, 0.005836 to 0.007237 pF |
| ff | 6 inv_1, 1 mux2i_1, 12 nand2_1 | 77.5744 um2 | 3 of 3, 3 of 3 | x1, 3 loads, 0.005988 to 0.007510 pF |

The mapping cells are compared with the kit's Liberty in a table of their own in
`reports/kit-median-CORNER.md`, outside the specification's population. From the same
`make`, the median of abs(error) over their three pins is this.

| corner | full netlists | plain netlists | largest error, full |
|---|---|---|---|
| tt | 5.26 % | 11.17 % | nand2_1 A fall, +10.19 % |
| ss | 5.03 % | 13.05 % | inv_1 A fall, +9.10 % |
| ff | 6.95 % | 9.76 % | nand2_1 A fall, +11.71 % |

## Boundary nets

A boundary net runs from a pin of the macro to the interface cells that it feeds. The
integrator's timing of that pin depends on the net's model as much as on the pin
capacitance of the library. Each net of `nets/` is a tree of wire segments and via
stacks from the macro pin (the root) to named loads, each load an input pin of an
interface cell. `pincap check nets CORNER` builds the RC tree of each net at the
corner, works out its moments, pi model and Elmore delays, and checks them against
ngspice on the full tree.

| net | what it is | loads |
|---|---|---|
| `sel` | a 50 um met1 net with an mcon down to the pin | u_mux mux2i_1 S |
| `enable` | a 120 um met2 trunk that branches, 40 and 65 um, to two bits, each through a via1 and mcon stack of two cuts | u_out0 and u_out1 ebufn_2 TE_B |
| `clock` | a 300 um met3 spine, 0.3 um wide, with a via2, via1 and mcon stack of two cuts | u_clock clkbuf_8 A |
| `clock_long` | a 1 mm met1 line, 0.14 um wide, with no via (the line of design review finding R6) | u_clock clkbuf_8 A |
| `data` | a met2 trunk of 150, 60 and 80 um with two met1 stubs | u_adder fa_1 A, u_logic a2bb2o_4 A1_N, u_flop sdfxtp_1 D |

### Layer data

`pincap layers CORNER` reads the sheet resistance (`resist`), the area and perimeter
capacitance to substrate (`defaultareacap`, `defaultperimeter`) of li1 and met1 to
met5, and the resistance of each contact and via (mcon, via1 to via4) from the kit's
Magic tech file, extract style `ngspice`. It writes `layers-CORNER.md`, with every
value, its unit in the tech, the converted value and its line.

| corner | variant of the style | met1 sheet | met1 area | met1 perimeter | mcon |
|---|---|---|---|---|---|
| tt | nominal | 0.125 ohm/sq | 25.78 aF/um^2 | 40.57 aF/um | 9.3 ohm |
| ss | `hrhc`, high R and high C | 0.145 ohm/sq | 35.7 aF/um^2 | 49.59 aF/um | 23 ohm |
| ff | `lrlc`, low R and low C | 0.105 ohm/sq | 20.2 aF/um^2 | 34.41 aF/um | 1.6 ohm |

A slow corner's nets are therefore slow too. The tech names its layers through its own
types and aliases (`allm1` for met1, `m2c` for via1), and the reader resolves them so.
A layer or variant that the tech lacks, a value that doesn't parse or is negative, two
rules for one layer, or a style without `units microns` stops the command with the
file and line.

### Net files

| key | meaning |
|---|---|
| `name`, `root` | the net and its root node, the macro pin |
| `sections` | the count of sections each segment is cut into. Each section has R/N and puts half its C at each end |
| `ramp_ns` | the 0 to 100 % ramp of the effective capacitance check |
| `[drivers]` | `strong`, `typical` and `weak` driver resistances in ohm |
| `[[segments]]` | `from`, `to`, `layer` (li1, met1 to met5), `width_um`, `length_um` |
| `[[vias]]` | `from`, `to`, `layers` (a stack such as `["via1", "mcon"]`), `cuts`. Each via's cut resistance is divided by the cuts, and the stack adds in series |
| `[[loads]]` | `node`, `instance`, `cell`, `pin`. The sink is named `instance:pin` |

A segment's capacitance is its area times the area capacitance plus both long sides
times the perimeter capacitance. The segment ends and via landings are left out, and
so is the vias' own capacitance. Each load carries the written `capacitance` of its pin
at the corner, read from the merged library. A net whose load cell the corner's library
lacks is left out of that corner's set and listed by name in the report (design review
finding R32), so `make ci` leaves out `data`, whose cells the CI sample lacks. A net
with a loop, a floating node or load, an unknown layer or via, a width or length of
zero or less, or a load pin that the library lacks stops the command, naming the net
and the item.

### Moments, pi model and checks

The tree gives the driving-point admittance moments y1, y2 and y3 at the root in one
pass, and the pi model of O'Brien and Savarino, C_far = y2^2/y3, R = -y3^2/y2^3 and
C_near = y1 - C_far, with C_near on the driver side. A net with no resistance is a
lumped capacitor y1.

| check | compares | bound |
|---|---|---|
| Elmore | each sink's Elmore delay from the tree against the area between an ideal step at the root and the sink's response in ngspice, on the full tree. The deck's length is 30 times a bound of the tree's largest time constant, in 2000 steps | `elmore_rel`, 1 % |
| effective capacitance | the pi model driven through each driver resistance by the net's ramp, worked out by the project's own code, against ngspice on the full tree with the same source. Each is the charge up to the driver output's 50 % crossing over half the swing | `ceff_rel` or `ceff_abs_ff`, 5 % or 0.1 fF |
| hand check | one net's total R and C, recomputed in `tests/test_nets_hand.py` from the cited tech lines with their units, at every corner. met1 read as 125 ohm per square instead of 0.125 fails it | `hand_net_rel`, 1 % |

A miss stops `pincap check nets` with the net, corner and driver or sink. `make` checks
every net at tt, ss and ff, and `make ci` the nets that `ci/sample.toml` names.

The eight-cell libraries of tt, ss and ff, built by the steps of `make lib` at commit
ef5fda2 (the nets code reads them and changes nothing in them), gave these figures with `pincap check nets` at commit
cd32d5a (`reports/nets-CORNER.md`, `reports/layers-CORNER.md`). Every net is in every
corner's set, and all 23 figures of each corner are within their bounds.

| corner | clock_long R and C | worst Elmore error | worst Ceff error | nearest its bound |
|---|---|---|---|---|
| tt | 892.9 ohm, 84.75 fF wire and 4.25 fF pin | -0.0003 %, data u_flop:D (5.9519 ps) | +0.25 %, clock_long strong (39.19 against 39.09 fF) | clock_long strong, 0.05 of the bound |
| ss | 1035.7 ohm, 104.18 fF wire and 4.16 fF pin | +0.0003 %, data u_flop:D (7.8121 ps) | +1.00 %, clock_long strong (40.97 against 40.57 fF) | clock_long strong, 0.20 of the bound |
| ff | 750.0 ohm, 71.65 fF wire and 4.31 fF pin | -0.0002 %, clock u_clock:A (0.6010 ps) | -0.09 %, clock_long typical (54.99 against 55.04 fF) | clock_long typical, 0.02 of the bound |

The Elmore delays agree to a few parts in a million because the moments and the step
deck describe the same tree. The check guards the moments' code and the step deck, not
the tree itself, whose total R and C the hand check recomputes from the tech lines. The
pi model of clock_long at tt is C_near 15.17 fF, R 453.1 ohm and C_far 73.83 fF.

## Checks

The limits are the specification's, in `spec/accuracy.toml` and
`signoff/*.limits.toml`. Both are locked copies.

| check | compares | bound |
|---|---|---|
| unseen points | each pin's model (C, C_e, C1 and C2), every state and edge, and its written figures, against direct runs at each corner's own points off its grid. The written receiver tables, read linear in slew as a Liberty reader does, are compared by edge with the mean of direct runs at the reference load, at every unseen slew and the reference slew. ebufn_2 Z's model is checked at the same slews with no load, and its written capacitance against the mean of its direct runs | 5 % or 0.1 fF |
| split | each pin's device and interconnect parts, by edge, as `fit` writes them, against the reference-point readings of the device and full netlists. The device readings are `measure`'s own, from the run cache, so this checks how `fit` splits and labels the parts, not the device netlist. `split-CORNER.md` counts the cached readings | 5 % or 0.1 fF |
| extraction | gate area (sum of W x L x m) of the transistors each input pin drives, in Magic's full and device passes, against the kit's SPICE netlist, for every extracted cell. `make` runs it after `pincap extract` and stops on a miss | 1 % |
| kit median | all 17 input pins of the six interface cells, three attributes each, against the kit's Liberty, per corner. The written gate takes a pin from the written library where its cell is built and from the check's own reference-point runs where it is not. The mapping cells are reported in a table of their own, outside the median, and so is ebufn_2 Z's written capacitance against the kit's | median 10 % full, 25 % plain |
| method | an ideal 10 fF capacitor, 10 fF behind 10 kOhm, and an ideal inverting stage (X = vdd - A through 1 kOhm) with 1 fF from A to X, against hand values, at each corner. The capacitor reads 10 fF in every window, C1 and C2 included. The RC reads its hand values of C, C_e, C1 and C2 (5.03 and 7.31 fF at the tt reference slew), and its C1 and C2 fall must equal its C1 and C2 rise, which a window taken in the wrong order on one edge breaks. The stage reads 2 fF free, 1 fF with X held and a Miller part of 1 fF, which a factor of 2 or a wrong sign would miss | 0.5 % |
| Miller | the Miller part of every arc of mux2i_1 A0 with S = 0, and the largest Miller part of the corner, as `fit` writes them in the model, against a direct free run less a direct held-output run at the reference point, rendered by `checks/miller.py` | 5 % or 0.1 fF |
| gate capacitance | device part of clkbuf_8 A against Cox W L plus overlap from the model card, with W and L read from the kit's SPICE netlist, at each corner | factor 1.5 |
| mapping | Yosys maps `tests/cases/map/small.v` with each written library and proves it against its RTL with the written functions and the kit's. OpenSTA's `report_net` loads on one net against the written figures, and the chip area against the library's areas | no error or unexpected warning, every output proven, 6-digit rounding |
| boundary nets | each net's Elmore delays from its moments, and its pi model's effective capacitance at three drivers, against ngspice on the full RC tree, at each corner (section "Boundary nets") | 1 %, and 5 % or 0.1 fF |
| sign-off | `signoff run`: logic, Liberty, capacitance by charge over swing | the locked limits |

The device netlist itself is checked twice, by the extraction check and by the hand
check of one li wire (`tests/test_extract.py::test_li_wire_hand_check`), which compares
full minus device capacitance with the kit's tech values. The checks under
`src/iris_pincap/checks/` never import `measure`, `fit` or `liberty`, the code they
judge (`tests/test_independence.py`). Every check still renders its direct runs through
the same deck code as `measure`, so a fault in that code is guarded by the second
simulation, a deck written by hand under `tests/cases/second/`, and by the method checks.

A cell whose model misses the unseen-point bound is left out of the merged library
and stands in `signoff/pending` with its measured error until it passes. A miss of
any other check stops the build.

Merge takes a cell only on its own unseen-point verdict. The verdict records the
cell, the corner, the commit and the sha256 of the model and the cell library it
judged. Merge refuses a verdict of another cell or corner, one whose counts disagree
with its `passed`, and one whose model or library has changed since the check, as
after a fit or `pincap lib` without a new check. It then parses every line of each
cell library and fails on a value that is not a finite number where a number belongs.

## klayout-pex peer

You can hold Magic's full pass against a second extractor. klayout-pex (kpex) extracts
each of the six interface cells from the kit's GDS library
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`) with its 2.5D
engine in coupling-capacitance mode. `pincap kpex` turns its netlist into a subcircuit
that the decks run like the full netlist, and `pincap check kpex` compares the two. The
comparison is reported, not gated, because the specification gives it no bound. A kpex
run that fails, a missing or garbled netlist, a name that the mapping can't place, or a
deck that fails stops the step with exit 1 and names the cell.

kpex needs Python 3.12, so it lives in an environment of its own, `.venv-kpex`, made
from `/root/.pyenv/versions/3.12.1/bin/python` (set `KPEX_PYTHON` for another). PyPI
serves klayout-pex up to 0.6.12 here and no package named `kpex`, so
`requirements-kpex.txt` pins `klayout-pex==0.6.12`. kpex runs its LVS step with the
machine's `klayout` (0.30.8; kpex asks for 0.30.3 or newer). `--pdk sky130A` selects
the LVS deck and technology that the package ships, so kpex reads nothing from
`$PDK_ROOT` but the GDS library.

| command | writes |
|---|---|
| `make kpex-venv` | `.venv-kpex` with klayout-pex, stamped by `.venv-kpex/installed` |
| `extract/kpex.sh CELL OUT` | `OUT/CELL.spice`, kpex's own netlist, and `OUT/kpex.log` |
| `.venv/bin/pincap kpex [CELL...]` | runs `extract/kpex.sh` into `build/kpex/CELL/` and writes `build/netlists/kpex/sky130_fd_sc_hd__CELL.spice` |
| `.venv/bin/pincap check kpex CELL CORNER` | `build/checks/kpex/CORNER/CELL.json` |
| `.venv/bin/pincap kpex-report [CELL...] --corners tt ss ff` | `kpex.md` in the `--reports` folder |
| `make kpex` | all of these for `KPEX_CELLS` (the six cells) at `CORNERS` |

`pincap kpex` needs the cell's full netlist from `pincap extract`. `make` runs the peer
after the reports. `make ci` leaves it out (`PEERS=`), because its decks for the six
cells take 4 to 5 minutes a corner on 2 workers from a cold cache. `.ci/run` installs `.venv-kpex`, and `make test` runs
kpex on clkbuf_8 once, in about 12 s.

### What kpex writes

kpex writes its netlist in the form below (`--out-netlist`), and the same capacitors
to three decimals as `*_k25d_pex_netlist.csv` in its run folder, with the substrate
named VSUBS there.

| part | kpex's form | written to `build/netlists/kpex/` as |
|---|---|---|
| ports | its own order, such as `VGND X A VPWR VPB sky130_gnd` | the kit's SPICE order |
| substrate | `sky130_gnd`, the body of every nfet | `VNB` |
| inner nets | `\$3`, `\$10` | the full pass's name, such as `a_110_47#` |
| devices | `X$1 D G S B model l= w= as= ad= ps= pd=`, lengths in um | `X0 ...` with the full pass's model name |
| capacitors | `Cext_1 NET NET 0.249427f`, coupling only | `C0 ...`, sorted |

An inner net takes the name of the full pass's net that meets the same device
terminals. Each net is coloured by the model, W, L and terminal of every device it
meets and by the colours of that device's other terminals, round after round until
the colours settle. Ports start with their names. Two nets match when their colour is
unique in each netlist. A net whose colour has no counterpart fails by name in the
first round where it parts from the full pass, and nets that nothing tells apart
fail as alike. Every kpex device must then meet a full-pass device of the same model,
W, L and nets. kpex names the four pass-gate nfets of sdfxtp_1 `sky130_fd_pr__nfet_01v8`,
because its LVS deck does not read the layer that marks them, and they are written
under the full pass's `sky130_fd_pr__special_nfet_01v8`. The junction areas and
perimeters of both extractions agree within 0.00001 um2 on every net of the six
cells, so the comparison shows the wiring capacitance.

### Results

`reports/kpex.md` tables the total capacitance of every net and the pin capacitance
of every pin, edge and corner, as Magic's full figure, kpex's and the difference. The
pin figure is the Liberty scalar at the reference point, the mean over the edge's arc
states, from direct runs on both netlists. Its full-netlist decks are byte for byte
the split check's, so a cell whose split check has run takes them from the run cache.
The largest differences from `make` are these. A difference is kpex minus Magic.

| figure | largest difference |
|---|---|
| total C of a net | sdfxtp_1 VPB, 3.474 fF full, 1.413 fF kpex, -2.060 fF (-59.3 %) |
| total C of a signal net | fa_1 A, 3.073 fF full, 2.263 fF kpex, -0.810 fF (-26.4 %) |
| pin capacitance at tt | fa_1 A rise, 7.368 fF full, 6.431 fF kpex, -0.937 fF (-12.7 %) |
| pin capacitance at ss | fa_1 A rise, 7.196 fF full, 6.259 fF kpex, -0.937 fF (-13.0 %) |
| pin capacitance at ff | fa_1 A rise, 7.506 fF full, 6.569 fF kpex, -0.937 fF (-12.5 %) |

Magic's full pass puts a capacitor between VPB and VNB (1.048 fF in clkbuf_8 and
1.934 fF in sdfxtp_1, read by `probes/well_capacitor.py` from the full netlists of
`make` at cb94f7f) that kpex's netlist does not have, so the supply totals part most. The
decks hold both supplies, so that capacitor does not reach a pin figure.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the
project, as a `[[fault]]` of `signoff/ci.toml`. Each build and check is narrowed to
one cell, pin and corner, and the copy's run cache holds the direct runs, so a fault
costs seconds. A fault counts only where its check fails on a value past its bound.

| fault | patch | build and check in the copy | caught by |
|---|---|---|---|
| fF written as pF | `ff_as_pf.patch`, liberty writer | `.venv/bin/pincap lib clkbuf_8 tt`, `.venv/bin/pincap check unseen clkbuf_8 tt --pin A` | each written figure of A, 1000 times its direct run |
| device and interconnect parts exchanged | `split_exchanged.patch`, fit | `.venv/bin/pincap fit mux2i_1 ss`, `.venv/bin/pincap check split mux2i_1 ss --pin A0` | the device part of A0 against its direct run on the device netlist |
| min and max of a range swapped | `range_swapped.patch`, fit | `pytest tests/test_fit.py -k range_and_scalar` | the range test on unequal states in both orders |
| length of the transistors that clkbuf_8 A gates doubled | `gate_length_doubled.patch`, the full pass as extraction writes it | `.venv/bin/pincap extract clkbuf_8`, `.venv/bin/pincap check extraction clkbuf_8` | the gate area of A, twice the kit's |
| Miller run replaced by the held-output run on mux2i_1 A0 (S = 0) | `miller_replaced.patch`, fit | `.venv/bin/pincap fit mux2i_1 tt` and `lib`, then `.venv/bin/pincap check unseen mux2i_1 tt --pin A0` and `.venv/bin/pincap check miller tt mux2i_1` | A0's model and written figures against their direct runs, and its Miller part, near 0 against about 0.46 fF |
| rise and fall of the first receiver window swapped | `rise_fall_swapped.patch`, liberty writer | `.venv/bin/pincap lib ebufn_2 ff`, `.venv/bin/pincap check unseen ebufn_2 ff --pin TE_B` | the written `receiver_capacitance1_rise` of TE_B against the direct runs of the rise |

The design plans the gate-length fault in the full pass as extraction writes it
(design review finding R25), not in the deck that `measure` runs. The checks render
their direct runs through the same deck code and read the same netlist, so a length
doubled there moves the figure and its direct run together, and only the extraction
check sees it.

The rise and fall swap is planted in the writer's first receiver window, the one whose
written rise and fall differ most in the CI sample. That is ebufn_2 TE_B at ff, 5.334 fF
rise against 3.391 fF fall at 1.5 ns, 11.46 times the bound (`reports/pins-ff.md`,
section "Rise and fall of the written figures"). The NLDM figures come from the energy
charge, whose rise and fall are equal on a closed cycle, so none of them could carry
the fault. On a patched copy of the build of `make` at commit cb94f7f, the check read
TE_B's written C1 rise at the reference slew as 3.387 fF against 4.694 fF from the
direct runs (-27.84 %, bound 0.235 fF), and missed on every slew of both C1 tables.

## Known limits

A figure here that no report holds comes from a probe, a script under `probes/` that
repeats the run it rests on (`probes/README.md`).

ebufn_2 Z, driven with its driver off, never settles within the 0.1 % that the decks
ask of every other point. On the edge that ends at a rail the off stack passes weakly,
an inner node charges below threshold and the charge grows with the log of time. The
settle rule is waived for Z's points (`driven_creep` in `cells.toml`), each row keeps
its share of charge in the last tenth in `tail_pct`, and Z's figure is the charge at the
end of the window that the window formula gives. In the rows of `make` at commit cb94f7f
the largest share is 0.225 % at tt, 0.264 % at ss and 0.200 % at ff, against at most
0.082 % on every other pin. `signoff/pending` holds this as `iris:z_settle`.

A pin draws less than C before its net reaches the delay threshold, at every slew,
because its gate capacitance changes over the swing. At tt the
`receiver_capacitance1_fall` table of clkbuf_8 A reads 3.283 to 3.388 fF over the whole
slew index, against C 4.248 fF (`reports/pins-tt.md`). A timer that uses the scalars
therefore computes too long a delay into a pin that carries much of its net's load, on
slow nets as well as sharp ones, and hold analysis is optimistic by that share. At the
fastest slews the pin draws less still while its net moves. At 0.01 ns the edge charge
of clkbuf_8 A is 16 % (rise) and 19 % (fall) under C at tt, 16 % and 20 % at ss, and
15 % and 18 % at ff (`reports/pins-CORNER.md`). The edge charge tables give the figure
for each pin. The receiver tables carry this into CCS-capable timers, but OpenSTA 3.1.0
times with the scalars while the library has no CCS driver tables (design review
finding R20), so the limit stands until driver tables are written.

The kit's rise capacitance lies 0.6 to 17.4 % above its fall over the 17 pins and
three corners, while the energy charge is equal for both edges, so the fall figures
carry most of the error against the kit.
The kit medians over the specification's 17 pins, with all six interface cells taken
from the written libraries, are these (`reports/kit-median-CORNER.md`, made by `make` at
commit cb94f7f). They equal those of the check's own decks at every corner.

| corner | full netlists | plain netlists | largest single error, full |
|---|---|---|---|
| tt | 8.18 % | 21.13 % | mux2i_1 A1 fall, +23.5 % |
| ss | 6.46 % | 22.26 % | sdfxtp_1 CLK fall, +25.0 % |
| ff | 7.05 % | 19.80 % | mux2i_1 A1 fall, +25.0 % |

A side state that leaves a node floating does not close its cycle. The first edge
starts from the DC operating point, where leakage sets the floating node, and the
cycle leaves that node at another voltage, so the energy charge of such a state
differs by edge. The range minimum of a2bb2o_4 B2 (A1_N=0 A2_N=1 B1=0, where B1's
nfet is off) reads 3.340 fF rise and 3.499 fF fall at ff, 4.5 % apart
(`reports/pins-ff.md`). `probes/settle_window.py` runs that point with settle_ns of 5,
10, 20 and 40. On the deck code of fa4f657 it read 3.340, 3.335, 3.331 and 3.327 fF rise
and 3.499 to 3.496 fF fall, so a longer window does not close the gap. OpenSTA times early paths with that minimum.

The kit's SPICE has no wiring. At tt fa_1 CIN reads 4.87 fF rise on the full netlist
and 2.59 fF on the plain one, against the kit's 4.58 fF, so the plain figure is 44 %
under the kit. The specification's 25 % for plain netlists holds as a median only.

The pi model of a long resistive net misses the full tree with a sharp ramp and a
strong driver, because it matches only the first three moments of the net's
admittance. On `clock_long`, the 1 mm met1 line, with a 20 ps ramp through 100 ohm at
ss, the pi model reads 28.97 fF against 26.82 fF on the full tree in ngspice, 8.0 %
over the 5 % bound (`tests/test_nets.py::test_pi_model_on_a_sharp_ramp_and_strong_driver`,
a listed miss). The net files give a 50 ps ramp, where the same case reads 1.0 % over
(`reports/nets-ss.md`).
Use the detailed tree, not the pi model, where a strong driver meets a long line.

The boundary nets model each wire over the substrate. Coupling to other nets, the
segment ends, the via landings and the vias' own capacitance are left out, and the
extracted net of a routed design is not built yet (`iris:boundary_nets` in
`signoff/pending`).

## Bad input

Bad input stops the command with one line on stderr that names the file, cell or deck,
and no traceback. Exit 2 means your input is wrong, exit 1 that a run or check failed.
The project's tests cover every row but the kit Liberty header, which was run by hand
once. The rows from the cells.toml pin to Ctrl-C are in `tests/test_cli.py` and
`tests/test_build_folder.py`, which sends Ctrl-C twice to a running `pincap measure`
and runs a second one on the same folder while the first runs. The rows of cells.toml, the kit Liberty and its functions, the model JSON and
ngspice on PATH run `pincap` itself.

| input | exit | the line says |
|---|---|---|
| `--kit nokit` | 2 | `unknown kit 'nokit'; known: sky130A` |
| a cell that cells.toml does not list, for `measure`, `check` or `merge` (`merge tt nocell`) | 2 | `cell 'nocell' is not a cell of cells.toml; known: clkbuf_8, mux2i_1, ...` |
| a pin not in the cell, an unknown corner | 2 | names the pin or corner and the known ones |
| `-j 0`, `-j -3`, `-j x` | 2 | `pincap measure: argument -j/--jobs: must be 1 or more workers, not 0 (see pincap measure --help)` |
| `merge` of a named cell without its cell library | 1 | `mux2i_1 at tt has no cell library (FILE); run pincap lib mux2i_1 tt` |
| `merge` on a verdict of another cell or corner, or `{"passed": true}` alone | 1 | `unseen-point verdict FILE names cell None, not clkbuf_8` |
| `merge` after a fit or `pincap lib` without a new unseen-point check | 1 | `clkbuf_8 at tt: FILE has changed since its unseen-point check (...); run pincap check unseen clkbuf_8 tt` |
| `merge` of a cell library with a garbled number, such as `0.00425#1411` | 1 | `FILE line N: capacitance reads '0.00425#1411', not a finite number` |
| `fit` on rows of another cell or corner, an unknown variant, or a number that is missing or not finite | 1 | `measurement FILE holds rows of corner ss, not only tt`, or names the variant, column and row |
| a cache entry that is garbled, or lacks a point or a measure | 1 | the deck's label, the cause and `(cache entry FILE; delete it to run the deck again)` |
| cells.toml with a TOML syntax error | 2 | `cells.toml is not valid TOML:` the parser's message, with the line and column, or the last line where the file ends early |
| cells.toml that holds only comments | 2 | `cells.toml lists no cell` |
| a cells.toml pin that the kit cell lacks | 2 | `cells.toml: cell clkbuf_8 pin 'AA' is not a pin of the kit cell clkbuf_8; its pins are A, X` |
| `pincap` run from a subfolder of the work tree | 2 | `run pincap from the top of the work tree, TOP, not from TOP/src` |
| `pincap` run outside the work tree | 2 | `run pincap from the top of the iris-pincap work tree; FOLDER lacks cells.toml and signoff/pincap.limits.toml` |
| `--build` naming a file | 2 | `build folder FILE is a file, not a folder; give another --build` |
| `--build` under a file | 2 | `can't make build folder FILE/build: Not a directory` |
| a read-only build folder | 2 | `build folder BUILD is not writable: Read-only file system`, or `Permission denied` |
| a second `pincap` on a build folder in use | 1 | `build folder BUILD is in use by pincap process PID (COMMAND, since HH:MM:SS); wait for it to end or give another --build` |
| Ctrl-C, once or twice, or SIGTERM | 130 | `interrupted; stopped 2 running decks, cancelled 5 queued decks, and kept the 2 of 9 decks that had finished` |
| a truncated kit Liberty | 2 | `kit Liberty FILE can't be parsed at line N: the file ends early` |
| a kit Liberty header without a needed attribute | 2 | `FILE: header lacks nom_voltage` |
| a kit `function` with an unbalanced parenthesis | 2 | `FILE: cell clkbuf_8 pin X function: can't read function '(A': unbalanced parenthesis` |
| a truncated model or verdict JSON | 1 | `model FILE is not valid JSON at line N, column M:` the parser's message |
| ngspice missing from PATH | 1 | `ngspice is not on PATH; the decks need ngspice 45`, once, before any deck is submitted |
| a deck that ngspice fails, such as one on a truncated netlist | 1 | `LABEL: ngspice exit 1, first error: Error: Mismatch of .subckt ... .ends statements! (log BUILD/run/failed/LABEL/deck.log)` |
| ngspice's error line in a run that exits 0, a failed or missing measure, a value that is not finite | 1 | the deck's label, the cause and the kept log |
| a point that has not settled | 1 | the deck, point and the reading that still moves |
| `check map` with a library ABC can't map with, such as inv_1 alone | 1 | `Yosys mapping with FILE failed with exit 1: ABC: Error: Current library is not available.; ... The library holds 1 combinational cell class: sky130_fd_sc_hd__inv_1` |
| `check map` with a garbled library, such as `area : 3.75#36;` | 1 | `FILE: cell sky130_fd_sc_hd__inv_1 area reads '3.75#36', not a finite number` |
| `check map` with a design that needs a cell the library lacks, such as a flop | 1 | `the design mapped with FILE holds cells the library lacks: 1 $_DFF_P_` |
| `layers` at a corner that has no variant, such as `layers xx` | 2 | `unknown corner 'xx' for layer data; known: tt, ss, ff` |
| a tech file whose extract style lacks a value, or holds a garbled one | 2 | the tech file and line, such as `FILE:4879: style ngspice variant (hi) has no defaultareacap for met1` |
| a net file with a loop, a floating node, an unknown layer or a width or length of zero or less | 2 | `net loop: resistor segment 3 section 4 (loop_s3_3 to pin) joins nodes that are already connected, which closes a loop` |
| a net load on a pin that the library lacks | 2 | `net missing_pin load 1: the library has no input pin Q on sky130_fd_sc_hd__mux2i_1` |
| `check nets` before `merge` | 1 | `library FILE is missing; run pincap merge first` |
| `check nets` where the pi model misses the full tree | 1 | `1 boundary-net figures at tt miss their bounds; first: net sel at tt, driver weak (4000 ohm): Ceff ...` |
| `check map` with a wrong `function`, such as mux2i_1 with its select inverted | 1 | `equivalence with the kit library failed with exit 1: ERROR: Found 1 unproven $equiv cells ...` |

A deck that fails is not cached. The runner keeps its deck and log under
`BUILD/run/failed/`, because the worker's next deck overwrites its own folder, and
cancels the decks that have not started. Where more decks fail, the line ends with
their labels. The kept folder goes when the deck later passes or comes from the cache.

While the decks run, each finished deck logs a line with its count and the time so far,
and the run ends with the totals.

| line | meaning |
|---|---|
| `ran     LABEL (n of N, P points, T s, elapsed E s)` | the deck ran in ngspice for T s, E s after the first deck started |
| `cached  LABEL (n of N)` | the deck's readings came from the run cache |
| `failed  LABEL (n of N): CAUSE` | the deck failed |
| `N decks, R run, C from the cache, T s` | the totals of the run |

The kit-median report gives the same counts beside each gate's time.
