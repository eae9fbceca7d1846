"""Edge and loop measurements on simulated waveforms."""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def _check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _check_wave(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_errors(ref_edges, fb_edges, period):
    """Phase error of each feedback edge against its reference edge.

    The k-th feedback edge after release meets the k-th reference edge, which
    left the input one period later than the feedback edge's own input edge.
    The error is t_fb - t_ref, positive when the line is slower than a period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    count = min(ref_edges.size, fb_edges.size)
    if count == 0:
        raise MeasureError("no edge pairs")
    errors = fb_edges[:count] - ref_edges[:count]
    if np.any(np.abs(errors) > period / 2):
        raise MeasureError("an edge pair lies more than half a period apart")
    return errors


def first_gap(edges, period):
    """Time of the first edge after which the next comes more than 1.5 periods later, the
    edge before a missing pulse; infinity when no pulse is missing."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("a gap needs at least two edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be finite and increase strictly")
    if not period > 0:
        raise MeasureError("the period must be positive")
    gaps = np.nonzero(np.diff(edges) > 1.5 * period)[0]
    return float(edges[gaps[0]]) if gaps.size else math.inf


def settled(values, count):
    """The last count values, which must exist."""
    values = np.asarray(values, dtype=float)
    if count <= 0 or values.size < count:
        raise MeasureError(f"need {count} settled values, have {values.size}")
    return values[-count:]


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


def edge_delays(start_edges, end_edges, period):
    """Delay from each end edge back to the latest start edge before it.

    Delays are folded around their median into a window of one period, so a
    delay near a whole period does not split into two groups.
    """
    start_edges = np.asarray(start_edges, dtype=float)
    end_edges = np.asarray(end_edges, dtype=float)
    if start_edges.size == 0 or end_edges.size == 0:
        raise MeasureError("no edges")
    index = np.searchsorted(start_edges, end_edges) - 1
    valid = index >= 0
    if not np.any(valid):
        raise MeasureError("no end edge follows a start edge")
    delays = end_edges[valid] - start_edges[index[valid]]
    centre = np.median(delays)
    return centre + (delays - centre + period / 2) % period - period / 2


def spacings(phase_edges, period):
    """Spacing of each phase to the next, with the wrap from the last to the first.

    phase_edges[k] holds one rising edge time of phase k, all from one cycle.
    """
    edges = np.asarray(phase_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("need one edge of each of at least two phases")
    steps = np.diff(edges)
    wrap = edges[0] + period - edges[-1]
    return np.append(steps, wrap)


def spacing_error(phase_edges, period):
    """Largest |spacing - period / phases| over all spacings, wrap included."""
    space = spacings(phase_edges, period)
    return float(np.max(np.abs(space - period / space.size)))


def duty(rise_edges, fall_edges):
    """High time over period for each full cycle that starts with a rising edge."""
    rise_edges = np.asarray(rise_edges, dtype=float)
    fall_edges = np.asarray(fall_edges, dtype=float)
    if rise_edges.size < 2 or fall_edges.size == 0:
        raise MeasureError("need two rising edges and a falling edge")
    result = []
    for first, second in zip(rise_edges[:-1], rise_edges[1:]):
        falls = fall_edges[(fall_edges > first) & (fall_edges < second)]
        if falls.size != 1:
            raise MeasureError("a cycle has no single falling edge")
        result.append((falls[0] - first) / (second - first))
    return np.array(result)


def mean_power(time, current, supply, start, stop):
    """Mean of supply times the current drawn, over [start, stop].

    current follows the SPICE sign of a source, negative when the circuit draws.
    """
    time, current = _check_wave(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    energy = np.trapezoid(values, grid) if hasattr(np, "trapezoid") else np.trapz(values, grid)
    return float(-supply * energy / (stop - start))


def settling_time(times, errors, release, step, share=0.1, tail=40):
    """Time from release until the error stays within share of the step.

    The band is centred on the mean of the last tail errors, so a static offset
    does not move the answer. The crossing is interpolated between cycles.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < tail + 1:
        raise MeasureError("need matching times and errors longer than the tail")
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the step must be finite and non-zero")
    final = errors[-tail:].mean()
    band = abs(share * step)
    deviation = np.abs(errors - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= times.size - tail:
        raise MeasureError("the error has not settled before the tail")
    t0, t1 = times[last], times[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    crossing = t0 + (d0 - band) * (t1 - t0) / (d0 - d1)
    return float(crossing - release)


def settled_index(errors, window=10, tolerance=0.05e-12):
    """First cycle at which the mean of the last window errors has stopped moving.

    The mean of cycles n-window to n is compared with that of the window before
    it; the error has settled at the first n where they differ by less than
    tolerance. Returns n, the count of cycles that the test took.
    """
    errors = np.asarray(errors, dtype=float)
    if window <= 0 or tolerance <= 0:
        raise MeasureError("window and tolerance must be positive")
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("errors must be a finite 1-D series")
    for stop in range(2 * window, errors.size + 1):
        latest = errors[stop - window:stop].mean()
        before = errors[stop - 2 * window:stop - window].mean()
        if abs(latest - before) < tolerance:
            return stop
    raise MeasureError(f"the {window}-cycle mean error never moved by less than "
                       f"{tolerance * 1e12:.3f} ps in {errors.size} cycles")


def nearest_errors(ref_edges, fb_edges, period):
    """t_fb - t_ref of every reference edge that has a feedback edge within half a period, and
    that reference edge's time; compares with an edge missing give none."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to pair")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("edge times do not rise")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    if fb_edges.size == 1:
        index = np.zeros(ref_edges.size, dtype=int)
    else:
        earlier = fb_edges[index - 1]
        later = fb_edges[index]
        index = np.where(np.abs(earlier - ref_edges) <= np.abs(later - ref_edges), index - 1, index)
    errors = fb_edges[index] - ref_edges
    kept = np.abs(errors) < period / 2
    if not np.any(kept):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref_edges[kept], errors[kept]


def least_wrap(first_edges, last_edges, start, stop):
    """Least t(ph0) - t(ph7) of a ph7 edge and the ph0 edge after it, from start to stop.

    ph0 and ph7 alternate while the phases keep their order; where ph7 fires after the next
    ph0 instead, that spacing is negative.
    """
    first_edges = np.asarray(first_edges, dtype=float)
    last_edges = np.asarray(last_edges, dtype=float)
    events = sorted([(time, 0) for time in first_edges if start <= time <= stop]
                    + [(time, 7) for time in last_edges if start <= time <= stop])
    if len(events) < 3:
        raise MeasureError("fewer than three ph0 and ph7 edges in the span")
    least = None
    for (time, phase), (next_time, next_phase) in zip(events, events[1:]):
        if phase == 7 and next_phase == 0:
            spacing = next_time - time
        elif phase == next_phase == 0:
            # the ph7 between them comes late: pair it with the second ph0
            later = last_edges[last_edges > next_time]
            if later.size == 0:
                raise MeasureError("two ph0 edges in a row with no ph7 after them")
            spacing = next_time - later[0]
        else:
            continue
        least = spacing if least is None else min(least, spacing)
    if least is None:
        raise MeasureError("no ph7 edge is followed by a ph0 edge in the span")
    return float(least)


def tail_cycles(errors, step, final, upper=0.1, floor=0.1e-12):
    """Time constant in cycles of the error's tail: a least-squares line through log|e - final|
    over the cycles after it first comes within upper of the step, down to floor."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)) or not math.isfinite(final):
        raise MeasureError("errors must be a finite 1-D series with a finite final value")
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the step must be finite and non-zero")
    deviation = np.abs(errors - final)
    inside = np.nonzero(deviation < upper * abs(step))[0]
    if inside.size == 0:
        raise MeasureError("the error never comes within the tail's upper bound")
    below = np.nonzero(deviation[inside[0]:] < floor)[0]
    stop = inside[0] + (below[0] if below.size else deviation.size - inside[0])
    cycles = np.arange(inside[0], stop)
    if cycles.size < 3:
        raise MeasureError(f"{cycles.size} cycles between the tail's bounds, too few to fit")
    slope = np.polyfit(cycles, np.log(deviation[cycles]), 1)[0]
    if not slope < 0:
        raise MeasureError("the error's tail does not decay")
    return float(-1 / slope)


def tail_or_bound(errors, step, final, upper=0.1, floor=0.1e-12):
    """tail_cycles, and False; or, for a tail that crosses from upper of the step to floor in
    fewer than three cycles, the time constant that would take exactly that many cycles, an
    upper bound, and True."""
    errors = np.asarray(errors, dtype=float)
    try:
        return tail_cycles(errors, step, final, upper, floor), False
    except MeasureError as error:
        if "too few to fit" not in str(error):
            raise
    deviation = np.abs(errors - final)
    inside = np.nonzero(deviation < upper * abs(step))[0]
    below = np.nonzero(deviation[inside[0]:] < floor)[0]
    if below.size == 0:
        raise MeasureError("the tail never comes below its floor")
    cycles = max(int(below[0]), 1)
    return float(cycles / math.log(upper * abs(step) / floor)), True
