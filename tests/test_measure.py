# ----------------------------------------------------------------------
# test_measure.py    figures on waveforms with known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import carrier
from euclevelvco import measure
from euclevelvco.measure import MeasureError

NS = 1e-9


# ======================================================================
# Carrier
# ======================================================================

@pytest.mark.parametrize("frequency", [2.40e9, 2.4425e9, 2.485e9])
def test_frequency_of_sine(frequency):
    time, value = carrier(0.3, 20 * NS, frequency)
    assert measure.frequency(time, value) == pytest.approx(frequency, rel=2e-4)


def test_frequency_window():
    time = np.arange(0, 40 * NS, 2e-12)
    value = np.where(time < 20 * NS, np.sin(2 * np.pi * 1.2e9 * time), np.sin(2 * np.pi * 2.4e9 * time))
    assert measure.frequency(time, value, 25 * NS, 40 * NS) == pytest.approx(2.4e9, rel=1e-3)
    assert measure.frequency(time, value, 0, 18 * NS) == pytest.approx(1.2e9, rel=1e-3)


def test_frequency_needs_crossings():
    time = np.linspace(0, 1 * NS, 200)
    with pytest.raises(MeasureError, match="crossings"):
        measure.frequency(time, np.full_like(time, 0.2))


def test_rising_and_falling_crossings_differ():
    time, value = carrier(1.0, 2 * NS, 1e9, phase=0.0)
    rising = measure.crossings(time, value, rising=True)
    falling = measure.crossings(time, value, rising=False)
    assert rising[0] == pytest.approx(1 * NS, abs=1e-12)
    assert falling[0] == pytest.approx(0.5 * NS, abs=1e-12)


@pytest.mark.parametrize("amplitude", [0.15, 0.3, 0.6])
def test_envelope_of_sine(amplitude):
    time, value = carrier(amplitude, 10 * NS)
    times, peaks = measure.envelope(time, value)
    assert np.median(peaks) == pytest.approx(amplitude, rel=1e-3)
    assert len(peaks) == pytest.approx(2 * 2.44 * 10, abs=2)


def test_final_amplitude_takes_the_end():
    time, value = carrier(lambda t: np.where(t < 75 * NS, 0.6, 0.3), 100 * NS)
    assert measure.final_amplitude(time, value) == pytest.approx(0.3, rel=1e-3)
    assert measure.final_amplitude(time, value, 40 * NS) == pytest.approx(0.4125, rel=0.02)


def test_envelope_needs_half_cycles():
    time = np.linspace(0, 1 * NS, 100)
    with pytest.raises(MeasureError, match="half cycles"):
        measure.envelope(time, 0.1 + 0 * time)


# ======================================================================
# Start-up
# ======================================================================

def growth(final, start, tau):
    return lambda time: np.where(time < start, 1e-4, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)) + 1e-4)


def test_startup_settle_of_exponential():
    ramp_end, tau = 10 * NS, 8 * NS
    time, value = carrier(growth(0.3, ramp_end, tau), 165 * NS)
    figures = measure.startup_figures(time, value, ramp_end)
    assert figures["amplitude"] == pytest.approx(0.3, rel=2e-3)
    assert figures["settle"] == pytest.approx(tau * np.log(10), abs=0.5 * NS)
    assert figures["overshoot"] == pytest.approx(0.0, abs=0.05)
    assert figures["ripple"] < 0.2


def test_startup_overshoot_and_ripple():
    ramp_end = 10 * NS

    def shape(time):
        bump = 0.045 * np.exp(-((time - 40 * NS) / (4 * NS)) ** 2)
        wobble = np.where(time > 110 * NS, 0.009 * np.sin(2 * np.pi * 50e6 * time), 0.0)
        return 0.3 + bump + wobble

    time, value = carrier(shape, 165 * NS)
    figures = measure.startup_figures(time, value, ramp_end)
    assert figures["overshoot"] == pytest.approx(15.0, abs=0.3)
    assert figures["ripple"] == pytest.approx(6.0, abs=0.3)
    assert figures["settle"] == pytest.approx(40 * NS - ramp_end + 4 * NS * np.sqrt(np.log(1.5)), abs=0.5 * NS)


def test_startup_needs_whole_record():
    time, value = carrier(0.3, 120 * NS)
    with pytest.raises(MeasureError, match="before"):
        measure.startup_figures(time, value, 10 * NS)


@pytest.mark.parametrize("tau", [3 * NS, 6 * NS])
def test_growth_tau_of_exponential(tau):
    time, value = carrier(lambda t: 1e-4 * np.exp(t / tau), 12 * tau * np.log(10) / 2.3)
    times, peaks = measure.envelope(time, value)
    assert measure.growth_tau(times, peaks, 0.005, 0.05) == pytest.approx(tau, rel=0.03)


def test_growth_tau_needs_growth():
    time, value = carrier(0.002, 20 * NS)
    times, peaks = measure.envelope(time, value)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.growth_tau(times, peaks, 0.005, 0.05)
    with pytest.raises(MeasureError, match="0 < low < high"):
        measure.growth_tau(times, peaks, 0.05, 0.005)


def test_settle_never_outside_is_zero():
    time = np.linspace(0, 10 * NS, 50)
    assert measure.settle_time(time, 0.3 + 0 * time, 0.3, 0.03, 0) == 0.0


def test_settle_ignores_what_follows_stop():
    time = np.linspace(0, 10 * NS, 101)
    value = np.where(time > 8 * NS, 0.5, 0.3)
    assert measure.settle_time(time, value, 0.3, 0.03, 0, 6 * NS) == 0.0
    assert measure.settle_time(time, value, 0.3, 0.03, 0) == pytest.approx(10 * NS)


def test_settle_band_must_be_positive():
    time = np.linspace(0, 10 * NS, 50)
    with pytest.raises(MeasureError, match="positive"):
        measure.settle_time(time, 0.3 + 0 * time, 0.3, 0.0, 0)


# ======================================================================
# Power-down current
# ======================================================================

def test_time_average_weights_uneven_steps():
    time = np.concatenate([np.linspace(0, 10 * NS, 1001), [15 * NS, 20 * NS]])
    value = np.where(time <= 10 * NS, 1e-6, 3e-6)
    assert np.mean(value) == pytest.approx(1.004e-6, rel=1e-3)
    assert measure.time_average(time, value, 0, 20 * NS) == pytest.approx(1.75e-6, rel=1e-3)


def test_time_average_of_ramp_between_samples():
    time = np.array([0, 1, 4, 10]) * NS
    assert measure.time_average(time, time / NS, 2 * NS, 8 * NS) == pytest.approx(5.0)
    assert measure.time_average(time, -time / NS, 2 * NS, 8 * NS) == pytest.approx(-5.0)


def test_time_average_needs_covered_window():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.time_average(time, time, 5 * NS, 12 * NS)
    with pytest.raises(MeasureError, match="positive length"):
        measure.time_average(time, time, 5 * NS, 5 * NS)


# ======================================================================
# Setpoint step
# ======================================================================

def stepped(before, after, edge, tau, overshoot=0.0):
    def shape(time):
        late = np.clip(time - edge, 0, None)
        moved = after + (before - after) * np.exp(-late / tau) + overshoot * (after - before) * np.sin(late / tau) * np.exp(-late / tau)
        return np.where(time < edge, before, moved)
    return shape


@pytest.mark.parametrize("before, after, rising", [(0.3, 0.321, True), (0.3, 0.279, False)])
def test_step_both_directions(before, after, rising):
    edge, tau = 120 * NS, 5 * NS
    time, value = carrier(stepped(before, after, edge, tau), edge + 155 * NS)
    figures = measure.step_figures(time, value, edge, rising)
    assert figures["move"] == pytest.approx(7.0, abs=0.1)
    assert figures["settle"] == pytest.approx(tau * np.log(10), abs=0.6 * NS)
    assert figures["overshoot"] == pytest.approx(0.0, abs=1.0)


def test_step_in_wrong_direction_cannot_settle():
    edge = 120 * NS
    time, value = carrier(stepped(0.3, 0.321, edge, 5 * NS), edge + 155 * NS)
    figures = measure.step_figures(time, value, edge, rising=False)
    assert figures["move"] == pytest.approx(-7.0, abs=0.1)
    assert figures["settle"] == pytest.approx(150 * NS)
    assert figures["overshoot"] == 100.0


def test_step_overshoot_is_share_of_step():
    edge, tau = 120 * NS, 5 * NS
    time, value = carrier(stepped(0.3, 0.33, edge, tau, overshoot=1.0), edge + 155 * NS)
    figures = measure.step_figures(time, value, edge, rising=True)
    late = np.linspace(0, 20, 20001)
    expected = np.max(-np.exp(-late) + np.sin(late) * np.exp(-late)) * 100
    assert figures["overshoot"] == pytest.approx(expected, abs=1.0)


def test_step_that_stops_short_is_seen():
    edge = 120 * NS
    time, value = carrier(stepped(0.34, 0.347, edge, 20 * NS), edge + 155 * NS)
    figures = measure.step_figures(time, value, edge, rising=True)
    assert figures["move"] < 6.0


# ======================================================================
# Buffer start and band
# ======================================================================

def square_from(start, stop, vdd=1.2, frequency=2.44e9, step=2e-12):
    time = np.arange(0, stop, step)
    wave = np.where(np.sin(2 * np.pi * frequency * time) > 0, vdd, 0.0)
    return time, np.where(time >= start, wave, vdd / 2)


@pytest.mark.parametrize("first, second", [(20 * NS, 35 * NS), (35 * NS, 20 * NS)])
def test_swing_time_takes_the_later_output(first, second):
    time, early = square_from(first, 160 * NS)
    _, late = square_from(second, 160 * NS)
    assert measure.swing_time(time, [early, late], 0.96, 10 * NS) == pytest.approx(26 * NS, abs=1.01 * NS)


def test_swing_time_dropout_counts():
    time, output = square_from(20 * NS, 160 * NS)
    output = np.where((time > 70 * NS) & (time < 75 * NS), 0.6, output)
    assert measure.swing_time(time, [output], 0.96, 10 * NS) == pytest.approx(65 * NS, abs=1.01 * NS)


def test_swing_time_needs_outputs():
    with pytest.raises(MeasureError, match="no buffer output"):
        measure.swing_time(np.linspace(0, 1, 10), [], 1.0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_band_margin_picks_best_code_in_any_order(order):
    tuning = {3: (2.390e9, 2.500e9), 4: (2.380e9, 2.510e9), 5: (2.370e9, 2.480e9)}
    items = dict(list(tuning.items())[::order])
    margin, code = measure.band_margin(items)
    assert code == 4
    assert margin == pytest.approx(20e6)


def test_band_margin_can_be_negative():
    margin, code = measure.band_margin({0: (2.41e9, 2.60e9), 1: (2.30e9, 2.47e9)})
    assert margin == pytest.approx(-10e6)
    assert code in (0, 1)


def test_band_margin_refuses_falling_tuning():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.band_margin({0: (2.50e9, 2.39e9)})


# codes 4 to 6 of a search: the low end limits codes 4 and 5, the high end code 6
SEARCHED = {4: (2.409e9, 2.559e9), 5: (2.374e9, 2.517e9), 6: (2.337e9, 2.473e9)}


def test_band_margin_accepts_a_bracketed_search():
    margin, code = measure.band_margin(SEARCHED, codes=8)
    assert code == 5
    assert margin == pytest.approx(26e6)


def test_band_margin_refuses_a_search_stopped_short():
    with pytest.raises(MeasureError, match="code 6, next to the best code 5"):
        measure.band_margin({4: SEARCHED[4], 5: (2.374e9, 2.530e9)}, codes=8)


def test_band_margin_refuses_a_search_stopped_short_below():
    with pytest.raises(MeasureError, match="code 3, next to the best code 4"):
        measure.band_margin({4: (2.360e9, 2.500e9), 5: (2.320e9, 2.460e9)}, codes=8)


def test_band_margin_needs_no_code_past_the_last():
    margin, code = measure.band_margin({6: (2.390e9, 2.520e9), 7: (2.350e9, 2.505e9)}, codes=8)
    assert code == 7
    assert margin == pytest.approx(20e6)


def test_band_margin_needs_no_neighbour_at_a_tie():
    margin, code = measure.band_margin({4: (2.380e9, 2.5053e9)}, codes=8)
    assert code == 4
    assert margin == pytest.approx(20e6, abs=0.5e6)


def test_band_margin_refuses_a_search_where_frequency_rises_with_the_code():
    with pytest.raises(MeasureError, match="does not fall from code 4 to code 5"):
        measure.band_margin({4: SEARCHED[4], 5: (2.420e9, 2.517e9)}, codes=8)


def test_band_margin_refuses_codes_outside_the_bank():
    with pytest.raises(MeasureError, match="outside the 8 bank codes"):
        measure.band_margin({8: SEARCHED[5]}, codes=8)
