# ----------------------------------------------------------------------
# figures.py    datasheet plots from the model records
# ----------------------------------------------------------------------
"""Usage: python3 doc/figures.py RECORDS_FOLDER OUTPUT_FOLDER

Reads the run folders of make records and writes tuning.png, envelopes.png, wake.png and modes.png.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")


def run_folder(records, bench, corner):
    """The bench's run folder at the corner, named after its --at parameters where it has any."""
    folders = sorted((records / f"{bench}.{corner}" / "spec" / bench).glob(f"{corner}*"))
    return folders[0] if folders else records / f"{bench}.{corner}" / "spec" / bench / corner


def table(path):
    if not path.is_file():
        raise SystemExit(f"figures: {path} is missing; run make records")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if rows.size == 0:
        raise SystemExit(f"figures: {path} holds no rows")
    return {name: rows[:, index] for index, name in enumerate(header)}


def band_points(records, corner):
    """Transistor frequencies at vtune 0.1 V and 1.1 V from the band bench's post-processing."""
    log = run_folder(records, "band", corner) / "post.log"
    if not log.is_file():
        raise SystemExit(f"figures: {log} is missing; run make records")
    points = {}
    for code, end, value in re.findall(r"^f(\d)_(low|high)_mhz\s*=\s*(\S+)", log.read_text(), re.M):
        points[(int(code), 0.1 if end == "low" else 1.1)] = float(value)
    if len(points) != 16:
        raise SystemExit(f"figures: {log} holds {len(points)} of the 16 band points")
    return points


def grid(title):
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, dpi=90)
    figure.suptitle(title, fontsize=10)
    return figure, axes.ravel()


def tuning(records, output):
    figure, axes = grid("Tuning curves: model lines, transistor points (band bench)")
    for axis, corner in zip(axes, CORNERS):
        data = table(run_folder(records, "tuning", corner) / "tuning.txt")
        points = band_points(records, corner)
        for code in range(8):
            pick = data["code"] == code
            line, = axis.plot(data["vtune_v"][pick], data["frequency_mhz"][pick], linewidth=1, label=f"code {code}")
            for tune in (0.1, 1.1):
                axis.plot(tune, points[(code, tune)], "o", color=line.get_color(), markersize=3)
        axis.axhspan(2400, 2485, color="0.9")
        axis.set_title(corner, fontsize=9)
        axis.set_ylabel("MHz", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in axes[2:]:
        axis.set_xlabel("vtune (V)", fontsize=8)
    axes[0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output / "tuning.png")


def envelopes(records, output, bench, title, start, stop, top=None, name=None):
    """One panel a corner from the table name.txt (bench.txt by default) of each run folder, into name.png."""
    name = name or bench
    figure, axes = grid(title)
    for axis, corner in zip(axes, CORNERS):
        data = table(run_folder(records, bench, corner) / f"{name}.txt")
        for column, style in (("model_mv", "-"), ("transistors_mv", "--")):
            if column in data:
                axis.plot(data["time_ns"], data[column], style, linewidth=1, label=column.split("_")[0])
        axis.set_xlim(start, stop)
        if top is not None:
            axis.set_ylim(0, top)
        axis.set_title(corner, fontsize=9)
        axis.set_ylabel("envelope (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in axes[2:]:
        axis.set_xlabel("time (ns)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / f"{name}.png")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    records, output = Path(argv[1]), Path(argv[2])
    tuning(records, output)
    envelopes(records, output, "envelopes", "Start-up and setpoint steps of +10% at 120 ns and -10% at 270 ns", 0, 422)
    envelopes(records, output, "envelopes", "Power-down from 150 ns to 250 ns, wake-up with the kick at 250 ns",
              100, 400, name="wake")
    # the first 100 ns hold the start from the operating point, with ctrl at its ceiling
    envelopes(records, output, "modes",
              "Code 0 to 7 at 150 ns, vtune 0.1 to 1.1 V at 300 ns and back at 450 ns, code 7 to 0 at 600 ns",
              100, 750, 500)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
