#!/usr/bin/env python3
# ==============================================================================
# point.py : corner, run folder and ngspice runner for benches
# ==============================================================================
"""One bench point: corner, reference frequency, run folder and deck headers.

Under signoff the point comes from SIGNOFF_* and the cells from
$SIGNOFF_NETLIST. Standalone, the caller names the corner, frequency and
folder, and the corner header and cell netlist are written into the folder.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import spice_env

ROOT = Path(__file__).resolve().parent.parent

LEAVES = [
    "ref_buffer", "dcv_nand2", "dcv_nor2", "delay_stage", "line_bias", "phase_detector",
    "charge_pump", "loop_filter", "bias_mirror", "preset_switch", "vctrl_monitor",
    "tap_sampler", "ref_divider", "spacing_detector", "interpolator", "output_buffer",
]
LEVELS = ["delay_line", "dll_core"]
# The drawn stage as signoff extracts it, so design runs simulate what sign-off does.
EXTRACTED = {"delay_stage": ROOT / "build" / "layout" / "delay_stage.spice"}

FAILURE = re.compile(r"^\s*Error|simulation interrupted|Transient solution failed|Timestep too small", re.I | re.M)


class Point:
    """One corner and frequency, with its run folder, deck headers and CPU count."""

    def __init__(self, corner=None, fref=None, folder=None):
        if "SIGNOFF_DIR" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
            fref = os.environ.get("SIGNOFF_FREF_MHZ", fref)
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.standalone = False
        else:
            self.folder = Path(folder).resolve()
            self.corner = corner
            self.vdd = spice_env.CORNERS[corner][3]
            self.temp = spice_env.CORNERS[corner][4]
            self.seed = 0
            spice_env.write(self.folder, corner)
            self.header = self.folder / "corner.spice"
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join(cell_text(name) for name in LEAVES))
            self.standalone = True
        self.folder.mkdir(parents=True, exist_ok=True)
        spice_env.write_init(self.folder)
        self.fref = float(fref) if fref is not None else None
        self.period = 1e-6 / self.fref if self.fref else None
        self.cpu = 0.0
        self.ran = 0             # ngspice runs made here
        self.cached = 0          # runs taken from the run cache
        self.cached_cpu = 0.0    # CPU seconds those runs took when they were made

    def includes(self):
        """Corner header, leaf cells, then the levels that only connect leaves."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'circuits' / name}.sp" for name in LEVELS]
        return "\n".join(lines)

    def cache_note(self):
        """What the run cache gave, for the log; cpu_s counts only runs made here."""
        return (f"{self.cached} ngspice runs from the run cache ({self.cached_cpu:.1f} s CPU when they were made,"
                f" not counted in cpu_s)")

    def ngspice(self, name, deck):
        """Run one deck and return its log; any ngspice failure stops the bench.
        A deck that the run cache holds is not run again (see CacheEntry)."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        with CacheEntry(CACHE, run_key(deck, self.folder)) as entry:
            log = entry.restore(self.folder, name)
            if log is not None:
                self.cached += 1
                self.cached_cpu += entry.cpu
                return log
            seen = _listing(self.folder)
            before = os.times()
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
            after = os.times()
            spent = (after.children_user - before.children_user) + (after.children_system - before.children_system)
            self.cpu += spent
            self.ran += 1
            log = result.stdout + result.stderr
            (self.folder / f"{name}.log").write_text(log)
            if result.returncode != 0 or FAILURE.search(log):
                raise SystemExit(f"ngspice failed on {name}, see {self.folder / (name + '.log')}")
            written = [item for item, stamp in _listing(self.folder).items()
                       if seen.get(item) != stamp and item not in (path.name, f"{name}.log")]
            entry.store(self.folder, name, log, written, spent)
        return log


# ------------------------------------------------------------------------------
# Run cache
# ------------------------------------------------------------------------------
# ngspice gives the same output for the same deck, cells, corner, models and
# simulator, so a deck run once is not run again: its log and the files it
# wrote are kept under build/spice_cache, keyed by a hash of what the run
# reads. The model bench and the loop bench at 600 MHz fit the same block
# runs at a corner (the sign-off's .param fref_mhz, which those decks never
# read, is left out of the key), and a planted fault reruns only the decks
# that reach the cell it changes. A run that fails is never kept, and an entry
# whose files are not all there counts as absent. Benches that run the same
# deck at the same time wait for the first, through a lock on the entry.

CACHE = ROOT / "build" / "spice_cache"
INCLUDE = re.compile(r"^\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?$", re.I)


def _lines(text):
    """Logical lines of a netlist: continuations joined, comment and blank lines
    and trailing comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _read_netlist(text, folder, kit, subcircuits, rest, seen):
    """Split a netlist into its subcircuits and the lines outside them,
    following includes outside the kit. Kit files are fixed, so their
    include lines stand for them as written."""
    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        found = INCLUDE.match(line)
        if found and current is None:
            target = Path(found.group(2).strip("'\""))
            target = target if target.is_absolute() else Path(folder) / target
            if kit and str(target.resolve()).startswith(kit):
                rest.append(line)
            elif target.resolve() not in seen:
                seen.add(target.resolve())
                _read_netlist(target.read_text(), target.parent, kit, subcircuits, rest, seen)
        elif head == ".subckt":
            current = words[1].lower()
            subcircuits[current] = [line]
        elif head == ".ends" and current is not None:
            subcircuits[current].append(line)
            current = None
        elif current is not None:
            subcircuits[current].append(line)
        else:
            rest.append(line)


def run_key(deck, folder):
    """Hash of everything a deck's run reads: its own lines and those of its
    includes outside the kit, every subcircuit whose name appears in them
    (and so on, through the subcircuits' own lines), the folder's .spiceinit
    and the simulator's version."""
    kit = str(Path(os.environ["PDK_ROOT"]).resolve()) if os.environ.get("PDK_ROOT") else None
    subcircuits, rest = {}, []
    _read_netlist(deck, folder, kit, subcircuits, rest, set())
    words = {word.lower() for line in rest for word in re.split(r"[\s=(),]+", line) if word}
    needed, queue = set(), [name for name in subcircuits if name in words]
    while queue:
        name = queue.pop()
        if name in needed:
            continue
        needed.add(name)
        body = {word.lower() for line in subcircuits[name][1:] for word in re.split(r"[\s=(),]+", line) if word}
        queue += [other for other in subcircuits if other in body and other not in needed]
    rest = _without_unread_params(rest, subcircuits, needed, kit)
    init = Path(folder) / ".spiceinit"
    content = {
        "lines": rest,
        "subcircuits": {name: subcircuits[name] for name in sorted(needed)},
        "spiceinit": init.read_text() if init.is_file() else "",
        "ngspice": _version(),
    }
    return hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()


PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\S+$", re.I)
_KIT_WORDS = {}


def _without_unread_params(rest, subcircuits, needed, kit):
    """The lines outside subcircuits less each one-name .param line whose name
    nothing else that the run reads uses: no other such line, no reached
    subcircuit and no file of the kit's folders that the deck includes. The
    sign-off's header sets a point's parameter (fref_mhz) for every deck of
    the point, and a deck that never reads it gives the same run without it."""
    def words_of(lines):
        return {word.lower() for line in lines for word in re.split(r"[\s=(),{}'\"*/+-]+", line) if word}

    read = words_of([line for name in needed for line in subcircuits[name][1:]]) | _kit_words(rest, kit)
    kept = []
    for index, line in enumerate(rest):
        found = PARAM.match(line)
        if found and found.group(1).lower() not in read | words_of(rest[:index] + rest[index + 1:]):
            continue
        kept.append(line)
    return kept


def _kit_words(rest, kit):
    """Every word of every file in the kit folders that the deck's .lib and
    .include lines name; a parameter used there is never left out."""
    words = set()
    for line in rest:
        found = INCLUDE.match(line)
        if not (found and kit):
            continue
        folder = Path(found.group(2).strip("'\"")).resolve().parent
        if str(folder) not in _KIT_WORDS:
            text = " ".join(path.read_text(errors="replace") for path in sorted(folder.rglob("*")) if path.is_file()
                            and path.stat().st_size < 10_000_000)
            _KIT_WORDS[str(folder)] = {word.lower() for word in re.split(r"[^\w]+", text) if word}
        words |= _KIT_WORDS[str(folder)]
    return words


_VERSION = []


def _version():
    if not _VERSION:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        found = re.search(r"ngspice-\S+", result.stdout + result.stderr)
        if result.returncode != 0 or not found:
            raise SystemExit("ngspice -v gave no version")
        _VERSION.append(found.group(0))
    return _VERSION[0]


def _listing(folder):
    """Files of a folder with their size and modification time."""
    return {item.name: (item.stat().st_size, item.stat().st_mtime_ns)
            for item in Path(folder).iterdir() if item.is_file()}


class CacheEntry:
    """One kept run under the cache folder, locked while in use: its log, the
    files it wrote and meta.json with their sizes and the run's CPU seconds."""

    def __init__(self, folder, key):
        self.path = Path(folder) / key
        self.lock_path = Path(folder) / f"{key}.lock"
        self.cpu = 0.0

    def __enter__(self):
        self.lock_path.parent.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.lock_path, "w")
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        self.lock.close()
        return False

    def restore(self, folder, name):
        """The kept log, with the kept files copied into folder, or None."""
        meta_path = self.path / "meta.json"
        if not meta_path.is_file():
            return None
        meta = json.loads(meta_path.read_text())
        files = self.path / "files"
        if any(not (files / item).is_file() or (files / item).stat().st_size != size
               for item, size in meta["files"].items()):
            return None
        for item in meta["files"]:
            shutil.copyfile(files / item, Path(folder) / item)
        log = (self.path / "log").read_text()
        (Path(folder) / f"{name}.log").write_text(log)
        self.cpu = float(meta["cpu_s"])
        return log

    def store(self, folder, name, log, written, cpu):
        partial = self.path.with_name(self.path.name + ".partial")
        shutil.rmtree(partial, ignore_errors=True)
        (partial / "files").mkdir(parents=True)
        for item in written:
            shutil.copyfile(Path(folder) / item, partial / "files" / item)
        (partial / "log").write_text(log)
        meta = {"deck": name, "cpu_s": cpu, "files": {item: (partial / "files" / item).stat().st_size
                                                      for item in written}}
        (partial / "meta.json").write_text(json.dumps(meta, indent=1))
        shutil.rmtree(self.path, ignore_errors=True)
        partial.rename(self.path)


def cell_text(name):
    """A leaf's netlist: the extraction of a drawn cell, else its schematic."""
    path = EXTRACTED.get(name, ROOT / "circuits" / f"{name}.sp")
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted {name}; run 'make layout' and "
                         f"'signoff extract signoff/{name}.toml' first")
    return path.read_text()


# ------------------------------------------------------------------------------
# Deck helpers
# ------------------------------------------------------------------------------


def figure(log, name):
    """The one value printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise SystemExit(f"no single value of {name} in the ngspice output")
    return float(found[0])


def levels(name, width, value):
    """Control pins fed from the logic supply through 1 kohm, MSB first."""
    lines = []
    for bit in range(width - 1, -1, -1):
        rail = "logic" if (value >> bit) & 1 else "0"
        lines.append(f"R{name}{bit} {name}{bit} {rail} 1k")
    return lines


def band_code(band):
    """Thermometer code of band 0 to 7."""
    return (1 << band) - 1
