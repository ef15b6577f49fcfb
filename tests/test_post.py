# ----------------------------------------------------------------------
# test_post.py    post-processing from written tables to figures
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import carrier
from euclevelvco import post

NS = 1e-9


def write(path, time, columns):
    names = " ".join(["time", *columns])
    rows = np.column_stack([time, *columns.values()])
    path.write_text(names + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def figures(text):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in text.strip().splitlines()]


def test_osc_prints_amplitude_and_frequency(tmp_path, monkeypatch, capsys):
    time, value = carrier(0.3, 150 * NS, 2.44e9)
    write(tmp_path / "osc.txt", time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["osc"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["amplitude_mv"] == pytest.approx(300, rel=2e-3)
    assert printed["frequency_mhz"] == pytest.approx(2440, rel=1e-3)


def test_band_prints_best_margin(tmp_path, monkeypatch, capsys):
    for code in range(2):
        for end, frequency in (("0.1", 2.38e9 - code * 20e6), ("1.1", 2.50e9 - code * 20e6)):
            time, value = carrier(0.3, 10 * NS, frequency)
            write(tmp_path / f"band_{code}_{end}.txt", time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["band", "--codes", "2"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["best_code"] == 0
    assert printed["margin_mhz"] == pytest.approx(15, abs=0.5)


def write_band(folder, tuning):
    for code, ends in tuning.items():
        for end, frequency in zip(("0.1", "1.1"), ends):
            time, value = carrier(0.3, 10 * NS, frequency)
            write(folder / f"band_{code}_{end}.txt", time, {"vdiff": value})


def test_band_reads_the_codes_a_search_ran(tmp_path, monkeypatch, capsys):
    write_band(tmp_path, {4: (2.409e9, 2.559e9), 5: (2.374e9, 2.517e9), 6: (2.337e9, 2.473e9)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["band"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert "f3_low_mhz" not in printed
    assert printed["best_code"] == 5
    assert printed["margin_mhz"] == pytest.approx(26, abs=0.5)


def test_band_fails_on_a_point_without_its_other_end(tmp_path, monkeypatch, capsys):
    write_band(tmp_path, {4: (2.409e9, 2.559e9), 5: (2.374e9, 2.517e9), 6: (2.337e9, 2.473e9)})
    (tmp_path / "band_6_1.1.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["band"]) == 1
    assert "band_6_1.1.txt: waveform file is missing" in capsys.readouterr().err


def test_band_fails_with_no_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["band"]) == 1
    assert "no bank code was measured" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, monkeypatch, cases, capsys):
    (tmp_path / "osc.txt").write_text((cases / "nonnumeric.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["osc"]) == 1
    assert "non-numeric" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", "--ramp-end", "10"]) == 1
    assert "missing" in capsys.readouterr().err


def test_step_prints_both_directions(tmp_path, monkeypatch, capsys):
    def shape(time):
        return np.where(time < 120 * NS, 0.3, np.where(time < 270 * NS, 0.321, 0.2889))
    time, value = carrier(shape, 425 * NS)
    write(tmp_path / "step.txt", time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["step", "--up", "120", "--down", "270"]) == 0
    printed = figures(capsys.readouterr().out)
    moves = [value for name, value in printed if name == "move_pct"]
    assert moves == pytest.approx([7.0, 10.0], abs=0.15)
    settles = [value for name, value in printed if name == "settle_ns"]
    assert settles == pytest.approx([0.0, 0.0], abs=0.5)


def growing(final):
    def shape(time):
        return final * np.minimum(1.0, 0.01 * np.exp(time / (3 * NS)))
    return shape


@pytest.mark.parametrize("alone, margin", [(0.24, 20.0), (0.33, -10.0)])
def test_fixedleg_margin_against_regulated(tmp_path, monkeypatch, capsys, alone, margin):
    for name, final in (("fixedleg.txt", alone), ("regulated.txt", 0.30)):
        time, value = carrier(growing(final), 150 * NS)
        write(tmp_path / name, time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fixedleg"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["amplitude_mv"] == pytest.approx(alone * 1e3, rel=2e-3)
    assert printed["regulated_mv"] == pytest.approx(300, rel=2e-3)
    assert printed["codes_margin_pct"] == pytest.approx(margin, abs=0.3)


def test_fixedleg_without_regulated_prints_no_margin(tmp_path, monkeypatch, capsys):
    time, value = carrier(growing(0.2), 150 * NS)
    write(tmp_path / "fixedleg.txt", time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fixedleg"]) == 0
    assert "codes_margin_pct" not in dict(figures(capsys.readouterr().out))


def test_fixedleg_garbled_regulated_fails(tmp_path, monkeypatch, cases, capsys):
    time, value = carrier(growing(0.2), 150 * NS)
    write(tmp_path / "fixedleg.txt", time, {"vdiff": value})
    (tmp_path / "regulated.txt").write_text((cases / "nonnumeric.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fixedleg"]) == 1
# ======================================================================
# Power-down and wake-up
# ======================================================================

def test_powerdown_prints_each_pin_and_the_sum(tmp_path, monkeypatch, capsys):
    time = np.concatenate([np.arange(0, 450, 5.0), np.arange(450, 506.5, 0.5)]) * NS
    supply = np.where(time < 400 * NS, 2e-6, 0.140e-6)
    iset = np.full_like(time, 0.030e-6)
    ibias = np.full_like(time, 0.010e-6)
    write(tmp_path / "powerdown.txt", time, {"supply": supply, "iset_pin": iset, "ibias_pin": ibias})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerdown", "--fall", "6", "--wait", "450"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["pd_current_ua"] == pytest.approx(0.140, rel=1e-3)
    assert printed["pd_vdd_ua"] == pytest.approx(0.100, rel=1e-3)
    assert printed["pd_iset_ua"] == pytest.approx(0.030, rel=1e-3)
    assert printed["pd_ibias_ua"] == pytest.approx(0.010, rel=1e-3)


def test_powerdown_window_is_checked(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 306 * NS, 307)
    ones = np.full_like(time, 1e-7)
    write(tmp_path / "powerdown.txt", time, {"supply": ones, "iset_pin": ones, "ibias_pin": ones})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerdown", "--fall", "6", "--wait", "150"]) == 1
    assert "200 ns" in capsys.readouterr().err
    assert post.main(["powerdown", "--fall", "6", "--wait", "295"]) == 1
    assert "10 ns needed" in capsys.readouterr().err


def test_powerdown_needs_every_pin(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 506 * NS, 507)
    write(tmp_path / "powerdown.txt", time, {"supply": np.full_like(time, 1e-7), "iset_pin": 0 * time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerdown", "--fall", "6", "--wait", "450"]) == 1
    assert "ibias_pin" in capsys.readouterr().err


def woken(edge, tau, before=0.0):
    """Envelope that sits at before until 100 ns ahead of edge, rests, then grows to 300 mV with tau from edge."""
    def shape(time):
        grown = 0.3 * (1 - np.exp(-np.clip(time - edge, 0, None) / tau)) + 1e-4
        return np.where(time < edge - 100 * NS, before, grown)
    return shape


def clock(time, start, vdd=1.2):
    return np.where(time >= start, np.where(np.sin(2 * np.pi * 2.44e9 * time) > 0, vdd, 0.0), 0.0)


def test_wake_prints_both_cases_in_order(tmp_path, monkeypatch, capsys):
    cases = (("wake_stale.txt", 180 * NS, 6 * NS, 0.5, 20 * NS), ("wake_settled.txt", 5 * NS, 12 * NS, 0.0, 40 * NS))
    for name, edge, tau, before, start in cases:
        time, value = carrier(woken(edge, tau, before), edge + 152 * NS, step=4e-12)
        write(tmp_path / name, time, {"vdiff": value, "v(outp)": clock(time, edge + start),
                                      "v(outn)": clock(time, edge + start / 2)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["wake", "--stale-edge", "180", "--settled-edge", "5"]) == 0
    printed = figures(capsys.readouterr().out)
    settles = [value for name, value in printed if name == "settle_ns"]
    assert settles == pytest.approx([6 * np.log(10), 12 * np.log(10)], abs=0.6)
    overshoots = [value for name, value in printed if name == "overshoot_pct"]
    assert overshoots == pytest.approx([0.0, 0.0], abs=0.2)
    buffers = [value for name, value in printed if name == "buffer_ns"]
    assert buffers == pytest.approx([20, 40], abs=1.01)


def test_wake_edge_outside_record_fails(tmp_path, monkeypatch, capsys):
    for name in ("wake_stale.txt", "wake_settled.txt"):
        time, value = carrier(0.3, 160 * NS, step=4e-12)
        write(tmp_path / name, time, {"vdiff": value, "v(outp)": clock(time, 0), "v(outn)": clock(time, 0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["wake", "--stale-edge", "180", "--settled-edge", "5"]) == 1
    assert "outside the record" in capsys.readouterr().err


def test_wake_needs_the_settled_case(tmp_path, monkeypatch, capsys):
    time, value = carrier(woken(180 * NS, 6 * NS), 332 * NS, step=4e-12)
    write(tmp_path / "wake_stale.txt", time, {"vdiff": value, "v(outp)": clock(time, 0), "v(outn)": clock(time, 0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["wake", "--stale-edge", "180", "--settled-edge", "5"]) == 1
    assert "missing" in capsys.readouterr().err


# ======================================================================
# Divider
# ======================================================================

def square(time, frequency, delay=0.0):
    return 0.6 + 0.6 * np.tanh(np.sin(2 * np.pi * frequency * (time - delay)) * 20)


def divider_columns(time, clock, stalled=False):
    output = clock / 2
    lag = 0.25 / output
    columns = {"v(clkp)": square(time, clock), "v(clkn)": square(time, clock, 0.5 / clock),
               "v(ip)": square(time, output), "v(in)": square(time, output, 0.5 / output),
               "v(qp)": square(time, output, lag), "v(qn)": square(time, output, lag + 0.5 / output)}
    if stalled:
        columns["v(qp)"] = np.full_like(time, 1.2)
        columns["v(qn)"] = np.zeros_like(time)
    return columns


def test_divide_prints_ratio_and_quadrature(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 20 * NS, 1e-12)
    write(tmp_path / "divide.txt", time, divider_columns(time, 3e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["divide"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["ratio"] == pytest.approx(2.0, abs=1e-3)
    assert printed["quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert printed["duty_dev_pct"] == pytest.approx(0.0, abs=0.05)
    assert printed["swing_pct"] == pytest.approx(100.0, abs=0.1)


def test_divide_of_a_stalled_output_prints_a_failing_ratio(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 20 * NS, 1e-12)
    write(tmp_path / "divide.txt", time, divider_columns(time, 3e9, stalled=True))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["divide"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert list(printed) == ["ratio"]
    assert printed["ratio"] == pytest.approx(20.0, abs=0.01)


def test_divide_needs_every_output(tmp_path, monkeypatch):
    time = np.arange(0, 20 * NS, 1e-12)
    columns = divider_columns(time, 3e9)
    del columns["v(qn)"]
    write(tmp_path / "divide.txt", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["divide"]) == 1


def test_osc_with_the_divider(tmp_path, monkeypatch, capsys):
    time, value = carrier(0.3, 90 * NS, 2.44e9)
    write(tmp_path / "osc.txt", time, {"vdiff": value})
    quad = np.arange(80 * NS, 90 * NS, 1e-12)
    columns = divider_columns(quad, 2.44e9)
    columns["v(outp)"] = columns.pop("v(clkp)")
    columns["v(outn)"] = columns.pop("v(clkn)")
    write(tmp_path / "quad.txt", quad, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["osc", "--quad", "quad.txt"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["quad_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert printed["quad_error_deg"] == pytest.approx(0.0, abs=0.05)


def quadwake(tmp_path, monkeypatch, capsys, time, columns):
    """Runs post quadwake on the carrier and outputs, with the en edge at 5 ns."""
    vdiff = columns.pop("v(clkp)") - columns.pop("v(clkn)")
    write(tmp_path / "quad_wake.txt", time, {"vdiff": vdiff, **columns})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["quadwake", "--edge", "5"]) == 0
    return dict(figures(capsys.readouterr().out))


def test_quadwake_prints_wake_time(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 140 * NS, 1e-12)
    columns = divider_columns(time, 2.44e9)
    start = time < 30 * NS
    for name in ("v(ip)", "v(in)", "v(qp)", "v(qn)"):
        columns[name][start] = 0.0
    printed = quadwake(tmp_path, monkeypatch, capsys, time, columns)
    assert printed["wake_ns"] == pytest.approx(25.0, abs=1.0)
    assert printed["ratio"] == pytest.approx(2.0, abs=1e-3)


def test_quadwake_that_slips_cycles_prints_its_ratio_alone(tmp_path, monkeypatch, capsys):
    # Q stalls from 100 ns on: the ratio fails its row, and no quadrature figure is printed.
    time = np.arange(0, 140 * NS, 1e-12)
    columns = divider_columns(time, 2.44e9)
    stalled = time > 100 * NS
    columns["v(qp)"][stalled] = 1.2
    columns["v(qn)"][stalled] = 0.0
    printed = quadwake(tmp_path, monkeypatch, capsys, time, columns)
    assert list(printed) == ["wake_ns", "ratio"]
    assert printed["ratio"] > 2.01

