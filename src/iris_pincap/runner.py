"""ngspice runs, workers and cache."""

import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .decks import DeckError
from .kit import sha256

NGSPICE = "ngspice"
# Fail a run that hangs; counts, not this guard, bound the work of a deck.
HUNG_SECONDS = 1800
_POINT = re.compile(r"^point=(\d+)((?:\s+\S+=\S*)*)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|singular matrix|timestep too small", re.IGNORECASE)
_VERSION = {}


def ngspice_version():
    """Return ngspice's version line."""
    if "text" not in _VERSION:
        if shutil.which(NGSPICE) is None:
            raise DeckError(f"{NGSPICE} is not on PATH")
        done = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True, timeout=60)
        found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
        if not found:
            raise DeckError("can't read ngspice's version")
        _VERSION["text"] = found.group(0)
    return _VERSION["text"]


def cache_key(deck, kit):
    """Hash the deck text, ngspice's version, the models and the netlist."""
    digest = hashlib.sha256()
    for part in (deck.text, ngspice_version(), kit.models_hash(deck.section), sha256(deck.netlist)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def parse_output(text, expected, label):
    """Read the point lines of one run; fail on any error or missing measure."""
    for line in text.splitlines():
        if _ERROR.search(line):
            raise DeckError(f"{label}: ngspice says: {line.strip()}")
    found = {}
    for line in text.splitlines():
        matched = _POINT.match(line.strip())
        if not matched:
            continue
        index = int(matched.group(1))
        values = {}
        for pair in matched.group(2).split():
            name, _, value = pair.partition("=")
            if value == "":
                raise DeckError(f"{label}: point {index} measure {name} is missing")
            try:
                number = float(value)
            except ValueError:
                raise DeckError(f"{label}: point {index} measure {name} reads '{value}'") from None
            if not math.isfinite(number):
                raise DeckError(f"{label}: point {index} measure {name} is not finite")
            values[name] = number
        found[index] = values
    return check_readings(found, expected, label)


def check_readings(found, expected, label):
    """Return each point's readings in order; fail on a point or name missing, or a value not finite.

    found maps each point's index to its readings, expected lists the names each
    point must print. A cache entry goes through this check as a fresh run does.
    """
    results = []
    for index, names in enumerate(expected):
        if index not in found:
            raise DeckError(f"{label}: point {index} printed nothing")
        values = found[index]
        if not isinstance(values, dict):
            raise DeckError(f"{label}: point {index} readings are not a set of names")
        missing = [name for name in names if name not in values]
        if missing:
            raise DeckError(f"{label}: point {index} lacks {', '.join(missing)}")
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DeckError(f"{label}: point {index} measure {name} reads {value!r}, not a finite number")
        results.append(values)
    extra = sorted(set(found) - set(range(len(expected))))
    if extra:
        raise DeckError(f"{label}: points {', '.join(map(str, extra))} were not asked for")
    return results


def read_entry(entry, expected, label):
    """Read a cache entry and check it as a fresh run is checked."""
    try:
        stored = json.loads(entry.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeckError(f"{label}: cache entry {entry} can't be read ({error}); delete it to run the deck again") from None
    if not isinstance(stored, list):
        raise DeckError(f"{label}: cache entry {entry} is not a list of points; delete it to run the deck again")
    try:
        return check_readings(dict(enumerate(stored)), expected, label)
    except DeckError as error:
        raise DeckError(f"{error} (cache entry {entry}; delete it to run the deck again)") from None


def _store(path, payload):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.{time.monotonic_ns()}.tmp")
    temporary.write_text(payload)
    temporary.replace(path)


def _run_one(deck, kit, folder, use_cache, cache_dir, log):
    key = cache_key(deck, kit)
    entry = cache_dir / key[:2] / f"{key}.json"
    if use_cache and entry.is_file():
        results = read_entry(entry, deck.expected, deck.label)
        log(f"  cached  {deck.label}")
        return results, True
    folder.mkdir(parents=True, exist_ok=True)
    # Copy the kit's ngspice settings beside the deck, as the kit asks.
    shutil.copyfile(kit.spinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    started = time.monotonic()
    try:
        done = subprocess.run(
            [NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=HUNG_SECONDS
        )
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck.label}: ngspice hung past {HUNG_SECONDS} s") from None
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DeckError(f"{deck.label}: ngspice exit {done.returncode}; see {folder / 'deck.log'}")
    results = parse_output(done.stdout + done.stderr, deck.expected, deck.label)
    _store(entry, json.dumps(results))
    log(f"  ran     {deck.label} ({len(deck.expected)} points, {time.monotonic() - started:.1f} s)")
    return results, False


def run_decks(decks, kit, jobs=None, build="build", use_cache=True, log=None):
    """Run decks on a pool of workers, each in its own folder; return each deck's point readings."""
    if log is None:
        def log(message):
            print(message, file=sys.stderr, flush=True)
    jobs = max(1, jobs or os.cpu_count() or 1)
    build = Path(build)
    cache_dir = build / "cache"
    folders = queue.Queue()
    for number in range(min(jobs, max(1, len(decks)))):
        folders.put(build / "run" / f"w{number}")

    def work(deck):
        folder = folders.get()
        try:
            return _run_one(deck, kit, folder, use_cache, cache_dir, log)
        finally:
            folders.put(folder)

    results = [None] * len(decks)
    failures = []
    with ThreadPoolExecutor(max_workers=folders.qsize()) as pool:
        futures = {pool.submit(work, deck): number for number, deck in enumerate(decks)}
        for future, number in futures.items():
            try:
                results[number] = future.result()[0]
            except DeckError as error:
                failures.append(str(error))
                for other in futures:
                    other.cancel()
    if failures:
        raise DeckError("; ".join(failures))
    return results
