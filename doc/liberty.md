# Written Liberty

iris-pincap writes one Liberty library for each corner. The library is named `iris_pincap__CORNER` (for example `iris_pincap__tt`) and holds the `sky130_fd_sc_hd` cells you characterised. It carries pin capacitance and cell logic only. Timing arcs are not written yet.

Besides the interface cells, every library holds the mapping cells inv_1 and nand2_1, written the same way. Yosys's `abc -liberty` can't map a design with the interface cells alone, and `pincap check map` maps a small design with each library.

You write each cell to its own file with `write_cell`, and then join the files of one corner with `merge`. The merged file reads cleanly in OpenSTA and Yosys.

## Where each part comes from

The writer types in no value. Everything is read from the kit or from your figures.

| Part of the library | Source |
| --- | --- |
| Units, thresholds, `nom_process`, `nom_temperature`, `nom_voltage` | Kit Liberty of the corner, through `kit.kit_library` |
| `delay_model`, `slew_derate_from_library`, `voltage_map` | Kit Liberty of the corner |
| `operating_conditions` and `default_operating_conditions` | Kit Liberty of the corner |
| `capacitive_load_unit` | Kit Liberty of the corner (1 pF for sky130A) |
| Cell `area` | Kit LEF, width times height of `SIZE` in um² |
| Pin `direction` | Kit LEF |
| `function`, `three_state`, `ff` group, `clock : true` | Kit Liberty (logic only) |
| `pg_pin` groups, `related_power_pin`, `related_ground_pin` | Kit Liberty |
| Every capacitance attribute and receiver table | Your measured figures |
| `lu_table_template ("receiver_capacitance_template")` index | Kit Liberty of the corner, the slew index every cell's tables share, refined with the geometric mean of each neighbouring pair |

No capacitance is copied from the kit's Liberty.

## Capacitance attributes

Each input pin carries five attributes. They are written in the library's `capacitive_load_unit`, which is pF for sky130A. A figure of 4.31 fF is therefore written as 0.00431.

| Attribute | Holds |
| --- | --- |
| `rise_capacitance` | Mean energy charge of a rising edge over the edge's arcs at the reference point |
| `fall_capacitance` | The same for a falling edge |
| `capacitance` | Mean of `rise_capacitance` and `fall_capacitance` |
| `rise_capacitance_range (min, max)` | Least and greatest energy charge of a rising edge over all its side states at the reference point |
| `fall_capacitance_range (min, max)` | The same for a falling edge |

Every figure is an energy charge. It is the charge drawn from the pin's source from the start of the edge until every node has settled, divided by vdd.

An arc is a side state in which the edge causes an output event. Where an edge has no arc in any side state, its mean is taken over all side states instead.

The reference point is the 4th point of the slew index and the geometric mean of the first two points of the load index.

The ranges span all side states of the edge, arcs and non-arcs alike. Early paths therefore see the least energy charge of the pin over its side states. The load that a driver's delay sees is lighter still (README, "Known limits"). Each mean lies inside its range.

## Receiver capacitance

Each input pin also carries a `receiver_capacitance ()` group, the CCS receiver model. It holds four tables over `input_net_transition`, on the template `receiver_capacitance_template` that the library header defines with the slews of the fitting grid, the kit's slew index with the geometric mean of each neighbouring pair between them.

```
receiver_capacitance () {
  receiver_capacitance1_rise ("receiver_capacitance_template") {
    index_1 ("0.01, 0.01518242405, 0.0230506, ..., 0.9879850707, 1.5");
    values ("...");
  }
  receiver_capacitance1_fall (...) { ... }
  receiver_capacitance2_rise (...) { ... }
  receiver_capacitance2_fall (...) { ... }
}
```

| Table | Holds |
| --- | --- |
| `receiver_capacitance1_rise` | Charge from the ramp's 20 % crossing to its 50 % crossing, over that voltage step |
| `receiver_capacitance2_rise` | Charge from 50 % to 80 %, over that step |
| `receiver_capacitance1_fall` | Charge from 80 % to 50 %, the first part of a fall in time |
| `receiver_capacitance2_fall` | Charge from 50 % to 20 % |

The thresholds come from the header. Each value is at the reference load and is the mean over the edge's arc states, or over all side states where the edge has none, as for the scalars. Unlike the energy charge, these windows lie inside the input ramp, so they differ by edge.

## Writing a library

Give `write_cell` the kit summary of the corner, the corner, the short cell name, the figures in fF and the LEF you read.

```python
from iris_pincap import kit, lef, liberty

cells = ["clkbuf_8", "mux2i_1"]
kit_files = kit.open_kit()
corner = kit.corner("tt")
summary = kit.kit_library(kit_files, corner, cells)
layout = lef.read_lef(kit_files.lef, cells)

figures = {"A": {"rise": 4.31, "fall": 4.28, "rise_range": [4.1, 4.4], "fall_range": [4.0, 4.35]}}
liberty.write_cell_file("lib/tt/clkbuf_8.lib", liberty.write_cell(summary, corner, "clkbuf_8", figures, layout))
```

The first call to `kit.kit_library` for a set of cells parses the kit Liberty in about 15 s. Later calls read the summary kept under `build/kit/`.

| Function | Does |
| --- | --- |
| `liberty.write_cell(summary, corner, cell, figures, lef, outputs, receivers)` | Return the text of a library holding one cell |
| `liberty.write_cell_file(path, text)` | Write a file through a temporary file and a rename |
| `liberty.merge(cell_files, out_path)` | Join the cell files of one corner into one library |
| `lef.read_lef(path, cells)` | Return area and pins of the named cells from the kit LEF |

## Figures

`figures` holds one entry for each input pin, keyed by pin name. All values are in fF.

| Key | Holds |
| --- | --- |
| `rise` | Value written as `rise_capacitance` |
| `fall` | Value written as `fall_capacitance` |
| `rise_range` | `[min, max]` written as `rise_capacitance_range` |
| `fall_range` | `[min, max]` written as `fall_capacitance_range` |

Every input pin of the cell needs figures. `outputs` gives the own capacitance in fF of each three-state output, such as `Z` of `ebufn_2`, which every such output must have.

`receivers` holds one entry for each input pin, `{"slews": [...], "tables": {"receiver_capacitance1_rise": [...], ...}}`, with the four tables in fF, one value a slew. The slews must be the template's index, 13 points for sky130A. Without `receivers` no receiver group is written. `pincap lib` always gives them, from the model's `receiver` entry.

## Merging

`merge` writes the header once and the cells in the order you give. It writes the output through a temporary file, so a failed merge leaves no partial library.

```python
liberty.merge(["lib/tt/clkbuf_8.lib", "lib/tt/mux2i_1.lib"], "lib/iris_pincap__tt.lib")
```

Merge only files of one corner. A file whose header differs from the first file's is refused, and so is a cell that appears twice.

## Errors

The writer stops with `LibertyError` rather than write a doubtful library. The message names the pin, attribute or file at fault.

| Cause | Message names |
| --- | --- |
| An input pin has no figures | The pin |
| A figure is NaN, infinite, zero, negative or not a number | The pin and the figure |
| A range is given as `[max, min]` | The pin and the range |
| A mean lies outside its range | The pin and the edge |
| Figures are given for an output pin | The pin |
| The summary header lacks an attribute the library needs | The attribute |
| The summary belongs to another corner | The corner |
| LEF and kit Liberty disagree on a pin or its direction | The pin |
| Headers differ in a merge | The file and the first differing line |
| An input pin has no receiver tables, or an output pin has some | The pin |
| A receiver table is missing, one value short, or holds a value that is not finite and positive | The pin and the table |
| Receiver slews are not the template's index | The pin and the slew |
| The kit's cells give more than one slew index, or none | The two cells and pins, or the summary |
| An `index_1` or `values` list holds a garbled number | The file and line |

`read_lef` stops with `LefError` when a cell is not in the LEF, or when a pin lacks `DIRECTION` or `USE`.

## Tests

Run the tests from the work tree. Add `-s` to see their progress.

```sh
.venv/bin/python -m pytest tests/test_liberty.py -s
```

They write all six test cells at tt with made-up figures, then read the merged library with liberty-parser, OpenSTA and Yosys. They take about 3 s once the kit summary is cached, and about 18 s before. OpenSTA (`sta`) and Yosys must be on your PATH. A missing tool fails the test.
