# ----------------------------------------------------------------------
# plot.py    envelope plot of a start-up run
# ----------------------------------------------------------------------
"""python3 -m euclevelvco.plot RUN_FOLDER OUTPUT.png: the tank voltage and its envelope after the supply ramp."""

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


if __name__ == "__main__":
    sys.exit(main())
