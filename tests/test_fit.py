# ----------------------------------------------------------------------
# test_fit.py    model parameter fits on known answers
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from euclevelvco import fit

VT = fit.thermal_voltage(27)


# ======================================================================
# Bench output
# ======================================================================

def test_read_figures_takes_names_and_values():
    figures = fit.read_figures("noise\ncoupling = 0.9\nlevel_20u_0.15 = 0.147 0.258 0.2583\nx = y\n")
    assert figures["coupling"] == [0.9]
    assert figures["level_20u_0.15"] == [0.147, 0.258, 0.2583]
    assert "x" not in figures


def test_read_figures_rejects_not_finite():
    with pytest.raises(fit.FitError):
        fit.read_figures("coupling = nan\n")


def test_garbled_figure_counts_as_missing():
    figures = fit.read_figures("coupling = 0.9O7\n")
    with pytest.raises(fit.FitError, match="coupling"):
        fit.need(figures, "coupling")


# ======================================================================
# Tank
# ======================================================================

def tank_table(capacitance, conductance, inductance=4e-9, series=5.02):
    frequency = np.linspace(2.0e9, 3.0e9, 26)
    omega = 2 * math.pi * frequency
    inductor = 1 / (series + 1j * omega * inductance)
    cell = conductance + 1j * omega * capacitance
    return {"scale": frequency, "cell_g": cell.real * np.ones_like(omega), "cell_b": cell.imag,
            "total_b": (cell + inductor).imag}


def test_resonance_known_tank():
    f0, capacitance, conductance = fit.resonance(tank_table(1.1e-12, 1e-4))
    expected = math.sqrt(1 / (4e-9 * 1.1e-12) - (5.02 / 4e-9) ** 2) / (2 * math.pi)
    assert f0 == pytest.approx(expected, rel=1e-3)
    assert capacitance == pytest.approx(1.1e-12, rel=1e-3)
    assert conductance == pytest.approx(1e-4, rel=1e-3)


def test_resonance_outside_sweep_fails():
    with pytest.raises(fit.FitError):
        fit.resonance(tank_table(3e-12, 1e-4))


def known_tank():
    return {"cfix": 850e-15, "cvar": 120e-15, "vvar": 0.5, "wvar": 0.12,
            "cbit0": 33e-15, "cbit1": 69e-15, "cbit2": 142e-15,
            "gfix": 50e-6, "gvar": 10e-6, "gbit0": 10e-6, "gbit1": 20e-6, "gbit2": 40e-6}


def tank_points(values, supply=1.2):
    points = {}
    for code in range(8):
        for tune in np.round(np.linspace(0.1, 1.1, 11 if code == 0 else 5), 3):
            select = fit.bits(code)
            share = fit.varactor_share(supply, tune, values["vvar"], values["wvar"])
            capacitance = (values["cfix"] + select @ [values["cbit0"], values["cbit1"], values["cbit2"]]
                           + values["cvar"] * share)
            peak = 1 / np.cosh((supply - tune - values["vvar"]) / values["wvar"]) ** 2
            conductance = (values["gfix"] + values["gvar"] * peak
                           + select @ [values["gbit0"], values["gbit1"], values["gbit2"]])
            points[(code, float(tune))] = (2.4e9, float(capacitance), float(conductance))
    return points


def test_fit_tank_recovers_known_values():
    values = known_tank()
    points = tank_points(values)
    points[(4, 0.6)] = points[(4, 0.6)]
    fitted, notes = fit.fit_tank(points, 1.2)
    for key in ("cfix", "cvar", "cbit0", "cbit1", "cbit2"):
        assert fitted[key] == pytest.approx(values[key], rel=0.01), key
    assert fitted["vvar"] == pytest.approx(0.5, abs=0.01)
    for key in ("gfix", "gbit0", "gbit1", "gbit2"):
        assert fitted[key] == pytest.approx(values[key], rel=0.05), key
    assert notes["tank_fit_error_pct"] < 0.1


def test_fit_tank_adds_pair_capacitance():
    points = tank_points(known_tank())
    points[(4, 0.6)] = (2.4e9, 1.1e-12, 1e-4)
    fitted, notes = fit.fit_tank(points, 1.2, pair_on=1.107e-12)
    assert notes["pair_capacitance_ff"] == pytest.approx(7.0, abs=0.01)


def test_fit_tank_needs_every_code():
    points = {key: value for key, value in tank_points(known_tank()).items() if key[0] != 5}
    with pytest.raises(fit.FitError, match="codes"):
        fit.fit_tank(points, 1.2)


# ======================================================================
# Pair and tail
# ======================================================================

def test_fit_tail_recovers_regulated_leg():
    ctrl = np.arange(0, 0.91, 0.01)
    regulated = 1e-3 * np.log1p(np.exp((ctrl - 0.2) / (2 * 1.25 * VT))) ** 2
    tail = 0.4e-3 + regulated - regulated[0]
    supply = tail + 1e-3
    fitted, notes = fit.fit_tail(ctrl, tail, supply, 0.6e-3, 0.61, 1.2, VT)
    assert fitted["kfix"] == pytest.approx(40, rel=0.01)
    assert fitted["vreg"] == pytest.approx(0.2, abs=0.02)
    assert fitted["nreg"] == pytest.approx(1.25, rel=0.05)
    assert fitted["istat"] == pytest.approx(1e-3 - 30e-6 - 0.6e-3, rel=1e-6)
    assert fitted["ibref"] == pytest.approx(10e-6 + 0.59e-6, rel=1e-9)


def test_fit_tail_needs_ctrl_from_zero():
    ctrl = np.arange(0.1, 0.9, 0.01)
    with pytest.raises(fit.FitError):
        fit.fit_tail(ctrl, np.ones_like(ctrl) * 1e-3, np.ones_like(ctrl) * 2e-3, 0.3e-3, 0.6, 1.2, VT)


def test_fit_units_counts_each_bit():
    fitted, notes = fit.fit_units(0.32e-3, [0.344e-3, 0.344e-3, 0.388e-3])
    assert [fitted[f"kbit{bit}"] for bit in range(3)] == pytest.approx([2.4, 2.4, 6.8], rel=1e-6)
    assert notes["fixed_leg_code7_ma"] == pytest.approx(0.436, rel=1e-6)


def test_fit_units_bit_that_lowers_the_leg_fails():
    with pytest.raises(fit.FitError, match="bit 1"):
        fit.fit_units(0.32e-3, [0.344e-3, 0.30e-3, 0.388e-3])


def test_fit_units_needs_three_bits():
    with pytest.raises(fit.FitError, match="3 needed"):
        fit.fit_units(0.32e-3, [0.344e-3, 0.388e-3])


def pair_sweeps(swapped=False, specific=4.5e-4, threshold=0.21, slope=1.3, supply=1.2):
    sweeps = {}
    for hold, source in ((0.0, 0.76), (0.45, 0.737)):
        vdiff = np.linspace(-0.6, 0.6, 61)
        first = fit.ekv(supply - vdiff / 2, source, specific, threshold, slope, VT)
        second = fit.ekv(supply + vdiff / 2, source, specific, threshold, slope, VT)
        split = first - second if swapped else second - first
        sweeps[hold] = (vdiff, first + second, split, np.full_like(vdiff, source))
    return sweeps


def test_fit_pair_recovers_device():
    fitted, notes = fit.fit_pair(pair_sweeps(), 1.2, VT)
    assert fitted["npair"] == pytest.approx(1.3, rel=0.01)
    assert fitted["vpair"] == pytest.approx(0.21, abs=0.005)
    assert notes["pair_fit_error_pct"] < 0.1


def test_fit_pair_swapped_difference_fails_to_fit():
    fitted, notes = fit.fit_pair(pair_sweeps(swapped=True), 1.2, VT)
    assert notes["pair_fit_error_pct"] > 50


# ======================================================================
# Detector
# ======================================================================

NETWORK = (21e3, 0.2e-12, 18e-15, 1.2e3, 0.75e-12)
STRING = {"ksw": 7.5e-3, "vsw": 0.465, "rset": 4.63e3, "rbot": 23.96e3}
SUPPLY = 1.2


def string_figures(values=STRING):
    return {f"string_{current}u": list(fit.string_point(values, SUPPLY, current * 1e-6)[:3]) for current in (20, 22)}


def test_string_point_counts_the_pin_resistor():
    plain = {"ksw": 1e3, "vsw": 0.0, "rset": 5e3, "rbot": 25e3}
    pin, tapr, tapf, conductance, _ = fit.string_point(plain, SUPPLY)
    flowing = (20e-6 + SUPPLY / 1e6) / (1 + 30e3 / 1e6)
    assert tapf == pytest.approx(flowing * 25e3, rel=1e-6)
    assert tapr == pytest.approx(flowing * 30e3, rel=1e-6)
    assert pin - tapr == pytest.approx(flowing / conductance, rel=1e-6)


def test_fit_string_recovers_switch():
    fitted, notes = fit.fit_string(string_figures(), SUPPLY)
    for key, value in STRING.items():
        assert fitted[key] == pytest.approx(value, rel=1e-4), key
    assert 800 < notes["switch_ohm"] < 1200


def test_fit_string_switch_that_opens_as_the_pin_rises_fails():
    figures = string_figures()
    pin, tapr, tapf = figures["string_22u"]
    figures["string_22u"] = [pin + 0.02, tapr, tapf]
    with pytest.raises(fit.FitError, match="conduct more"):
        fit.fit_string(figures, SUPPLY)


def test_string_levels_need_both_currents():
    figures = string_figures()
    del figures["string_22u"]
    with pytest.raises(fit.FitError, match="string levels"):
        fit.string_levels(figures)


def network_figures(values=NETWORK):
    *_, conductance, transconductance = fit.string_point(STRING, SUPPLY)
    string = (conductance, transconductance, STRING["rset"], STRING["rbot"])
    carrier, low = 2 * math.pi * fit.CARRIER, 2 * math.pi * fit.LOW_FREQUENCY
    high = fit.network(values, string, carrier, "tank")
    tank = fit.network(values, string, low, "tank")
    pin = fit.network(values, string, low, "pin")
    replica = pin[4] / pin[0]
    return {
        **string_figures(),
        "coupling": [high[2].real], "load_f": [values[1] * (1 - high[2]).real],
        "gate_re": [tank[2].real], "gate_im": [tank[2].imag],
        "pin_g": [(1 / pin[0]).real], "pin_b": [(1 / pin[0]).imag],
        "replica_re": [replica.real], "replica_im": [replica.imag],
    }


def test_fit_network_recovers_values():
    fitted, notes = fit.fit_network(network_figures(), SUPPLY)
    assert fitted["rset"] == pytest.approx(STRING["rset"], rel=1e-4)
    assert fitted["rbot"] == pytest.approx(STRING["rbot"], rel=1e-4)
    for key, value in zip(("rgate", "ccouple", "cgate", "rgrep", "crep"), NETWORK):
        assert fitted[key] == pytest.approx(value, rel=0.03), key
    assert notes["network_fit_residual"] < 1e-3


def test_replica_tap_moves_more_than_the_pin():
    # the switch conducts more as the pin rises
    pin = fit.network(NETWORK, (1.07e-3, 0.14e-3, 4.63e3, 23.96e3), 2 * math.pi * 1e6, "pin")
    assert (pin[5] / pin[0]).real == pytest.approx(1.095, abs=0.005)


def test_fit_network_missing_figure_fails():
    figures = network_figures()
    del figures["replica_im"]
    with pytest.raises(fit.FitError, match="replica_im"):
        fit.fit_network(figures, SUPPLY)


def detector_case(kfol=0.79, krep=0.81, slope=1.3, coupling=0.9, offset=-0.19, rep_offset=-0.22):
    vtm = slope * VT
    figures = network_figures()
    levels = {}
    for current in (20e-6, 22e-6):
        _, tapr, tapf = figures[f"string_{round(current * 1e6)}u"]
        for drive in (0.0, 0.08, 0.12, 0.15, 0.18, 0.22):
            amplitude = drive * 0.983
            det = kfol * tapf + offset + vtm * fit.log_bessel(kfol * coupling * amplitude / vtm)
            rep = krep * tapr + rep_offset
            levels[(current, drive)] = (amplitude, float(det), rep)
    step = np.linspace(0.02, 0.08, 301)
    rise = lambda push, sink, hold: hold * np.trapezoid(1 / (push - sink * (1 - np.exp(-step / vtm))), step)
    figures.update({"sink_det_a": [17.6e-6], "sink_rep_a": [77e-6], "push_det_a": [200e-6], "push_rep_a": [400e-6],
                    "det_rise_s": [rise(200e-6, 17.6e-6, 0.6e-12)], "rep_rise_s": [rise(400e-6, 77e-6, 2.4e-12)]})
    return figures, levels


def test_fit_detector_recovers_followers():
    figures, levels = detector_case()
    fitted, notes = fit.fit_detector(figures, levels, 0.9, VT)
    assert fitted["kfol"] == pytest.approx(0.79, rel=0.01)
    assert fitted["krep"] == pytest.approx(0.81, rel=1e-6)
    assert fitted["mslope"] == pytest.approx(1.3, rel=0.02)
    assert fitted["chdet"] == pytest.approx(0.6e-12, rel=0.01)
    assert fitted["chrep"] == pytest.approx(2.4e-12, rel=0.01)
    assert notes["detector_fit_error_mv"] < 0.05


def test_fit_detector_levels_need_string_levels():
    figures, levels = detector_case()
    levels = {(current * 1.05, drive): value for (current, drive), value in levels.items()}
    with pytest.raises(fit.FitError, match="string levels"):
        fit.fit_detector(figures, levels, 0.9, VT)


def test_fit_detector_needs_two_setpoints():
    figures, levels = detector_case()
    levels = {key: value for key, value in levels.items() if key[0] == 20e-6}
    with pytest.raises(fit.FitError, match="setpoint"):
        fit.fit_detector(figures, levels, 0.9, VT)


# ======================================================================
# Tank nodes
# ======================================================================

def swept_nodes(ripple, start=0.2, stop=0.4, span=20e-9, step=1e-12):
    """Tank nodes over a differential peak A swept linearly, each carrying ripple A^2 cos(2 wt) of common mode."""
    time = np.arange(0, span, step)
    peak = start + (stop - start) * time / span
    phase = 2 * math.pi * fit.CARRIER * time
    vdiff = peak * np.cos(phase)
    common = 1.2 + ripple * peak ** 2 * np.cos(2 * phase)
    return time, common + vdiff / 2, common - vdiff / 2


def expected_kripple(ripple, gain, peak=0.3):
    """First-order kripple for ripple B = ripple A^2: the node's follower mean against the model's at A."""
    phase = np.linspace(0, 2 * math.pi, 20001)[:-1]
    weight = np.exp(gain * peak / 2 * np.cos(phase))
    node = np.mean(weight * np.cos(2 * phase)) / np.mean(weight)
    model = np.mean(weight * np.cos(phase) * np.abs(np.cos(phase))) / np.mean(weight)
    return 2 * ripple * node / model


@pytest.mark.parametrize("ripple", [-0.1, 0.05])
def test_fit_ripple_recovers_common_mode(ripple):
    fitted, notes = fit.fit_ripple(*swept_nodes(ripple), 20.0, 1e-9)
    assert fitted["kripple"] == pytest.approx(expected_kripple(ripple, 20.0), rel=0.1)
    assert notes["node_offset_mv"] == pytest.approx(ripple * 0.09 * 1e3, rel=0.05)


def test_fit_ripple_without_common_mode_is_zero():
    fitted, notes = fit.fit_ripple(*swept_nodes(0.0), 20.0, 1e-9)
    assert abs(fitted["kripple"]) < 0.01 * abs(expected_kripple(-0.1, 20.0))
    assert abs(notes["node_offset_mv"]) < 0.05


def test_fit_ripple_sweep_short_of_the_range_fails():
    with pytest.raises(fit.FitError, match="spans"):
        fit.fit_ripple(*swept_nodes(-0.1, 0.2, 0.3), 20.0, 1e-9)


def test_fit_ripple_record_ending_before_its_reading_fails():
    with pytest.raises(fit.FitError, match="ends"):
        fit.fit_ripple(*swept_nodes(-0.1), 20.0, 25e-9)


# ======================================================================
# OTA and buffer
# ======================================================================

def ota_case(limit=37e-6, gm=0.186e-3, shift=0.0037, reference=0.3):
    difference = np.arange(-0.3, 0.3, 0.002)
    current = limit * np.tanh(gm * (shift - difference) / limit)
    level = np.arange(0.1, 0.8, 0.01)
    flowing = -(level - 0.4) / 200e3
    common = np.arange(0.05, 0.9, 0.01)
    falling = 17e-6 * 0.5 * (1 + np.tanh((0.78 - common) / 0.06))
    figures = {"ceiling_v": [0.75], "floor_v": [0.05], "balance_v": [reference + shift]}
    for voltage in np.arange(0, 0.76, 0.05):
        figures[f"held_c_{voltage:.2g}"] = [0.5e-12 + 0.8e-12 * 0.5 * (1 + math.tanh((voltage - 0.23) / 0.15))]
    return figures, (difference, current), (level, flowing), (common, falling)


def test_fit_ota_recovers_amplifier():
    fitted, notes = fit.fit_ota(*ota_case(), 0.3)
    assert fitted["iota"] == pytest.approx(37e-6, rel=0.01)
    assert fitted["gmota"] == pytest.approx(0.186e-3, rel=0.01)
    assert fitted["vos"] == pytest.approx(0.0037, abs=1e-9)
    assert fitted["rota"] == pytest.approx(200e3, rel=0.01)
    assert fitted["vcmota"] == pytest.approx(0.78, abs=0.005)
    assert fitted["cdom"] == pytest.approx(0.5e-12, rel=0.02)
    assert fitted["cdomon"] == pytest.approx(0.8e-12, rel=0.02)


def test_fit_ota_sign_of_transfer_matters():
    figures, (difference, current), output, common = ota_case()
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.fit_ota(figures, (difference, -current), output, common, 0.3)


def test_fit_ota_offset_is_taken_against_rep():
    fitted, notes = fit.fit_ota(*ota_case(shift=-0.002, reference=0.25), 0.25)
    assert fitted["vos"] == pytest.approx(-0.002, abs=1e-9)


def test_fit_ota_common_mode_must_reach_the_ceiling():
    figures, transfer, output, (common, falling) = ota_case()
    with pytest.raises(fit.FitError, match="common-mode"):
        fit.fit_ota(figures, transfer, output, (common[:40], falling[:40]), 0.3)


def test_fit_bias_known_lags():
    supply = 1.2
    enable = lambda moment: 0.5 * (1 + math.tanh((supply * min(moment / fit.RAMP, 1) - 0.7) / 0.05))
    source = lambda moment: enable(moment) * min(moment / fit.RAMP, 1)
    biasn = fit.lag_settle(2e-9, source)
    fitted, _ = fit.fit_bias({"biasn_settle_s": [biasn], "pbias_settle_s": [biasn + 5e-9]}, supply)
    assert fitted["tbias"] == pytest.approx(2e-9, rel=0.02)
    assert fitted["tota"] > 2e-9


def test_fit_bias_before_the_ramp_fails():
    with pytest.raises(fit.FitError):
        fit.fit_bias({"biasn_settle_s": [3e-9], "pbias_settle_s": [20e-9]}, 1.2)


def test_fit_buffer_known_edge():
    resistance = 1.46e3
    rise = math.log(4) * resistance * fit.OUTPUT_LOAD
    fitted, notes = fit.fit_buffer({"gain": [24.0], "rise_s": [rise], "supply_a": [0.37e-3], "standing_a": [0.3e-3]})
    assert fitted["rbuf"] == pytest.approx(resistance, rel=1e-6)
    assert fitted["abuf"] == pytest.approx(24 * abs(1 + 2j * math.pi * fit.CARRIER * resistance * fit.OUTPUT_LOAD))
    assert notes["buffer_standing_a"] == 0.3e-3


# ======================================================================
# Card
# ======================================================================

def test_assemble_removes_network_load():
    values = dict(known_tank())
    values.update(dict(zip(("rgate", "ccouple", "cgate", "rgrep", "crep"), NETWORK)))
    values.update(STRING)
    assembled = fit.assemble(values, SUPPLY)
    assert 5e-15 < values["cfix"] - assembled["cfix"] < 12e-15
    assert assembled["gfix"] <= values["gfix"]


def test_card_lists_every_parameter():
    text = fit.card({"cfix": 8.5e-13, "abuf": 26.3})
    assert text.splitlines()[0] == ".model vco_fit vco_model"
    assert "+ abuf     = 2.630000e+01" in text
    with pytest.raises(fit.FitError):
        fit.card({"cfix": float("inf")})
