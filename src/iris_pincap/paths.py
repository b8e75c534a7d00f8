"""Build-folder paths."""

from pathlib import Path

LIBRARY_PREFIX = "iris_pincap__"


def rows_path(build, corner_name, cell_name):
    """Name the measurement rows of one cell at one corner."""
    return Path(build) / "measure" / corner_name / f"{cell_name}.csv"


def model_path(build, corner_name, cell_name):
    """Name the model file of one cell at one corner."""
    return Path(build) / "model" / corner_name / f"{cell_name}.json"


def cell_library_path(build, corner_name, cell_name):
    """Name the library of one cell at one corner that pincap lib writes."""
    return Path(build) / "lib" / "cells" / corner_name / f"{cell_name}.lib"


def library_path(build, corner_name):
    """Name the merged library of one corner."""
    return Path(build) / "lib" / corner_name / f"{LIBRARY_PREFIX}{corner_name}.lib"
