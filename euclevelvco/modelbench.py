# ----------------------------------------------------------------------
# modelbench.py    model fit, model run and transistor run
# ----------------------------------------------------------------------
"""Command bench at one corner: runs the block benches, fits the Verilog-A model, and runs it.

With --compare the transistors run in the same osc bench, and the model's
error is printed beside both figures. The model's start-up and step run
only without it; make records compares those with the transistors.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import fit, measure, waveform

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCH = ROOT / "bench"
OSDI = ROOT / "build" / "model" / "vco.osdi"
NANO = 1e-9
RAMP_END = 10e-9
STEP_EDGE = 160e-9
RIPPLE_START = 3e-9
TIMEOUT = 3600

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation interrupted|no such vector"
                    r"|unrecognized parameter")


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ======================================================================
# Decks
# ======================================================================

class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / "cpu.txt", "a") as record:
            record.write(f"{name:<24} {after.ru_utime - before.ru_utime:9.2f} {after.ru_stime - before.ru_stime:9.2f}\n")
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or FAILED.search(log):
            raise BenchError(f"{name}: ngspice failed, see {name}.log")
        return log

    def block(self, name, parameters=None):
        """A model/ block deck with its include tokens filled in and its .param lines set."""
        text = (MODEL / f"{name}.sp").read_text()
        for key, value in (parameters or {}).items():
            text, count = re.subn(rf"(?m)^\.param {key}=\S+$", f".param {key}={value:.6g}", text)
            if count != 1:
                raise BenchError(f"model/{name}.sp has no line '.param {key}=...'")
        for token, value in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if token not in text:
                raise BenchError(f"model/{name}.sp does not include {token}")
            text = text.replace(token, value)
        return self.run(name, text.replace("ROOT/", f"{ROOT}/"))

    def whole(self, name, bench, model, replace=None, top="vco"):
        """A whole-circuit deck on the fixture, with the transistors or the model as the top cell.

        replace maps lines of the fixture to the lines that stand in for them. top names the cell
        whose file the fixture then includes, from circuit/ or, for the model, from model/.
        """
        text = bench.read_text()
        include = ".include vco_fixture.sp"
        if include not in text:
            raise BenchError(f"{bench.name} does not include vco_fixture.sp")
        title, rest = text.split("\n", 1)
        fixture = (BENCH / "vco_fixture.sp").read_text()
        for old, new in (replace or {}).items():
            if old not in fixture.splitlines():
                raise BenchError(f"vco_fixture.sp has no line '{old}'")
            fixture = fixture.replace(old, new)
        fixture = fixture.replace(".include tank_inductor.sp", f".include {BENCH / 'tank_inductor.sp'}")
        if model:
            dut = f".include ../circuit/{top}.sp"
            if dut not in fixture:
                raise BenchError(f"vco_fixture.sp does not include ../circuit/{top}.sp")
            fixture = fixture.replace(dut, f".include {MODEL / f'{top}.sp'}")
            lines = [title, ".control", f"pre_osdi {OSDI}", ".endc", f".include {self.header}", ".include model.card"]
        else:
            fixture = fixture.replace("../circuit/", f"{ROOT}/circuit/")
            lines = [title, f".include {self.header}", f".include {self.netlist}"]
        (self.folder / f"{name}_fixture.sp").write_text(fixture)
        lines.append(rest.replace(include, f".include {name}_fixture.sp"))
        return self.run(name, "\n".join(lines))


# ======================================================================
# Block benches and fit
# ======================================================================

def tank(runner, supply):
    runner.block("tank_ac")
    points = {}
    for path in sorted(runner.folder.glob("tank_[0-7]_*.txt")):
        code, tune = path.stem.split("_")[1:]
        table = waveform.read(path, ["cell_g", "cell_b", "total_b"])
        points[(int(code), round(float(tune), 3))] = fit.resonance(table)
    on = fit.resonance(waveform.read(runner.folder / "tank_on.txt", ["cell_g", "cell_b", "total_b"]))
    return fit.fit_tank(points, supply, pair_on=on[1])


def laws(runner, elsewhere, supply, vt):
    figures = fit.read_figures(runner.block("laws_dc"))
    vbias, ctail = fit.need(figures, "ibias_v", "tail_c")
    if "fixed_bits_a" not in figures:
        raise fit.FitError("bench printed no fixed_bits_a")
    table = waveform.read(runner.folder / "laws_ctrl.txt", ["tail", "supply"])
    parameters, notes = fit.fit_tail(table["scale"], table["tail"], table["supply"], elsewhere, vbias, supply, vt)
    units, unit_notes = fit.fit_units(table["tail"][0], figures["fixed_bits_a"])
    sweeps = {}
    for path in sorted(runner.folder.glob("laws_pair_*.txt")):
        table = waveform.read(path, ["tail", "difference", "source"])
        sweeps[float(path.stem.split("_")[-1])] = (2 * table["scale"], table["tail"], table["difference"],
                                                   table["source"])
    pair, pair_notes = fit.fit_pair(sweeps, supply, vt)
    return {**parameters, **units, **pair, "ctail": ctail}, {**notes, **unit_notes, **pair_notes}


def detector(runner, supply, vt):
    log = runner.block("detector")
    figures = fit.read_figures(log)
    levels = {}
    for name, values in figures.items():
        found = re.fullmatch(r"level_(\d+)u_([\d.]+)", name)
        if not found:
            continue
        if len(values) != 3:
            raise fit.FitError(f"{name} holds {len(values)} values, not 3")
        levels[(float(found[1]) / 1e6, float(found[2]))] = tuple(values)
    network, network_notes = fit.fit_network(figures, supply)
    (coupling,) = fit.need(figures, "coupling")
    parameters, notes = fit.fit_detector(figures, levels, coupling, vt)
    return {**network, **parameters}, {**network_notes, **notes, "coupling": coupling}


def ripple(runner, sensed, coupling, vt):
    """Node swing against the differential, on the core alone with the ctrl ramp."""
    runner.block("ripple")
    table = waveform.read(runner.folder / "ripple.txt", ["v(tankp)", "v(tankn)"])
    gain = sensed["kfol"] * coupling / (sensed["mslope"] * vt)
    return fit.fit_ripple(table["scale"], table["v(tankp)"], table["v(tankn)"], gain, RIPPLE_START)


def parameters(runner):
    supply = float(environment("SIGNOFF_VDD"))
    vt = fit.thermal_voltage(float(environment("SIGNOFF_TEMP")))
    buffer, buffer_notes = fit.fit_buffer(fit.read_figures(runner.block("buffer")))
    values, notes = {**buffer}, {}
    sensed, sensed_notes = detector(runner, supply, vt)

    nodes = ripple(runner, sensed, sensed_notes.pop("coupling"), vt)

    # the OTA's offset is taken at the rep level of the detector in regulation
    reference = sensed_notes.pop("rep_level_v")
    figures = fit.read_figures(runner.block("ota", {"vrep": reference}))
    transfer = waveform.read(runner.folder / "ota_transfer.txt", ["current"])
    output = waveform.read(runner.folder / "ota_output.txt", ["current"])
    common = waveform.read(runner.folder / "ota_common.txt", ["current"])
    ota = fit.fit_ota(figures, *((table["scale"], table["current"]) for table in (transfer, output, common)),
                      reference)
    bias = fit.fit_bias(fit.read_figures(runner.block("powerup")), supply)

    # standing current that the model draws through its buffers and followers
    elsewhere = 2 * buffer_notes["buffer_standing_a"] + sensed["isdet"] + sensed["isrep"]
    for part in (tank(runner, supply), laws(runner, elsewhere, supply, vt),
                 (sensed, sensed_notes), nodes, ota, bias):
        values.update(part[0])
        notes.update(part[1])
    return fit.assemble(values, supply), notes


# ======================================================================
# Whole-circuit runs
# ======================================================================

def oscillation(runner, label, model):
    # The transistors take the osc bench's preset deck, which reads the same
    # amplitude in 90 ns. Its hold on ctrl cannot reach the model's own ctrl.
    deck = BENCH / ("osc.sp" if model else "osc_preset.sp")
    log = runner.whole(f"osc_{label}", deck, model)
    table = waveform.read(runner.folder / "osc.txt", ["vdiff"])
    (runner.folder / "osc.txt").rename(runner.folder / f"osc_{label}.txt")
    time, vdiff = table["scale"], table["vdiff"]
    supply = fit.need(fit.read_figures(log), "supply_ma")[0]
    return {"amplitude_mv": measure.final_amplitude(time, vdiff) * 1e3,
            "frequency_mhz": measure.frequency(time, vdiff, time[-1] - 20 * NANO, time[-1]) / 1e6,
            "supply_ma": supply}


def dynamics(runner, label, model):
    runner.whole(f"dynamics_{label}", MODEL / "dynamics.sp", model)
    path = runner.folder / f"dynamics_{label}.txt"
    (runner.folder / "dynamics.txt").rename(path)
    table = waveform.read(path, ["vdiff"])
    startup = measure.startup_figures(table["scale"], table["vdiff"], RAMP_END)
    step = measure.step_figures(table["scale"], table["vdiff"], STEP_EDGE, True)
    return {"startup_settle_ns": startup["settle"] / NANO, "step_settle_ns": step["settle"] / NANO}


def show(name, value):
    print(f"{name} = {value:.6g}")


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / abs(transistors)


FAILURES = (BenchError, fit.FitError, waveform.WaveformError, measure.MeasureError, OSError)


def fitted():
    """Runner in the run folder, with the model fitted and its card written there; notes of the fit."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: build it with make model")
    runner = Runner(Path(environment("SIGNOFF_DIR")))
    values, notes = parameters(runner)
    (runner.folder / "model.card").write_text(fit.card(values))
    return runner, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m euclevelvco.modelbench")
    parser.add_argument("--compare", action="store_true", help="run the transistors too")
    arguments = parser.parse_args(argv)
    try:
        runner, notes = fitted()
        model = oscillation(runner, "model", True)
        for name, value in notes.items():
            show(name, value)
        if not arguments.compare:
            model.update(dynamics(runner, "model", True))
            for name, value in model.items():
                show(name, value)
            return 0
        transistors = oscillation(runner, "transistors", False)
        for name in model:
            show(f"model_{name}", model[name])
            show(f"transistor_{name}", transistors[name])
        for name in ("amplitude_mv", "frequency_mhz"):
            show(f"{name.rsplit('_', 1)[0]}_error_pct", error_pct(model[name], transistors[name]))
    except FAILURES as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
