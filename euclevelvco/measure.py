# ----------------------------------------------------------------------
# measure.py    envelope, frequency, settling and band figures
# ----------------------------------------------------------------------
"""Figures of the oscillator benches, computed from sampled waveforms (seconds, volts)."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not hold what the figure needs."""


# ======================================================================
# Carrier
# ======================================================================

def crossings(time, value, rising=True):
    """Times at which value crosses zero, rising or falling, linearly interpolated."""
    time, value = _pair(time, value)
    before, after = value[:-1], value[1:]
    index = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start=None, stop=None):
    """Mean frequency (Hz) from rising zero crossings within [start, stop]."""
    time, value = _window(time, value, start, stop)
    edges = crossings(time, value)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising zero crossings, at least 3 needed for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def envelope(time, value):
    """Peak of |value| in each whole half cycle between zero crossings, and the time of each peak.

    The part before the first crossing and after the last one is not a whole half cycle and is left out.
    """
    time, value = _pair(time, value)
    sign = np.sign(value)
    edges = np.nonzero(sign[:-1] * sign[1:] < 0)[0] + 1
    peaks, times = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        where = first + int(np.argmax(np.abs(value[first:last])))
        peaks.append(abs(value[where]))
        times.append(time[where])
    if len(peaks) < 3:
        raise MeasureError("fewer than three half cycles, so there is no envelope")
    return np.array(times), np.array(peaks)


# ======================================================================
# Envelope figures
# ======================================================================

def mean_over(time, value, start, stop):
    """Mean of samples within [start, stop]."""
    time, value = _window(time, value, start, stop)
    return float(np.mean(value))


def time_average(time, value, start, stop):
    """Mean over [start, stop] weighted by time, for records with uneven steps."""
    if not stop > start:
        raise MeasureError("the averaging window must have a positive length")
    time, value = _pair(time, value)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record ({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns) does not cover "
                           f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def final_amplitude(time, value, average=20e-9):
    """Mean of the envelope over the last average seconds of the record."""
    times, peaks = envelope(time, value)
    return mean_over(times, peaks, times[-1] - average, times[-1])


def settle_time(time, value, final, band, origin, stop=None):
    """Last time in [origin, stop] at which value lies outside final +- band, less origin (0 if never)."""
    time, value = _pair(time, value)
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    after = (time >= origin) & (time <= (time[-1] if stop is None else stop))
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    return float(time[outside[-1]] - origin) if len(outside) else 0.0


def overshoot_pct(time, value, final, start, stop):
    """Peak over final within [start, stop], as a percentage of final, and 0 where it never exceeds final."""
    if final <= 0:
        raise MeasureError("final amplitude must be positive for an overshoot")
    time, value = _window(time, value, start, stop)
    return float(max(0.0, (np.max(value) - final) / final * 100))


def ripple_pct(time, value, final, start, stop):
    """Peak-to-peak within [start, stop] as a percentage of final."""
    if final <= 0:
        raise MeasureError("final amplitude must be positive for a ripple")
    time, value = _window(time, value, start, stop)
    return float((np.max(value) - np.min(value)) / final * 100)


def startup_figures(time, value, ramp_end, window=100e-9, tail=50e-9, average=20e-9):
    """Amplitude (V), settle (s), overshoot and ripple (%) of a start-up, from the differential tank voltage."""
    times, peaks = envelope(time, value)
    _covers(times, ramp_end + window + tail)
    final = mean_over(times, peaks, ramp_end + window - average, ramp_end + window)
    return {
        "amplitude": final,
        "settle": settle_time(times, peaks, final, 0.1 * final, ramp_end, ramp_end + window + tail),
        "overshoot": overshoot_pct(times, peaks, final, ramp_end, ramp_end + window + tail),
        "ripple": ripple_pct(times, peaks, final, ramp_end + window, ramp_end + window + tail),
    }


def step_figures(time, value, edge, rising, window=100e-9, tail=50e-9, average=20e-9):
    """Figures of a setpoint step at edge: settle (s), overshoot (% of the step), ripple (% of final), move (%).

    move is the change of final amplitude in the expected direction, as a percentage of the amplitude before.
    A step that moves the wrong way or not at all cannot settle: settle is then the whole record after the
    edge and overshoot 100%.
    """
    times, peaks = envelope(time, value)
    _covers(times, edge + window + tail)
    before = mean_over(times, peaks, edge - average, edge)
    after = mean_over(times, peaks, edge + window - average, edge + window)
    size = after - before
    direction = 1.0 if rising else -1.0
    move = direction * size / before * 100
    if direction * size <= 0:
        return {"before": before, "after": after, "move": move, "settle": window + tail,
                "overshoot": 100.0, "ripple": ripple_pct(times, peaks, after, edge + window, edge + window + tail)}
    times_after, peaks_after = _window(times, peaks, edge, edge + window + tail)
    beyond = direction * (peaks_after - after)
    return {
        "before": before,
        "after": after,
        "move": move,
        "settle": settle_time(times, peaks, after, 0.1 * abs(size), edge, edge + window + tail),
        "overshoot": float(max(0.0, np.max(beyond)) / abs(size) * 100),
        "ripple": ripple_pct(times, peaks, after, edge + window, edge + window + tail),
    }


def growth_tau(time, value, low, high):
    """Time constant of exponential growth, from the first times the envelope passes low and then high."""
    if not 0 < low < high:
        raise MeasureError("growth levels must satisfy 0 < low < high")
    time, value = _pair(time, value)
    above_low = np.nonzero(value >= low)[0]
    if not len(above_low):
        raise MeasureError(f"the envelope never reaches {low:.4g}, so there is no growth")
    start = above_low[0]
    above_high = np.nonzero(value[start:] >= high)[0]
    if not len(above_high):
        raise MeasureError(f"the envelope never reaches {high:.4g}, so there is no growth")
    stop = start + above_high[0]
    return float((time[stop] - time[start]) / np.log(value[stop] / value[start]))


# ======================================================================
# Buffer start
# ======================================================================

def swing_time(time, outputs, level, origin, slot=1e-9):
    """Time from origin until every output swings at least level peak to peak in each slot and keeps doing so."""
    if not outputs:
        raise MeasureError("no buffer output given")
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    if stop - origin < 2 * slot:
        raise MeasureError("the record ends too soon after the ramp for a swing time")
    starts = np.arange(origin, stop - slot * 0.999, slot)
    last_bad = None
    for output in outputs:
        _, output = _pair(time, output)
        for start in starts:
            inside = (time >= start) & (time < start + slot)
            if np.count_nonzero(inside) < 2:
                raise MeasureError("too few samples in a slot for a swing: sample more finely")
            if np.ptp(output[inside]) < level:
                last_bad = start if last_bad is None else max(last_bad, start)
    if last_bad is None:
        return 0.0
    return float(last_bad + slot - origin)


# ======================================================================
# Quadrature outputs
# ======================================================================

def divide_ratio(time, clock, outputs, periods=10):
    """Output period over clock period, the one farthest from 2 over the last periods of every output.

    clock and each output are differential (crossing zero). An output with fewer than two rising
    crossings over the window of the last periods output periods that a divide-by-two would take
    did not toggle there: its period is then at least that window, which is returned in clock periods.
    """
    if not outputs:
        raise MeasureError("no divider output given")
    edges = crossings(time, clock)
    if len(edges) < 2 * periods + 1:
        raise MeasureError(f"{len(edges)} rising clock crossings, {2 * periods + 1} needed")
    clock_period = (edges[-1] - edges[-2 * periods - 1]) / (2 * periods)
    window = 2 * periods * clock_period
    worst = None
    for output in outputs:
        rising = crossings(time, output)
        rising = rising[rising >= time[-1] - window - 2 * clock_period]
        if len(rising) < 2:
            return window / clock_period
        ratios = np.diff(rising[-periods - 1:]) / clock_period
        far = ratios[np.argmax(np.abs(ratios - 2))]
        if worst is None or abs(far - 2) > abs(worst - 2):
            worst = far
    return float(worst)


def quadrature_error(time, in_phase, quadrature, periods=10):
    """Quadrature error (degrees): |t(Q) - t(I) - T/4| / T x 360, over the last periods of I.

    Each rising and falling zero crossing of I is paired with the first crossing of Q the same way
    after it, so Q must lag I. Q leading I by a quarter period reads as 180 degrees.
    """
    errors = []
    for rising in (True, False):
        edges_i = crossings(time, in_phase, rising)
        edges_q = crossings(time, quadrature, rising)
        if len(edges_i) < periods + 2 or len(edges_q) < 2:
            raise MeasureError(f"{len(edges_i)} crossings of I and {len(edges_q)} of Q, "
                               f"at least {periods + 2} of I needed for a quadrature error")
        starts = edges_i[-periods - 2:-1]
        for start, stop in zip(starts[:-1], starts[1:]):
            later = edges_q[(edges_q > start) & (edges_q <= stop)]
            if not len(later):
                raise MeasureError(f"no crossing of Q within the I period from {start * 1e9:.3f} ns")
            period = stop - start
            errors.append((later[0] - start - period / 4) / period * 360)
    return float(abs(np.mean(errors)))


def duty_pct(time, value, periods=10):
    """Share of the period (%) that a single-ended output spends above the middle of its own swing.

    The middle is taken over the last periods that are timed, so that a start-up with a larger
    swing earlier in the record does not move it. The whole record's middle only finds them.
    """
    time, value = _pair(time, value)
    middle = (np.max(value) + np.min(value)) / 2
    for timed_middle in (False, True):
        rising = crossings(time, value - middle, True)
        if len(rising) < periods + 1:
            raise MeasureError(f"{len(rising)} rising crossings, {periods + 1} needed for a duty cycle")
        if not timed_middle:
            timed = (time >= rising[-periods - 1]) & (time <= rising[-1])
            middle = (np.max(value[timed]) + np.min(value[timed])) / 2
    falling = crossings(time, value - middle, False)
    starts = rising[-periods - 1:]
    lengths = np.diff(starts)
    if np.any(np.abs(lengths / np.median(lengths) - 1) > 0.1):
        raise MeasureError("the periods differ by more than 10%, so the output is not a clean clock")
    high = []
    for start, stop in zip(starts[:-1], starts[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings within the period from {start * 1e9:.3f} ns")
        high.append((fall[0] - start) / (stop - start))
    return float(np.mean(high) * 100)


def divider_outputs(time, outputs, supply, swing_window=5e-9):
    """Quadrature error (deg), each output's duty (%), the worst duty distance from 50% and the smallest
    swing over the last swing_window as a share of supply (%), from the four outputs I+, I-, Q+, Q-."""
    if len(outputs) != 4:
        raise MeasureError("the divider has four outputs: I+, I-, Q+ and Q-")
    positive_i, negative_i, positive_q, negative_q = (np.asarray(value, dtype=float) for value in outputs)
    duties = [duty_pct(time, value) for value in outputs]
    last = np.asarray(time, dtype=float) >= time[-1] - swing_window
    return {
        "quad_error_deg": quadrature_error(time, positive_i - negative_i, positive_q - negative_q),
        "duty_pct": duties,
        "duty_dev_pct": max(abs(duty - 50) for duty in duties),
        "swing_pct": min(float(np.ptp(np.asarray(value)[last])) for value in outputs) / supply * 100,
    }


def wake_time(time, carrier, in_phase, quadrature, origin, hold=110e-9, periods=10):
    """Time from origin after which every period of I spans two carrier periods and Q lags I.

    Each period of I, rising crossing to rising crossing, must hold twice the mean period of the
    carrier edges that span it within 5%, and the next rising crossing of Q must come within its first half. The record must
    reach hold and then periods more periods of I beyond it. If the last period fails, the whole
    record after origin is returned, which fails any limit under it.
    """
    time = np.asarray(time, dtype=float)
    edges_i = crossings(time, in_phase)
    edges_i = edges_i[edges_i >= origin]
    edges_c = crossings(time, carrier)
    edges_q = crossings(time, quadrature)
    if len(edges_i) < periods + 2:
        raise MeasureError(f"{len(edges_i)} rising crossings of I after the en edge, {periods + 2} needed")
    late = edges_i[edges_i > origin + hold]
    if len(late) < periods + 1:
        raise MeasureError(f"the record holds {max(len(late) - 1, 0)} periods of I after "
                           f"{hold * 1e9:.0f} ns, {periods} needed")
    last_bad = None
    for start, stop in zip(edges_i[:-1], edges_i[1:]):
        # The carrier edges that span the period; at the end of the record
        # the last one before stop stands in for the one after it.
        first = np.searchsorted(edges_c, start) - 1
        last = min(np.searchsorted(edges_c, stop), len(edges_c) - 1)
        if first >= 0 and last > first:
            carrier_period = (edges_c[last] - edges_c[first]) / (last - first)
        else:
            carrier_period = np.inf
        lag = edges_q[(edges_q > start) & (edges_q < stop)]
        good = (abs((stop - start) / (2 * carrier_period) - 1) < 0.05
                and len(lag) > 0 and lag[0] - start < (stop - start) / 2)
        if not good:
            last_bad = stop
    if last_bad is None:
        return float(edges_i[0] - origin)
    if last_bad >= edges_i[-1]:
        return float(time[-1] - origin)
    return float(last_bad - origin)


# ======================================================================
# Band
# ======================================================================

def band_margin(tuning, low=2400e6, high=2485e6, codes=None, tie=1e6):
    """Best margin (Hz) over codes of min(low - f(lowest vtune), f(highest vtune) - high), and its code.

    tuning maps each measured code to (frequency at the lowest vtune, frequency at the highest vtune).
    With codes, the number of bank codes, tuning may hold only the codes that a search ran. The
    frequency must then fall with the code at both ends, and the best code's neighbour toward its
    limiting end must have run, unless the best code is the last one that way or both ends of it are
    within tie of each other. Every code left out then has a smaller margin.
    """
    if not tuning:
        raise MeasureError("no bank code was measured")
    best = None
    for code, (bottom, top) in sorted(tuning.items()):
        if not top > bottom:
            raise MeasureError(f"code {code}: frequency does not rise with vtune ({bottom:.6g} to {top:.6g} Hz)")
        margin = min(low - bottom, top - high)
        if best is None or margin > best[0]:
            best = (margin, code)
    if codes is not None:
        _bracketed(tuning, best[1], low, high, codes, tie)
    return best


def _bracketed(tuning, code, low, high, codes, tie):
    """Raise unless the searched codes show that no code left out can beat code."""
    ran = sorted(tuning)
    if ran[0] < 0 or ran[-1] >= codes:
        raise MeasureError(f"codes {ran[0]} to {ran[-1]} lie outside the {codes} bank codes")
    for lower, upper in zip(ran[:-1], ran[1:]):
        for end in (0, 1):
            if not tuning[upper][end] < tuning[lower][end] - tie:
                raise MeasureError(f"frequency does not fall from code {lower} to code {upper}, "
                                   "so a search over the codes cannot be trusted")
    bottom, top = tuning[code]
    below, above = low - bottom, top - high
    if abs(below - above) <= tie:
        return
    neighbour = code + 1 if below < above else code - 1
    if 0 <= neighbour < codes and neighbour not in tuning:
        raise MeasureError(f"code {neighbour}, next to the best code {code} toward its limiting end, "
                           "did not run")


# ======================================================================
# Helpers
# ======================================================================

def _pair(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(time) < 3:
        raise MeasureError("at least three samples are needed")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    return time, value


def _window(time, value, start, stop):
    time, value = _pair(time, value)
    keep = np.ones(len(time), dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 1:
        raise MeasureError(f"no samples between {start} and {stop} s")
    return time[keep], value[keep]


def _covers(times, stop):
    if times[-1] < stop - 2e-9:
        raise MeasureError(f"the envelope ends at {times[-1] * 1e9:.1f} ns, before the {stop * 1e9:.1f} ns the figure needs")
