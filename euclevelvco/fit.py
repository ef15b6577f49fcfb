# ----------------------------------------------------------------------
# fit.py    model parameters from the block benches
# ----------------------------------------------------------------------
"""Each function takes what one block bench printed or wrote and returns model parameters in SI units."""

import math
import re

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN_OVER_CHARGE = 8.617333e-5
UNIT_CURRENT = 1e-6            # follower and replica currents are written against 1 uA
CARRIER = 2.44e9
LOW_FREQUENCY = 10e6
OUTPUT_LOAD = 20e-15
ISET = 20e-6
IBIAS = 10e-6
PINS_OPEN = 1e6               # bench resistors from vdd to iset and ibias
SWITCH_KNEE = 0.02            # setpoint switch conduction knee, as in the model


class FitError(ValueError):
    """Bench output that is missing, garbled or cannot be fitted."""


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


# ======================================================================
# Bench output
# ======================================================================

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S.*?)\s*$")


def read_figures(text):
    """Lines 'name = value [value ...]' of an ngspice log, as lists of floats by name."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        words = found[2].split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            continue
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"'{found[1]}' is not finite: {found[2]}")
        figures[found[1]] = values
    return figures


def need(figures, *names):
    """Single values of the named figures; a missing one fails."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"bench printed no {', '.join(missing)}")
    return [figures[name][0] for name in names]


# ======================================================================
# Tank
# ======================================================================

def resonance(table):
    """Resonant frequency and the cell's capacitance and conductance there.

    table holds the scale (frequency), cell_g and cell_b (the cell's admittance)
    and total_b (the tank's susceptance with the bench inductor).
    """
    frequency, conductance, susceptance, total = (np.asarray(table[name], float)
                                                  for name in ("scale", "cell_g", "cell_b", "total_b"))
    crossings = np.nonzero((total[:-1] < 0) & (total[1:] >= 0))[0]
    if len(crossings) != 1:
        raise FitError(f"tank susceptance crosses zero upward {len(crossings)} times, not once")
    index = crossings[0]
    share = -total[index] / (total[index + 1] - total[index])
    at = lambda values: values[index] + share * (values[index + 1] - values[index])
    f0 = at(frequency)
    return f0, at(susceptance / (2 * math.pi * frequency)), at(conductance)


def varactor_share(supply, vtune, knee, width):
    """0 to 1: the varactors' share of their swing, from tank less vtune."""
    return 0.5 * (1 + np.tanh((supply - np.asarray(vtune) - knee) / width))


def bits(code):
    return np.array([(code >> bit) & 1 for bit in range(3)], float)


def fit_tank(points, supply, pair_on=None):
    """Tank parameters from {(code, vtune): (f0, capacitance, conductance)} with the tails off.

    pair_on is the capacitance with the pair on the fixed leg at code 4 and
    vtune 0.6 V; its excess over the same point with the tails off is the
    pair's own capacitance in operation, and joins cfix.
    """
    if len(points) < 12:
        raise FitError(f"{len(points)} tank points, at least 12 needed")
    keys = sorted(points)
    codes = sorted({code for code, _ in keys})
    if codes != list(range(8)):
        raise FitError(f"tank points cover codes {codes}, not 0 to 7")
    code = np.array([key[0] for key in keys])
    vtune = np.array([key[1] for key in keys])
    capacitance = np.array([points[key][1] for key in keys]) * 1e15
    conductance = np.array([points[key][2] for key in keys])
    select = np.array([bits(value) for value in code])

    # in fF, so that the solver sees values of one size
    def model(values):
        cfix, cvar, knee, width, *cbits = values
        return cfix + select @ np.array(cbits) + cvar * varactor_share(supply, vtune, knee, width)

    zero = code == 0
    low = capacitance[zero & (vtune == vtune[zero].max())].mean()
    high = capacitance[zero & (vtune == vtune[zero].min())].mean()
    start = [low, high - low, 0.5, 0.2] + [
        capacitance[code == 1 << bit].mean() - capacitance[zero].mean() for bit in range(3)]
    result = least_squares(lambda values: model(values) - capacitance, start,
                           bounds=([0, 0, -1, 0.01, 0, 0, 0], [np.inf, np.inf, 2, 1, np.inf, np.inf, np.inf]))
    if not result.success:
        raise FitError(f"tank capacitance fit failed: {result.message}")
    cfix, cvar, knee, width, *cbits = result.x
    residual = np.max(np.abs(model(result.x) - capacitance) / capacitance)
    cfix, cvar, cbits = cfix * 1e-15, cvar * 1e-15, [value * 1e-15 for value in cbits]

    # loss, linear once the knee is known
    knee_peak = 1 / np.cosh((supply - vtune - knee) / width) ** 2
    columns = np.column_stack([np.ones_like(vtune), knee_peak, select])
    loss, *_ = np.linalg.lstsq(columns, conductance, rcond=None)
    loss = np.clip(loss, 0, None)

    extra = 0.0
    if pair_on is not None:
        if (4, 0.6) not in points:
            raise FitError("no tank point at code 4 and vtune 0.6 V beside the pair-on point")
        extra = pair_on - points[(4, 0.6)][1]
    return {
        "cfix": cfix + extra, "cvar": cvar, "vvar": knee, "wvar": width,
        "cbit0": cbits[0], "cbit1": cbits[1], "cbit2": cbits[2],
        "gfix": loss[0], "gvar": loss[1], "gbit0": loss[2], "gbit1": loss[3], "gbit2": loss[4],
    }, {"tank_fit_error_pct": 100 * residual, "pair_capacitance_ff": extra * 1e15}


# ======================================================================
# Pair and tail legs
# ======================================================================

def ekv(gate, source, specific, threshold, slope, vt):
    """Forward current of a saturated device, gate and source against its bulk."""
    return specific * np.log1p(np.exp((gate - threshold - slope * source) / (2 * slope * vt))) ** 2


def fit_tail(ctrl, tail, supply_current, elsewhere, vbias, supply, vt, ceiling=0.7):
    """Tail and static parameters from the ctrl sweep at ibias 10 uA.

    elsewhere is the part of the standing supply current that the model draws
    in branches of its own (buffers, followers); iset and ibias are the bench's.
    The pin's 1 Mohm adds to the ibias diode's current, and ibref carries that.
    """
    ctrl, tail, supply_current = (np.asarray(values, float) for values in (ctrl, tail, supply_current))
    if len(ctrl) < 10 or abs(ctrl[0]) > 1e-6:
        raise FitError("the ctrl sweep must start at 0 V and hold at least 10 points")
    fixed = tail[0]
    if fixed <= 0:
        raise FitError(f"fixed leg carries {fixed:.3g} A at ctrl 0 V")
    regulated = tail - fixed
    use = (ctrl > 0.15) & (ctrl <= ceiling)
    if use.sum() < 5:
        raise FitError("too few ctrl points between 0.15 V and the ceiling")

    result = least_squares(lambda values: (ekv(ctrl[use], 0, *values, vt) - regulated[use]) / (regulated[use] + 20e-6),
                           [1e-3, 0.3, 1.3], bounds=([1e-6, -1, 0.5], [1, 1.5, 5]))
    if not result.success:
        raise FitError(f"regulated leg fit failed: {result.message}")
    specific, threshold, slope = result.x
    standing = supply_current[0] - fixed - ISET - IBIAS - elsewhere
    return {
        "kfix": fixed / IBIAS, "ireg": specific, "vreg": threshold, "nreg": slope,
        "vbias": vbias, "ibref": IBIAS + (supply - vbias) / PINS_OPEN, "istat": max(standing, 0.0),
    }, {"fixed_leg_ma": fixed * 1e3}


def fit_units(fixed, switched):
    """Fixed-leg units that each bank bit switches in, from the tail at ctrl 0 V with that bit alone on."""
    if fixed <= 0:
        raise FitError(f"fixed leg carries {fixed:.3g} A at code 0")
    if len(switched) != 3:
        raise FitError(f"{len(switched)} tail currents with one bank bit on, 3 needed")
    units = [(current - fixed) / IBIAS for current in switched]
    for bit, value in enumerate(units):
        if value < 0:
            raise FitError(f"bank bit {bit} lowers the fixed leg ({value * IBIAS * 1e6:.3g} uA)")
    return {f"kbit{bit}": value for bit, value in enumerate(units)}, {
        "fixed_leg_code7_ma": (fixed + sum(units) * IBIAS) * 1e3}


def fit_pair(sweeps, supply, vt):
    """Pair device parameters from {ctrl: (vdiff, tail, difference, source)} sweeps at the held tank.

    Each device has its gate on the other tank node and its source on the
    tail node; the fit matches both the sum and the difference of their currents.
    """
    if len(sweeps) < 2:
        raise FitError("at least two pair sweeps are needed")
    rows = []
    for hold, (vdiff, tail, difference, source) in sorted(sweeps.items()):
        vdiff, tail, difference, source = (np.asarray(values, float) for values in (vdiff, tail, difference, source))
        use = np.abs(vdiff) <= 0.3
        if use.sum() < 5 or np.any(tail[use] <= 0):
            raise FitError(f"pair sweep at ctrl {hold} V holds too few points or no tail current")
        rows.append(np.column_stack([vdiff[use], tail[use], difference[use], source[use]]))
    vdiff, tail, difference, source = np.vstack(rows).T

    def currents(values):
        specific, threshold, slope = values
        first = ekv(supply - vdiff / 2, source, specific, threshold, slope, vt)
        second = ekv(supply + vdiff / 2, source, specific, threshold, slope, vt)
        return first + second, second - first

    def residual(values):
        total, split = currents(values)
        return np.concatenate([(total - tail) / tail, (split - difference) / tail])

    result = least_squares(residual, [5e-4, 0.2, 1.4], bounds=([1e-7, -1, 0.5], [1, 1.5, 5]))
    if not result.success:
        raise FitError(f"pair fit failed: {result.message}")
    specific, threshold, slope = result.x
    return {"ipair": specific, "vpair": threshold, "npair": slope}, {
        "pair_fit_error_pct": 100 * float(np.max(np.abs(result.fun)))}


# ======================================================================
# Detector
# ======================================================================

def softplus(value, knee=SWITCH_KNEE):
    return knee * np.logaddexp(0, value / knee)


def switch_conductance(pin, ksw, vsw):
    """Setpoint switch conductance at the pin voltage: a PMOS in its linear region, gate at vss."""
    return ksw * softplus(pin - vsw)


def string_point(values, supply, current=ISET):
    """Pin, replica tap and follower tap voltages of the setpoint string, and the switch's small signal.

    The bench's 1 Mohm from vdd to the pin adds to the reference current.
    Returns (pin, tapr, tapf, conductance, transconductance from the pin).
    """
    ksw, vsw, rset, rbot = (values[key] for key in ("ksw", "vsw", "rset", "rbot"))

    def flowing(pin):
        return current + (supply - pin) / PINS_OPEN

    def balance(pin):
        return switch_conductance(pin, ksw, vsw) * (pin - flowing(pin) * (rset + rbot)) - flowing(pin)

    low, high = flowing(supply) * (rset + rbot), supply
    if balance(low) >= 0 or balance(high) <= 0:
        raise FitError("the setpoint string has no operating point below the supply")
    pin = brentq(balance, low, high, xtol=1e-12)
    tapr = flowing(pin) * (rset + rbot)
    slope = ksw / (1 + np.exp(-(pin - vsw) / SWITCH_KNEE))
    return pin, tapr, flowing(pin) * rbot, switch_conductance(pin, ksw, vsw), slope * (pin - tapr)


def network(values, string, omega, drive):
    """Node voltages (iset, tapf, gatep, gaten, gater, tapr) of the setpoint and gate networks.

    string holds the switch's conductance and its transconductance from the
    pin at the operating point, rset and rbot. drive "tank" puts 1 V on
    tankp, "pin" 1 A into the iset pin.
    """
    rgate, ccouple, cgate, rgrep, crep = values
    conductance, transconductance, rset, rbot = string
    y = np.zeros((6, 6), complex)
    source = np.zeros(6, complex)

    def element(a, b, admittance):
        for node in (a, b):
            if node is not None:
                y[node, node] += admittance
        if a is not None and b is not None:
            y[a, b] -= admittance
            y[b, a] -= admittance

    iset, tapf, gatep, gaten, gater, tapr = range(6)
    element(iset, tapr, conductance)
    y[iset, iset] += transconductance
    y[tapr, iset] -= transconductance
    element(tapr, tapf, 1 / rset)
    element(tapf, None, 1 / rbot)
    element(iset, None, 1 / PINS_OPEN)
    element(tapf, gatep, 1 / rgate)
    element(tapf, gaten, 1 / rgate)
    element(gatep, None, 1j * omega * (ccouple + cgate))
    element(gaten, None, 1j * omega * (ccouple + cgate))
    element(tapr, gater, 1 / rgrep)
    element(gater, None, 1j * omega * crep)
    if drive == "tank":
        source[gatep] = 1j * omega * ccouple
    else:
        source[iset] = 1.0
    return np.linalg.solve(y, source)


STRING = re.compile(r"string_(\d+)u")


def string_levels(figures):
    """Pin, replica tap and follower tap at each setpoint current, from lines 'string_20u = pin tapr tapf'."""
    levels = {}
    for name, values in figures.items():
        found = STRING.fullmatch(name)
        if not found:
            continue
        if len(values) != 3:
            raise FitError(f"{name} holds {len(values)} values, not 3")
        levels[float(found[1]) / 1e6] = tuple(values)
    if len(levels) != 2 or min(levels) != ISET:
        raise FitError(f"string levels at {sorted(levels)} A, not at {ISET:.3g} A and one current above")
    return levels


def fit_string(figures, supply):
    """Setpoint switch and resistors from the string levels at two currents."""
    levels = string_levels(figures)
    flowing = {current: current + (supply - pin) / PINS_OPEN for current, (pin, _, _) in levels.items()}
    pin, tapr, tapf = levels[ISET]
    rset, rbot = (tapr - tapf) / flowing[ISET], tapf / flowing[ISET]
    if rset <= 0 or rbot <= 0:
        raise FitError(f"setpoint string reads {rset:.3g} and {rbot:.3g} ohm")

    # switch: conductance at two pin voltages, solved for its knee
    pins = [levels[current][0] for current in sorted(levels)]
    conductances = [flowing[current] / (levels[current][0] - levels[current][1]) for current in sorted(levels)]
    if min(conductances) <= 0 or not conductances[1] > conductances[0] or not pins[1] > pins[0]:
        raise FitError("the setpoint switch does not conduct more as the pin rises")
    ratio = conductances[1] / conductances[0]
    try:
        vsw = brentq(lambda knee: softplus(pins[1] - knee) / softplus(pins[0] - knee) - ratio,
                     pins[0] - 2, pins[0] + 0.1)
    except ValueError:
        raise FitError(f"no switch knee gives a conductance ratio of {ratio:.3g}") from None
    return {"ksw": conductances[0] / softplus(pins[0] - vsw), "vsw": vsw, "rset": rset, "rbot": rbot}, {
        "switch_ohm": 1 / conductances[0]}


def fit_network(figures, supply):
    """Gate network values from the detector's small-signal figures."""
    coupling, load, gate_re, gate_im, pin_g, pin_b, replica_re, replica_im = need(
        figures, "coupling", "load_f", "gate_re", "gate_im", "pin_g", "pin_b", "replica_re", "replica_im")
    resistors, resistor_notes = fit_string(figures, supply)
    *_, conductance, transconductance = string_point(resistors, supply)
    string = (conductance, transconductance, resistors["rset"], resistors["rbot"])
    carrier, low = 2 * math.pi * CARRIER, 2 * math.pi * LOW_FREQUENCY
    measured = np.array([coupling, load * 1e15 / 10, gate_re, gate_im,
                         pin_g * 1e5, pin_b * 1e5, replica_re, replica_im * 10])

    def predicted(logs):
        values = np.exp(logs)
        high = network(values, string, carrier, "tank")
        ccouple = values[1]
        tank = network(values, string, low, "tank")
        pin = network(values, string, low, "pin")
        return np.array([high[2].real, ccouple * (1 - high[2]).real * 1e15 / 10, tank[2].real, tank[2].imag,
                         (1 / pin[0]).real * 1e5, (1 / pin[0]).imag * 1e5,
                         (pin[4] / pin[0]).real, (pin[4] / pin[0]).imag * 10])

    # The coupling and the load at the carrier set the followers' swing, and
    # so the regulated amplitude, where the 10 MHz figures set only how the
    # gates settle. One RC per gate cannot meet all of them exactly, so the
    # carrier's two weigh ten times as much.
    weight = np.array([10, 10, 1, 1, 1, 1, 1, 1])
    start = np.log([23e3, 0.19e-12, 20e-15, 1e3, 0.7e-12])
    result = least_squares(lambda logs: (predicted(logs) - measured) * weight, start)
    if not result.success:
        raise FitError(f"gate network fit failed: {result.message}")
    rgate, ccouple, cgate, rgrep, crep = np.exp(result.x)
    return {**resistors, "rgate": rgate, "ccouple": ccouple, "cgate": cgate, "rgrep": rgrep, "crep": crep}, {
        **resistor_notes, "network_fit_residual": float(np.max(np.abs(result.fun / weight)))}


def log_bessel(x):
    x = np.asarray(x, float)
    return np.log(np.i0(np.minimum(x, 700.0)))


def fit_detector(figures, levels, coupling, vt):
    """Follower and replica parameters from the levels at two setpoints and the hold slews.

    levels maps (iset, drive) to (amplitude per side, det, rep) means. The
    follower gates sit at the follower tap and the replica gate at the
    replica tap, each read at its setpoint current.
    """
    sink_det, sink_rep = need(figures, "sink_det_a", "sink_rep_a")
    strings = string_levels(figures)
    push_det, push_rep, rise_det, rise_rep = need(figures, "push_det_a", "push_rep_a", "det_rise_s", "rep_rise_s")
    if sink_det <= 0 or sink_rep <= 0:
        raise FitError("sink currents must be positive")
    currents = sorted({key[0] for key in levels})
    if len(currents) != 2:
        raise FitError(f"levels at {len(currents)} setpoint currents, two needed")
    if not set(currents) <= set(strings):
        raise FitError(f"levels at {currents} A without string levels at the same currents")
    if len(levels) < 8:
        raise FitError(f"{len(levels)} detector levels, at least 8 needed")
    rows = np.array([(current, *levels[(current, drive)]) for current, drive in sorted(levels)])
    current, amplitude, det, rep = rows.T
    replica_tap, tap = (np.array([strings[value][column] for value in current]) for column in (1, 2))

    # replica: its level moves with its tap alone
    low, high = current == currents[0], current == currents[1]
    krep = (rep[high].mean() - rep[low].mean()) / (replica_tap[high].mean() - replica_tap[low].mean())

    def follower(values):
        kfol, slope, offset = values
        vtm = slope * vt
        return kfol * tap + offset + vtm * log_bessel(kfol * coupling * amplitude / vtm)

    result = least_squares(lambda values: (follower(values) - det) * 1e3, [0.8, 1.3, -0.2],
                           bounds=([0.2, 0.3, -2], [1.5, 6, 2]))
    if not result.success:
        raise FitError(f"follower fit failed: {result.message}")
    kfol, slope, offset = result.x
    vtm = slope * vt
    vfol = -offset - vtm * math.log(sink_det / (2 * UNIT_CURRENT))
    vrep = (krep * replica_tap[low] - rep[low]).mean() - vtm * math.log(sink_rep / UNIT_CURRENT)

    # hold capacitors: rise from 20 to 80 mV above rest on the push, followers fading
    step = np.linspace(0.02, 0.08, 301)

    def hold(push, sink, rise):
        rate = push - sink * (1 - np.exp(-step / vtm))
        if np.any(rate <= 0) or rise <= 0:
            raise FitError("hold slew push does not exceed its sink")
        return rise / np.trapezoid(1 / rate, step)

    fit_error = float(np.max(np.abs(result.fun)))
    return {
        "kfol": kfol, "krep": krep, "mslope": slope, "vfol": vfol, "vrep": vrep,
        "isdet": sink_det, "isrep": sink_rep,
        "chdet": hold(push_det, sink_det, rise_det), "chrep": hold(push_rep, sink_rep, rise_rep),
    }, {"detector_fit_error_mv": fit_error, "rep_level_v": float(rep[low].mean())}


# ======================================================================
# Tank nodes
# ======================================================================

def shaped_swing(vdiff, kripple):
    """One node's swing as the model drives its follower gate: half the differential, shaped by kripple."""
    return 0.5 * vdiff * (1 + kripple * np.abs(vdiff))


def fit_ripple(time, tankp, tankn, gain, start, lowest=0.25, highest=0.35, periods=2, step=0.25e-12):
    """kripple from the core's tank nodes over a swept amplitude.

    The followers rectify each node's swing, which the common-mode ripple
    at twice the carrier moves against half the differential swing. gain is
    the followers' exponential gain on a node's swing (kfol times the
    coupling over their slope voltage); the model's shaped half-swing must
    give the same mean follower current as the nodes in each window of
    whole periods, read where the differential peak lies within 50 mV of
    lowest to highest, which the sweep must cover.
    """
    time, tankp, tankn = (np.asarray(values, float) for values in (time, tankp, tankn))
    if len(time) < 3 or time[-1] <= start:
        raise FitError("the ripple record ends before its reading starts")
    uniform = np.arange(start, time[-1], step)
    tankp, tankn = np.interp(uniform, time, tankp), np.interp(uniform, time, tankn)
    vdiff = tankp - tankn
    edges = np.nonzero((vdiff[:-1] < 0) & (vdiff[1:] >= 0))[0]
    if len(edges) <= periods:
        raise FitError(f"{len(edges)} rising zero crossings in the ripple record")

    peaks, offsets, windows = [], [], []
    for first, last in zip(edges[:-periods:periods], edges[periods::periods]):
        part = slice(first, last)
        peak = 0.5 * (vdiff[part].max() - vdiff[part].min())
        nodes = [values[part] - values[part].mean() for values in (tankp, tankn)]
        peaks.append(peak)
        offsets.append(0.5 * (nodes[0].max() + nodes[1].max()) - 0.5 * peak)
        windows.append((vdiff[part], np.mean([np.mean(np.exp(gain * node)) for node in nodes])))
    peaks, offsets = np.array(peaks), np.array(offsets)
    if peaks.min() > lowest or peaks.max() < highest:
        raise FitError(f"the ripple sweep spans {peaks.min() * 1e3:.0f} to {peaks.max() * 1e3:.0f} mV, "
                       f"not {lowest * 1e3:.0f} to {highest * 1e3:.0f} mV")
    use = [index for index, peak in enumerate(peaks) if lowest - 0.05 <= peak <= highest + 0.05]

    def residual(values):
        errors = []
        for index in use:
            swing, measured = windows[index]
            shaped = shaped_swing(swing, values[0])
            model = 0.5 * (np.mean(np.exp(gain * shaped)) + np.mean(np.exp(-gain * shaped)))
            errors.append((math.log(model) - math.log(measured)) / gain)
        return np.array(errors)

    result = least_squares(residual, [0.0], bounds=([-2], [2]))
    if not result.success:
        raise FitError(f"ripple fit failed: {result.message}")
    order = np.argsort(peaks)
    middle = 0.5 * (lowest + highest)
    return {"kripple": float(result.x[0])}, {
        "node_offset_mv": 1e3 * float(np.interp(middle, peaks[order], offsets[order])),
        "ripple_fit_error_mv": 1e3 * float(np.max(np.abs(result.fun)))}


# ======================================================================
# OTA and buffer
# ======================================================================

def fit_ota(figures, transfer, output, common, reference, balance=0.4):
    """OTA parameters from the amplifier bench with rep at reference.

    transfer is (det less rep, current into ctrl) with ctrl held at the balance
    point, output is (ctrl, current) at the balanced input, common is (rep,
    current) with det 0.1 V below rep.
    """
    ceiling, floor, balanced = need(figures, "ceiling_v", "floor_v", "balance_v")
    offset = balanced - reference
    difference, current = (np.asarray(values, float) for values in transfer)
    inside = np.abs(difference) <= 0.2
    difference, current = difference[inside], current[inside]
    if len(difference) < 10:
        raise FitError("OTA transfer holds too few points within 0.2 V")
    saturation = np.max(np.abs(current))
    if saturation <= 0:
        raise FitError("OTA transfer carries no current")

    # slope at the balance point, then the limit that the swing reaches
    near = np.abs(difference - offset) <= 0.02
    if near.sum() < 5:
        raise FitError("OTA transfer holds too few points near its balance point")
    gm = -np.polyfit(difference[near], current[near], 1)[0]
    if gm <= 0:
        raise FitError("OTA transfer falls the wrong way: det must lower the current into ctrl")

    def law(limit):
        return limit * np.tanh(gm * (offset - difference) / limit)

    result = least_squares(lambda values: (law(values[0]) - current) / saturation, [saturation],
                           bounds=([1e-7], [1e-3]))
    if not result.success:
        raise FitError(f"OTA transfer fit failed: {result.message}")
    limit = result.x[0]

    # input common-mode ceiling, where the tail runs out of headroom
    level, flowing = (np.asarray(values, float) for values in common)
    share = flowing / np.max(flowing)
    if np.max(flowing) <= 0 or share[-1] > 0.5:
        raise FitError("OTA common-mode sweep does not reach the input ceiling")
    edge = least_squares(lambda values: 0.5 * (1 + np.tanh((values[0] - level) / values[1])) - share,
                         [float(level[np.argmin(np.abs(share - 0.5))]), 0.05], bounds=([0, 0.005], [1.5, 0.5]))
    if not edge.success:
        raise FitError(f"OTA common-mode fit failed: {edge.message}")

    level, flowing = (np.asarray(values, float) for values in output)
    near = np.abs(level - balance) <= 0.1
    if near.sum() < 3:
        raise FitError("OTA output sweep holds too few points within 0.1 V of the balance point")
    slope = np.polyfit(level[near], flowing[near], 1)[0]
    if slope >= 0:
        raise FitError("OTA output conductance is not positive")

    levels = sorted((float(name.rsplit("_", 1)[1]), values[0]) for name, values in figures.items()
                    if name.startswith("held_c_"))
    if len(levels) < 8:
        raise FitError(f"{len(levels)} ctrl capacitance points, at least 8 needed")
    voltage, capacitance = (np.array(values) for values in zip(*levels))
    use = voltage <= 0.65
    voltage, capacitance = voltage[use] , capacitance[use] * 1e12

    def gate(values):
        low, step, middle, width = values
        return low + step * 0.5 * (1 + np.tanh((voltage - middle) / width))

    shape = least_squares(lambda values: gate(values) - capacitance,
                          [capacitance[0], capacitance[-1] - capacitance[0], 0.25, 0.1],
                          bounds=([0, 0, -0.5, 0.01], [10, 10, 1.5, 1]))
    if not shape.success:
        raise FitError(f"ctrl capacitance fit failed: {shape.message}")
    low, step, middle, width = shape.x
    return {"iota": limit, "gmota": gm, "rota": -1 / slope, "vos": offset, "vctrl": balance,
            "vcmota": edge.x[0], "wcmota": edge.x[1],
            "vceil": ceiling, "vfloor": floor, "cdom": low * 1e-12, "cdomon": step * 1e-12,
            "vdom": middle, "wdom": width}, {
        "ota_fit_error_pct": 100 * float(np.max(np.abs(result.fun))),
        "ctrl_capacitance_fit_error_pct": 100 * float(np.max(np.abs(shape.fun) / capacitance))}


def fit_buffer(figures):
    gain, rise, running, standing = need(figures, "gain", "rise_s", "supply_a", "standing_a")
    if gain <= 0 or rise <= 0:
        raise FitError("buffer gain and rise time must be positive")
    resistance = rise / (math.log(4) * OUTPUT_LOAD)
    pole = abs(1 + 2j * math.pi * CARRIER * resistance * OUTPUT_LOAD)
    return {"abuf": gain * pole, "rbuf": resistance, "ibuf": running}, {
        "buffer_standing_a": standing}


# ======================================================================
# Bias settling
# ======================================================================

RAMP = 10e-9


def lag_settle(time_constant, source, step=10e-12, stop=60e-9, level=0.9):
    """Time at which a first-order lag of source(t) last rises through level."""
    times = np.arange(0, stop, step)
    share = 1 - math.exp(-step / time_constant)
    value, previous, crossed = 0.0, 0.0, None
    for moment in times:
        value += (source(moment) - value) * share
        if value >= level > previous:
            crossed = moment
        previous = value
    if crossed is None:
        raise FitError("the lag never reaches its level")
    return crossed


def solve_lag(target, source):
    """Time constant whose lag of source reaches 90% at target."""
    low, high = 1e-12, 50e-9
    if lag_settle(low, source) > target:
        raise FitError(f"bias settles at {target * 1e9:.3g} ns, before the ramp allows")
    for _ in range(40):
        middle = (low * high) ** 0.5
        if lag_settle(middle, source) < target:
            low = middle
        else:
            high = middle
    return (low * high) ** 0.5


def fit_bias(figures, supply, turn_on=0.7):
    """tbias and tota from the settling of biasn and the OTA's bias after the ramp."""
    biasn, pbias = need(figures, "biasn_settle_s", "pbias_settle_s")
    enable = lambda moment: 0.5 * (1 + math.tanh((supply * min(moment / RAMP, 1) - turn_on) / 0.05))
    reference = lambda moment: enable(moment) * min(moment / RAMP, 1)
    tbias = solve_lag(biasn, reference)
    step = 10e-12
    times = np.arange(0, 60e-9, step)
    unit = np.zeros_like(times)
    share = 1 - math.exp(-step / tbias)
    for index in range(1, len(times)):
        unit[index] = unit[index - 1] + (reference(times[index]) - unit[index - 1]) * share
    lagged = lambda moment: float(np.interp(moment, times, unit))
    return {"tbias": tbias, "tota": solve_lag(pbias, lagged)}, {}


# ======================================================================
# Assembly
# ======================================================================

def assemble(values, supply):
    """Model card values from the blocks' parameters.

    The tank bench measured the detector's load with the rest of the top
    cell, and the model's own gate network adds it again, so the network's
    load at the carrier (half of one side, differentially) leaves cfix and
    gfix.
    """
    values = dict(values)
    *_, conductance, transconductance = string_point(values, supply)
    nodes = network([values[key] for key in ("rgate", "ccouple", "cgate", "rgrep", "crep")],
                    (conductance, transconductance, values["rset"], values["rbot"]), 2 * math.pi * CARRIER, "tank")
    side = 1j * 2 * math.pi * CARRIER * values["ccouple"] * (1 - nodes[2])
    values["cfix"] -= side.imag / (2 * math.pi * CARRIER) / 2
    values["gfix"] = max(values["gfix"] - side.real / 2, 0.0)
    if values["cfix"] <= 0:
        raise FitError("the detector's load exceeds the fixed tank capacitance")
    return values


# ======================================================================
# Model card
# ======================================================================

def card(parameters, name="vco_fit", module="vco_model"):
    """The .model line for ngspice, one parameter a continuation line."""
    lines = [f".model {name} {module}"]
    for key in sorted(parameters):
        value = parameters[key]
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is not finite")
        lines.append(f"+ {key:<8} = {value:.6e}")
    return "\n".join(lines) + "\n"
