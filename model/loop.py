# ----------------------------------------------------------------------------
# loop.py  sampled z-domain model of the clock loop
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import MISSING, dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 16
CODES = 16
PRESET_OFF, PRESET_LOW, PRESET_MID, PRESET_HIGH = 0, 1, 2, 3


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def _pchip_slopes(x, y):
    """Derivatives of a monotone cubic through the points (Fritsch and Carlson)."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if x.size == 2:
        return np.full_like(y, delta[0])
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] <= 0:
            slopes[k] = 0.0
        else:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0] = ((2 * h[0] + h[1]) * delta[0] - h[0] * delta[1]) / (h[0] + h[1])
    if slopes[0] * delta[0] <= 0:
        slopes[0] = 0.0
    elif delta[0] * delta[1] < 0 and abs(slopes[0]) > abs(3 * delta[0]):
        slopes[0] = 3 * delta[0]
    slopes[-1] = ((2 * h[-1] + h[-2]) * delta[-1] - h[-1] * delta[-2]) / (h[-1] + h[-2])
    if slopes[-1] * delta[-1] <= 0:
        slopes[-1] = 0.0
    elif delta[-1] * delta[-2] < 0 and abs(slopes[-1]) > abs(3 * delta[-1]):
        slopes[-1] = 3 * delta[-1]
    return slopes


def _finite(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number ({value!r})")
    return float(value)


@dataclass
class Parameters:
    corner: str
    vdd: float
    fref: float
    r1: float
    c1: float
    c2: float
    icp: list
    icp_spread: list
    bands: list
    vlo: float
    vmid: float
    vhi: float
    window: tuple
    delay: float
    reg_pole: float
    lock_window: float

    # settling time constant of vc1 under the preset buffer, 0 forcing it at once
    preset_tau: float = 0.0

    # pump current of every code against vctrl, where measured
    pump_levels: list = field(default_factory=list)
    pump_curves: list = field(default_factory=list)

    def validate(self):
        for name in ("vdd", "fref", "r1", "c1", "c2", "vlo", "vmid", "vhi", "delay", "reg_pole",
                     "lock_window", "preset_tau"):
            _finite(name, getattr(self, name))
        for name in ("vdd", "fref", "r1", "c1", "c2", "reg_pole", "lock_window"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name):g}")
        if self.delay < 0 or self.delay >= 0.5 / self.fref:
            raise ModelError(f"delay {self.delay:g} s is outside 0 to half a reference period")
        if self.preset_tau < 0:
            raise ModelError(f"preset_tau must not be negative, not {self.preset_tau:g}")
        if self.lock_window >= 0.5 / self.fref:
            raise ModelError(f"lock_window {self.lock_window:g} s is not below half a reference period")

        if len(self.window) != 2:
            raise ModelError("window must hold its low and high vctrl")
        low, high = (_finite(f"window[{k}]", value) for k, value in enumerate(self.window))
        if not 0 < low < high < self.vdd:
            raise ModelError(f"window {low:g} to {high:g} V is not inside 0 to vdd")
        if not 0 < self.vlo < self.vmid < self.vhi < self.vdd:
            raise ModelError(f"preset levels vlo {self.vlo:g}, vmid {self.vmid:g}, vhi {self.vhi:g} V "
                             "are not rising inside 0 to vdd")

        # pump
        if len(self.icp) != CODES:
            raise ModelError(f"icp holds {len(self.icp)} codes, not {CODES}")
        if len(self.icp_spread) != CODES:
            raise ModelError(f"icp_spread holds {len(self.icp_spread)} codes, not {CODES}")
        for code, (current, spread) in enumerate(zip(self.icp, self.icp_spread)):
            if _finite(f"icp[{code}]", current) <= 0:
                raise ModelError(f"icp code {code} has no current ({current:g} A)")
            if not 0 <= _finite(f"icp_spread[{code}]", spread) < 1:
                raise ModelError(f"icp_spread of code {code} is {spread:g}, outside 0 to 1")
        if self.pump_curves or self.pump_levels:
            levels = np.asarray(self.pump_levels, dtype=float)
            if levels.size < 2 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(levels)):
                raise ModelError("pump_levels must rise and hold two levels or more")
            if len(self.pump_curves) != CODES:
                raise ModelError(f"pump_curves holds {len(self.pump_curves)} codes, not {CODES}")
            for code, curve in enumerate(self.pump_curves):
                curve = np.asarray(curve, dtype=float)
                if curve.shape != levels.shape or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
                    raise ModelError(f"pump curve of code {code} has no current at some level or wrong length")

        # ring
        if len(self.bands) != BANDS:
            raise ModelError(f"bands holds {len(self.bands)} tuning curves, not {BANDS}")
        for band, curve in enumerate(self.bands):
            if len(curve) != 2:
                raise ModelError(f"band {band} tuning curve is not a (vctrl, frequency) pair")
            levels, frequency = (np.asarray(part, dtype=float) for part in curve)
            if levels.size < 2 or levels.shape != frequency.shape:
                raise ModelError(f"band {band} tuning curve needs two points or more of equal length")
            if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(frequency)):
                raise ModelError(f"band {band} tuning curve holds values that are not finite")
            if np.any(np.diff(levels) <= 0):
                raise ModelError(f"band {band} tuning curve vctrl does not rise")
            if np.any(frequency <= 0):
                raise ModelError(f"band {band} tuning curve has a frequency that is not positive")
            gain = np.diff(frequency) / np.diff(levels)
            if np.any(gain <= 0):
                worst = int(np.argmin(gain))
                raise ModelError(f"band {band} gain is negative or zero ({gain[worst]:.3g} Hz/V) "
                                 f"between {levels[worst]:.3f} and {levels[worst + 1]:.3f} V")
        middle = 0.5 * (low + high)
        for band in range(BANDS - 1):
            if self.frequency(band, middle) <= self.frequency(band + 1, middle):
                raise ModelError(f"band order is not monotonic: band {band + 1} is not slower than "
                                 f"band {band} at {middle:.3f} V")

    # ring
    def _curve(self, band):
        if not 0 <= band < len(self.bands):
            raise ModelError(f"band {band} is outside 0 to {len(self.bands) - 1}")
        cache = self.__dict__.setdefault("_curves", {})
        if band not in cache:
            levels, frequency = (np.asarray(part, dtype=float) for part in self.bands[band])
            cache[band] = (levels, frequency, _pchip_slopes(levels, frequency))
        return cache[band]

    def frequency(self, band, vctrl):
        """Ring frequency (Hz) on a monotone cubic through the measured points,
        continued by the end gain outside them and never below zero."""
        levels, frequency, slopes = self._curve(band)
        v = float(vctrl)
        if v <= levels[0]:
            return max(0.0, frequency[0] + slopes[0] * (v - levels[0]))
        if v >= levels[-1]:
            return max(0.0, frequency[-1] + slopes[-1] * (v - levels[-1]))
        k = int(np.searchsorted(levels, v) - 1)
        h = levels[k + 1] - levels[k]
        t = (v - levels[k]) / h
        h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
        h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
        return float(h00 * frequency[k] + h10 * h * slopes[k] + h01 * frequency[k + 1]
                     + h11 * h * slopes[k + 1])

    def kvco(self, band, vctrl):
        """Ring gain (Hz/V) at vctrl, the slope of the same cubic."""
        levels, frequency, slopes = self._curve(band)
        v = float(vctrl)
        if v <= levels[0]:
            return float(slopes[0])
        if v >= levels[-1]:
            return float(slopes[-1])
        k = int(np.searchsorted(levels, v) - 1)
        h = levels[k + 1] - levels[k]
        t = (v - levels[k]) / h
        d00, d10 = (6 * t**2 - 6 * t) / h, 3 * t**2 - 4 * t + 1
        d01, d11 = (-6 * t**2 + 6 * t) / h, 3 * t**2 - 2 * t
        return float(d00 * frequency[k] + d10 * slopes[k] + d01 * frequency[k + 1] + d11 * slopes[k + 1])

    # pump
    def current(self, code, vctrl=None):
        """Pump current (A) of a code, at vctrl where the pump was measured against it."""
        if not 0 <= code < len(self.icp):
            raise ModelError(f"icp code {code} is outside 0 to {len(self.icp) - 1}")
        if vctrl is None or not self.pump_curves:
            return float(self.icp[code])
        levels = np.asarray(self.pump_levels, dtype=float)
        return float(np.interp(vctrl, levels, np.asarray(self.pump_curves[code], dtype=float)))

    # file
    def to_json(self, path):
        record = {item.name: getattr(self, item.name) for item in fields(self)}
        record["window"] = list(self.window)
        record["bands"] = [[list(map(float, levels)), list(map(float, frequency))]
                           for levels, frequency in self.bands]
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except FileNotFoundError as error:
            raise ModelError(f"parameters file {path} is missing") from error
        except json.JSONDecodeError as error:
            raise ModelError(f"parameters file {path} is not whole JSON: {error}") from error
        if not isinstance(record, dict):
            raise ModelError(f"parameters file {path} does not hold a table")
        known = {item.name for item in fields(cls)}
        required = [item.name for item in fields(cls)
                    if item.default is MISSING and item.default_factory is MISSING]
        missing = [name for name in required if name not in record]
        if missing:
            raise ModelError(f"parameters file {path} lacks {', '.join(missing)}")
        unknown = [name for name in record if name not in known]
        if unknown:
            raise ModelError(f"parameters file {path} holds unknown figures {', '.join(unknown)}")
        try:
            record["window"] = tuple(record["window"])
        except TypeError as error:
            raise ModelError(f"parameters file {path}: window is not a pair of levels") from error
        try:
            record["bands"] = [(list(levels), list(frequency)) for levels, frequency in record["bands"]]
        except (TypeError, ValueError) as error:
            raise ModelError(f"parameters file {path}: bands are not (vctrl, frequency) pairs") from error
        parameters = cls(**record)
        parameters.validate()
        return parameters


# ----------------------------------------------------------------------------
# Continuous-time loop gain
# ----------------------------------------------------------------------------

def lock_vctrl(parameters, band, ndiv):
    """vctrl at which band runs at ndiv times the reference."""
    target = ndiv * parameters.fref
    low, high = parameters.window
    f_low, f_high = parameters.frequency(band, low), parameters.frequency(band, high)
    if not f_low <= target <= f_high:
        raise ModelError(f"band {band} spans {f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz over the window, "
                         f"so it cannot reach N = {ndiv} ({target / 1e9:.3f} GHz)")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if parameters.frequency(band, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _loop_figures(parameters, band, icp_code, ndiv):
    parameters.validate()
    if ndiv < 1:
        raise ModelError(f"ndiv must be positive, not {ndiv}")
    vctrl = lock_vctrl(parameters, band, ndiv)
    return parameters.current(icp_code, vctrl), parameters.kvco(band, vctrl)


def open_loop_gain(parameters, band, icp_code, ndiv, frequency):
    """Phase-domain loop gain Icp Z(s) Kvco / (N s), with the half-period
    sampling delay, the loop delay and the regulator pole."""
    icp, kvco = _loop_figures(parameters, band, icp_code, ndiv)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2 = parameters.r1, parameters.c1, parameters.c2
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    delay = np.exp(-s * (0.5 / parameters.fref + parameters.delay))
    regulator = 1 / (1 + s / (2 * np.pi * parameters.reg_pole))
    return icp * impedance * kvco / (ndiv * s) * delay * regulator


def _phase_deg(parameters, omega):
    r1, c1, c2 = parameters.r1, parameters.c1, parameters.c2
    return math.degrees(-math.pi + math.atan(omega * r1 * c1) - math.atan(omega * r1 * c1 * c2 / (c1 + c2))
                        - omega * (0.5 / parameters.fref + parameters.delay)
                        - math.atan(omega / (2 * math.pi * parameters.reg_pole)))


def crossover(parameters, band, icp_code, ndiv):
    """Unity-gain frequency (Hz) and phase margin (deg)."""
    low, high = 1e3, 0.5 * parameters.fref

    def magnitude(f):
        return abs(open_loop_gain(parameters, band, icp_code, ndiv, f))

    if magnitude(low) < 1 or magnitude(high) > 1:
        raise ModelError(f"loop gain of band {band}, code {icp_code}, N = {ndiv} does not cross unity "
                         f"between {low:g} and {high:g} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    f = math.sqrt(low * high)
    return f, 180 + _phase_deg(parameters, 2 * math.pi * f)


# ----------------------------------------------------------------------------
# Sampled loop
# ----------------------------------------------------------------------------

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2**squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 14):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Cycle:
    fb_edges: list
    ref_edge: float
    phase_error: float
    phase_ok: bool
    vctrl: float
    frequency: float


class SampledLoop:
    """One reference cycle per call; the logic sets the inputs before each call.

    A cycle spans one reference period with its reference edge in the middle,
    so a feedback edge within half a period either side falls in it. The pump
    drives the filter with the detector's state delayed by the loop delay, the
    regulator follows vctrl through its pole, and the divider counts ring
    cycles integrated from the tuning curve at the regulator's output.
    """

    def __init__(self, parameters, ndiv, band, icp_code, vctrl, phase=0.0):
        parameters.validate()
        self.parameters = parameters
        self.ndiv, self.band, self.icp_code = int(ndiv), int(band), int(icp_code)
        self.pump_en = True
        self.psel = PRESET_OFF
        self.reference = True
        self.vctrl = self.vc1 = self.vreg = float(vctrl)
        self.time = 0.0

        # detector state (+1 up, -1 dn, 0 idle) and its delayed copy at the pump
        self.state = 0
        self.pulse_start = None
        self.drive = 0
        self.pending = []

        # The divider counts ring cycles. Its first edge lands PHASE after the
        # first reference edge.
        period = 1 / parameters.fref
        self.count = 0.0
        self.next_edge = parameters.frequency(band, vctrl) * (0.5 * period + phase)
        if self.next_edge <= 0:
            raise ModelError(f"phase {phase:g} s puts the first fbclk edge before the first cycle")
        self._steps = {}

    # filter, regulator and preset as dx/dt = A x + b, x = (vc1, vctrl, vreg)
    def _system(self, current, level):
        p = self.parameters
        wr = 2 * math.pi * p.reg_pole
        g1, g2 = 1 / (p.r1 * p.c1), 1 / (p.r1 * p.c2)
        a = np.array([[-g1, g1, 0.0], [g2, -g2, 0.0], [0.0, wr, -wr]])
        b = np.array([0.0, current / p.c2, 0.0])
        if level is not None:
            tau = max(p.preset_tau, 1e-12)
            a[0, 0] -= 1 / tau
            b[0] += level / tau
        return a, b

    def _step(self, current, level, h):
        key = (current, level, h)
        if key not in self._steps:
            a, b = self._system(current, level)
            augmented = np.zeros((4, 4))
            augmented[:3, :3], augmented[:3, 3] = a * h, b * h
            exponential = _expm(augmented)
            if len(self._steps) > 4096:
                self._steps.clear()
            self._steps[key] = (exponential[:3, :3], exponential[:3, 3])
        return self._steps[key]

    def _inputs(self):
        p = self.parameters
        current = 0.0
        if self.pump_en and self.drive:
            current = self.drive * p.current(self.icp_code, self.vctrl)
        levels = {PRESET_LOW: p.vlo, PRESET_MID: p.vmid, PRESET_HIGH: p.vhi}
        if self.psel not in (PRESET_OFF, *levels):
            raise ModelError(f"psel {self.psel} is outside 0 to 3")
        return current, levels.get(self.psel)

    def _detector(self, event, time):
        """Tri-state detector: returns the closed pulse's signed width, if any."""
        width = None
        if event == "ref":
            if self.state < 0:
                width = self.pulse_start - time
                self.state, self.pulse_start = 0, None
            elif self.state == 0:
                self.state, self.pulse_start = 1, time
        else:
            if self.state > 0:
                width = time - self.pulse_start
                self.state, self.pulse_start = 0, None
            elif self.state == 0:
                self.state, self.pulse_start = -1, time
        self.pending.append((time + self.parameters.delay, self.state))
        return width

    def _advance(self, stop, edges, ref_time):
        p = self.parameters
        limit = 1 / (64 * p.fref)
        width = None
        while self.time < stop:
            while self.pending and self.pending[0][0] <= self.time:
                self.drive = self.pending.pop(0)[1]
            target = stop
            if self.pending:
                target = min(target, self.pending[0][0])
            if ref_time is not None and self.time < ref_time:
                target = min(target, ref_time)
            h = min(target - self.time, limit)
            current, level = self._inputs()
            phi, gamma = self._step(current, level, round(h, 18))
            state = np.array([self.vc1, self.vctrl, self.vreg])
            after = phi @ state + gamma
            f0 = p.frequency(self.band, self.vreg)
            f1 = p.frequency(self.band, after[2])
            gained = 0.5 * (f0 + f1) * h

            if self.count + gained >= self.next_edge:
                # fbclk edge inside the step, timed on the quadratic phase
                need = self.next_edge - self.count
                slope = (f1 - f0) / h
                if abs(slope) * h < 1e-9 * max(f0, 1.0):
                    tau = need / f0
                else:
                    tau = (-f0 + math.sqrt(max(f0 * f0 + 2 * slope * need, 0.0))) / slope
                tau = min(max(tau, 0.0), h)
                phi, gamma = self._step(current, level, tau)
                after = phi @ state + gamma
                self.vc1, self.vctrl, self.vreg = after
                self.time += tau
                self.count = self.next_edge
                self.next_edge += self.ndiv
                edges.append(self.time)
                closed = self._detector("fb", self.time)
                if closed is not None and width is None and ref_time is None and self.reference:
                    width = closed
                continue

            self.vc1, self.vctrl, self.vreg = after
            self.count += gained
            self.time = self.time + h if target - self.time > limit else target
            if ref_time is not None and self.time == ref_time:
                closed = self._detector("ref", self.time)
                if closed is not None:
                    width = closed
                ref_time = None
        return width

    def cycle(self):
        p = self.parameters
        period = 1 / p.fref
        start = self.time
        ref_edge = start + 0.5 * period if self.reference else None
        edges = []
        width = self._advance(start + period, edges, ref_edge)
        if ref_edge is not None and width is None and self.state > 0:
            # the pulse is still open at the cycle's end, so its width so far is a lower bound
            width = self.time - self.pulse_start
        ok = ref_edge is not None and width is not None and abs(width) < p.lock_window
        return Cycle(fb_edges=edges, ref_edge=ref_edge, phase_error=width, phase_ok=ok,
                     vctrl=self.vctrl, frequency=p.frequency(self.band, self.vreg))


def step_response(parameters, band, icp_code, ndiv, step, cycles):
    """Phase error (s, fb minus ref) at each reference edge after a step of
    STEP s from lock; a positive step makes fbclk late."""
    vctrl = lock_vctrl(parameters, band, ndiv)
    loop = SampledLoop(parameters, ndiv, band, icp_code, vctrl, phase=step)
    errors = []
    for _ in range(int(cycles)):
        result = loop.cycle()
        if result.phase_error is None:
            raise ModelError(f"no phase error at cycle {len(errors)} of the step response")
        errors.append(result.phase_error)
    return np.array(errors)
