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
        for end, frequency in (("0.1", 2.38e9 + code * 5e6), ("1.1", 2.50e9 - code * 20e6)):
            time, value = carrier(0.3, 10 * NS, frequency)
            write(tmp_path / f"band_{code}_{end}.txt", time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["band", "--codes", "2"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["best_code"] == 0
    assert printed["margin_mhz"] == pytest.approx(15, abs=0.5)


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


def test_fixedleg_margin_against_regulated(tmp_path, monkeypatch, capsys):
    for name, final in (("fixedleg.txt", 0.24), ("regulated.txt", 0.30)):
        time, value = carrier(growing(final), 150 * NS)
        write(tmp_path / name, time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fixedleg"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["amplitude_mv"] == pytest.approx(240, rel=2e-3)
    assert printed["regulated_mv"] == pytest.approx(300, rel=2e-3)
    assert printed["codes_margin_pct"] == pytest.approx(20, abs=0.3)


def test_fixedleg_margin_goes_negative_above_regulated(tmp_path, monkeypatch, capsys):
    for name, final in (("fixedleg.txt", 0.33), ("regulated.txt", 0.30)):
        time, value = carrier(growing(final), 150 * NS)
        write(tmp_path / name, time, {"vdiff": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fixedleg"]) == 0
    printed = dict(figures(capsys.readouterr().out))
    assert printed["codes_margin_pct"] == pytest.approx(-10, abs=0.3)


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
