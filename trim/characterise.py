"""Block testbenches that give the model its parameters, each block alone at one temperature and supply."""

from dataclasses import dataclass

import numpy as np

from .core import DETECTOR_BITS, VOUT_BITS, VREF, code_bits, corner_files
from .measure import MeasurementError, crossings

PASS_LOADS = (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 20e-3)
# trim load, where the offset is read, and full load for the gain
DRIVE_LOADS = (1e-3, 20e-3)
# FB either side of VREF that brackets every gate level
DRIVE_SPAN = 0.1
REPLICA_LOADS = (3e-3, 5e-3, 8e-3)
# SENSE at the trip of code 7 and of code 0
REPLICA_SENSE = (0.6, 1.4)
REPLICA_VOUT = 1.8
# nominal sense tap of each detector code, to set the current that puts the tap near its trip
SENSE_NOMINAL = tuple(0.70 * 1.090 ** code * 12e3 for code in range(2 ** DETECTOR_BITS))
SENSE_TAP_VOLTS = 0.62
# tap voltage ramped through both trips at 1 mV/us
RAMP_LOW = 0.45
RAMP_HIGH = 0.80
RAMP_RATE = 1e3


@dataclass(frozen=True)
class Condition:
    celsius: float
    supply: float


PFET = "sky130_fd_pr__pfet_g5v0d10v5"

DIVIDER = """* divider alone
VIN vin 0 {supply}
VOUT vout 0 1.8
{codes}
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 100
IRAIL ibrail 0 1u
XDUT vin 0 vout fb vref ibrail bit4 bit3 bit2 bit1 bit0 umbrid_divider
"""

DRIVE = """* bias, error amplifier and gate buffer
VIN vin 0 {supply}
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 100
VFB fb 0 {vref}
XBIAS vin 0 vin 0 ibota ibbuf ibdet ibrail iblim ibss umbrid_bias
XDETBIAS ibdet ibdet vin vin {pfet} w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRAILBIAS ibrail ibrail vin vin {pfet} w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITBIAS iblim iblim vin vin {pfet} w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOFTBIAS ibss ibss vin vin {pfet} w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA vin 0 vref vin fb ibota ota_out umbrid_ota
* the output at 1.8 V for the buffer's well switch, which holds its well at VIN while the pass runs
VOUTLEVEL vout_level 0 1.8
XBUFFER vin 0 vin ota_out gate ibbuf vout_level well umbrid_buffer
"""

PASS = """* pass array and replica against gate drive
VIN vin 0 {supply}
VGATE vin gate 1.2
VOUT vout 0 1.8
VSENSE sense 0 0.6
VLIMIT ilim 0 0.6
XDUT vin gate vout sense ilim vin umbrid_pass
"""

DETECTOR = """* detector on the bias block, sense current from a source
VIN vin 0 {supply}
VLOGIC vdd18 0 {vdd18}
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 100
XBIAS vin 0 vin 0 ibota ibbuf ibdet ibrail iblim ibss umbrid_bias
XOTABIAS ibota ibota vin vin {pfet} w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XBUFFERBIAS ibbuf ibbuf vin vin {pfet} w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRAILBIAS ibrail ibrail vin vin {pfet} w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIMITBIAS iblim iblim vin vin {pfet} w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOFTBIAS ibss ibss vin vin {pfet} w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ISENSE 0 sense dc 50u pwl(0 50u 1 50u)
{codes}
XDUT vin 0 vdd18 sense vref ibdet bit2 bit1 bit0 0 det umbrid_detector
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1
"""


def code_sources(bits):
    return "\n".join(f"VBIT{bit} bit{bit} 0 0" for bit in reversed(range(bits)))


class Bench:
    """One block's deck in the shared session, at a condition set before each analysis."""

    def __init__(self, session, workdir, name, text, vdd18=1.8):
        self.session = session
        header, netlist = corner_files()
        deck = workdir / f"{name}.sp"
        deck.write_text(f".title {name}\n.include {header}\n.include {netlist}\n\n"
                        + text.format(supply=5.0, vref=VREF, pfet=PFET, vdd18=vdd18,
                                      codes=code_sources(VOUT_BITS if name == "divider" else DETECTOR_BITS))
                        + "\n.end\n")
        session.load(deck)

    def command(self, text):
        self.session.command(text)

    def at(self, condition):
        self.command(f"option temp = {condition.celsius}")
        self.command(f"alter VIN dc = {condition.supply}")

    def code(self, code, bits, supply):
        for bit, value in zip(reversed(range(bits)), code_bits(code, bits)):
            self.command(f"alter VBIT{bit} dc = {supply if value else 0}")

    def op(self, *names):
        self.command("op")
        return [self.session.value(name) for name in names]


def divider(session, workdir, conditions):
    bench = Bench(session, workdir, "divider", DIVIDER)
    result = {}
    for condition in conditions:
        bench.at(condition)
        ratios = []
        for code in range(2 ** VOUT_BITS):
            bench.code(code, VOUT_BITS, condition.supply)
            fb, vout = bench.op("v(fb)", "v(vout)")
            ratios.append(fb / vout)
        result[condition] = {"ratio": np.array(ratios)}
    return result


def pass_array(session, workdir, conditions):
    bench = Bench(session, workdir, "pass", PASS)
    result = {}
    for condition in conditions:
        bench.at(condition)
        sweeps = {}
        for sense in REPLICA_SENSE:
            bench.command(f"alter VSENSE dc = {sense}")
            # the dc command matches source names in lower case only
            bench.command("dc vgate 0.2 2.4 0.001")
            vsg = bench.session.vector("v(vin)") - bench.session.vector("v(gate)")
            load = bench.session.vector("i(VOUT)")
            replica = bench.session.vector("i(VSENSE)")
            sweeps[sense] = (load, replica, vsg)
        load, replica, vsg = sweeps[REPLICA_SENSE[0]]
        result[condition] = {
            "vsg": interpolate(load, vsg, PASS_LOADS),
            "ratio": {sense: interpolate(sweeps[sense][0], sweeps[sense][0] / sweeps[sense][1], REPLICA_LOADS)
                      for sense in REPLICA_SENSE},
        }
    return result


def interpolate(load, values, wanted):
    """Values at the wanted loads from a sweep whose load rises, or falls, with its index."""
    load, values = np.asarray(load, dtype=float), np.asarray(values, dtype=float)
    if load.size != values.size or load.size < 2:
        raise MeasurementError("a sweep needs two or more points with a value each")
    if load[-1] < load[0]:
        load, values = load[::-1], values[::-1]
    wanted = np.asarray(wanted, dtype=float)
    # below a tenth of the lightest wanted load the cold sweep reads leakage, which need not rise
    start = int(np.argmax(load >= 0.1 * wanted.min()))
    load, values = load[start:], values[start:]
    if load.size < 2 or np.any(np.diff(load) <= 0):
        raise MeasurementError("load does not rise through the sweep")
    if wanted.min() < load[0] or wanted.max() > load[-1]:
        raise MeasurementError(f"sweep covers {load[0]:g} to {load[-1]:g} A, not {wanted.min():g} to {wanted.max():g}")
    return np.interp(wanted, load, values)


def drive(session, workdir, conditions, headrooms):
    """FB less VREF that holds the gate at each headroom below VIN, and the gain from FB to the gate.

    The gate rises with FB, so each point is bracketed and found by the Illinois form of
    false position; Newton's method was seen to wander near the top of the buffer's range."""
    bench = Bench(session, workdir, "drive", DRIVE)
    result = {}
    for condition in conditions:
        bench.at(condition)

        def gate_error(fb, target):
            bench.command(f"alter VFB dc = {fb:.12g}")
            gate, vref = bench.op("v(gate)", "v(vref)")
            return gate - target, vref

        offsets, found = [], []
        for headroom in headrooms[condition]:
            target = condition.supply - headroom
            fb = solve_rising(lambda value: gate_error(value, target)[0], VREF - DRIVE_SPAN, VREF + DRIVE_SPAN)
            vref = gate_error(fb, target)[1]
            offsets.append(fb - vref)
            found.append(fb)
        gain = (headrooms[condition][0] - headrooms[condition][-1]) / (found[-1] - found[0])
        result[condition] = {"offset": np.array(offsets), "gain_to_gate": gain}
    return result


def solve_rising(function, low, high, tolerance=20e-6, width=1e-8, steps=80):
    """Root of a rising function between low and high by false position with the Illinois step."""
    at_low, at_high = function(low), function(high)
    if not at_low < 0 < at_high:
        raise MeasurementError(f"no root between {low:g} and {high:g} ({at_low:g}, {at_high:g})")
    side = 0
    for _ in range(steps):
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        value = function(middle)
        if abs(value) < tolerance or high - low < width:
            return middle
        if value < 0:
            low, at_low = middle, value
            if side == -1:
                at_high /= 2
            side = -1
        else:
            high, at_high = middle, value
            if side == 1:
                at_low /= 2
            side = 1
    raise MeasurementError(f"no root to within {tolerance:g} after {steps} steps")


def detector(session, workdir, conditions, vdd18):
    bench = Bench(session, workdir, "detector", DETECTOR, vdd18=vdd18)
    result = {}
    for condition in conditions:
        bench.at(condition)
        sense = []
        for code in range(2 ** DETECTOR_BITS):
            bench.code(code, DETECTOR_BITS, condition.supply)
            current = SENSE_TAP_VOLTS / SENSE_NOMINAL[code]
            bench.command(f"alter ISENSE dc = {current:.9g}")
            tap, vref = bench.op("v(xdut.tapsel)", "v(vref)")
            sense.append(tap / current)
        bench.code(4, DETECTOR_BITS, condition.supply)
        low, high = RAMP_LOW / sense[4], RAMP_HIGH / sense[4]
        ramp = (RAMP_HIGH - RAMP_LOW) / RAMP_RATE
        settle = 20e-6
        bench.command(f"alter ISENSE dc = {low:.9g}")
        bench.command(f"alter @ISENSE[pwl] = [ 0 {low:.9g} {settle:.9g} {low:.9g} {settle + ramp:.9g} {high:.9g} "
                      f"{settle + 2 * ramp:.9g} {low:.9g} ]")
        bench.command(f"tran 0.1u {settle + 2 * ramp:.9g} 0 0.5u")
        time = bench.session.vector("time")
        det = bench.session.vector("v(det)")
        filtered = bench.session.vector("v(xdut.filt2)")
        vref_now = bench.session.value("v(vref)")
        rises = crossings(time, det, vdd18 / 2, "rise")
        falls = crossings(time, det, vdd18 / 2, "fall")
        if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
            raise MeasurementError(f"DET rose {rises.size} and fell {falls.size} times on the ramp")
        result[condition] = {
            "sense": np.array(sense),
            "assert": float(np.interp(rises[0], time, filtered)) / vref_now,
            "release": float(np.interp(falls[0], time, filtered)) / vref_now,
        }
    return result


BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def drift(values, trim, low, high):
    """Value at the trim condition and its slopes in temperature and supply.

    The supply slope comes from the corner's two supply ends, and the temperature slope from
    the corner's temperature at 5.0 V against the trim condition."""
    at_trim, at_low, at_high = (values[condition] for condition in (trim, low, high))
    per_volt = (at_high - at_low) / (high.supply - low.supply)
    if low.celsius != high.celsius:
        raise MeasurementError("the corner's supply ends are at two temperatures")
    at_corner = at_low + per_volt * (trim.supply - low.supply)
    if low.celsius == trim.celsius:
        per_kelvin = 0.0 * per_volt
    else:
        per_kelvin = (at_corner - at_trim) / (low.celsius - trim.celsius)
    return at_trim, per_kelvin, per_volt


def ekv_shape(load, slope, ispec, celsius):
    thermal = BOLTZMANN_OVER_CHARGE * (celsius + 273.15)
    return 2 * slope * thermal * np.log(np.expm1(np.sqrt(np.asarray(load) / ispec)))


def fit_pass(loads, vsg, celsius):
    """Threshold, slope factor and specific current of Vsg = Vt + 2 n Ut ln(exp(sqrt(I / Is)) - 1)."""
    loads, vsg = np.asarray(loads, dtype=float), np.asarray(vsg, dtype=float)
    if loads.size < 3 or loads.size != vsg.size or np.any(loads <= 0):
        raise MeasurementError("the pass fit needs three or more positive loads with a Vsg each")
    best = None
    for ispec in np.logspace(-6, 0, 241):
        for slope in np.linspace(1.0, 3.0, 101):
            shape = ekv_shape(loads, slope, ispec, celsius)
            threshold = np.mean(vsg - shape)
            error = np.sum((vsg - shape - threshold) ** 2)
            if best is None or error < best[0]:
                best = (error, threshold, slope, ispec)
    error, threshold, slope, ispec = best
    if np.sqrt(error / loads.size) > 5e-3:
        raise MeasurementError(f"the pass fit leaves {np.sqrt(error / loads.size) * 1e3:.1f} mV rms")
    return threshold, slope, ispec


def fit_replica(ratios):
    """Units, lambda at 5 mA and its load exponent of 1 / ratio = (1 + lambda (I / 5 mA)^-a (VOUT - SENSE)) / units.

    ratios maps each SENSE voltage to the ratio at each of the replica loads."""
    near, far = (np.asarray(ratios[sense], dtype=float) for sense in REPLICA_SENSE)
    if near.shape != far.shape or near.size != len(REPLICA_LOADS) or np.any(near <= 0) or np.any(far <= 0):
        raise MeasurementError("the replica fit needs a positive ratio at every load and both SENSE voltages")
    slope = (1 / far - 1 / near) / (REPLICA_SENSE[1] - REPLICA_SENSE[0])
    at_vout = 1 / near + slope * (REPLICA_VOUT - REPLICA_SENSE[0])
    if np.any(at_vout <= 0) or np.any(slope >= 0):
        raise MeasurementError("the replica's share does not rise with its drain voltage")
    units = 1 / float(np.mean(at_vout))
    strength = -slope * units
    reference = REPLICA_LOADS.index(5e-3)
    exponent = -float(np.log(strength[-1] / strength[0]) / np.log(REPLICA_LOADS[-1] / REPLICA_LOADS[0]))
    return units, float(strength[reference]), exponent


def parameters(divided, passed, driven, detected, trim, low, high):
    """Model parameters from the block measurements at the trim condition and the corner's two supplies."""
    conditions = (trim, low, high)
    result = {}

    ratios = divided[trim]["ratio"]
    for code, ratio in enumerate(ratios):
        result[f"ratio_{code:02d}"] = float(ratio)
    _, result["ratio_tc"], result["ratio_vc"] = drift(
        {condition: divided[condition]["ratio"][16] / ratios[16] for condition in conditions}, trim, low, high)

    _, slope, ispec = fit_pass(PASS_LOADS, passed[trim]["vsg"], trim.celsius)
    result["pass_slope"], result["pass_ispec"] = slope, ispec
    thresholds = {condition: float(np.mean(passed[condition]["vsg"]
                                           - ekv_shape(PASS_LOADS, slope, ispec, condition.celsius)))
                  for condition in conditions}
    result["pass_vt"], result["pass_vt_tc"], result["pass_vt_vc"] = drift(thresholds, trim, low, high)

    replica = {condition: fit_replica(passed[condition]["ratio"]) for condition in conditions}
    for index, name in enumerate(("units", "lambda")):
        result[f"replica_{name}"], result[f"replica_{name}_tc"], result[f"replica_{name}_vc"] = drift(
            {condition: replica[condition][index] for condition in conditions}, trim, low, high)
    result["replica_exponent"] = replica[trim][2]

    headroom = float(interpolate(PASS_LOADS, passed[trim]["vsg"], [DRIVE_LOADS[0]])[0])
    result["drive_headroom"] = headroom
    offsets, gains = {}, {}
    for condition in conditions:
        light, full = interpolate(PASS_LOADS, passed[condition]["vsg"], DRIVE_LOADS)
        offset_light, offset_full = driven[condition]["offset"]
        if not offset_light > offset_full:
            raise MeasurementError("the error amplifier needs less input at full load than at light load")
        gains[condition] = (full - light) / (offset_light - offset_full)
        offsets[condition] = offset_light - (headroom - light) / gains[condition]
    result["drive_offset"], result["drive_offset_tc"], result["drive_offset_vc"] = drift(offsets, trim, low, high)
    result["drive_gain"], result["drive_gain_tc"], result["drive_gain_vc"] = drift(gains, trim, low, high)

    sense = detected[trim]["sense"]
    for code, value in enumerate(sense):
        result[f"sense_{code}"] = float(value)
    _, result["sense_tc"], _ = drift(
        {condition: float(np.mean(detected[condition]["sense"] / sense)) for condition in conditions}, trim, low, high)
    for name in ("assert", "release"):
        shares = {condition: detected[condition][name] for condition in conditions}
        result[f"{name}_share"], result[f"{name}_share_tc"], result[f"{name}_share_vc"] = drift(
            shares, trim, low, high)
    return {name: float(value) for name, value in result.items()}


def characterise(session, workdir, trim, low, high, vdd18):
    """Every block at the three conditions, then the model's parameters from them."""
    conditions = (trim, low, high)
    divided = divider(session, workdir, conditions)
    passed = pass_array(session, workdir, conditions)
    headrooms = {condition: interpolate(PASS_LOADS, passed[condition]["vsg"], DRIVE_LOADS) for condition in conditions}
    driven = drive(session, workdir, conditions, headrooms)
    detected = detector(session, workdir, conditions, vdd18)
    return parameters(divided, passed, driven, detected, trim, low, high)
