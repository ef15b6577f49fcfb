# ----------------------------------------------------------------------
# test_quadrature_record.py    quadrature record on written waveforms
# ----------------------------------------------------------------------
import numpy as np
import pytest

from euclevelvco import measure, records

NS = 1e-9
STEP = 1e-12
SUPPLY = 1.2


def square(time, frequency, delay=0.0, duty=0.5, edge=20e-12):
    """Rail-to-rail square wave with linear edges, rising at delay."""
    phase = np.mod((time - delay) * frequency, 1.0) / frequency
    high = duty / frequency
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return SUPPLY * (rise - fall)


def lo_table(lag_deg=90.0, duty=0.5, carrier=2.44e9, stop=30 * NS):
    time = np.arange(0, stop, STEP)
    output = carrier / 2
    delay = lag_deg / 360 / output
    inphase = square(time, output, duty=duty)
    quadrature = square(time, output, delay=delay, duty=duty)
    clock = square(time, carrier)
    return {
        "scale": time,
        "vdiff": 0.3 * np.sin(2 * np.pi * carrier * time + 0.3),
        "iplus": inphase,
        "iminus": SUPPLY - inphase,
        "qplus": quadrature,
        "qminus": SUPPLY - quadrature,
        "clockp": clock,
        "clockn": SUPPLY - clock,
    }


def test_ideal_quadrature():
    figures = records.quadrature_figures(lo_table(), SUPPLY)
    assert figures["carrier_mhz"] == pytest.approx(2440, rel=1e-4)
    assert figures["i_mhz"] == pytest.approx(1220, rel=1e-4)
    assert figures["ratio"] == pytest.approx(2, rel=1e-3)
    assert figures["quad_error_deg"] < 0.05
    for name in records.QUAD_OUTPUTS + ("clockp", "clockn"):
        assert figures[f"duty_{name}_pct"] == pytest.approx(50, abs=0.05)
    assert figures["swing_pct"] == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("lag", [87.0, 93.0])
def test_quadrature_error_known_answer(lag):
    figures = records.quadrature_figures(lo_table(lag_deg=lag), SUPPLY)
    assert figures["quad_error_deg"] == pytest.approx(3, abs=0.05)


def test_duty_known_answer():
    figures = records.quadrature_figures(lo_table(duty=0.52), SUPPLY)
    assert figures["duty_iplus_pct"] == pytest.approx(52, abs=0.05)
    assert figures["duty_iminus_pct"] == pytest.approx(48, abs=0.05)
    assert figures["duty_qplus_pct"] == pytest.approx(52, abs=0.05)


def stopped(table):
    table["qplus"] = np.zeros_like(table["qplus"])
    table["qminus"] = np.full_like(table["qminus"], SUPPLY)
    return table


def test_outputs_that_stop_give_no_quadrature():
    figures = records.quadrature_figures(stopped(lo_table()), SUPPLY)
    assert figures["ratio"] == pytest.approx(20, rel=1e-3)
    assert "quad_error_deg" not in figures and "duty_iplus_pct" not in figures
    assert figures["duty_clockp_pct"] == pytest.approx(50, abs=0.05)
    assert figures["swing_pct"] == pytest.approx(0, abs=0.1)


def test_table_marks_missing_figures():
    results = {"model": records.quadrature_figures(lo_table(), SUPPLY),
               "transistors": records.quadrature_figures(stopped(lo_table()), SUPPLY)}
    lines = records.quadrature_table(results).splitlines()
    assert lines[0].split() == ["figure", "model", "transistors"]
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:len(records.QUAD_FIGURES) + 1]}
    assert list(rows) == list(records.QUAD_FIGURES)
    assert rows["quad_error_deg"][1] == "-"
    assert float(rows["ratio"][0]) == pytest.approx(2, rel=1e-3)
    assert lines[-1].startswith("transistors: the outputs do not divide by two")


def test_fixture_holds_the_replaced_lines():
    fixture = (records.modelbench.BENCH / "vco_fixture.sp").read_text().splitlines()
    for line in records.QUAD_FIXTURE:
        assert line in fixture
