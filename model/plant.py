# ==============================================================================
# plant.py : the DLL's analog side, stepped one hk_clk period at a time
# ==============================================================================
"""The analog blocks as the control logic sees them.

Plant.step(controls) takes the logic's outputs, runs the reference, line,
detector, pump and sensing blocks at edge level over one hk_clk period, and
returns what the analog presents at the logic's input pins during the next
period. The harness calls it at each hk_clk falling edge, so a step runs from
one falling edge to the next, and the logic's synchronisers take its outputs
at the rising edge half way through the next step. The equations are those
of model.loop.

The detector arms as its latches do: enable seen while tap 0 is high, then
both latches released on the next tap 0 falling edge, the fall of cycle n.
The up latch takes tap0(n + 1). The down latch takes the first tap 8 edge
after a release time set by the detector's first-pair range (see
model.loop.pairing_release), so a line inside the range pairs tap8(n),
a shorter one tap8(n + 1) and a longer one tap8(n - 1). Each arming is kept
in Plant.arms with its band, preset code and the first pair it compared.

The vctrl monitor decides on hk_clk edges: the low comparator at the falling
edge, which the logic reads half a period later, and the high comparator at
the rising edge, where the logic's flop still takes the decision of the
rising edge before.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np

from model import loop
from model.params import BANDS, PRESET_CODES, STAGES, TRIM_START

DIVIDE_HALF = 32           # ref_div toggles every 32 tap 0 cycles
HISTORY = 8                # launched edges kept for the tap sampler
LOOKUP_STEP = 1e-3         # vctrl grid of the plant's delay and pump tables

CONTROL_NAMES = (
    "bias_enable", "preset", "preset_code", "pd_enable", "cp_hold", "det_enable", "div_rst", "det_select",
    "band", "trim", "cmd_even", "cmd_odd", "cmd_leg", "cmd_enable", "cmd_req",
    "wrs_even", "wrs_odd", "wrs_leg", "wrs_enable", "wrs_req",
)


# ------------------------------------------------------------------------------
# Interpolator codes
# ------------------------------------------------------------------------------

def _one_hot(code):
    return code != 0 and code & (code - 1) == 0


def position(even, odd, leg):
    """Position 0 to 63 of an interpolator code, or None when the code is no position.

    Odd bit i selects tap 2i + 1 and even bit i tap 2i + 2; leg bit j is 1 when
    leg j is on the even mux. Legs reach tap b from leg 0 upward. With every leg
    on one mux the idle mux may hold any taps, two while it changes tap."""
    even, odd, leg = int(even) & 0xF, int(odd) & 0xF, int(leg) & 0xFF
    on_even = bin(leg).count("1")
    if on_even in (0, 8):
        select = even if on_even == 8 else odd
        if not _one_hot(select):
            return None
        index = select.bit_length() - 1
        tap = 2 * index + 2 if on_even == 8 else 2 * index + 1
        return 8 * (tap - 1)
    if not (_one_hot(even) and _one_hot(odd)):
        return None
    even_tap = 2 * (even.bit_length() - 1) + 2
    odd_tap = 2 * (odd.bit_length() - 1) + 1
    if even_tap % 8 + 1 == odd_tap:
        first, second = even_tap, odd_tap
    elif odd_tap % 8 + 1 == even_tap:
        first, second = odd_tap, even_tap
    else:
        return None
    moved = on_even if second == even_tap else 8 - on_even
    mask = (1 << moved) - 1
    if (leg & mask if second == even_tap else ~leg & mask) != mask:
        return None
    return 8 * (first - 1) + moved


def wires_changed(old, new):
    """Interpolator wires that change between two (even, odd, leg) codes.

    Every select bit and every leg bit is one wire. A select that moves from
    one tap to another changes two wires, so the idle mux takes its new tap
    in one step and lets the old one go in the next."""
    if len(old) != 3 or len(new) != 3:
        raise ValueError(f"codes must be (even, odd, leg), not {old} and {new}")
    masks = (0xF, 0xF, 0xFF)
    return sum(bin((int(before) ^ int(after)) & mask).count("1") for before, after, mask in zip(old, new, masks))


@dataclass
class Interpolator:
    requested: tuple = (0, 0, 0)
    applied: tuple = None
    request: int = 0
    ack: int = 0
    open: bool = False
    seen: bool = False


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=16)
def _tables(params):
    """Dense vctrl tables of a set, so that each edge costs a lookup and not a
    spline. A sweep builds many plants of one set, so the tables are kept."""
    grid = np.arange(int(round(params.vdd_v / LOOKUP_STEP)) + 1) * LOOKUP_STEP
    delays = tuple(tuple(loop.line_delay(params, grid, band).tolist()) for band in range(BANDS))
    return (delays, tuple(loop.pump_up(params, grid).tolist()), tuple(loop.pump_down(params, grid).tolist()),
            tuple(loop.pump_leak(params, grid, False).tolist()), tuple(loop.pump_leak(params, grid, True).tolist()))


class Plant:
    """Analog side of the DLL at one parameter set and reference frequency."""

    def __init__(self, params, fref_hz, hk_hz=25e6, input_duty=0.5, stage_offsets_s=None, vctrl_v=0.0):
        if not fref_hz > 0 or not hk_hz > 0 or not 0 < input_duty < 1:
            raise ValueError("fref_hz and hk_hz must be positive and input_duty between 0 and 1")
        offsets = [0.0] * STAGES if stage_offsets_s is None else [float(value) for value in stage_offsets_s]
        if len(offsets) != STAGES:
            raise ValueError(f"stage_offsets_s must hold {STAGES} values")
        self.params = params
        self.fref_hz = float(fref_hz)
        self.hk_period = 1 / hk_hz
        self.input_duty = input_duty
        self.stage_offsets = offsets
        self.reference_running = True
        self.time_s = 0.0
        self._now = 0.0
        self.vctrl = float(vctrl_v)
        self.events = []
        self.arms = []
        self._tables()

        # reference
        self._period = 1 / self.fref_hz
        self._running = True
        self._origin = 0.0
        self._index = 0

        # bias and line
        self._bias_enable = 0
        self._ready_at = math.inf
        self._launched = []          # (time, period, tap delays 1 to 8)
        self._launches = 0           # tap 0 rising edges launched into the line
        self._arrivals = []          # tap 8 rising edges in flight: (time, launch number, launch time)

        # detector
        self._pd_enable = 0
        self._hold = False
        self._preset = False
        self._preset_code = 0
        self._releases = []          # detector releases: (time, launch number, tap 0 fall)
        self._release = loop.pairing_release(params)
        self._armed = False
        self._arm_pending = False
        self._first = None           # release times of the down latch until its first edge
        self._rearm_at = -math.inf
        self._up = None              # [set time, delivered]
        self._down = None            # [set time, delivered, launch time of its tap 8 edge]

        # sensing
        self._sample = 0
        self._divider_count = 0
        self._ref_div = 0
        self._integrator = 0.5
        self._det = 0
        self._vctrl_low = 0
        self._vctrl_high = 0
        self._high_decision = 0      # high comparator at the last hk_clk rising edge

        # codes
        self._band = 0
        self._trim = [TRIM_START] * STAGES
        self._cmd = Interpolator()
        self._wrs = Interpolator()
        self._controls = None

    # --------------------------------------------------------------------------
    # Tables
    # --------------------------------------------------------------------------

    def _tables(self):
        (self._delay_table, self._up_table, self._down_table,
         self._idle_table, self._hold_table) = _tables(self.params)

    def _lookup(self, table, vctrl):
        position_ = min(max(vctrl, 0.0), self.params.vdd_v) / LOOKUP_STEP
        index = min(int(position_), len(table) - 2)
        share = position_ - index
        return table[index] + share * (table[index + 1] - table[index])

    def tap_delays(self, vctrl=None):
        """Delays from tap 0 to taps 1 to 8 at vctrl, with the present band and trims."""
        vctrl = self.vctrl if vctrl is None else vctrl
        stage = self._lookup(self._delay_table[self._band], vctrl) / STAGES
        step = self.params.line.trim_step
        taps, total = [], 0.0
        for trim, offset in zip(self._trim, self.stage_offsets):
            total += stage * (1 + step * (trim - TRIM_START)) + offset
            taps.append(total)
        return taps

    # --------------------------------------------------------------------------
    # Bench controls
    # --------------------------------------------------------------------------

    def glitch_ref_div(self):
        """One spurious ref_div toggle, as the dynamic divider can drift in a long stop."""
        self._ref_div ^= 1

    # --------------------------------------------------------------------------
    # Step
    # --------------------------------------------------------------------------

    def step(self, controls):
        start, stop = self.time_s, self.time_s + self.hk_period
        controls = self._read(controls)
        self._current = controls
        self._codes(controls, start)
        self._bias(controls, start)
        self._reference(start)
        self._drift_to(start)
        self._hold = bool(controls["cp_hold"])
        self._preset = bool(controls["preset"])
        self._preset_code = controls["preset_code"]
        self._detector_enable(controls, start)

        # monitor decisions that the logic reads in this step
        self._vctrl_low = self._compare()[0]
        self._vctrl_high = self._high_decision

        self._edges(start, stop, start + self.hk_period / 2)
        self._drift_to(stop)
        ran = self._taps_ran

        self._interpolators(controls, ran)
        self._sense(controls, ran)
        self.time_s = stop
        self._controls = controls
        return self.outputs()

    def outputs(self):
        return {
            "sample": self._sample, "det": self._det, "ref_div": self._ref_div,
            "vctrl_low": self._vctrl_low, "vctrl_high": self._vctrl_high,
            "cmd_ack": self._cmd.ack, "wrs_ack": self._wrs.ack,
        }

    # --------------------------------------------------------------------------
    # Observations
    # --------------------------------------------------------------------------

    @property
    def delay_s(self):
        return self.tap_delays()[-1]

    @property
    def error_s(self):
        return self.delay_s - 1 / self.fref_hz

    @property
    def cmd_position(self):
        return position(*self._cmd.applied) if self._cmd.applied else None

    @property
    def wrs_position(self):
        return position(*self._wrs.applied) if self._wrs.applied else None

    @property
    def cmd_open(self):
        return self._cmd.open

    @property
    def wrs_open(self):
        return self._wrs.open

    # --------------------------------------------------------------------------
    # Controls and code rules
    # --------------------------------------------------------------------------

    def _read(self, controls):
        missing = [name for name in CONTROL_NAMES if name not in controls]
        if missing:
            raise ValueError(f"controls lack {missing}")
        values = {name: controls[name] for name in CONTROL_NAMES}
        trim = [int(value) for value in values["trim"]]
        if len(trim) != STAGES or any(not 0 <= value <= 15 for value in trim):
            raise ValueError(f"trim must be {STAGES} codes of 0 to 15, not {values['trim']}")
        values = {name: int(value) for name, value in values.items() if name != "trim"}
        values["trim"] = trim
        if not 0 <= values["preset_code"] < PRESET_CODES:
            raise ValueError(f"preset_code must be 0 to {PRESET_CODES - 1}, not {values['preset_code']}")
        return values

    def _event(self, time, name, text):
        self.events.append((time, name, text))

    def _codes(self, controls, time):
        band = loop.band_count(controls["band"])
        band_steps = bin((controls["band"] ^ self._band_code()) & 0x7F).count("1")
        previous = self._controls
        gates_open = self._cmd.open or self._wrs.open
        if band_steps and gates_open and (band_steps > 1 or (previous and previous["preset"])
                                          or controls["preset"]):
            self._event(time, "band_jump_open",
                        f"band {self._band_code():07b} to {controls['band']:07b} with an output gate open")
        trim_steps = [abs(new - old) for new, old in zip(controls["trim"], self._trim)]
        if max(trim_steps) > 1:
            self._event(time, "trim_jump", f"trim {self._trim} to {controls['trim']}")
        elif controls["pd_enable"] and band_steps + sum(trim_steps) > 1:
            self._event(time, "trim_jump", f"{band_steps} band and {sum(trim_steps)} trim steps at once "
                                           "with the detector enabled")
        self._band_value = controls["band"]
        self._band = band
        self._trim = list(controls["trim"])

    def _band_code(self):
        return getattr(self, "_band_value", 0)

    # --------------------------------------------------------------------------
    # Bias, reference and detector enable
    # --------------------------------------------------------------------------

    def _bias(self, controls, time):
        # The bias start-up is a dead time here, the taps stopping until it
        # has settled. The schematic line runs at full drive while disabled,
        # and in dll_core runs at 600 MHz (typical and slow, band 0, vctrl
        # near 0.35 V) its delay then overshot the settled value by about a
        # third. That transient is not modelled.
        enable = controls["bias_enable"]
        if enable and not self._bias_enable:
            self._ready_at = time + self.params.bias_settle_s
        elif not enable and self._bias_enable:
            self._ready_at = math.inf
            self._arrivals = []
            self._launched = []
            self._releases = []
            self._first = None
        self._bias_enable = enable

    def _reference(self, time):
        period = 1 / self.fref_hz
        if not self.reference_running:
            self._running = False
            return
        if not self._running:
            self._running = True
            self._origin, self._index, self._period = time, 0, period
        elif period != self._period:
            self._origin = self._next_rise()
            self._index, self._period = 0, period

    def _next_rise(self):
        return self._origin + self._index * self._period

    def _detector_enable(self, controls, time):
        enable = controls["pd_enable"]
        if enable and not self._pd_enable:
            self._arm_pending = True
        elif not enable:
            for side in ("_up", "_down"):
                latch = getattr(self, side)
                if latch is not None and not latch[1]:
                    width = min(time - latch[0], self.params.detector.pulse_limit_s)
                    self._deliver(side, width, time)
            self._up = self._down = None
            self._armed = self._arm_pending = False
            self._first = None
            self._rearm_at = -math.inf
        self._pd_enable = enable

    # --------------------------------------------------------------------------
    # Edges in one hk_clk period
    # --------------------------------------------------------------------------

    def _edges(self, start, stop, hk_rise):
        """Every edge from start to stop, and the high comparator's decision at
        the hk_clk rising edge hk_rise between them."""
        self._taps_ran = False
        self._now = start
        period = self._period
        last_rise = None
        decide = hk_rise
        while True:
            rise = self._next_rise() if self._running else math.inf
            arrival = self._arrivals[0][0] if self._arrivals else math.inf
            release = self._releases[0][0] if self._releases else math.inf
            moment, kind = min((release, 0), (arrival, 1), (rise, 2), (decide, 3))
            if moment >= stop:
                break
            self._limits(moment)
            self._drift_to(moment)
            if kind == 0:
                _, launch, fall = self._releases.pop(0)
                if self._arm_pending:
                    self._arm(fall, launch)
            elif kind == 1:
                _, launch, launched_at = self._arrivals.pop(0)
                self._latch("_down", moment, launch, launched_at)
            elif kind == 2:
                self._index += 1
                if moment >= self._ready_at:
                    self._launch(moment, period)
                    fall = moment + self.input_duty * period
                    self._releases.append((fall + min(0.0, *self._release), self._launches, fall))
                    last_rise = moment
            else:
                self._high_decision = self._compare()[1]
                decide = math.inf
        if last_rise is not None:
            self._capture(last_rise)
        self._limits(stop)

    def _launch(self, time, period):
        self._taps_ran = True
        taps = self.tap_delays()
        self._launches += 1
        self._launched.append((time, period, taps))
        del self._launched[:-HISTORY]
        self._arrivals.append((time + taps[-1], self._launches, time))
        self._arrivals.sort()
        self._divider_count += 1
        if self._divider_count >= DIVIDE_HALF:
            self._divider_count = 0
            if not self._current["div_rst"]:
                self._ref_div ^= 1
        self._latch("_up", time)

    def _arm(self, time, launch):
        """Release both latches at the tap 0 fall `time` of launch `launch`
        (cycle n). The plant arms at the earlier of the fall and the release
        times, so a range that reaches below the input duty holds too."""
        own, earlier = self._release
        record = {"time_s": time, "band": self._band, "preset_code": self._preset_code, "vctrl_v": self.vctrl,
                  "delay_t": self.delay_s / self._period, "pair_error_s": None, "start_delay_t": None}
        self.arms.append(record)
        self._arm_pending, self._armed = False, True
        self._first = (time + own, time + earlier, launch, record)

    def _capture(self, time):
        """Tap sampler on tap 0 rising: each tap as the last edge to reach it left it."""
        word = 0
        for tap in range(STAGES):
            level = 0
            for launch, period, taps in reversed(self._launched):
                arrival = launch + taps[tap]
                if launch < time and arrival <= time:
                    level = 1 if time < arrival + self.input_duty * period else 0
                    break
            word |= level << tap
        self._sample = word

    # --------------------------------------------------------------------------
    # Detector and pump
    # --------------------------------------------------------------------------

    def _latch(self, side, time, launch=None, launched_at=None):
        """Set one latch of the detector; a pair resets both after the overlap.
        Until its first edge after arming, the down latch takes a tap 8 edge
        only after the release time of its launch (_arm)."""
        if not self._armed or getattr(self, side) is not None:
            return
        if side == "_down" and self._first is not None:
            own_from, earlier_from, armed_launch, _ = self._first
            if time < (own_from if launch >= armed_launch else earlier_from):
                return
        # both latches stay in reset for a while after a pair, and miss edges then
        if time < self._rearm_at:
            return
        setattr(self, side, [time, False] if side == "_up" else [time, False, launched_at])
        if self._up is None or self._down is None:
            return
        up, down = self._up, self._down
        limit = self.params.detector.pulse_limit_s
        error = down[0] - up[0]
        if self._first is not None:
            record = self._first[3]
            record["pair_error_s"] = error
            record["start_delay_t"] = (down[0] - down[2]) / self._period
            self._first = None
        if up[1] or down[1]:
            # the earlier side ran into its limit, so the later side adds its overlap only
            later = "_down" if up[1] else "_up"
            self._deliver(later, self.params.detector.overlap_s, time)
        else:
            width_up, width_down = loop.detector_pulses(self.params, error)
            self._pair(min(width_up, limit), min(width_down, limit), time)
        self._up = self._down = None
        self._rearm_at = time + self.params.detector.rearm_s

    def _limits(self, time):
        """A latch whose partner has not come within the limit gives its unpaired pulse."""
        limit = self.params.detector.pulse_limit_s
        for side in ("_up", "_down"):
            latch = getattr(self, side)
            if latch is not None and not latch[1] and latch[0] + limit <= time:
                self._drift_to(latch[0] + limit)
                self._deliver(side, self.params.detector.unpaired_pulse_s, latch[0] + limit)
                latch[1] = True

    def _pumping(self):
        return not self._hold and self._now >= self._ready_at

    def _deliver(self, side, width, time):
        if not self._pumping():
            return
        table = self._up_table if side == "_up" else self._down_table
        current = self._lookup(table, self.vctrl)
        sign = 1 if side == "_up" else -1
        self.vctrl += sign * current * width / self.params.capacitor_f

    def _pair(self, width_up, width_down, time):
        if not self._pumping():
            return
        charge = (self._lookup(self._up_table, self.vctrl) * width_up -
                  self._lookup(self._down_table, self.vctrl) * width_down)
        self.vctrl += charge / self.params.capacitor_f

    def _drift_to(self, time):
        """Leakage, and the preset switch while preset is high, up to time."""
        span = time - self._now
        if span <= 0:
            return
        params = self.params
        leak = self._lookup(self._hold_table if self._hold else self._idle_table, self.vctrl)
        self.vctrl += leak * span / params.capacitor_f
        if self._preset:
            target = params.preset_v[self._preset_code] if self._bias_enable else 0.0
            self.vctrl = target + (self.vctrl - target) * math.exp(-span / params.preset_tau_s)
        self.vctrl = min(max(self.vctrl, 0.0), params.vdd_v)
        self._now = time

    # --------------------------------------------------------------------------
    # Interpolators and sensing
    # --------------------------------------------------------------------------

    def _interpolators(self, controls, ran):
        for name, state in (("cmd", self._cmd), ("wrs", self._wrs)):
            requested = (controls[f"{name}_even"], controls[f"{name}_odd"], controls[f"{name}_leg"])
            if state.seen and wires_changed(state.requested, requested) > 1:
                self._event(self.time_s, "code_jump", f"{name} request {state.requested} to {requested}")
            state.requested, state.request, state.seen = requested, controls[f"{name}_req"], True
            if not ran:
                continue
            if state.applied is not None and wires_changed(state.applied, requested) > 1:
                self._event(self.time_s, "stacked_steps", f"{name} applied {state.applied} to {requested}")
            state.applied, state.ack = requested, state.request
            state.open = bool(controls[f"{name}_enable"])

    def _sense(self, controls, ran):
        params = self.params
        if controls["div_rst"]:
            self._ref_div, self._divider_count = 0, 0
        if not controls["det_enable"]:
            self._det, self._integrator = 0, 0.5
        elif ran:
            duty = params.spacing_gain * self._pair_duty(controls["det_select"] & 7) + params.spacing_offset
            self._integrator += min(max(duty, 0.0), 1.0)
            self._det = 1 if self._integrator >= 1.0 else 0
            self._integrator -= self._det

    def _compare(self):
        """Both monitor comparators on vctrl now: (low, high)."""
        low, high = loop.window(self.params) if self._bias_enable else (0.0, 0.0)
        return int(self.vctrl < low), int(self.vctrl > high)

    def _pair_duty(self, select):
        """XOR duty of tap select and tap select + 1 over a period."""
        if not self._launched:
            return 0.0
        _, period, taps = self._launched[-1]
        gap = (taps[select] - (taps[select - 1] if select else 0.0)) % period
        high = self.input_duty * period
        overlap = 0.0
        for shift in (gap - period, gap, gap + period):
            overlap += max(0.0, min(high, shift + high) - max(0.0, shift))
        return 2 * (high - overlap) / period
