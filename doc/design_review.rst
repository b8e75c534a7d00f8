Design review findings
======================

This table keeps each finding of the review of the plan, with its failing case,
its severity, the fix the plan took (or the reason for none) and the test or run
that covers it. A finding whose part is not built yet names the step of the order
of work that will cover it. The second review's cases (S1 to S3) and the findings
of this project's own runs (P1) follow the review's table.

Tests are named as ``FILE::TEST`` under ``tests/``. A run is a ``make`` target or a
``pincap`` command. A probe is a script under ``probes/`` that repeats the run a
figure rests on (``probes/README.md``).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - sdfxtp_1 D, SCD, SCE, CLK falling and ebufn_2 TE_B have no toggling state, so a mean over arcs is a mean over nothing.
     - high
     - An arc is a state whose edge causes an output event (toggle, enable or disable). An edge with no arc takes the mean over all its states.
     - ``test_cells.py::test_kit_scan_flop`` and ``test_kit_ebufn`` (arcs of each pin kind), ``test_fit.py::test_no_arc_uses_all_states``, and ``test_no_arc.py::test_written_figure_is_the_stated_mean``, which fits and writes made-up rows of a flop data pin, the scan enable, the clock (rise over its 8 arcs, fall over all 16 states), ebufn_2 TE_B and a2bb2o_4 B1 and reads each written figure back against the mean of the states named by hand. ``test_held.py::test_floating_output_held_at_its_pull_level`` holds Z of the TE_B enable at its pull level. ``make`` writes sdfxtp_1 and ebufn_2 at tt, ss and ff, and ``reports/pins-CORNER.md`` gives every figure of ebufn_2 A and TE_B with the driver on and off.
   * - R2
     - ebufn_2 Z carries its own capacitance, and OpenSTA adds it to the net again.
     - high
     - Simulate each load index point less the written Z capacitance.
     - Z's own capacitance, the figure the offset needs, is measured with the driver off and written with the kit's ``three_state`` function: ``test_output_pin.py::test_output_view``, ``test_output_model``, ``test_liberty_writes_output_capacitance``, ``test_read_written_outputs`` and ``test_driven_z_in_ngspice``, and the unseen-point check of Z in ``make`` and ``make ci``. The offset itself belongs to the timing arcs (step 7, ``iris:arcs`` in ``signoff/pending``). The written Z capacitance (4.698, 4.914 and 4.490 fF at tt, ss and ff, ``make`` at commit cb94f7f, ``reports/pins-CORNER.md``) lies above the kit's first load index point (3.254, 3.105 and 3.343 fF), so index less C_Z is negative there and the plan's offset needs another form before the arcs are built.
   * - R3
     - The kit's tech file writes its capacitance rules as ``default...`` forms, so a device pass that removes rules by the plan's names removes nothing.
     - high
     - Select rules by the layers they name, under every capacitance keyword. Compare full minus device of one li wire with the tech values.
     - ``test_extract.py::test_tech_copy_rules`` (the kit's tech file gives 315 rules removed and 24 kept, each removed rule names a wiring layer and no kept rule names one, the counts by keyword and by wiring layer are pinned, and the rest of the copy is byte-equal), ``test_extract.py::test_tech_copy_planes``, ``test_extract.py::test_classifier_explicit_forms``, ``test_extract.py::test_li_wire_hand_check`` (2.0386 fF from the tech lines against 2.0386 fF extracted), ``test_extract.py::test_full_and_device_passes_agree``.
   * - R4
     - Layer data read in the wrong unit passes every boundary-net check, and settled rise equal to settled fall holds whatever the scale.
     - medium
     - Hand checks. An ideal 10 fF capacitor through the same decks, and a gate-capacitance hand check of one pin. One net's R and C from the tech lines.
     - ``pincap check method tt`` (``reports/method-tt.md``), ``test_hand.py::test_ideal_capacitor_reads_10ff``, ``test_edge_charge_formula``, ``test_card_hand_value``. ``test_nets_hand.py::test_net_totals_match_the_cited_tech_lines`` recomputes the wire R and C of the net ``data`` from the cited tech lines with their units at tt, ss and ff (344.9714 ohm and 26.8488 fF at tt, equal to the tree's), and ``test_metal1_read_in_milliohm_fails`` reads met1 as 125 ohm per square, which gives 44943.2 ohm against 344.9714 ohm by hand and fails. ``test_layers.py::test_kit_source_lines`` checks that each value's cited line holds the number it reports.
   * - R5
     - A CI sample with some cells at one corner fails signoff's liberty check at the others, and a library short of one pin disagrees with the other views.
     - high
     - Leave out only whole cells at a corner, list them as ``NAME:liberty:CELL/CORNER/present``, and build each library's STA design from the cells it holds.
     - ``test_merge.py::test_failed_cell_is_left_out``, and ``test_merge.py::test_corner_short_of_a_cell``, where mux2i_1 misses its unseen points at tt alone. The merged tt library lacks it and the ss library holds it. Yosys and OpenSTA read each library with a design of one instance of each cell it holds, which ``iris_pincap.sta_design`` writes, and the ss design fails to link against the tt library in both. ``test_sta_design.py::test_sample_design`` writes the design of the committed tt sample. ``signoff/pending`` lists each cell and corner not built. No ``make`` target writes the design yet. It joins the path check of step 7.
   * - R6
     - The pi model's SPEF puts the far capacitor first, and a net with no resistance divides by zero.
     - medium
     - Write near, R, far, and a lumped capacitor where y2 = y3 = 0.
     - ``iris_pincap.rc.pi_model`` gives C_near (driver side), R and C_far, and a lumped capacitor y1 for a net with no resistance (``test_rc.py::test_lumped``, ``test_tiny_resistance``). ``test_rc.py::test_uniform_line`` holds C_far = 5C/6, C_near = C/6 and R = 12R/25 on a uniform line, and ``test_two_branches`` a two-branch tree worked by hand. ``pincap check nets`` compares the pi model's effective capacitance with ngspice on the full tree at three drivers (on ``clock_long``, the 1 mm met1 line, 39.19 fF against 39.09 fF at 100 ohm at tt in ``test_nets.py::test_check_on_the_sample_library``), and ``test_rc.py::test_two_poles`` shows that near and far swapped move the figure by 1.5 to 38 %. The SPEF order and the R_NET through OpenSTA come with the SPEF (step 6, second half).
   * - R7
     - A SPEF cut after one net's ``*END`` reads silently in OpenSTA.
     - medium
     - The reader needs a section for every net and each net's ``*CAP`` to add up, and no unannotated net after ``read_spef``.
     - Not built yet. Step 6 (boundary nets).
   * - R8
     - The first CI sample needs about 60 minutes of ngspice on 2 cores.
     - high
     - A smaller CI sample, plain and device netlists at the reference point only, CI step times printed against 60 minutes.
     - ``ci/sample.toml`` (clkbuf_8 and mux2i_1 at tt, ss and ff, plain and device netlists at the reference point only) and the step times ``.ci/run`` prints against 60 minutes, on a clean clone with all cores and with two (``taskset -c 0,1``). ebufn_2 joins the sample with step 4.
   * - R9
     - Each planted fault rebuilds the whole sample in signoff's copy.
     - high
     - Narrow each fault's build to one cell, pin and corner.
     - The ``[[fault]]`` entries of ``signoff/ci.toml``. Each builds one cell at one corner and checks one pin from the copy's run cache (``ff_as_pf``, ``split_exchanged``, ``range_swapped``). ``signoff run signoff/ci.toml --only faults`` took 17 s for all three, clean and planted runs included.
   * - R10
     - A 7 slew x 3 load fitting set interpolates mux2i_1 cell_fall 14 % wrong.
     - high
     - Arc states run the NLDM grid, which is also their capacitance fitting set.
     - ``test_measure.py::test_every_state_runs_on_the_whole_grid``, and ``make`` at tt, ss and ff, whose grid is each corner's kit index. The arcs check of written timing tables comes with step 5.
   * - R11
     - Issue 2 as first planned does not fit its time.
     - medium
     - Split into two issues.
     - The issue list.
   * - R12
     - reset in an alterparam loop reloads the models at every point.
     - none
     - Not accepted. The decks change sources and loads with ``alter`` and need no ``reset`` at all.
     - ``test_runner.py::test_two_points_cost_less_than_two_decks`` (a two-point deck under 1.5 times a one-point deck).
   * - R13
     - With the edge charge as the Liberty's definition, the plain kit median misses 25 % at ss.
     - high
     - Write every NLDM capacitance from the energy charge. Report the edge charge beside it.
     - ``pincap check kit-median`` on the written library and on its own reference-point decks of all six cells at tt, ss and ff, full and plain (``reports/kit-median-*.md``, histograms ``reports/kit-error-*.png``).
   * - R14
     - ``capacitance`` from one window and rise and fall from another gates a figure OpenSTA never uses.
     - high
     - One window for every figure. ``capacitance`` is the mean of rise and fall.
     - ``test_liberty.py::test_capacitance_is_mean``, and the kit median on all three attributes.
   * - R15
     - A Miller fault planted by swapping the arc's transient kills its delay measure, and a crash is no catch.
     - high
     - Held-output runs are decks of their own. The fault swaps the arc's result set in ``fit``.
     - ``decks/held.sp`` and the ``held`` decks of ``pincap measure`` (``test_held.py::test_held_deck_clamps_and_spaces_the_edges``, ``test_clamp_moves_between_the_levels_before_each_edge``, ``test_held_output_does_not_feel_its_load``, ``test_miller_of_at_the_reference_point``). The Miller check ``pincap check miller`` in ``make`` and ``make ci`` (``test_miller.py``, ``reports/miller-CORNER.md``), the ideal inverting stage of the method checks (``test_miller.py::test_ideal_stage_reads_its_miller_part``, free 2, held 1, Miller part 1 fF), and the ``miller_replaced`` fault of ``signoff/ci.toml``, which the unseen-point check and the Miller check catch.
   * - R16
     - Z tables simulated at index less C_Z read about 30 % slow in signoff's arcs check.
     - high
     - Keep R2. A 'tool:' row names the offset and the project's direct run stands in.
     - Not built yet. Step 5 (timing arcs).
   * - R17
     - A range checked only for containment passes when wrong but wide.
     - medium
     - Compare each range end two-sided with a direct run.
     - ``pincap check unseen``, which compares each range end with the least and greatest direct run over every side state (see S1).
   * - R19
     - The written-library median over the cells built so far is not the specification's figure. With clkbuf_8 and mux2i_1 alone the median is 10.85 % at ff on the full netlists, against 7.05 % over all 17 pins (``probes/kit_median_subset.py`` on the per-pin table of ``reports/kit-median-ff.md``, made by ``make`` at commit cb94f7f).
     - high
     - Take the median over the fixed population of the 17 input pins of the six cells at every corner. The written gate takes a cell from the written library where it is built and from the check's own reference-point decks where it is not, and says which in the report. No bound changes.
     - ``test_kit_median.py::test_population_size``, ``test_library_cells_from_library``, ``test_lacking_cells_from_own_decks``, ``test_cell_medians_by_hand``, and ``pincap check kit-median --gates written`` at tt, ss and ff in ``make`` and ``make ci``.
   * - R18
     - The ideal-capacitor check reads the same in both windows, so a window error passes it.
     - medium
     - Add 10 fF behind 10 kOhm. The hand values are 5.74 fF (edge) and 10.00 fF (energy) at the tt reference slew.
     - ``pincap check method tt``, ``test_hand.py::test_edge_charge_formula``. ``test_second_run.py::test_edge_charge_matches_by_edge`` compares each edge with a second simulation, where rise and fall differ by 8 %.
   * - R24
     - Yosys's ``abc -liberty`` can't map with the interface cells alone. The review saw this on cuts of the kit's tt Liberty. Here, ``pincap check map tt`` on a cut of the written tt sample holding inv_1 alone, and on one holding clkbuf_8 and mux2i_1, stopped in ABC with ``ABC: Error: Current library is not available.``
     - high
     - inv_1 and nand2_1 are mapping cells (``role = "mapping"`` in ``cells.toml``), characterised by the same method at tt, ss and ff and written into every library, the CI sample's included. Their kit comparison is a table of its own, outside the 17-pin population. ``pincap check map`` maps ``tests/cases/map/small.v`` with each written library, proves the result against its RTL with the written functions and with the kit's, and reads one net's loads back in OpenSTA.
     - ``test_mapping.py::test_one_cell_class_fails_clearly``, ``test_two_cell_classes_fail`` (the failing runs), ``test_sample_maps_proves_and_reads_back`` (the fix, on the committed tt sample), ``test_wrong_mux_function_fails``, ``test_garbled_library_fails``, ``test_design_needing_a_missing_cell_fails``, ``test_kit_median.py::test_population_leaves_out_mapping_cells``, and ``pincap check map`` at tt, ss and ff in ``make`` and ``make ci``.
   * - R25
     - The checks render their direct runs through the same deck code as ``measure``, so a transistor length doubled in the DUT, in the renderer or in the extracted netlist that both read, moves the fitted figure and the check's direct run together, and the unseen-point check can't catch it.
     - high
     - An extraction check: the gate area (sum of W x L x m) of the transistors each input pin drives, in Magic's full and device passes, against the kit's SPICE netlist, within ``gate_area_rel`` (1 %) of ``spec/accuracy.toml``. ``make`` and ``make ci`` run it after ``pincap extract`` and stop on a miss, naming the cell, pin and both areas. The gate-capacitance hand check reads W and L from the kit's SPICE netlist, and both its bounds (``method_rel``, ``gate_factor``) from ``spec/accuracy.toml``. A fault in the deck renderer itself is guarded by the second simulation and the method checks. The gate-length fault is planted in the full pass as extraction writes it (``gate_length_doubled`` of ``signoff/ci.toml``).
     - ``pincap check extraction`` in ``make`` and ``make ci`` (``reports/extraction.md``, made by ``make`` at commit cb94f7f, all 20 pins of the eight cells at 0.00 %), ``test_extraction_check.py::test_bound_inside_and_past`` (+0.99 % and -0.99 % pass, +1.01 % and -1.01 % miss), ``test_kit_and_magic_unit_forms`` (``w=1e+06u`` against ``w=1``, 0.213 um^2 worked by hand), ``test_pin_that_drives_no_transistor``, ``test_netlist_without_the_pin``, ``test_bad_device_values``, ``test_garbled_width_fails``, ``test_unequal_counts_miss``, ``test_multiplier_counts_and_fingers_do_not``, ``test_run_stops_on_a_doubled_length`` (clkbuf_8 A 0.5760 against 0.4260 um^2), ``test_hand.py::test_gate_hand_reads_w_and_l_from_the_kit``, ``test_bounds_come_from_the_specification``, ``test_bad_bounds_fail`` and ``test_gate_check_judges_with_the_bound_it_is_given``.
   * - R26
     - The split check's device run renders the same deck text as ``measure``'s device deck, so it is a cache hit of the reading ``fit`` used, and every device row of the split reports reads 0.00 %.
     - medium
     - The split check stays at the reference point and says what it is, in the report, the README and its docstring: a check of how ``fit`` splits and labels the parts, on readings taken from the run cache. Its verdict and ``reports/split-CORNER.md`` count the readings of each netlist and how many the cache held. The device netlist itself is checked by the extraction check (R25) and the hand check of one li wire (R3).
     - ``test_split.py::test_real_check_catches_a_wrong_device_part`` (0 of 2 readings cached on each netlist on a first run, 2 of 2 on the second), ``test_report_tables_the_split`` (the count in the report, and a verdict without a count or with more cached than read fails), the ``split_exchanged`` fault.
   * - R27
     - ``checks/`` imported ``fit.model_path`` and ``liberty.cell_library_path``, so a path helper that dropped the corner would send the fit and the check to the same wrong file.
     - low
     - ``src/iris_pincap/paths.py`` builds the paths of the measurement rows, models, cell libraries and merged libraries, and ``measure``, ``fit``, ``liberty``, ``cli`` and ``checks/`` import it.
     - ``test_independence.py::test_checks_import_no_judged_code`` (every module under ``checks/``), ``test_detector_finds_both_import_forms`` (``import iris_pincap.fit`` and ``from .. import fit`` forms, at any depth of the code), ``test_detector_passes_neutral_imports``, ``test_fit_and_liberty_name_the_neutral_paths``.
   * - R28
     - The made-up figures of the unseen-point and kit-median tests had rise equal to fall, so code that read ``rise_capacitance`` for both edges passed them.
     - medium
     - Every made-up figure of both test files has rise and fall apart, and each comparison is tested with rise above fall and with fall above rise. Each of eight edits that read one edge for both (in ``compare``, ``plain_figures``, ``kit_pins``, the written-against-direct comparison and the unseen check's direct runs) fails these tests, run on a copy of the tree.
     - ``test_unseen.py::test_written_figures_against_direct_runs`` and ``test_one_edge_miss_on_its_own_item`` (both orders, each edge missed alone), ``test_kit_median.py::test_compare_keeps_edges_apart`` (both orders, each edge missed alone), ``test_plain_figures_keep_edges_apart`` and ``test_median_by_hand``.
   * - R20
     - OpenSTA 3.1.0 reads ``receiver_capacitance`` with no warning but times with the scalar capacitance under every delay calculator while the library has no CCS driver tables, so the receiver tables can't carry the fast-slew limit into its timing.
     - high
     - The tables are written for CCS-capable readers and proven by playback in ngspice, by the unseen-point check by edge. The fast-slew limit stays in the README until CCS driver tables exist, and the project never selects ``ccs_ceff``.
     - ``pincap check unseen`` in ``make`` and ``make ci`` (the written receiver tables at every unseen slew and the reference slew, by edge, and the model's C1 and C2 at every unseen point), ``test_unseen.py::test_receiver_tables_swapped_miss``, ``test_receiver.py::test_receiver_pairs``, ``test_receiver_tables_exchanged_miss`` and ``test_written_value_linear_in_slew``, ``test_opensta_receiver.py`` (the same loads and delays with receiver tables at one and ten times the scalar, under four delay calculators, and a control whose scalars at ten times do move them), ``test_liberty.py::test_opensta_reads_receivers``, and the mapping check, which reads every written library in Yosys and OpenSTA and fails on an unexpected warning.
   * - R21
     - C1 taken from the lower slew threshold on a fall is the trailing part of the waveform, so C1 fall would read about 19 % high and C2 fall 16 % low on plain clkbuf_8 A at tt, and checks with the same definition agree with it.
     - high
     - The windows run in time order along the edge (a fall from 80 % to 50 %, then from 50 % to 20 %), from ``Thresholds.crossings``. Each point reads the charge node at the three crossings of each edge, and the driven pin's ramp has a breakpoint at each crossing.
     - ``pincap check method`` at every corner (10 fF behind 10 kOhm reads 5.03 fF in C1 and 7.31 fF in C2 on both edges, and C1 and C2 fall equal C1 and C2 rise), ``test_hand.py::test_rc_fall_windows_swapped_fails``, ``test_receiver_formula_against_integration``, ``test_rc_figures_at_the_hand_values``, ``test_receiver.py::test_made_up_crossings_and_steps`` (10/40/90 thresholds, where a fall read the wrong way round shows), ``test_rendered_crossings``, and ``test_second_run.py::test_receiver1_matches_by_edge`` and ``test_receiver2_matches_by_edge`` against a deck written by hand.
   * - R22
     - Subtracting C_L vdd^2 on every output rise makes ebufn_2's three-state internal energy negative.
     - high
     - Subtract the energy VPWR delivers through the output while the cell sources it.
     - Not built yet. Step 5 (timing arcs and power), in ``signoff/pending`` as ``iris:internal_power``.
   * - R23
     - The swap fault's pin was chosen by the edge charge, not by the swapped figure. With the windows in time order C2 of clkbuf_8 A differs by edge by only 0.09 fF on the plain netlist, under the bound.
     - medium
     - The swap is planted in the window whose written rise and fall differ most, measured first. ``reports/pins-CORNER.md`` lists each pin's written figure whose rise and fall differ most, the receiver tables included.
     - The ``rise_fall_swapped`` fault of ``signoff/ci.toml``, caught by ``pincap check unseen clkbuf_8 tt --pin A``, and ``test_report.py::test_receiver_tables_in_the_differences`` (C1 0.71 fF apart by edge, C2 0.09 fF, in both orders).
   * - R30
     - A ``*D_NET`` whose sink ``*CAP`` entries hold the pins' written capacitance counts it twice, because OpenSTA adds the Liberty pin capacitance to every load of a detailed net.
     - high
     - The tree, its moments and the pi model keep the pin capacitance. The ``*D_NET`` carries the wire capacitance only.
     - ``pincap check nets`` loads each sink with its pin's written capacitance and reports wire, pin and total C apart (``test_nets.py::test_segment_sections_and_pin``). The SPEF's part comes with the SPEF (step 6, second half).
   * - R32
     - CI runs every net of ``nets/``, but the three-sink net feeds fa_1, a2bb2o_4 and sdfxtp_1, which the CI sample's library lacks, so the net fails on a missing load pin.
     - high
     - Each corner's net set is built from the cells that its library holds. ``ci/sample.toml`` names the CI nets, every sink in the sample. A net whose load cell is missing is left out and listed by name. The extracted net stays in ``signoff/pending``.
     - ``test_nets.py::test_corner_without_a_sink_cell_leaves_its_net_out`` (mux2i_1 cut from the tt sample leaves out ``sel``, and ``data`` is left out for fa_1, a2bb2o_4 and sdfxtp_1, both listed in the report), ``test_ci_nets_have_every_sink_in_the_sample``, ``test_net_set_keeps_nets_by_cell_in_both_orders``. The SPEF and boundary design per corner come with the SPEF (step 6, second half).

Bad input touched here
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - input
     - result
     - test
   * - ``--kit nokit``
     - exit 2, ``unknown kit 'nokit'; known: sky130A``
     - ``test_cli.py``
   * - a cell not in the kit, a pin not in the cell
     - exit 2 naming it
     - ``test_cli.py``, ``test_extract.py::test_unknown_cell``, ``test_cells.py::test_not_an_input_fails``
   * - an ngspice error, a failed measure, a value that is not finite
     - the deck fails and nothing is cached
     - ``test_runner.py::test_bad_deck_fails_and_is_not_cached``
   * - a Magic run whose device count differs between passes
     - fails, writing nothing
     - ``test_extract.py::test_device_count_mismatch_writes_nothing``
   * - a kit Liberty header without a needed attribute
     - exit 2, naming the attribute and the file
     - ``test_liberty.py::test_kit_header_without_attribute_fails`` (each of the 26 attributes the kit reader needs, dropped from ``tests/cases/kit/header_complete.lib``), ``test_liberty.py::test_kit_header_complete_reads``, ``test_liberty.py::test_kit_header_malformed_pair_fails`` (a ``capacitive_load_unit`` or ``voltage_map`` short of a value or a number), ``test_cli.py::test_kit_header_without_attribute`` (``pincap measure`` and ``pincap check unseen`` on a kit whose tt Liberty lacks an attribute)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - id
     - case
     - outcome
     - what the project does
     - test or run that covers it
   * - S1
     - The ranges ran over arc states only. A net that drives mux2i_1 A0 while S is 1 sees a lighter pin than any arc, so early paths saw too heavy a load.
     - held, fixed
     - Both range ends run over every side state of the edge. The scalars stay the mean over arcs. The unseen check compares each range end with the least and greatest direct run over every state. At tt the A0 rise range is 1.644 to 2.443 fF, its minimum set by A1=1 S=1, a state with no arc (``reports/pins-tt.md``).
     - ``test_fit.py::test_range_and_scalar``, ``pincap check unseen``
   * - S2
     - Every written figure comes from the energy charge, whose rise and fall are equal on a closed cycle, so the rise and fall swap fault can't be planted, and its pending row would block the release that it waits for.
     - held, fixed
     - The CCS receiver capacitance, measured by edge, is written in this release. The swap is planted in its first window and caught against direct runs (R23).
     - The ``rise_fall_swapped`` fault of ``signoff/ci.toml``, and the rows of R20 to R23.
   * - S3
     - Internal power written from the supply energy counts the load's energy twice, and no check reads it.
     - held, not built yet
     - internal_power leaves out C_L vdd^2 on an output rise. One full cycle of OpenSTA internal and switching energy is compared with ngspice's supply energy, and one leakage state is checked on its own. The rule stands in ``signoff/pending`` (``iris:internal_power``) until the arcs are built.
     - Not built yet (step 5)

Findings of this project's runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - id
     - case
     - fix
     - test or run that covers it
   * - P1
     - The plan ran states without an arc at the first load only, as their output does not switch. Their output still glitches while the input moves, so their edge charge depends on the load. A probe of mux2i_1 A1 (A0 = 0, S = 0, fall, 0.01 ns) read 1.745 fF at the first load and 1.868 fF at the last, a 0.12 fF miss of the first-load model.
     - Every state runs on the whole grid.
     - ``test_measure.py::test_every_state_runs_on_the_whole_grid``, ``pincap check unseen``
   * - P2
     - With S = 1, the node between mux2i_1 A0's nfet and the off select nfet floats, and A0 keeps drawing charge while it creeps. A 1 ns settling time left 0.15 % of the charge in the last tenth of the window at 1.5 ns slew.
     - mux2i_1 settles for 3 ns (cells.toml). The settle check stays at 0.1 %.
     - The settle check of every measured point
   * - P3
     - The trapezoidal rule rang by about 1 mV on a lightly loaded output and tripped the 0.1 % settle check on the plain clkbuf_8 netlist.
     - The decks integrate with gear, at a 10 ps step, which holds the RC edge charge within 0.1 % of its hand value.
     - ``test_runner.py::test_plain_deck_evaluates`` (the plain gear deck settles and its energy charge agrees with a second simulation within 0.5 %), ``pincap check method tt``. ``probes/gear_ringing.py`` on the deck code of fa4f657 runs the plain clkbuf_8 deck with the trapezoidal rule at the kit's 7 slews and the two least loads. X moved by at most 0.125 mV in the last tenth against the 1.8 mV limit, and by at most 0.001 mV with gear, so the ringing does not show on the present decks and no test reproduces it.
   * - P4
     - At ss (100 C) and the 5 ns slew, the floating node of mux2i_1 creeps for longer. A0 rising (A1=0 S=1) left 0.132 % of its charge in the last tenth of a window with 3 ns of settling, and the build stopped.
     - mux2i_1 settles for 6 ns (cells.toml), which leaves 0.082 % there. The settle check stays at 0.1 %.
     - The settle check of every measured point, ``make`` at ss
   * - P5
     - The kit's ss index runs to 5 ns and to larger loads than tt and ff, so the unseen points of tt lie outside the ss grid, and one list for every corner can't hold a point in each last interval.
     - Each cell lists unseen points for each corner (cells.toml), checked against that corner's kit grid.
     - ``test_unseen.py::test_each_corner_list_fits_its_kit_grid``, ``test_corner_without_unseen_list_fails``
   * - P6
     - sdfxtp_1 at tt stopped the build: D (SCD=1 SCE=1 CLK=0 Q=0, 0.01 ns, 0.163 pF) drew 0.17 % of its charge in the span of the pre-edge check. The flop loaded its state through D with SCE low and then raised SCE, which cut D's branch off, and the span, a tenth of the window, grows with the load until it began 2.4 ns after the side state was set.
     - The flop loads its state with its inputs at their levels before the edge, moving one input of ``load_through`` (D or SCD) and never SCE. The side phase lasts ``side_ns`` (16 ns times the corner factor) before the span of the check begins. At the largest load and both end slews of every state of every pin, side_ns of 4, 6, 12 and 16 (6.4, 9.6, 19.2 and 25.6 ns after the ss factor of 1.6) left 0.250 %, 0.166 %, 0.086 % and 0.067 % at ss, and 16 left 0.033 % at tt and 0.031 % at ff (``probes/side_time.py`` on the deck code of fa4f657). The check stays at 0.1 %.
     - ``test_flop_preamble.py`` (the loading rule by hand and over all 16 cases, the breakpoints of the preamble, a bad ``load_through``), the settle check of every measured point, ``make`` at tt, ss and ff, ``probes/side_time.py``
   * - P7
     - sdfxtp_1 at ss stopped the build again: D rising (SCD=0 SCE=1, 5 ns, 0.5 fF) left 0.102 % of its charge in the last tenth of its window. With SCE high, D's edge moves a node of the deselected branch, which drains slowly, and at the least load the window holds little but the ramp.
     - sdfxtp_1 settles for 4 ns (cells.toml). ``probes/flop_settle.py`` on the deck code of fa4f657 runs every state of every pin at the three slowest slews of the fitting grid (the kit's two slowest and the slew between them) and the two least loads. With 4 ns no point failed a check of ``pincap measure`` at tt, ss or ff, and the largest share in the last tenth was 0.0347 %, 0.0590 % and 0.0295 %. The check stays at 0.1 %.
     - The settle check of every measured point, ``make`` at ss, ``probes/flop_settle.py``
   * - P8
     - ebufn_2 at ff stopped the build: after a disable (TE_B rising, A=0, 0.01 ns, 0.068 pF) Z was still 2.7 mV off its pull level in the last tenth of the window. The window formula scaled the 7 RC time constants by the ff factor of 0.8, but the 20 kOhm pull is an ideal resistor that no corner speeds up.
     - A cell with a pull keeps the whole RC part of its window at a corner factor under 1 (``decks.window_ns``). The windows of every other cell, and of ebufn_2 at tt and ss, are unchanged.
     - ``test_measure.py::test_window_of_a_pulled_cell``, ``make`` at ff
   * - P9
     - The range minimum of a2bb2o_4 B2 (A1_N=0 A2_N=1 B1=0) reads 3.340 fF rise and 3.499 fF fall at ff, 0.95 of the unseen-point bound apart. B1's nfet is off, so a node floats. The first edge starts from the DC operating point, where leakage sets that node, and the cycle leaves it elsewhere, so the cycle is not closed. ``probes/settle_window.py`` on the deck code of fa4f657 runs the state at the reference point with settle_ns of 5, 10, 20 and 40. It read 3.340, 3.335, 3.331 and 3.327 fF rise and 3.499, 3.497, 3.496 and 3.496 fF fall, so the rise moved by 0.013 fF and the fall by 0.003 fF.
     - Not fixed. A toggle of the pin before the measured edges would start the cycle from a switched state. It changes every deck, so it waits for its own change. The README lists the gap under known limits.
     - ``probes/settle_window.py``, ``reports/pins-CORNER.md``, section "Rise and fall of the written figures"
   * - P10
     - The rows carried the delay, output slew and supply energy of each arc, and nothing compared them. Against a second simulation of clkbuf_8 A at tt (0.1225 ns, 1 fF) with 1 ps steps, the decks' 10 ps step reads the 20 to 80 % slew of X 8.37 % high on the rise and 6.82 % on the fall, while the delay agrees within 0.08 % and the supply energy within 0.62 %. On the plain netlist at 0.023 ns and 0.5 fF the slew reads 22.7 % and 12.0 % high and the delay 0.52 % and 0.27 % low. The project's deck with a 1 ps step agrees within 0.17 % on the slew and 0.01 % on the delay, but a 49-point deck of the kit's 7 slews and 7 loads then takes 32.6 s instead of 8.0 s on the full netlist, and 31.2 s instead of 7.5 s on the plain one, each alone on one worker. The slew, delay and times are ``probes/small_step.py`` on the deck code of fa4f657, and the supply energy ``test_second_run.py::test_supply_energy_matches_by_edge``.
     - The rows keep the delay and the supply energy, each compared with the second simulation by edge, and leave the output slew out until the arcs set their own step. The decks still measure the slew, so the run cache holds. ``iris:output_slew`` in ``signoff/pending`` holds the miss.
     - ``test_second_run.py::test_delay_matches_by_edge``, ``test_supply_energy_matches_by_edge`` (1 %), ``test_rows_leave_out_the_slew``, and ``test_slew_matches_by_edge``, a listed miss, ``probes/small_step.py``
   * - P11
     - On the kit's 7 slews the receiver window C2 missed its direct runs at the unseen slews. C2 peaks between the kit's slews, where the ramp lasts about as long as the cell's delay. At tt the unseen check missed on clkbuf_8 A (model C2 fall at 1 ns, +5.76 %), a2bb2o_4 A1_N and nand2_1 A (written C2 rise at 0.2 ns, -5.90 % and -5.88 %). At ff it missed on mux2i_1, ebufn_2, fa_1 and a2bb2o_4, worst the written C2 fall of a2bb2o_4 A2_N at 1 ns, -7.07 %. At 10 ps steps the readings at 0.01 ns also sat 2.9 % off a 1 ps run (C1 rise of clkbuf_8 A), as no time step fell on the crossings.
     - The fitting grid puts the geometric mean between each pair of the kit's slews (13 x 7). A scratch run of the three worst cases above, the mean over their arc states at the reference load, read -0.11 %, -0.84 % and +0.14 % against direct runs once that point was added, interpolated in log slew. Each cell's unseen list keeps its four points and adds four more at the centres of the fitting grid's slew intervals that hold them, since the new grid points land within 8 % of the old slews. The driven pin's ramp has a breakpoint at each threshold crossing. Held-output runs keep the readings but not the breakpoints, which made ngspice stop with "Timestep too small" at the end of sdfxtp_1 CLK held points at tt.
     - ``pincap check unseen`` at every corner in ``make`` and ``make ci``, ``test_receiver.py::test_rendered_crossings``, ``test_table.py::test_refined_axis``, ``test_measure.py::test_grid_refines_the_kit_slews``, ``test_held.py::test_held_ramp_has_no_crossing_breakpoints``, ``test_second_run.py::test_receiver1_matches_by_edge``
   * - P12
     - Known limits said a pin draws less than C only on sharp nets. At tt clkbuf_8 A's ``receiver_capacitance1_fall`` reads 3.283 to 3.388 fF over every slew, against C 4.248 fF.
     - The README and ``doc/liberty.md`` say so at every slew.
     - ``reports/pins-tt.md``

Review of the first slice
-------------------------

The first slice was tried as a new user would and its checks were probed with
seeded mutations. These of its cases changed the design.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - id
     - case
     - fix
     - test or run that covers it
   * - F1
     - Merge took any unseen-point verdict whose ``passed`` was true. A file holding ``{"passed": true}`` alone was enough, and a cell fitted or written again after its check was merged on the old verdict.
     - The verdict records its cell, corner and commit and the sha256 of the model and the cell library it judged. Merge refuses a verdict of another cell or corner, one whose counts disagree with its ``passed``, and one whose model or library has changed since, naming the file and the check to run. A named cell without its cell library fails by name, and merge parses every line and number it writes.
     - ``test_merge.py::test_passed_alone_is_refused``, ``test_wrong_verdicts_are_refused``, ``test_changed_file_after_check_is_refused``, ``test_named_cell_without_library_fails``, ``test_garbled_number_fails_merge``
   * - F2
     - A cache hit was not checked. An entry rewritten to ``[]`` gave the deck no readings, and the ``zip`` of decks with their readings in ``decks.py`` and the checks truncated silently, so the unseen-point check judged fewer items.
     - A cache hit goes through the same check as a fresh run (every point, every expected name, every value a finite number, no point more). A bad entry fails the deck, names the entry and is left in place. Every ``zip`` of decks, points or plans with their readings is strict.
     - ``test_runner.py::test_rewritten_cache_entry_fails``, ``test_short_readings_fail_rows_of``
