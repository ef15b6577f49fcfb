# ----------------------------------------------------------------------
# fixedtail.py    least fixed tail for 250 mV, unregulated core
# ----------------------------------------------------------------------
"""Command bench: bisects the fixed tail, with ctrl held at 0 V, for the least current that holds 250 mV.

The fixed leg mirrors ibias, so ibias is the knob. Each point is one transient of the
whole circuit; the figure is the measured mean tail current at the least passing point.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, waveform

ROOT = Path(__file__).resolve().parent.parent
TARGET = 0.250
LOW, HIGH = 5e-6, 30e-6
ITERATIONS = 6
# The 0.2 pC kick starts each point near its amplitude, which holds within
# 0.01 mV from 20 ns on.
STOP = 40e-9
AVERAGE = 20e-9

DECK = """\
euclevelvco fixed-tail point, ctrl held at 0 V
.include {header}
.include {netlist}
.include {fixture}

Vsupply    supply 0  {{vdd}}
Iset       vdd  iset   20u
Ibias      vdd  ibias  {ibias:.4e}
Venable    ensrc 0   {{vdd}}
Vhold      xdut.ctrl 0  0
Ikick      0  tankp  pulse(0 2m 0.2n 20p 20p 80p 1)

.control
save v(tankp) v(tankn) i(Vtap)
tran 3p {stop:.4e} 0 6p
let vdiff = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata {table} vdiff
meas tran tail_mean avg i(Vtap) from={start:.4e} to={stop:.4e}
print tail_mean
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"fixedtail: {name} is not set")
    return value


def point(folder, ibias, index):
    """Amplitude (V) and tail current (A) of one point."""
    table = f"point{index}.txt"
    deck = folder / f"point{index}.sp"
    deck.write_text(DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                                fixture=ROOT / "bench" / "vco_fixture.sp", ibias=ibias, stop=STOP,
                                start=STOP - AVERAGE, table=table))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"point{index}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log):
        raise SystemExit(f"fixedtail: ngspice failed at ibias {ibias:.3e} A, see point{index}.log")
    found = re.search(r"(?m)^tail_mean\s*=\s*(\S+)", log)
    if not found:
        raise SystemExit(f"fixedtail: no tail current in point{index}.log")
    data = waveform.read(folder / table, ["vdiff"])
    return measure.final_amplitude(data["scale"], data["vdiff"], AVERAGE), float(found[1])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    low, high = LOW, HIGH
    amplitude, tail = point(folder, high, 0)
    if amplitude < TARGET:
        raise SystemExit(f"fixedtail: {amplitude * 1e3:.1f} mV at the largest fixed tail, so the search has no bracket")
    best = (high, amplitude, tail)
    for index in range(1, ITERATIONS + 1):
        middle = (low + high) / 2
        amplitude, tail = point(folder, middle, index)
        print(f"point {index}: ibias {middle * 1e6:.2f} uA, tail {tail * 1e3:.3f} mA, {amplitude * 1e3:.1f} mV")
        if amplitude >= TARGET:
            high, best = middle, (middle, amplitude, tail)
        else:
            low = middle
    print(f"ibias_ua = {best[0] * 1e6:.4g}")
    print(f"amplitude_mv = {best[1] * 1e3:.4g}")
    print(f"tail_ma = {best[2] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
