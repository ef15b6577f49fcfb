# ----------------------------------------------------------------------
# test_modelbench.py    model bench failures on missing or garbled input
# ----------------------------------------------------------------------

import pytest

from euclevelvco import fit, modelbench, waveform


class QuietRunner(modelbench.Runner):
    """Runner whose block decks leave only the files the test writes."""

    def __init__(self, folder):
        self.folder = folder
        self.header = "header.spice"
        self.netlist = "cells.spice"

    def block(self, name, parameters=None):
        return ""


def test_without_signoff_environment_the_bench_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(modelbench, "OSDI", tmp_path / "vco.osdi")
    (tmp_path / "vco.osdi").write_text("")
    assert modelbench.main([]) == 1


def test_without_compiled_model_the_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(modelbench, "OSDI", tmp_path / "missing.osdi")
    assert modelbench.main(["--compare"]) == 1


def deck_runner(monkeypatch, folder, name, text):
    """A runner whose model/ folder holds one deck."""
    monkeypatch.setattr(modelbench, "MODEL", folder)
    (folder / f"{name}.sp").write_text(text)
    runner = modelbench.Runner.__new__(modelbench.Runner)
    runner.folder, runner.header, runner.netlist = folder, "h", "n"
    return runner


def test_block_deck_without_header_token_fails(monkeypatch, tmp_path):
    runner = deck_runner(monkeypatch, tmp_path, "broken", "title\n.include SIGNOFF_NETLIST\n.end\n")
    with pytest.raises(modelbench.BenchError, match="SIGNOFF_HEADER"):
        runner.block("broken")


def test_block_deck_without_its_parameter_line_fails(monkeypatch, tmp_path):
    runner = deck_runner(monkeypatch, tmp_path, "ota", "title\n.include SIGNOFF_HEADER\n.include SIGNOFF_NETLIST\n.end\n")
    with pytest.raises(modelbench.BenchError, match="vrep"):
        runner.block("ota", {"vrep": 0.3})


def test_garbled_tank_table_fails(tmp_path):
    (tmp_path / "tank_0_0.1.txt").write_text("frequency cell_g cell_b total_b\n2e9 1e-4 0.0x1 -7e-3\n")
    with pytest.raises(waveform.WaveformError):
        modelbench.tank(QuietRunner(tmp_path), 1.2)


def test_missing_tank_tables_fail(tmp_path):
    with pytest.raises((fit.FitError, waveform.WaveformError)):
        modelbench.tank(QuietRunner(tmp_path), 1.2)


def test_detector_level_with_missing_value_fails(tmp_path, monkeypatch):
    runner = QuietRunner(tmp_path)
    monkeypatch.setattr(runner, "block", lambda name, parameters=None: "level_20u_0.15 = 0.147 0.258\n")
    with pytest.raises(fit.FitError, match="not 3"):
        modelbench.detector(runner, 0.0259)


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small", "fatal: x"])
def test_failed_simulation_lines_are_caught(line):
    assert modelbench.FAILED.search(f"ok\n{line}\n")
