# ----------------------------------------------------------------------
# post.py    bench post-processing, prints signoff figures
# ----------------------------------------------------------------------
"""Run after a deck in its run folder ($SIGNOFF_DIR); prints 'name = number' lines."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, waveform

NANO = 1e-9


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return Path(where)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("post: SIGNOFF_VDD is not set to a number") from None


def show(name, value):
    print(f"{name} = {value:.6g}")


# ======================================================================
# Benches
# ======================================================================

def osc(arguments):
    table = waveform.read(folder() / arguments.file, ["vdiff"])
    time, vdiff = table["scale"], table["vdiff"]
    show("amplitude_mv", measure.final_amplitude(time, vdiff) * 1e3)
    show("frequency_mhz", measure.frequency(time, vdiff, time[-1] - 20 * NANO, time[-1]) / 1e6)
    if arguments.quad:
        table = waveform.read(folder() / arguments.quad, CLOCKS + OUTPUTS)
        clock = table["v(outp)"] - table["v(outn)"]
        show("quad_ratio", measure.divide_ratio(table["scale"], clock, differential(table)))
        quad_figures(table)


def divide(arguments):
    table = waveform.read(folder() / arguments.file, ["v(clkp)", "v(clkn)"] + OUTPUTS)
    ratio = measure.divide_ratio(table["scale"], table["v(clkp)"] - table["v(clkn)"], differential(table))
    divided_figures(table, ratio, "divide")


def quadwake(arguments):
    table = waveform.read(folder() / arguments.file, ["vdiff"] + OUTPUTS)
    time = table["scale"]
    in_phase, quadrature = differential(table)
    wake = measure.wake_time(time, table["vdiff"], in_phase, quadrature, arguments.edge * NANO)
    show("wake_ns", wake / NANO)
    divided_figures(table, measure.divide_ratio(time, table["vdiff"], [in_phase, quadrature]), "quadwake")


OUTPUTS = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
CLOCKS = ["v(outp)", "v(outn)"]


def differential(table):
    return [table["v(ip)"] - table["v(in)"], table["v(qp)"] - table["v(qn)"]]


def divided_figures(table, ratio, bench):
    """The ratio, then the quadrature figures where the outputs divide by two."""
    show("ratio", ratio)
    # Outputs that do not divide have no quadrature to measure; the ratio fails its row.
    if abs(ratio - 2) < 0.01:
        quad_figures(table)
    else:
        print(f"post {bench}: the outputs do not divide by two, so only the ratio is given", file=sys.stderr)


def quad_figures(table):
    """Quadrature error, each output's duty, the worst duty distance from 50% and the smallest swing."""
    figures = measure.divider_outputs(table["scale"], [table[name] for name in OUTPUTS], supply())
    show("quad_error_deg", figures["quad_error_deg"])
    for name, duty in zip(OUTPUTS, figures["duty_pct"]):
        show(f"duty_{name[2:-1]}_pct", duty)
    show("duty_dev_pct", figures["duty_dev_pct"])
    show("swing_pct", figures["swing_pct"])


def fixedleg(arguments):
    table = waveform.read(folder() / arguments.file, ["vdiff"])
    time, vdiff = table["scale"], table["vdiff"]
    alone = measure.final_amplitude(time, vdiff)
    show("amplitude_mv", alone * 1e3)
    show("growth_tau_ns", measure.growth_tau(*measure.envelope(time, vdiff), 0.005, 0.05) / NANO)

    # The deck runs the regulated case only at code 0 and 1.1 V, where the
    # row that reads codes_margin_pct fails if this figure is missing.
    regulated = folder() / arguments.regulated
    if regulated.exists():
        table = waveform.read(regulated, ["vdiff"])
        amplitude = measure.final_amplitude(table["scale"], table["vdiff"])
        show("regulated_mv", amplitude * 1e3)
        show("codes_margin_pct", (1 - alone / amplitude) * 100)


def startup(arguments):
    table = waveform.read(folder() / arguments.file, ["vdiff", "v(outp)", "v(outn)"])
    ramp_end = arguments.ramp_end * NANO
    figures = measure.startup_figures(table["scale"], table["vdiff"], ramp_end)
    show("amplitude_mv", figures["amplitude"] * 1e3)
    show("settle_ns", figures["settle"] / NANO)
    show("overshoot_pct", figures["overshoot"])
    show("ripple_pct", figures["ripple"])
    buffer = measure.swing_time(table["scale"], [table["v(outp)"], table["v(outn)"]], 0.8 * supply(), ramp_end)
    show("buffer_ns", buffer / NANO)


def wake(arguments):
    for name, edge in ((arguments.stale_file, arguments.stale_edge), (arguments.settled_file, arguments.settled_edge)):
        table = waveform.read(folder() / name, ["vdiff", "v(outp)", "v(outn)"])
        figures, buffer = wake_figures(table, edge * NANO, 0.8 * supply())
        show("amplitude_mv", figures["amplitude"] * 1e3)
        show("settle_ns", figures["settle"] / NANO)
        show("overshoot_pct", figures["overshoot"])
        show("ripple_pct", figures["ripple"])
        show("buffer_ns", buffer / NANO)


def wake_figures(table, edge, level):
    """Start-up figures and buffer time of the record from the en edge on; what came before is left out."""
    time = table["scale"]
    if not time[0] <= edge < time[-1]:
        raise measure.MeasureError(f"the en edge at {edge / NANO:.1f} ns is outside the record")
    after = time >= edge
    figures = measure.startup_figures(time[after], table["vdiff"][after], edge)
    buffer = measure.swing_time(time[after], [table["v(outp)"][after], table["v(outn)"][after]], level, edge)
    return figures, buffer


def powerdown(arguments):
    if arguments.wait < 200:
        raise measure.MeasureError("power-down current is read at least 200 ns after en falls")
    table = waveform.read(folder() / arguments.file, ["supply", "iset_pin", "ibias_pin"])
    time = table["scale"]
    start, stop = (arguments.fall + arguments.wait) * NANO, time[-1]
    if stop - start < 10 * NANO:
        raise measure.MeasureError(f"the record ends {(stop - start) / NANO:.1f} ns into the window, 10 ns needed")
    pins = {name: measure.time_average(time, table[name], start, stop) for name in ("supply", "iset_pin", "ibias_pin")}
    show("pd_vdd_ua", (pins["supply"] - pins["iset_pin"] - pins["ibias_pin"]) * 1e6)
    show("pd_iset_ua", pins["iset_pin"] * 1e6)
    show("pd_ibias_ua", pins["ibias_pin"] * 1e6)
    show("pd_current_ua", pins["supply"] * 1e6)


def step(arguments):
    table = waveform.read(folder() / arguments.file, ["vdiff"])
    for edge, rising in ((arguments.up * NANO, True), (arguments.down * NANO, False)):
        figures = measure.step_figures(table["scale"], table["vdiff"], edge, rising)
        label = "up" if rising else "down"
        show(f"amplitude_{label}_mv", figures["after"] * 1e3)
        show("move_pct", figures["move"])
        show("settle_ns", figures["settle"] / NANO)
        show("overshoot_pct", figures["overshoot"])
        show("ripple_pct", figures["ripple"])


def band(arguments):
    tuning = {}
    for code in range(arguments.codes):
        files = [folder() / f"band_{code}_{tune}.txt" for tune in (arguments.low, arguments.high)]
        if not any(file.exists() for file in files):
            continue
        ends = []
        for file in files:
            table = waveform.read(file, ["vdiff"])
            stop = table["scale"][-1]
            ends.append(measure.frequency(table["scale"], table["vdiff"], stop - arguments.average * NANO, stop))
        tuning[code] = tuple(ends)
        show(f"f{code}_low_mhz", ends[0] / 1e6)
        show(f"f{code}_high_mhz", ends[1] / 1e6)
    margin, code = measure.band_margin(tuning, codes=arguments.codes)
    show("best_code", code)
    show("margin_mhz", margin / 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m euclevelvco.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    one = benches.add_parser("osc")
    one.add_argument("--file", default="osc.txt")
    one.add_argument("--quad", help="the divider's outputs and clocks, when the deck drives the divider")
    one = benches.add_parser("divide")
    one.add_argument("--file", default="divide.txt")
    one = benches.add_parser("quadwake")
    one.add_argument("--file", default="quad_wake.txt")
    one.add_argument("--edge", type=float, required=True, help="en edge, ns")
    one = benches.add_parser("fixedleg")
    one.add_argument("--file", default="fixedleg.txt")
    one.add_argument("--regulated", default="regulated.txt")
    one = benches.add_parser("startup")
    one.add_argument("--file", default="startup.txt")
    one.add_argument("--ramp-end", type=float, required=True, help="ns")
    one = benches.add_parser("step")
    one.add_argument("--file", default="step.txt")
    one.add_argument("--up", type=float, required=True, help="rising edge of iset, ns")
    one.add_argument("--down", type=float, required=True, help="falling edge of iset, ns")
    one = benches.add_parser("powerdown")
    one.add_argument("--file", default="powerdown.txt")
    one.add_argument("--fall", type=float, required=True, help="end of the en edge, ns")
    one.add_argument("--wait", type=float, required=True, help="start of the window after the en edge, ns")
    one = benches.add_parser("wake")
    one.add_argument("--stale-file", default="wake_stale.txt")
    one.add_argument("--settled-file", default="wake_settled.txt")
    one.add_argument("--stale-edge", type=float, required=True, help="en edge after the short power-down, ns")
    one.add_argument("--settled-edge", type=float, required=True, help="en edge after the long power-down, ns")
    one = benches.add_parser("band")
    one.add_argument("--codes", type=int, default=8)
    one.add_argument("--low", default="0.1", help="lowest vtune, as the deck names its file")
    one.add_argument("--high", default="1.1", help="highest vtune, as the deck names its file")
    one.add_argument("--average", type=float, default=5.0, help="ns at the end of each point")
    arguments = parser.parse_args(argv)
    run = {"osc": osc, "divide": divide, "quadwake": quadwake, "fixedleg": fixedleg, "startup": startup, "step": step, "powerdown": powerdown, "wake": wake,
           "band": band}
    try:
        run[arguments.bench](arguments)
    except (waveform.WaveformError, measure.MeasureError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
