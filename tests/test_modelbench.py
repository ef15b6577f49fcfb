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
        modelbench.detector(runner, 1.2, 0.0259)


def test_laws_without_the_bank_bit_currents_fail(tmp_path, monkeypatch):
    runner = QuietRunner(tmp_path)
    monkeypatch.setattr(runner, "block", lambda name, parameters=None: "ibias_v = 0.615\ntail_c = 5.5e-13\n")
    with pytest.raises(fit.FitError, match="fixed_bits_a"):
        modelbench.laws(runner, 0.5e-3, 1.2, 0.0259)


def test_missing_ripple_table_fails(tmp_path):
    sensed = {"kfol": 0.85, "mslope": 1.5}
    with pytest.raises(waveform.WaveformError, match="missing"):
        modelbench.ripple(QuietRunner(tmp_path), sensed, 0.9, 0.0259)


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small", "fatal: x",
                                  "unrecognized parameter (kswitch) - ignored"])
def test_failed_simulation_lines_are_caught(line):
    assert modelbench.FAILED.search(f"ok\n{line}\n")


# ======================================================================
# Compare path and CPU record
# ======================================================================

def compare_output(monkeypatch, capsys, tmp_path, model_mv, transistor_mv):
    runs = []

    def oscillation(runner, label, model):
        runs.append(("osc", label))
        amplitude = model_mv if model else transistor_mv
        return {"amplitude_mv": amplitude, "frequency_mhz": 2440.0 if model else 2400.0, "supply_ma": 1.6}

    def dynamics(runner, label, model):
        runs.append(("dynamics", label))
        return {"startup_settle_ns": 25.0, "step_settle_ns": 33.0}

    monkeypatch.setattr(modelbench, "fitted", lambda: (QuietRunner(tmp_path), {}))
    monkeypatch.setattr(modelbench, "oscillation", oscillation)
    monkeypatch.setattr(modelbench, "dynamics", dynamics)
    assert modelbench.main(["--compare"]) == 0
    return fit.read_figures(capsys.readouterr().out), runs


@pytest.mark.parametrize("model_mv, transistor_mv, error", [(310.0, 300.0, 3.33333), (300.0, 310.0, 3.22581)])
def test_compare_prints_the_amplitude_error(monkeypatch, capsys, tmp_path, model_mv, transistor_mv, error):
    figures, _ = compare_output(monkeypatch, capsys, tmp_path, model_mv, transistor_mv)
    assert figures["amplitude_error_pct"][0] == pytest.approx(error, rel=1e-4)
    assert figures["frequency_error_pct"][0] == pytest.approx(1.66667, rel=1e-4)


def test_compare_runs_the_transistors_in_osc_only(monkeypatch, capsys, tmp_path):
    _, runs = compare_output(monkeypatch, capsys, tmp_path, 300.0, 300.0)
    assert runs == [("osc", "model"), ("osc", "transistors")]


def test_each_deck_leaves_its_cpu_line(monkeypatch, tmp_path):
    monkeypatch.setattr(modelbench.subprocess, "run",
                        lambda *args, **kwargs: modelbench.subprocess.CompletedProcess(args, 0, "done\n", ""))
    runner = QuietRunner(tmp_path)
    runner.run("first", "title\n.end\n")
    runner.run("second", "title\n.end\n")
    lines = (tmp_path / "cpu.txt").read_text().splitlines()
    assert [line.split()[0] for line in lines] == ["first", "second"]
    assert all(len(line.split()) == 3 and float(line.split()[1]) >= 0 for line in lines)


def test_failed_deck_still_fails_with_its_cpu_line(monkeypatch, tmp_path):
    monkeypatch.setattr(modelbench.subprocess, "run",
                        lambda *args, **kwargs: modelbench.subprocess.CompletedProcess(args, 1, "", "fatal: x\n"))
    with pytest.raises(modelbench.BenchError, match="broken"):
        QuietRunner(tmp_path).run("broken", "title\n.end\n")
    assert (tmp_path / "cpu.txt").read_text().startswith("broken")
