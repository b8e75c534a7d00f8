"""ngspice runs, workers and cache."""

import hashlib
import json
import math
import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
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
            raise DeckError(f"{NGSPICE} is not on PATH; the decks need ngspice 45")
        try:
            done = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise DeckError(f"can't run {NGSPICE} -v: {error}") from None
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


def first_error(text):
    """Return ngspice's first error line, or None."""
    for line in text.splitlines():
        if _ERROR.search(line):
            return line.strip()
    return None


def parse_output(text, expected, label):
    """Read the point lines of one run; fail on any error, missing measure or point printed twice."""
    error = first_error(text)
    if error:
        raise DeckError(f"{label}: ngspice says: {error}")
    found = {}
    for line in text.splitlines():
        matched = _POINT.match(line.strip())
        if not matched:
            continue
        index = int(matched.group(1))
        # Reject a point printed twice rather than keep the last copy, which would hide a fault of the deck.
        if index in found:
            raise DeckError(f"{label}: point {index} printed twice")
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


def failed_folder(label, build):
    """Name the folder that keeps a failed deck and its log."""
    return Path(build) / "run" / "failed" / re.sub(r"[^A-Za-z0-9_.=-]+", "-", label)


def _keep_failed(folder, label, build):
    """Copy a failed deck and its log out of the worker folder, which the worker's next deck overwrites."""
    kept = failed_folder(label, build)
    kept.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "deck.log"):
        if (folder / name).is_file():
            shutil.copyfile(folder / name, kept / name)
    return kept / "deck.log"


class Stopped(Exception):
    """A deck that the run stopped before it finished."""


class Interrupted(KeyboardInterrupt):
    """A run stopped by Ctrl-C, saying what it stopped."""


class Processes:
    """The ngspice processes of one run, which a stop kills."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def start(self, command, folder):
        """Start one run; refuse once the run has stopped."""
        with self.lock:
            if self.stopped:
                raise Stopped()
            # Start each run in a session of its own, so that Ctrl-C reaches pincap alone and pincap stops the runs.
            process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, start_new_session=True)
            self.running.add(process)
            return process

    def finish(self, process):
        with self.lock:
            self.running.discard(process)
            if self.stopped:
                raise Stopped()

    def stop(self):
        """Kill every running process and refuse new ones."""
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.kill()


def _ngspice(deck, folder, processes):
    """Run one deck in ngspice and return its exit code and output."""
    try:
        process = processes.start([NGSPICE, "-b", "deck.sp"], folder)
    except OSError as error:
        raise DeckError(f"{deck.label}: can't run {NGSPICE}: {error}") from None
    try:
        stdout, stderr = process.communicate(timeout=HUNG_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        processes.finish(process)
        raise DeckError(f"{deck.label}: ngspice hung past {HUNG_SECONDS} s") from None
    processes.finish(process)
    return process.returncode, stdout + stderr


def _run_one(deck, kit, folder, use_cache, cache_dir, processes):
    key = cache_key(deck, kit)
    entry = cache_dir / key[:2] / f"{key}.json"
    kept = failed_folder(deck.label, cache_dir.parent)
    if use_cache and entry.is_file():
        results = read_entry(entry, deck.expected, deck.label)
        shutil.rmtree(kept, ignore_errors=True)
        return results, True
    folder.mkdir(parents=True, exist_ok=True)
    # Copy the kit's ngspice settings beside the deck, as the kit asks.
    shutil.copyfile(kit.spinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    code, output = _ngspice(deck, folder, processes)
    (folder / "deck.log").write_text(output)

    # Name the deck, ngspice's first error line and the kept log
    try:
        if code != 0:
            error = first_error(output)
            raise DeckError(f"{deck.label}: ngspice exit {code}, "
                            + (f"first error: {error}" if error else "no error line"))
        results = parse_output(output, deck.expected, deck.label)
    except DeckError as error:
        raise DeckError(f"{error} (log {_keep_failed(folder, deck.label, cache_dir.parent)})") from None
    _store(entry, json.dumps(results))
    # Drop the kept copy of an earlier failure of this deck
    shutil.rmtree(kept, ignore_errors=True)
    return results, False


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def _interrupt(pool, futures, processes, tally, total):
    """Cancel the queued decks, kill the running ones, wait for the workers and raise Interrupted."""
    # Ignore a second Ctrl-C while the workers end; only the main thread may set a handler.
    if threading.current_thread() is threading.main_thread():
        signal.signal(signal.SIGINT, signal.SIG_IGN)
    cancelled = sum(future.cancel() for future in futures)
    processes.stop()
    pool.shutdown(wait=True)
    finished = tally["ran"] + tally["cached"]
    stopped = total - cancelled - finished - tally["failed"]
    raise Interrupted(f"stopped {_plural(stopped, 'running deck')}, cancelled {_plural(cancelled, 'queued deck')}, "
                      f"and kept the {finished} of {total} decks that had finished") from None


def run_decks(decks, kit, jobs=None, build="build", use_cache=True, log=None, stats=None):
    """Run decks on a pool of workers, each in its own folder; return each deck's point readings.

    Log each finished deck as n of N, and fill stats, where given, with the
    number of decks, how many ran and how many came from the cache, whether
    each deck came from the cache, in the order given, and the wall time in seconds.
    """
    if log is None:
        def log(message):
            print(message, file=sys.stderr, flush=True)
    started = time.monotonic()
    total = len(decks)
    tally = {"ran": 0, "cached": 0, "failed": 0}
    from_cache = [None] * total

    # Check for ngspice and hash each model section once, before any deck is submitted. Hash here,
    # because workers that start together would each hash the same hundred and more model files.
    if decks:
        ngspice_version()
        for section in sorted({deck.section for deck in decks}):
            kit.models_hash(section)

    jobs = max(1, jobs or os.cpu_count() or 1)
    build = Path(build)
    cache_dir = build / "cache"
    folders = queue.Queue()
    for number in range(min(jobs, max(1, total))):
        folders.put(build / "run" / f"w{number}")
    lock = threading.Lock()
    processes = Processes()

    def work(number):
        deck = decks[number]
        folder = folders.get()
        begun = time.monotonic()
        try:
            readings, cached = _run_one(deck, kit, folder, use_cache, cache_dir, processes)
        except DeckError as error:
            with lock:
                tally["failed"] += 1
                count = sum(tally.values())
                log(f"  failed  {deck.label} ({count} of {total}): {str(error).removeprefix(deck.label + ': ')}")
            raise
        finally:
            folders.put(folder)
        now = time.monotonic()
        with lock:
            tally["cached" if cached else "ran"] += 1
            from_cache[number] = cached
            count = sum(tally.values())
            if cached:
                log(f"  cached  {deck.label} ({count} of {total})")
            else:
                log(f"  ran     {deck.label} ({count} of {total}, {_plural(len(deck.expected), 'point')}, "
                    f"{now - begun:.1f} s, elapsed {now - started:.1f} s)")
        return readings

    results = [None] * total
    failures = []
    pool = ThreadPoolExecutor(max_workers=folders.qsize())
    futures = {}
    try:
        for number in range(total):
            futures[pool.submit(work, number)] = number
        for future in as_completed(futures):
            # Skip a deck cancelled after another failed; its result() would raise CancelledError.
            if future.cancelled():
                continue
            error = future.exception()
            if error is None:
                results[futures[future]] = future.result()
                continue
            failures.append((futures[future], error))
            for other in futures:
                other.cancel()
    except KeyboardInterrupt:
        _interrupt(pool, futures, processes, tally, total)
    finally:
        # Cancel what is queued on any other way out, so that no deck runs after the call returns
        pool.shutdown(wait=True, cancel_futures=True)
    seconds = time.monotonic() - started
    if stats is not None:
        stats.update(decks=total, ran=tally["ran"], cached=tally["cached"], from_cache=from_cache, seconds=seconds)

    # Raise the first failure, naming the other failed decks
    if failures:
        first = failures[0][1]
        if not isinstance(first, DeckError):
            raise first
        others = [decks[number].label for number, _ in failures[1:]]
        more = f"; {_plural(len(others), 'more deck')} failed: {', '.join(others)}" if others else ""
        raise DeckError(f"{first}{more}")
    log(f"  {_plural(total, 'deck')}, {tally['ran']} run, {tally['cached']} from the cache, {seconds:.1f} s")
    return results
