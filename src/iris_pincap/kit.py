"""Kit files and corners."""

import hashlib
import json
import os
from dataclasses import dataclass
from pathlib import Path

from .files import liberty_text, read_json, read_liberty, read_toml

KNOWN_KITS = ("sky130A",)
LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"
SPEC = Path("signoff/pincap.limits.toml")

# Header attributes copied from the kit's Liberty; each must be present.
HEADER_SIMPLE = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "default_operating_conditions",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class KitError(Exception):
    """A kit, corner, cell, pin or kit file that can't be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def tag(self):
        """Return the kit's corner tag, such as tt_025C_1v80."""
        temp = int(round(self.temp))
        temp_tag = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp_tag}C_{volts}"


def corners(spec=SPEC):
    """Read the specification's corners, in its order."""
    path = Path(spec)
    data = read_toml(path, "specification", KitError)
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise KitError(f"{path}: a corner lacks {missing}") from None
        found[corner.name] = corner
    if not found:
        raise KitError(f"{path} names no corner")
    return found


def corner(name, spec=SPEC):
    """Return one corner of the specification by name."""
    known = corners(spec)
    if name not in known:
        raise KitError(f"unknown corner '{name}'; known: {', '.join(known)}")
    return known[name]


def sha256(path):
    """Hash a file's bytes."""
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech/combined/sky130.lib.spice"

    @property
    def spinit(self):
        return self.root / "libs.tech/combined/spinit"

    @property
    def magicrc(self):
        return self.root / "libs.tech/magic/sky130A.magicrc"

    @property
    def tech(self):
        return self.root / "libs.tech/magic/sky130A.tech"

    @property
    def mag_dir(self):
        return self.root / f"libs.ref/{LIBRARY}/mag"

    @property
    def gds(self):
        return self.root / f"libs.ref/{LIBRARY}/gds/{LIBRARY}.gds"

    @property
    def spice(self):
        return self.root / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"

    @property
    def lef(self):
        return self.root / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef"

    def liberty(self, corner):
        """Return the kit Liberty file compared with a corner."""
        path = self.root / f"libs.ref/{LIBRARY}/lib/{PREFIX}{corner.tag}.lib"
        if not path.is_file():
            raise KitError(f"kit Liberty for corner {corner.name} is missing: {path}")
        return path

    def model_files(self, section):
        """List the model files that a deck loading one section reads."""
        return _model_files(str(self.models), section)

    def models_hash(self, section):
        """Hash the model files of one section, for the run cache."""
        return _models_hash(str(self.models), section)


_MODEL_FILES = {}
_MODEL_HASHES = {}


def _model_files(models, section):
    key = (models, section)
    if key not in _MODEL_FILES:
        files = []
        _walk(Path(models), section, files, ())
        if len(files) == 1:
            raise KitError(f"model section '{section}' is not in {models}")
        _MODEL_FILES[key] = files
    return _MODEL_FILES[key]


def _walk(path, section, files, stack):
    """Collect a model file and every file it includes, within one .lib section if given."""
    if (path, section) in stack:
        raise KitError(f"{path} includes itself")
    if not path.is_file():
        raise KitError(f"model file {path} is missing")
    if path not in files:
        files.append(path)
    inside = section is None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and section is not None:
            inside = words[1] == section
        elif keyword == ".endl" and section is not None:
            inside = False
        elif inside and keyword == ".include" and len(words) >= 2:
            _walk(path.parent / words[1].strip("\"'"), None, files, stack + ((path, section),))
        elif inside and keyword == ".lib" and len(words) >= 3:
            _walk(path.parent / words[1].strip("\"'"), words[2], files, stack + ((path, section),))


def _models_hash(models, section):
    key = (models, section)
    if key not in _MODEL_HASHES:
        digest = hashlib.sha256()
        for path in _model_files(models, section):
            digest.update(path.name.encode())
            digest.update(sha256(path).encode())
        _MODEL_HASHES[key] = digest.hexdigest()
    return _MODEL_HASHES[key]


def open_kit(name="sky130A"):
    """Open a kit by name under $PDK_ROOT."""
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit '{name}'; known: {', '.join(KNOWN_KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed under {root}")
    return Kit(name, path)


def _header_values(path, name, values, number_at):
    """Return the two values of a header attribute, one a number; fail naming the file and attribute."""
    values = list(values) if isinstance(values, (list, tuple)) else [values]
    shown = ", ".join(liberty_text(value) for value in values)
    if len(values) != 2:
        raise KitError(f"{path}: header {name} ({shown}) does not hold two values")
    try:
        values[number_at] = float(liberty_text(values[number_at]))
    except ValueError:
        raise KitError(f"{path}: header {name} ({shown}) has no number where one belongs") from None
    return [value if index == number_at else liberty_text(value) for index, value in enumerate(values)]


def _summarise(path, cells):
    """Read the header and the named cells of a kit Liberty file."""
    library = read_liberty(path, "kit Liberty", KitError)
    header = {}
    for name in HEADER_SIMPLE:
        value = library[name]
        if value is None:
            raise KitError(f"{path}: header lacks {name}")
        header[name] = liberty_text(value)
    load_unit = library["capacitive_load_unit"]
    if load_unit is None:
        raise KitError(f"{path}: header lacks capacitive_load_unit")
    header["capacitive_load_unit"] = _header_values(path, "capacitive_load_unit", load_unit, 0)
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"{path}: header lacks operating_conditions")
    condition = conditions[0]
    header["operating_conditions"] = {"name": liberty_text(condition.args[0])}
    for name in ("voltage", "process", "temperature", "tree_type"):
        if condition[name] is None:
            raise KitError(f"{path}: operating_conditions lacks {name}")
        header["operating_conditions"][name] = liberty_text(condition[name])
    header["voltage_map"] = [_header_values(path, "voltage_map", values, 1)
                             for values in library.get_attributes("voltage_map")]
    if not header["voltage_map"]:
        raise KitError(f"{path}: header lacks voltage_map")

    summary = {"file": str(path), "header": header, "cells": {}}
    for short in cells:
        group = library.get_group("cell", PREFIX + short)
        if group is None:
            raise KitError(f"cell '{short}' is not in {path}")
        cell = {"area": float(group["area"]), "pins": {}, "pg_pins": {}, "ff": None}
        for pg_pin in group.get_groups("pg_pin"):
            cell["pg_pins"][liberty_text(pg_pin.args[0])] = {
                name: liberty_text(pg_pin[name])
                for name in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
                if pg_pin[name] is not None
            }
        for ff in group.get_groups("ff"):
            cell["ff"] = {
                "state": [liberty_text(a) for a in ff.args],
                "clocked_on": liberty_text(ff["clocked_on"]),
                "next_state": liberty_text(ff["next_state"]),
            }
        for pin in group.get_groups("pin"):
            entry = {"direction": liberty_text(pin["direction"])}
            for name in ("related_power_pin", "related_ground_pin"):
                if pin[name] is not None:
                    entry[name] = liberty_text(pin[name])
            for name in ("function", "three_state", "clock"):
                if pin[name] is not None:
                    entry[name] = liberty_text(pin[name])
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin[name] is not None:
                    entry[name] = float(pin[name])
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                    entry["slew_index"] = [float(x) for x in table.get_array("index_1")[0]]
                    entry["load_index"] = [float(x) for x in table.get_array("index_2")[0]]
                    break
                if "load_index" in entry:
                    break
            cell["pins"][liberty_text(pin.args[0])] = entry
        summary["cells"][short] = cell
    return summary


def kit_library(kit, corner, cells, build="build"):
    """Return the header and the named cells of the kit Liberty of a corner.

    Parsing a kit Liberty file takes about 15 s, so keep the summary under
    build/kit/, keyed by the file's hash and the cell list.
    """
    path = kit.liberty(corner)
    key = hashlib.sha256((sha256(path) + " ".join(sorted(cells))).encode()).hexdigest()[:16]
    store = Path(build) / "kit" / f"{corner.name}.{key}.json"
    if store.is_file():
        return read_json(store, "kit summary", KitError)
    summary = _summarise(path, sorted(cells))
    store.parent.mkdir(parents=True, exist_ok=True)
    temporary = store.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(summary, indent=1))
    temporary.replace(store)
    return summary
