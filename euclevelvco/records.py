# ----------------------------------------------------------------------
# records.py    records too long for CI, on the fitted model
# ----------------------------------------------------------------------
"""Command bench at one corner: fits the model from its block benches, then runs one record.

tuning      frequency over eight codes and 21 vtune points
envelopes   start-up and setpoint steps of +10% and -10%; wake-up after 100 ns of power-down
modes       bank code 0 to 7 and back, vtune steps of 1 V
quadrature  the LO generator vco_quad at code 4, vtune 0.6 V: carrier, I and Q

With --transistors, envelopes, modes and quadrature run the transistors in the same deck too.
Each record writes its table into the run folder and prints its figures.
"""

import argparse
import sys

import numpy as np

from . import measure, modelbench, waveform
from .modelbench import MODEL, NANO, BenchError, environment, show

TUNES = [round(0.1 + 0.05 * step, 2) for step in range(21)]
STEPS = ((120e-9, True, "up"), (270e-9, False, "down"))

# en falls and rises in model/wake.sp
SLEEP, WAKE = 150e-9, 250e-9

# times of the mode changes in model/modes.sp
EVENTS = ((150e-9, "code_0_to_7"), (300e-9, "vtune_up"), (450e-9, "vtune_down"), (600e-9, "code_7_to_0"))
RECOVERY = 150e-9

# vco_quad in place of the fixture's vco, with the 20 fF loads moved to its outputs
QUAD_FIXTURE = {
    ".include ../circuit/vco.sp": ".include ../circuit/vco_quad.sp",
    "Xdut       vdd 0 tankp tankn vtune band2 band1 band0 iset ibias outp outn en   vco":
        "Xdut       vdd 0 tankp tankn vtune band2 band1 band0 iset ibias en ip in qp qn   vco_quad",
    "Xloadp     outp  0  cparasitic  c={cnext}":
        "Xloadip    ip  0  cparasitic  c=20f\nXloadin    in  0  cparasitic  c=20f",
    "Xloadn     outn  0  cparasitic  c={cnext}":
        "Xloadqp    qp  0  cparasitic  c=20f\nXloadqn    qn  0  cparasitic  c=20f",
}
QUAD_OUTPUTS = ("iplus", "iminus", "qplus", "qminus")
QUAD_WINDOW = 20e-9
QUAD_SWING = 5e-9
QUAD_PERIODS = 10
QUAD_RATIO_TOLERANCE = 0.01
QUAD_FIGURES = ("carrier_mhz", "i_mhz", "ratio", "quad_error_deg") \
    + tuple(f"duty_{name}_pct" for name in QUAD_OUTPUTS + ("clockp", "clockn")) + ("swing_pct",)


def write_table(path, header, rows):
    lines = ["  ".join(f"{name:>14}" for name in header)]
    lines += ["  ".join(f"{value:14.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ======================================================================
# Quadrature figures
# ======================================================================

def quadrature_figures(table, supply):
    """Carrier, I, division ratio, quadrature error, duty and swing from a quad.sp table.

    Ratio, error and duty are the divider rows' own measurements, over the last ten output periods.
    Outputs that do not divide by two get no I frequency, quadrature error or output duty.
    """
    time = table["scale"]
    inphase = table["iplus"] - table["iminus"]
    quadrature = table["qplus"] - table["qminus"]
    figures = {
        "carrier_mhz": measure.frequency(time, table["vdiff"], time[-1] - QUAD_WINDOW, time[-1]) / 1e6,
        "ratio": measure.divide_ratio(time, table["vdiff"], [inphase, quadrature]),
    }
    if abs(figures["ratio"] - 2) < QUAD_RATIO_TOLERANCE:
        figures["i_mhz"] = measure.frequency(time, inphase, time[-1] - QUAD_WINDOW, time[-1]) / 1e6
        outputs = measure.divider_outputs(time, [table[name] for name in QUAD_OUTPUTS], supply, QUAD_SWING)
        figures["quad_error_deg"] = outputs["quad_error_deg"]
        for name, duty in zip(QUAD_OUTPUTS, outputs["duty_pct"]):
            figures[f"duty_{name}_pct"] = duty
    for name in ("clockp", "clockn"):
        figures[f"duty_{name}_pct"] = measure.duty_pct(time, table[name])
    last = time >= time[-1] - QUAD_SWING
    figures["swing_pct"] = min(np.ptp(table[name][last]) for name in QUAD_OUTPUTS) / supply * 100
    return figures


def quadrature_table(results):
    """The record's table, one column a run; a dash marks a figure that a run could not give."""
    labels = list(results)
    lines = [f"{'figure':<20}" + "".join(f"{label:>14}" for label in labels)]
    for name in QUAD_FIGURES:
        values = [results[label].get(name) for label in labels]
        lines.append(f"{name:<20}" + "".join(f"{'-':>14}" if value is None else f"{value:14.6g}"
                                             for value in values))
    for label in labels:
        if "i_mhz" not in results[label]:
            lines += ["", f"{label}: the outputs do not divide by two over the last {2 * QUAD_PERIODS} carrier periods,"
                          f" and a ratio of {2 * QUAD_PERIODS} means that they did not toggle there."]
    return "\n".join(lines) + "\n"


# ======================================================================
# Records
# ======================================================================

def tuning(runner, transistors):
    if transistors:
        raise BenchError("the tuning record runs the model alone; the band bench gives the transistor points")
    runner.whole("tuning_model", MODEL / "tuning.sp", True)
    rows = []
    for code in range(8):
        paths = {round(float(path.stem.split("_")[2]), 3): path for path in runner.folder.glob(f"tuning_{code}_*.txt")}
        if sorted(paths) != TUNES:
            raise BenchError(f"code {code}: tuning points {sorted(paths)}, not the 21 of the deck")
        for tune in TUNES:
            path = paths[tune]
            table = waveform.read(path, ["vdiff"])
            time, vdiff = table["scale"], table["vdiff"]
            frequency = measure.frequency(time, vdiff, time[-1] - 5 * NANO, time[-1])
            rows.append((code, tune, frequency / 1e6, measure.final_amplitude(time, vdiff, 5 * NANO) * 1e3))
            path.unlink()
    write_table(runner.folder / "tuning.txt", ("code", "vtune_v", "frequency_mhz", "amplitude_mv"), rows)
    frequency = {(code, tune): megahertz * 1e6 for code, tune, megahertz, _ in rows}
    margin, best = measure.band_margin({code: (frequency[(code, TUNES[0])], frequency[(code, TUNES[-1])])
                                        for code in range(8)})
    show("model_band_margin_mhz", margin / 1e6)
    show("model_best_code", best)


def envelope_table(runner, label):
    table = waveform.read(runner.folder / "steps.txt", ["vdiff"])
    (runner.folder / "steps.txt").rename(runner.folder / f"steps_{label}.txt")
    times, peaks = measure.envelope(table["scale"], table["vdiff"])
    figures = {}

    # start-up up to the first step, which falls inside its usual 150 ns window
    ramp_end, edge = modelbench.RAMP_END, STEPS[0][0]
    final = measure.mean_over(times, peaks, edge - 20e-9, edge)
    figures["amplitude_mv"] = final * 1e3
    figures["startup_settle_ns"] = measure.settle_time(times, peaks, final, 0.1 * final, ramp_end, edge) / NANO
    figures["startup_overshoot_pct"] = measure.overshoot_pct(times, peaks, final, ramp_end, edge)
    for edge, rising, label_step in STEPS:
        step = measure.step_figures(table["scale"], table["vdiff"], edge, rising)
        figures[f"step_{label_step}_settle_ns"] = step["settle"] / NANO
        figures[f"step_{label_step}_overshoot_pct"] = step["overshoot"]
        figures[f"step_{label_step}_amplitude_mv"] = step["after"] * 1e3
    return times, peaks, figures


def wake_table(runner, label):
    path = runner.folder / f"wake_{label}.txt"
    (runner.folder / "wake.txt").rename(path)
    table = waveform.read(path, ["vdiff"])
    time, vdiff = table["scale"], table["vdiff"]
    times, peaks = measure.envelope(time, vdiff)
    wake = measure.startup_figures(time, vdiff, WAKE)
    asleep = (time >= WAKE - 50e-9) & (time <= WAKE)
    figures = {
        "wake_before_mv": measure.mean_over(times, peaks, SLEEP - 20e-9, SLEEP) * 1e3,
        "wake_asleep_mv": np.abs(vdiff[asleep]).max() * 1e3,
        "wake_amplitude_mv": wake["amplitude"] * 1e3,
        "wake_settle_ns": wake["settle"] / NANO,
        "wake_overshoot_pct": wake["overshoot"],
        "wake_ripple_pct": wake["ripple"],
    }
    return times, peaks, figures


def envelope_record(runner, labels, deck, table, stop, name):
    """Runs deck for each label, writes the envelopes as name.txt on one time grid and prints their figures."""
    results = {}
    for label in labels:
        runner.whole(f"{deck}_{label}", MODEL / f"{deck}.sp", label == "model")
        results[label] = table(runner, label)
    grid = np.arange(0, stop, 0.5e-9)
    columns = [grid / NANO] + [np.interp(grid, *results[label][:2]) * 1e3 for label in labels]
    write_table(runner.folder / f"{name}.txt", ["time_ns"] + [f"{label}_mv" for label in labels],
                np.column_stack(columns))
    for label in labels:
        for figure, value in results[label][2].items():
            show(f"{label}_{figure}", value)


def envelopes(runner, transistors):
    labels = ["model"] + (["transistors"] if transistors else [])
    envelope_record(runner, labels, "steps", envelope_table, 422e-9, "envelopes")
    envelope_record(runner, labels, "wake", wake_table, 400e-9, "wake")


def mode_sources(supply):
    """PWL stand-ins for the fixture's vtune and band sources."""
    bank = f"pwl(0 0 150n 0 151n {supply} 600n {supply} 601n 0)"
    return {
        "Vtune      tunesrc  0  {vt}": "Vtune      tunesrc  0  pwl(0 0.1 300n 0.1 301n 1.1 450n 1.1 451n 0.1)",
        "Vband2     band2src 0  {vdd*floor(code/4)}": f"Vband2     band2src 0  {bank}",
        "Vband1     band1src 0  {vdd*(floor(code/2)-2*floor(code/4))}": f"Vband1     band1src 0  {bank}",
        "Vband0     band0src 0  {vdd*(code-2*floor(code/2))}": f"Vband0     band0src 0  {bank}",
    }


def modes(runner, transistors):
    supply = float(environment("SIGNOFF_VDD"))
    labels = ["model"] + (["transistors"] if transistors else [])
    grid = np.arange(0, 750e-9, 0.5e-9)
    columns = [grid / NANO]
    for label in labels:
        runner.whole(f"modes_{label}", MODEL / "modes.sp", label == "model", mode_sources(supply))
        path = runner.folder / f"modes_{label}.txt"
        (runner.folder / "modes.txt").rename(path)
        table = waveform.read(path, ["vdiff"])
        times, peaks = measure.envelope(table["scale"], table["vdiff"])
        columns.append(np.interp(grid, times, peaks) * 1e3)
        for edge, name in EVENTS:
            final = measure.mean_over(times, peaks, edge + RECOVERY - 20e-9, edge + RECOVERY)
            window = (times >= edge) & (times <= edge + RECOVERY)
            show(f"{label}_{name}_lowest_mv", peaks[window].min() * 1e3)
            show(f"{label}_{name}_highest_mv", peaks[window].max() * 1e3)
            show(f"{label}_{name}_final_mv", final * 1e3)
            show(f"{label}_{name}_recovery_ns",
                 measure.settle_time(times, peaks, final, 0.1 * final, edge, edge + RECOVERY) / NANO)
    write_table(runner.folder / "modes.txt", ["time_ns"] + [f"{label}_mv" for label in labels],
                np.column_stack(columns))


def quadrature(runner, transistors):
    supply = float(environment("SIGNOFF_VDD"))
    labels = ["model"] + (["transistors"] if transistors else [])
    results = {}
    for label in labels:
        runner.whole(f"quad_{label}", MODEL / "quad.sp", label == "model", QUAD_FIXTURE, top="vco_quad")
        path = runner.folder / f"quad_{label}.txt"
        (runner.folder / "quad.txt").rename(path)
        table = waveform.read(path, ("vdiff", "clockp", "clockn") + QUAD_OUTPUTS)
        results[label] = quadrature_figures(table, supply)

    (runner.folder / "quadrature.txt").write_text(quadrature_table(results))
    for label in labels:
        for name, value in results[label].items():
            show(f"{label}_{name}", value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m euclevelvco.records")
    parser.add_argument("record", choices=("tuning", "envelopes", "modes", "quadrature"))
    parser.add_argument("--transistors", action="store_true", help="run the transistors in the same deck too")
    arguments = parser.parse_args(argv)
    try:
        runner, _ = modelbench.fitted()
        records = {"tuning": tuning, "envelopes": envelopes, "modes": modes, "quadrature": quadrature}
        records[arguments.record](runner, arguments.transistors)
    except modelbench.FAILURES as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
