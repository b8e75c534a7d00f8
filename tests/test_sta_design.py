"""STA design of a library's cells."""

from pathlib import Path

import pytest

from iris_pincap import sta_design
from iris_pincap.kit import PREFIX
from iris_pincap.sta_design import DesignError

SAMPLE = Path(__file__).resolve().parents[1] / "lib" / "iris_pincap__tt.lib"


def test_sample_design(tmp_path, say):
    # Write the design of the committed tt sample
    design = tmp_path / "cells.v"
    cells = sta_design.write_design(SAMPLE, design)
    assert cells == [PREFIX + name for name in ("clkbuf_8", "mux2i_1", "ebufn_2", "inv_1", "nand2_1")]
    text = design.read_text()
    assert f"  {PREFIX}mux2i_1 mux2i_1 (.A0(mux2i_1_A0), .A1(mux2i_1_A1), .S(mux2i_1_S), .Y(mux2i_1_Y));" in text
    assert "  input mux2i_1_S;" in text and "  output mux2i_1_Y;" in text
    assert "VPWR" not in text, "a power pin reached the design"
    say(f"{SAMPLE.name}: {len(cells)} instances in {design.name}, power pins left out")


@pytest.mark.parametrize("cells, top, says", [
    ({"x__a": {"A": "input"}}, "cells top", "design name 'cells top' is not a plain Verilog name"),
    ({"x__a[0]": {"A": "input"}}, "cells", "cell x__a[0] has no plain Verilog name"),
    ({"x__a": {"A[0]": "input"}}, "cells", "cell x__a pin A[0] has no plain Verilog name"),
    ({"x__a": {"A": "input"}, "y__a": {"A": "input"}}, "cells", "cells x__a and y__a share the instance name a"),
    ({"x__a": {"B_C": "input"}, "x__a_B": {"C": "output"}}, "cells", "ports a_B_C are named twice"),
])
def test_design_refusals(cells, top, says, say):
    with pytest.raises(DesignError) as error:
        sta_design.design_text(cells, top)
    assert str(error.value) == says
    say(f"{cells}: {error.value}")


@pytest.mark.parametrize("old, new, says", [
    ("direction : input;", "direction : internal;", "pin A has direction internal"),
    ('cell ("sky130_fd_sc_hd__inv_1")', 'cell ("sky130_fd_sc_hd__clkbuf_8")', "holds cell .*clkbuf_8 twice"),
])
def test_library_refusals(tmp_path, old, new, says, say):
    text = SAMPLE.read_text()
    assert old in text
    library = tmp_path / "changed.lib"
    library.write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError, match=says) as error:
        sta_design.write_design(library, tmp_path / "cells.v")
    say(f"{new}: {error.value}")
