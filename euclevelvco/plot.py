# ----------------------------------------------------------------------
# plot.py    start-up envelope and divider output plots
# ----------------------------------------------------------------------
"""python3 -m euclevelvco.plot RUN_FOLDER OUTPUT.png

A start-up run (startup.txt) gives the tank voltage and its envelope after the supply ramp; an osc run
that drives the divider (quad.txt) gives the clocks and the divider's I and Q outputs.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, waveform  # noqa: E402

NANO = 1e-9


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m euclevelvco.plot RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    if (folder / "quad.txt").exists():
        return quadrature(folder, output)
    try:
        table = waveform.read(folder / "startup.txt", ["vdiff"])
        times, peaks = measure.envelope(table["scale"], table["vdiff"])
    except (waveform.WaveformError, measure.MeasureError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(table["scale"] / NANO, table["vdiff"] * 1e3, linewidth=0.3, color="0.7", label="v(tankp) - v(tankn)")
    axes.plot(times / NANO, peaks * 1e3, linewidth=1.2, color="C0", label="envelope")
    for level in (250, 350):
        axes.axhline(level, linestyle="--", linewidth=0.8, color="C3")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential tank voltage (mV)")
    axes.set_title(f"Start-up after a 10 ns supply ramp ({folder.name})", fontsize=9)
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


def quadrature(folder, output, window=3 * NANO):
    try:
        table = waveform.read(folder / "quad.txt", ["v(outp)", "v(outn)", "v(ip)", "v(in)", "v(qp)", "v(qn)"])
    except waveform.WaveformError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    time = table["scale"]
    last = time >= time[-1] - window
    start = time[last][0]

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for row, pair, label in ((0, ("v(outp)", "v(outn)"), "clock"), (1, ("v(ip)", "v(in)"), "I"),
                             (2, ("v(qp)", "v(qn)"), "Q")):
        for name, colour in zip(pair, ("C0", "C1")):
            axes[row].plot((time[last] - start) / NANO, table[name][last], linewidth=1.0, color=colour,
                           label=name[2:-1])
        axes[row].set_ylabel(f"{label} (V)")
        axes[row].legend(loc="upper right", fontsize=7, ncol=2)
        axes[row].grid(alpha=0.3)
    axes[2].set_xlabel(f"time from {start / NANO:.1f} ns (ns)")
    axes[0].set_title(f"Buffer clocks and divider outputs, last {window / NANO:.0f} ns of osc ({folder.name})",
                      fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
