# ==============================================================================
# params.py : fitted parameter sets of the loop model
# ==============================================================================
"""Parameters of the loop model at one corner, and the committed sets file.

A set is read from JSON and checked in full. Every unknown, missing or
malformed entry raises ValueError, so a garbled file never runs.
"""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETS_FILE = Path(__file__).resolve().parent / "sets.json"
BANDS = 8
STAGES = 8
TRIM_START = 8


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

def _number(value, label, low=-math.inf, high=math.inf, strict_low=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{label} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{label} must be finite, not {value}")
    if value < low or (strict_low and value == low) or value > high:
        raise ValueError(f"{label} = {value} lies outside {low} to {high}")
    return value


def _vector(values, label, length=None, low=-math.inf):
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{label} must be a non-empty list of numbers")
    array = np.array([_number(value, f"{label}[{index}]", low) for index, value in enumerate(values)])
    if length is not None and array.size != length:
        raise ValueError(f"{label} has {array.size} values, {length} expected")
    return array


def _grid(values, label):
    array = _vector(values, label)
    if array.size < 2 or not np.all(np.diff(array) > 0):
        raise ValueError(f"{label} must hold at least two strictly increasing values")
    return array


def _table(mapping, label, keys):
    if not isinstance(mapping, dict):
        raise ValueError(f"{label} must be a table, not {type(mapping).__name__}")
    missing = sorted(set(keys) - set(mapping))
    unknown = sorted(set(mapping) - set(keys))
    if missing or unknown:
        raise ValueError(f"{label}: missing {missing}, unknown {unknown}")
    return mapping


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Line:
    """Line delay, tap 0 to tap 8, against vctrl for the measured bands, trims at mid code."""
    vctrl_v: np.ndarray
    bands: tuple
    delay_s: np.ndarray        # one row a measured band
    trim_step: float           # stage delay change per trim LSB, share of the stage delay

    @classmethod
    def from_dict(cls, data):
        data = _table(data, "line", ("vctrl_v", "bands", "delay_s", "trim_step"))
        vctrl = _grid(data["vctrl_v"], "line.vctrl_v")
        if not isinstance(data["bands"], list) or not data["bands"]:
            raise ValueError("line.bands must be a non-empty list")
        bands = []
        for band in data["bands"]:
            if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
                raise ValueError(f"line.bands holds {band!r}, not a band 0 to {BANDS - 1}")
            bands.append(band)
        if bands != sorted(set(bands)) or bands[0] != 0 or bands[-1] != BANDS - 1:
            raise ValueError(f"line.bands {bands} must rise strictly from 0 to {BANDS - 1}")
        rows = data["delay_s"]
        if not isinstance(rows, list) or len(rows) != len(bands):
            raise ValueError(f"line.delay_s must hold one row for each of the {len(bands)} bands")
        delay = np.array([_vector(row, f"line.delay_s[{index}]", vctrl.size, 0.0) for index, row in enumerate(rows)])
        if np.any(delay <= 0):
            raise ValueError("line.delay_s holds a delay that is not positive")
        if np.any(np.diff(delay, axis=1) >= 0):
            raise ValueError("line.delay_s must fall as vctrl rises in every band")
        if np.any(np.diff(delay, axis=0) <= 0):
            raise ValueError("line.delay_s must rise with the band at every vctrl")
        trim = _number(data["trim_step"], "line.trim_step", 0.0, 0.2, strict_low=True)
        return cls(vctrl, tuple(bands), delay, trim)

    def to_dict(self):
        return {"vctrl_v": self.vctrl_v.tolist(), "bands": list(self.bands),
                "delay_s": self.delay_s.tolist(), "trim_step": self.trim_step}


@dataclass(frozen=True, eq=False)
class Pump:
    """Charge pump currents into vctrl against vctrl, with bias_mirror's bias."""
    vctrl_v: np.ndarray
    up_a: np.ndarray           # up pulse current into vctrl
    down_a: np.ndarray         # down pulse current out of vctrl
    idle_leak_a: np.ndarray    # into vctrl, up and dn low, hold low
    hold_leak_a: np.ndarray    # into vctrl, hold high

    @classmethod
    def from_dict(cls, data):
        data = _table(data, "pump", ("vctrl_v", "up_a", "down_a", "idle_leak_a", "hold_leak_a"))
        vctrl = _grid(data["vctrl_v"], "pump.vctrl_v")
        up = _vector(data["up_a"], "pump.up_a", vctrl.size)
        down = _vector(data["down_a"], "pump.down_a", vctrl.size)
        if np.any(up <= 0) or np.any(down <= 0):
            raise ValueError("pump currents must be positive over the whole grid")
        idle = _vector(data["idle_leak_a"], "pump.idle_leak_a", vctrl.size)
        hold = _vector(data["hold_leak_a"], "pump.hold_leak_a", vctrl.size)
        return cls(vctrl, up, down, idle, hold)

    def to_dict(self):
        return {"vctrl_v": self.vctrl_v.tolist(), "up_a": self.up_a.tolist(), "down_a": self.down_a.tolist(),
                "idle_leak_a": self.idle_leak_a.tolist(), "hold_leak_a": self.hold_leak_a.tolist()}


@dataclass(frozen=True, eq=False)
class Detector:
    """Reset-type phase detector with one-shot pulse limit.

    Both latches are released on the tap 0 falling edge that follows the
    first tap 0 high seen with enable high. The up latch then takes the next
    tap 0 edge, tap0(n + 1). pairing_low_t and pairing_high_t are the ends of
    the line delay range over which benches/pairing.py, from a rising enable
    at pairing_fref_hz with a 50 % reference, finds the first pair and the
    three after it all tap0(n + 1) against tap8(n). The plant takes them as
    the ends of the first pair alone: below the range the down latch takes
    tap8(n + 1) first, above it tap8(n - 1). model.loop.pairing_release turns
    the two ends into fixed times after the tap 0 falling edge, which is how
    the plant carries them to another reference frequency. rearm_s decides
    the pairs after the first."""
    gain: float                # net up minus down pulse time per unit of input offset, near lock
    knee_s: float              # offset beyond which each further ps adds one ps of pulse
    offset_s: float            # net up minus down pulse time at zero input offset
    overlap_s: float           # up and down both on after the later edge
    pulse_limit_s: float       # one-shot limit of a paired pulse
    unpaired_pulse_s: float    # down pulse of the unpaired tap 8 edge after the reference stops
    rearm_s: float             # from a pair's later edge until both latches take edges again
    pairing_low_t: float       # shortest line delay whose first pair is right, periods at pairing_fref_hz
    pairing_high_t: float      # longest line delay whose first pair is right, periods at pairing_fref_hz
    pairing_fref_hz: float     # reference frequency of the first-pair runs

    KEYS = ("gain", "knee_s", "offset_s", "overlap_s", "pulse_limit_s", "unpaired_pulse_s", "rearm_s",
            "pairing_low_t", "pairing_high_t", "pairing_fref_hz")

    @classmethod
    def from_dict(cls, data):
        data = _table(data, "detector", cls.KEYS)
        gain = _number(data["gain"], "detector.gain", -100.0, 100.0)
        knee = _number(data["knee_s"], "detector.knee_s", 0.0, 1e-9)
        offset = _number(data["offset_s"], "detector.offset_s", -5e-9, 5e-9)
        overlap = _number(data["overlap_s"], "detector.overlap_s", 0.0, 5e-9)
        limit = _number(data["pulse_limit_s"], "detector.pulse_limit_s", 0.0, 5e-9, strict_low=True)
        unpaired = _number(data["unpaired_pulse_s"], "detector.unpaired_pulse_s", 0.0, 5e-9)
        rearm = _number(data["rearm_s"], "detector.rearm_s", 0.0, 5e-9)
        low = _number(data["pairing_low_t"], "detector.pairing_low_t", 0.0, 3.0, strict_low=True)
        high = _number(data["pairing_high_t"], "detector.pairing_high_t", 0.0, 3.0, strict_low=True)
        if not low < high:
            raise ValueError(f"detector.pairing_low_t {low} must lie below pairing_high_t {high}")
        fref = _number(data["pairing_fref_hz"], "detector.pairing_fref_hz", 1e6, 10e9)
        return cls(gain, knee, offset, overlap, limit, unpaired, rearm, low, high, fref)

    def to_dict(self):
        return {name: getattr(self, name) for name in self.KEYS}


# ------------------------------------------------------------------------------
# One set
# ------------------------------------------------------------------------------

SCALARS = {
    # name               low      high
    "vdd_v":            (0.9,     1.5),
    "capacitor_f":      (1e-18,   1e-6),
    "preset_tau_s":     (1e-15,   1e-3),
    "vlow_v":           (0.0,     1.5),
    "vhigh_v":          (0.0,     1.5),
    "low_offset_v":     (-0.2,    0.2),
    "high_offset_v":    (-0.2,    0.2),
    "spacing_gain":     (0.05,    20.0),
    "spacing_offset":   (-1.0,    1.0),
    "bias_settle_s":    (0.0,     20e-6),
}
PRESET_CODES = 8
SOURCE_KEYS = ("corner", "run", "netlist")
SOURCE_NOTES = ("extremes",)


@dataclass(frozen=True, eq=False)
class Params:
    """One fitted parameter set. source says where it comes from (corner, run, netlist).

    preset_v holds the preset level on vctrl for each preset code, code 0
    (the highest level and the shortest line delay) first, and preset_tau_s
    the slowest time constant of vctrl into the preset over the codes."""
    source: dict
    line: Line
    pump: Pump
    detector: Detector
    preset_v: tuple
    vdd_v: float
    capacitor_f: float
    preset_tau_s: float
    vlow_v: float
    vhigh_v: float
    low_offset_v: float
    high_offset_v: float
    spacing_gain: float
    spacing_offset: float
    bias_settle_s: float

    @classmethod
    def from_dict(cls, data, label="set"):
        try:
            data = _table(data, "entries", ("source", "line", "pump", "detector", "preset_v", *SCALARS))
            source = data["source"]
            keys = SOURCE_KEYS + tuple(key for key in SOURCE_NOTES if isinstance(source, dict) and key in source)
            source = _table(source, f"{label}.source", keys)
            for key in keys:
                if not isinstance(source[key], str) or not source[key].strip():
                    raise ValueError(f"{label}.source.{key} must be a non-empty string")
            scalars = {name: _number(data[name], name, *limits) for name, limits in SCALARS.items()}
            preset = tuple(float(value) for value in _vector(data["preset_v"], "preset_v", PRESET_CODES, 0.0))
            params = cls(dict(source), Line.from_dict(data["line"]), Pump.from_dict(data["pump"]),
                         Detector.from_dict(data["detector"]), preset, **scalars)
        except ValueError as error:
            raise ValueError(f"{label}: {error}") from None
        if not all(upper > lower for upper, lower in zip(params.preset_v, params.preset_v[1:])):
            raise ValueError(f"{label}: preset_v must fall strictly from code 0 to code {PRESET_CODES - 1}")
        if not (params.vlow_v < params.preset_v[-1] and params.preset_v[0] < params.vhigh_v < params.vdd_v):
            raise ValueError(f"{label}: vlow, the preset levels, vhigh and vdd must rise in that order")
        return params

    def to_dict(self):
        data = {"source": dict(self.source), "line": self.line.to_dict(), "pump": self.pump.to_dict(),
                "detector": self.detector.to_dict(), "preset_v": list(self.preset_v)}
        data.update({name: getattr(self, name) for name in SCALARS})
        return data


# ------------------------------------------------------------------------------
# Sets file
# ------------------------------------------------------------------------------

def load_sets(path=None):
    """Every set of the committed sets file, by name."""
    path = Path(path) if path is not None else SETS_FILE
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    data = _table(data, str(path), ("generated", "sets"))
    if not isinstance(data["sets"], dict) or not data["sets"]:
        raise ValueError(f"{path}: sets must be a non-empty table")
    if "nominal" not in data["sets"]:
        raise ValueError(f"{path}: no nominal set")
    return {name: Params.from_dict(entry, f"{path}: {name}") for name, entry in data["sets"].items()}


def write_sets(path, sets, generated):
    """Write sets as JSON whose first line says how the file was generated."""
    body = json.dumps({name: params.to_dict() for name, params in sets.items()}, indent=1)
    body = re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]",
                  lambda match: "[" + ", ".join(item.strip() for item in match.group(1).split(",")) + "]", body)
    text = "{" + json.dumps("generated") + ": " + json.dumps(generated) + ",\n" + ' "sets": ' + body + "\n}\n"
    Path(path).write_text(text)
