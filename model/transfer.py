# ----------------------------------------------------------------------------
# transfer.py  code-to-duty transfer, its steps and reversals
# ----------------------------------------------------------------------------
import numpy as np

from model.measure import MeasureError, crossings


def code_segments(time, bits, level, name="code"):
    """Spans over which the bits hold one code: (start, stop, code), LSB first in bits."""
    time = np.asarray(time, dtype=float)
    if len(bits) == 0:
        raise MeasureError(f"{name}: no code bits")
    levels = []
    for index, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time.shape or time.size < 3:
            raise MeasureError(f"{name}: bit {index} has {bit.size} values for {time.size} time points")
        if not np.all(np.isfinite(bit)):
            raise MeasureError(f"{name}: bit {index} holds values that are not finite")
        levels.append(bit > level)
    codes = sum(level.astype(int) << index for index, level in enumerate(levels))
    change = np.nonzero(np.diff(codes))[0] + 1
    starts = np.concatenate([[0], change])
    stops = np.concatenate([change, [time.size - 1]])
    segments = []
    for first, last in zip(starts, stops):
        # a bit edge that straddles a sample shows as a short span of a mixed code
        if time[last] - time[first] <= 0:
            continue
        segments.append((float(time[first]), float(time[last]), int(codes[first])))
    return segments


def settled_segments(segments, shortest):
    """Segments that last at least shortest, so a bit skew between samples is dropped."""
    return [segment for segment in segments if segment[1] - segment[0] >= shortest]


def duty_in_span(time, value, level, start, stop, name="signal"):
    """Mean duty over the whole periods (rise to rise) that lie inside start..stop, and their count."""
    rises = crossings(time, value, level, "rise", name)
    falls = crossings(time, value, level, "fall", name)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"{name}: fewer than two rising edges between {start:g} and {stop:g} s")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError(f"{name}: {fall.size} falling edges in the period at {first:g} s")
        high += fall[0] - first
    return float(high / (rises[-1] - rises[0])), int(rises.size - 1)


def duty_per_code(time, value, level, segments, period, skip=1.5, tail=0.5, name="out"):
    """Duty in % for each segment, over the periods from skip periods after the code
    change to tail periods after the next one. A segment whose pulses were lost gives nan."""
    duties = []
    for start, stop, code in segments:
        try:
            duty, _ = duty_in_span(time, value, level, start + skip * period, stop + tail * period, name)
            duties.append((code, 100.0 * duty))
        except MeasureError:
            duties.append((code, float("nan")))
    return duties


def pulse_duties(time, value, level, segments, period, latency, skip=0, name="out"):
    """Duty in % of each segment's own pulses, with their edge error.

    The pulses of a code are those whose rising edge lies from latency periods
    after the code change to latency periods after the next one, less the
    first skip of them. Each is taken from its rise to the fall that follows,
    against the clock period, so a code held for a single period is read
    alone. A segment gives nan where its pulse count is not the count of its
    whole periods, or a pulse has no fall before the next rise or stays high
    for a whole period. Returns (code, duty, pulses found less expected).
    """
    rises = crossings(time, value, level, "rise", name)
    falls = crossings(time, value, level, "fall", name)
    end = float(np.asarray(time, dtype=float)[-1])
    results = []
    for start, stop, code in segments:
        expected = int(round((stop - start) / period)) - skip
        if expected < 1 or abs(stop - start - (expected + skip) * period) > 0.25 * period:
            raise MeasureError(f"{name}: code {code} at {start:g} s lasts {(stop - start) / period:.2f} periods")
        low, high = start + (latency + skip) * period, stop + latency * period
        if high > end:
            raise MeasureError(f"{name}: the pulses of code {code} at {start:g} s run past the end")
        inside = rises[(rises >= low) & (rises < high)]
        highs = []
        for rise in inside:
            later = rises[rises > rise]
            fall = falls[(falls > rise) & (falls < (later[0] if later.size else end))]
            if fall.size == 1 and fall[0] - rise < period:
                highs.append(fall[0] - rise)
        error = int(inside.size - expected)
        if error == 0 and len(highs) == expected:
            results.append((code, 100.0 * float(np.mean(highs)) / period, 0))
        else:
            results.append((code, float("nan"), error if error else -1))
    return results


def capture_windows(segments, clock_edges, rises, period):
    """Segments moved onto the register clock edges that take their codes.

    Each segment then runs from its capture edge (the first clock edge after
    its start) to the next segment's, both moved by one offset. The offset is
    the middle of the widest gap in the phases of the output's rising edges
    against the capture edges, so no window edge lies near a pulse. The last
    segment ends at the first clock edge after its stop. Read with latency 0,
    the first pulse of a window is the first that rises after the capture.
    Returns (windows, offset in periods).
    """
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    rises = np.sort(np.asarray(rises, dtype=float))
    if len(segments) == 0:
        raise MeasureError("no segments to align")
    captures = []
    for start, _, code in segments:
        after = clock_edges[clock_edges > start]
        if after.size == 0:
            raise MeasureError(f"no clock edge takes code {code} at {start:g} s")
        captures.append(float(after[0]))
    after = clock_edges[clock_edges > segments[-1][1]]
    if after.size == 0:
        raise MeasureError(f"no clock edge after the last segment at {segments[-1][1]:g} s")
    ends = captures[1:] + [float(after[0])]
    captures = np.array(captures)
    inside = rises[(rises >= captures[0]) & (rises < ends[-1])]
    if inside.size < 2:
        raise MeasureError("fewer than two output rises over the segments")
    before = captures[np.searchsorted(captures, inside, side="right") - 1]
    phases = np.sort(((inside - before) / period) % 1.0)
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    widest = int(np.argmax(gaps))
    offset = float((phases[widest] + gaps[widest] / 2) % 1.0)
    windows = [(float(capture + offset * period), float(end + offset * period), code)
               for capture, end, (_, _, code) in zip(captures, ends, segments)]
    return windows, offset


def edge_count_errors(time, clock, value, level, segments, period, skip=1.5, tail=0.5):
    """For each segment, rising edges of value less rising edges of clock over the same span."""
    clock_rises = crossings(time, clock, level, "rise", "clock")
    value_rises = crossings(time, value, level, "rise", "out")
    errors = []
    for start, stop, code in segments:
        low, high = start + skip * period, stop + tail * period
        count_clock = np.count_nonzero((clock_rises >= low) & (clock_rises < high))
        count_value = np.count_nonzero((value_rises >= low) & (value_rises < high))
        if count_clock == 0:
            raise MeasureError(f"no clock edge in the span of code {code} at {start:g} s")
        errors.append((code, int(count_value - count_clock)))
    return errors


def sweep(duties, codes=range(128)):
    """Duty of each code in codes, from the first segment that holds it, as an array."""
    first = {}
    for code, duty in duties:
        first.setdefault(code, duty)
    missing = [code for code in codes if code not in first]
    if missing:
        raise MeasureError(f"no segment holds codes {missing[:8]}{'...' if len(missing) > 8 else ''}")
    return np.array([first[code] for code in codes], dtype=float)


def span_codes(duties, low=35.0, high=65.0):
    """Indices of the codes whose duty lies inside low..high, from first to last, with
    one code beyond each end so the steps across both ends are counted."""
    duties = np.asarray(duties, dtype=float)
    inside = np.nonzero((duties >= low) & (duties <= high))[0]
    if inside.size < 2:
        raise MeasureError(f"fewer than two codes give a duty between {low:g} and {high:g}%")
    first = int(inside[0]) - 1
    last = int(inside[-1]) + 1
    if first < 0 or last > duties.size - 1:
        raise MeasureError(f"the codes given do not reach past {low:g} to {high:g}% at both ends")
    return first, last


def steps(duties, low=35.0, high=65.0):
    """Reversals, least and greatest step in % over the codes that map low..high.

    Steps are signed along the direction of the whole span, so a reversal is a
    negative step and also sets the least step.
    """
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 3:
        raise MeasureError("a transfer needs at least three codes")
    first, last = span_codes(duties, low, high)
    span = duties[first:last + 1]
    if not np.all(np.isfinite(span)):
        lost = [first + index for index in np.nonzero(~np.isfinite(span))[0]]
        raise MeasureError(f"codes {lost} inside the span lost their pulses")
    direction = np.sign(span[-1] - span[0])
    if direction == 0:
        raise MeasureError("the duty does not move over the span")
    signed = direction * np.diff(span)
    return {
        "reversals": int(np.count_nonzero(signed < 0)),
        "step_min_pct": float(signed.min()),
        "step_max_pct": float(signed.max()),
        "first_code": first,
        "last_code": last,
    }


def crossing_margins(bit_edges, clock_edges):
    """Least setup (clock edge less the last bit edge before it) and hold (first bit
    edge after a clock edge less that edge) over every bit edge, in s."""
    bit_edges = np.sort(np.asarray(bit_edges, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if bit_edges.size == 0 or clock_edges.size < 2:
        raise MeasureError("the crossing needs bit edges and at least two clock edges")
    setups, holds = [], []
    for edge in bit_edges:
        after = clock_edges[clock_edges > edge]
        before = clock_edges[clock_edges <= edge]
        if after.size:
            setups.append(after[0] - edge)
        if before.size:
            holds.append(edge - before[-1])
    if not setups or not holds:
        raise MeasureError("no bit edge lies between two clock edges")
    return float(min(setups)), float(min(holds))
