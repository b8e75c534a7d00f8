# Probes

A probe repeats the run that a figure of the design review or the README rests on.
Each one renders its decks with the project's own code (`iris_pincap.decks`), as
`pincap measure` renders them, and changes only the one parameter it studies. It runs
them with the project's runner, which caches each deck's readings by its text in
`BUILD/cache`, and prints its progress and then a table of the figures the docs quote.
Two probes run no deck. They read a netlist or a committed report with the project's
readers.

## Running a probe

You run a probe from the top of the work tree with the project's environment.

```
.venv/bin/python probes/NAME.py [--build DIR] [-j N]
```

| option | default | meaning |
|---|---|---|
| `--build DIR` | `build` | build folder that holds `netlists/`, `kit/` and `cache/` |
| `-j N` | 4 | ngspice workers, one thread each |
| `--help` | | what the probe runs and how it reads the result |

The build folder needs the netlists that `pincap extract` writes and the kit summaries
under `kit/`. `make` writes both. A probe that finds no kit summary parses the kit's
Liberty, which takes about 15 s a corner. A deck whose text is in the run cache is not
run again, so a second run of a probe takes seconds.

| script | what it varies | figure it gives | quoted in |
|---|---|---|---|
| `settle_window.py` | `settle_ns` of a2bb2o_4 (5, 10, 20, 40) | C rise and fall of B2 (A1_N=0 A2_N=1 B1=0) at ff and the reference point | design review P9, README "Known limits" |
| `gear_ringing.py` | integration method (gear, trapezoidal) | largest movement of X in the last tenth, plain clkbuf_8 at tt, 7 slews, 2 least loads | design review P3 |
| `side_time.py` | `side_ns` of sdfxtp_1 (4, 6, 12, 16 at ss, 16 at tt and ff) | largest share of the charge in the span of the pre-edge check | design review P6, `cells.toml` |
| `flop_settle.py` | corner, with `settle_ns` of 4 | largest share of the charge in the last tenth, every state of every pin of sdfxtp_1 | design review P7 |
| `small_step.py` | time step of the decks (10 ps, 1 ps) | slew and delay of clkbuf_8 X against a 1 ps second simulation, wall time of a 49-point deck | design review P10 |
| `well_capacitor.py` | nothing, no deck runs | total capacitance between VPB and VNB in each full netlist | README "klayout-pex peer" |
| `kit_median_subset.py` | cells of the median (clkbuf_8 and mux2i_1) | median of abs(error) against the kit over those cells alone | design review R19 |

`well_capacitor.py` takes cell names after its options and reads every cell of
`cells.toml` without them. `kit_median_subset.py` takes `--report` (default
`reports/kit-median-ff.md`), `--section` (default the written library on the full
netlists) and cell names in place of `--build` and `-j`.

## Size and time

These are the runs of the probes on 4 workers, from a cache that did not hold their
decks. Run the ngspice probes with `taskset` where another job shares the machine.

| script | decks | points | wall time |
|---|---|---|---|
| `settle_window.py` | 4 | 4 | 4 s |
| `gear_ringing.py` | 14 | 28 | 14 s |
| `side_time.py` | 48 | 768 | 6 min |
| `flop_settle.py` | 24 | 1152 | 3.5 min |
| `small_step.py` | 4, then 4 timed decks alone | 4, then 4 x 49 | 1.5 min |

`small_step.py` runs its timed decks without the cache every time, one at a time on one
worker, so that each time is one ngspice run.

## Output

A probe prints the runner's line for each deck, then its tables, then the command and
the commit of the work tree. The docs name the probe and the commit of the deck code
beside each figure.

| line | meaning |
|---|---|
| `ran LABEL (n of N, P points, T s, elapsed E s)` | the deck ran in ngspice |
| `cached LABEL (n of N)` | the deck's readings came from the run cache |
| `Made by ... at commit C.` | the command and the work tree's commit |
| `probes/NAME.py took T s` | the probe's wall time |

## Failures

A probe stops with one line on stderr that names the probe and the cause, and prints no
table. It exits 2 on bad arguments or a kit it can't open, and 1 on anything else.

| cause | the line says |
|---|---|
| no build folder | `probes/NAME.py: build folder DIR is missing; ...` |
| a netlist or report missing | the file and that it is missing |
| run outside the work tree | `run the probe from the top of the work tree, not DIR` |
| a deck that fails, a reading missing or not finite | the runner's line, with the deck's label and its kept log |
| a report section, pin or attribute missing | the report, the section and what it lacks |
| a tabled error or median that its own figures do not give | the row or section and both figures |

`tests/test_probes.py` runs each probe on a missing build folder and checks both
readers on the hand-made inputs of `tests/cases/probes/`, without ngspice.
