# ----------------------------------------------------------------------
# test_quadrature.py    divider figures on waves with known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from euclevelvco import measure
from euclevelvco.measure import MeasureError

NS = 1e-9
CARRIER = 2.44e9
STEP = 1e-12


def axis(stop=20 * NS):
    return np.arange(0.0, stop, STEP)


def wave(time, frequency, delay=0.0, duty=0.5, square=False):
    """Sine, or a square wave with edges of a few ps, of the given duty, delayed by delay."""
    phase = (time - delay) * frequency % 1.0
    if not square:
        return np.sin(2 * np.pi * (frequency * (time - delay)))
    # distance from the nearest edge, signed positive while high
    high = phase < duty
    distance = np.where(high, np.minimum(phase, duty - phase), -np.minimum(phase - duty, 1 - phase))
    return np.tanh(distance / (3e-12 * frequency))


# ======================================================================
# Quadrature error
# ======================================================================

@pytest.mark.parametrize("square", [False, True])
@pytest.mark.parametrize("offset", [-3.0, 0.0, 1.5])
def test_quadrature_error_of_known_offset(square, offset):
    time = axis()
    output = CARRIER / 2
    lag = (0.25 + offset / 360) / output
    i = wave(time, output, square=square)
    q = wave(time, output, delay=lag, square=square)
    assert measure.quadrature_error(time, i, q) == pytest.approx(abs(offset), abs=0.05)


@pytest.mark.parametrize("square", [False, True])
def test_quadrature_error_when_q_leads(square):
    time = axis()
    output = CARRIER / 2
    i = wave(time, output, square=square)
    q = wave(time, output, delay=-0.25 / output, square=square)
    assert measure.quadrature_error(time, i, q) == pytest.approx(180.0, abs=0.1)


@pytest.mark.parametrize("duty, error", [(0.5, 0.0), (0.52, 3.6), (0.48, 3.6)])
def test_quadrature_error_with_unequal_duty_reads_its_edges(duty, error):
    # A 52% duty I moves its falling edges 2% of the period late, so the falling pairs read
    # 7.2 degrees early and the rising pairs none: 3.6 degrees on average.
    time = axis()
    output = CARRIER / 2
    i = wave(time, output, duty=duty, square=True)
    q = wave(time, output, delay=0.25 / output, duty=0.5, square=True)
    assert measure.quadrature_error(time, i, q) == pytest.approx(error, abs=0.1)


def test_quadrature_error_needs_q():
    time = axis()
    i = wave(time, CARRIER / 2)
    with pytest.raises(MeasureError):
        measure.quadrature_error(time, i, np.full_like(time, 0.3))


def test_quadrature_error_needs_periods():
    time = axis(4 * NS)
    output = CARRIER / 2
    with pytest.raises(MeasureError, match="at least"):
        measure.quadrature_error(time, wave(time, output), wave(time, output, delay=0.25 / output))


def test_quadrature_error_rejects_garbled_samples():
    time = axis()
    i = wave(time, CARRIER / 2)
    i[500] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.quadrature_error(time, i, wave(time, CARRIER / 2, delay=0.1 * NS))


# ======================================================================
# Duty cycle
# ======================================================================

@pytest.mark.parametrize("duty", [0.45, 0.5, 0.521])
def test_duty_of_square_wave(duty):
    time = axis()
    value = 0.6 + 0.6 * wave(time, CARRIER / 2, duty=duty, square=True)
    assert measure.duty_pct(time, value) == pytest.approx(duty * 100, abs=0.05)


def test_duty_of_unequal_outputs():
    time = axis()
    low = 0.6 + 0.6 * wave(time, CARRIER / 2, duty=0.48, square=True)
    high = 0.6 + 0.6 * wave(time, CARRIER / 2, delay=0.1 * NS, duty=0.53, square=True)
    assert measure.duty_pct(time, low) == pytest.approx(48.0, abs=0.05)
    assert measure.duty_pct(time, high) == pytest.approx(53.0, abs=0.05)


def test_duty_middle_from_the_timed_periods():
    # A wake-up whose first pulses swing to 1.3 V against 1.08 V later: the middle of the whole
    # record would sit 0.11 V high and read the steady sine at about 43.5%.
    time = axis()
    sine = np.sin(2 * np.pi * CARRIER / 2 * time)
    high = np.where(time < 4 * NS, 1.3, 1.08)
    value = np.where(sine > 0, 0.54 + (high - 0.54) * sine, 0.54 + 0.54 * sine)
    assert measure.duty_pct(time, value) == pytest.approx(50.0, abs=0.05)


def test_duty_needs_a_toggling_output():
    time = axis()
    with pytest.raises(MeasureError):
        measure.duty_pct(time, np.full_like(time, 1.2))


def test_duty_rejects_glitches():
    time = axis()
    output = CARRIER / 2
    value = 0.6 + 0.6 * wave(time, output, square=True)
    # a 20 ps dip in the middle of a high half period 3 ns before the end
    middle = (np.floor((time[-1] - 3 * NS) * output) + 0.25) / output
    value[np.abs(time - middle) < 10e-12] = 0.0
    with pytest.raises(MeasureError, match="clean clock"):
        measure.duty_pct(time, value)


# ======================================================================
# Division ratio
# ======================================================================

@pytest.mark.parametrize("clock", [2.0e9, 3.0e9])
def test_ratio_of_divide_by_two(clock):
    time = axis()
    c = wave(time, clock, square=True)
    i = wave(time, clock / 2, square=True)
    q = wave(time, clock / 2, delay=0.25 / (clock / 2), square=True)
    assert measure.divide_ratio(time, c, [i, q]) == pytest.approx(2.0, abs=0.005)


def test_ratio_of_output_at_the_clock_rate():
    time = axis()
    c = wave(time, 3e9, square=True)
    assert measure.divide_ratio(time, c, [wave(time, 3e9, delay=0.05 * NS)]) == pytest.approx(1.0, abs=0.005)


def test_ratio_of_a_stalled_output_fails_any_limit():
    time = axis()
    c = wave(time, 3e9, square=True)
    i = wave(time, 1.5e9, square=True)
    assert measure.divide_ratio(time, c, [i, np.full_like(time, 0.4)]) == pytest.approx(20.0, abs=0.01)


def test_ratio_catches_one_missed_edge():
    time = axis()
    clock = 2.44e9
    c = wave(time, clock, square=True)
    # I slips by one clock period 15 ns in, so one of its periods is one clock short or long
    i = wave(time, clock / 2, delay=np.where(time > 15 * NS, 1 / clock, 0.0), square=True)
    assert abs(measure.divide_ratio(time, c, [i]) - 2) == pytest.approx(1.0, abs=0.02)


def test_ratio_needs_a_clock():
    time = axis()
    with pytest.raises(MeasureError, match="clock"):
        measure.divide_ratio(time, np.full_like(time, 1.0), [wave(time, 1.2e9)])


# ======================================================================
# Wake-up
# ======================================================================

def wake_case(start):
    """Carrier throughout, I and Q at a wrong rate until start and in quadrature at half the carrier after."""
    time = axis(140 * NS)
    c = wave(time, CARRIER)
    output = CARRIER / 2
    right = time >= start
    i = np.where(right, wave(time, output, square=True), wave(time, 0.7e9, square=True))
    q = np.where(right, wave(time, output, delay=0.25 / output, square=True), wave(time, 0.7e9, square=True))
    return time, c, i, q


def test_wake_time_of_known_start():
    time, c, i, q = wake_case(40 * NS)
    assert measure.wake_time(time, c, i, q, 5 * NS) == pytest.approx(35 * NS, abs=1.5 * NS)


def test_wake_time_of_q_leading_never_settles():
    time, c, i, q = wake_case(40 * NS)
    assert measure.wake_time(time, c, q, i, 5 * NS) == pytest.approx(time[-1] - 5 * NS)


def test_wake_time_needs_the_whole_hold():
    time, c, i, q = wake_case(40 * NS)
    short = time < 100 * NS
    with pytest.raises(MeasureError, match="periods of I"):
        measure.wake_time(time[short], c[short], i[short], q[short], 5 * NS)


# ======================================================================
# Four outputs together
# ======================================================================

def test_divider_outputs_of_ideal_quadrature():
    time = axis()
    output = CARRIER / 2
    lag = 0.25 / output
    outputs = [0.6 + 0.6 * wave(time, output, delay=delay, square=True)
               for delay in (0.0, 0.5 / output, lag, lag + 0.5 / output)]
    figures = measure.divider_outputs(time, outputs, 1.2)
    assert figures["quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["duty_dev_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["swing_pct"] == pytest.approx(100.0, abs=0.1)


def test_divider_outputs_needs_four():
    time = axis()
    with pytest.raises(MeasureError, match="four outputs"):
        measure.divider_outputs(time, [wave(time, CARRIER / 2)] * 3, 1.2)


def test_wake_time_when_the_record_ends_at_an_edge_of_i():
    # The record stops between the last rising edge of I and the next carrier edge, so no carrier
    # edge follows the last period of I.
    time, c, i, q = wake_case(40 * NS)
    stop = measure.crossings(time, i)[-1] + 20e-12
    keep = time <= stop
    assert measure.wake_time(time[keep], c[keep], i[keep], q[keep], 5 * NS) == pytest.approx(35 * NS, abs=1.5 * NS)
