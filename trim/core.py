"""The whole analog core in one ngspice session, with the bench around it."""

import os
from pathlib import Path

import numpy as np

from .measure import MeasurementError
from .spice import Session

ROOT = Path(__file__).resolve().parent.parent
VOUT_BITS = 5
DETECTOR_BITS = 3
NOMINAL_VOUT_CODE = 16
NOMINAL_DETECTOR_CODE = 4
VOUT_TARGET = 1.8
VREF = 1.2

# load staircase for the detector's trips
STAIR_EDGE = 50e-9
STAIR_APPROACH = 10e-6

# divider sections in ohms, as drawn in the divider block
DIVIDER_TOP = 210.27e3
DIVIDER_STEP = 1.858e3
DIVIDER_BOTTOM = 452.13e3


def tap_ratio(code):
    """Share of VOUT at FB for a Vout code; a higher code picks a lower tap."""
    if not 0 <= code < 2 ** VOUT_BITS:
        raise ValueError(f"Vout code {code} outside 0 to {2 ** VOUT_BITS - 1}")
    total = DIVIDER_TOP + 31 * DIVIDER_STEP + DIVIDER_BOTTOM
    return (DIVIDER_BOTTOM + (31 - code) * DIVIDER_STEP) / total


FIXTURE = """\
* supply, reference and logic rail through their source impedances
VSUPPLY vin_source 0 dc {vin} {supply_wave}
RSUPPLY vin_source vin 0.1
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
VLOGIC vdd18_source 0 dc {vdd18} {logic_wave}
RLOGIC vdd18_source vdd18 1
VENABLE enable_source 0 dc {vdd18} {enable_wave}
RENABLE enable_source en 1k

* trim store levels, each bit a copy of VIN (ripple too) or 0
{code_sources}

* load and the external capacitor, 4.7 uF with 20 mOhm and 1 nH
* The load is an electronic load: it sinks its set current down to about 0.7 V below ground, where
* the clamp diode takes over. As an ideal sink it pulled Vout to -5 to -15 V in any iterate that held
* the pass off, and operating points of the whole core then failed every continuation method. The
* diode's 1 Ohm keeps the clamp soft; without it a transient operating point failed on its time step.
ILOAD load_node 0 dc {load} {load_wave}
RLOADSERIES vout load_node 1
DLOADCLAMP 0 load_node load_compliance
.model load_compliance d rs=1
COUT vout cap_esr 4.7u
RESR cap_esr cap_esl 0.02
LESL cap_esl 0 1n
{solver}
{device}
"""

LIMIT_INSTANCE = "XLIMIT"

# KLU took about a fifth less time than ngspice's default solver over a trim; it breaks .noise,
# so a noise analysis keeps the default
KLU = ".options klu\n"

# ngspice's last resort for an operating point, after gmin and source stepping, is a transient from
# zero with the sources at their DC values. Its default 10 us ends inside the start delay, so it
# returned the macro with the pass held and VOUT at the load's compliance. Run for 3 ms, past READY
# at every corner, it returns the started state.
OPTRAN = "optran 1 1 1 10u 3m 0"

# FB's largest share off VREF at an operating point in regulation; the error amplifier's offset is
# a few millivolts
REGULATING = 0.02
# ngspice's line at the start of its transient operating point
TRANSIENT_OPERATING_POINT = "Transient op started"

DEVICE = "XDUT vin 0 vout vref trim_v4 trim_v3 trim_v2 trim_v1 trim_v0 trim_d2 trim_d1 trim_d0 vdd18 det en ready umbrid"

# ready into an input inverter of the logic that reads it
READY_LOAD = """
XREADYLOAD ready 0 0 vdd18 vdd18 ready_b sky130_fd_sc_hd__inv_1"""

# det into the counter's input inverter
DETECTOR_LOAD = """
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1
"""


def corner_files():
    """signoff's header and netlist for the corner, which every transistor deck includes."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasurementError(f"missing {path}")
    return header, netlist


def without_limit(top, workdir):
    """A copy of the analog top with the current limit block left out, for comparisons against it."""
    lines = Path(top).read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.upper().startswith(LIMIT_INSTANCE + " ")]
    if len(kept) != len(lines) - 1:
        raise MeasurementError(f"{top} holds {len(lines) - len(kept)} instances of {LIMIT_INSTANCE}, not one")
    copy = Path(workdir) / "umbrid_without_limit.sp"
    copy.write_text("".join(kept))
    return copy


def metered(top, workdir):
    """A copy of the analog top with an ammeter in the VIN line of each block, for the split of the
    input current; the benches' rows read the top itself."""
    lines = Path(top).read_text().splitlines(keepends=True)
    copy, blocks, inside = [], [], False
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "umbrid_core"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        if inside and len(fields) > 2 and fields[0].upper().startswith("X") and fields[1] == "VIN":
            name = fields[0].upper()
            blocks.append(name)
            copy.append(f"VMETER{name} VIN VIN_{name} 0\n")
            line = " ".join([fields[0], f"VIN_{name}", *fields[2:]]) + "\n"
        copy.append(line)
    if not blocks:
        raise MeasurementError(f"{top} has no block on VIN inside umbrid_core")
    path = Path(workdir) / "umbrid_metered.sp"
    path.write_text("".join(copy))
    return path, blocks


def code_bits(code, bits):
    return [(code >> bit) & 1 for bit in reversed(range(bits))]


class Core:
    """Analog core at the corner given by signoff's header and netlist."""

    def __init__(self, workdir, vin, vdd18, load=1e-3, supply_wave="", load_wave=None, logic=DETECTOR_LOAD,
                 log_name="core", session=None, device=DEVICE, limit=True, enable_wave="", logic_wave="", solver=KLU,
                 meters=False):
        self.workdir = Path(workdir)
        self.solver = solver
        self.meters = meters
        self.metered_blocks = []
        self.device_lines = device
        self.limit = limit
        self.device()
        self.vin = vin
        self.vdd18 = vdd18
        self.load = load
        self.supply_wave = supply_wave
        self.enable_wave = enable_wave
        self.logic_wave = logic_wave
        self.load_wave = f"pwl(0 {load} 1 {load})" if load_wave is None else load_wave
        self.vout_code = NOMINAL_VOUT_CODE
        self.detector_code = NOMINAL_DETECTOR_CODE
        self.session = session if session is not None else Session(self.workdir / f"{log_name}.log")
        self.command(OPTRAN)
        self.reload(logic, log_name)

    def device(self):
        """Includes and the instance of the macro, here its transistors at signoff's corner."""
        header, netlist = corner_files()
        top = ROOT / "ip" / "umbrid.sp"
        if not self.limit:
            top = without_limit(top, self.workdir)
        if self.meters:
            top, self.metered_blocks = metered(top, self.workdir)
        return [header, netlist, top], self.device_lines + READY_LOAD

    def reload(self, logic, name):
        """Parse a new deck at the present supply and codes, in the same session.

        The header's seed is applied again at each parse, so the mismatch draw repeats as long
        as the devices that draw come in the same order."""
        sources = [f"{source} {node} 0 vin 0 {gain}" for source, node, gain in self._code_levels()]
        includes, device = self.device()
        deck = self.workdir / f"{name}.sp"
        deck.write_text(
            "* umbrid core\n" + "".join(f".include {path}\n" for path in includes) + "\n"
            + FIXTURE.format(vin=self.vin, vdd18=self.vdd18, load=self.load, code_sources="\n".join(sources),
                             supply_wave=self.supply_wave, enable_wave=self.enable_wave, logic_wave=self.logic_wave,
                             load_wave=self.load_wave, solver=self.solver, device=device)
            + logic + "\n.end\n")
        self.session.load(deck)

    def command(self, text):
        self.session.command(text)

    def transient(self, logic, name, temperature, saves, stop, max_step):
        """The deck parsed again with other cells around the core, then one transient of the named vectors."""
        self.reload(logic, name)
        self.set_temperature(temperature)
        self.command("save " + " ".join(saves))
        self.command(f"tran 5n {stop:.9g} 0 {max_step:.9g}")
        return self.session

    def _code_levels(self):
        """Source, node and gain from VIN of each trim bit, 1 for a set bit and 0 for a clear one."""
        for kind, code, bits in (("v", self.vout_code, VOUT_BITS), ("d", self.detector_code, DETECTOR_BITS)):
            for index, bit in zip(reversed(range(bits)), code_bits(code, bits)):
                yield f"ETRIM{kind.upper()}{index}", f"trim_{kind}{index}", bit

    def _codes(self):
        for name, _, gain in self._code_levels():
            self.command(f"alter {name} gain = {gain}")

    def set_supply(self, vin):
        self.vin = vin
        self.command(f"alter VSUPPLY dc = {vin}")

    def set_temperature(self, celsius):
        self.command(f"option temp = {celsius}")

    def set_codes(self, vout_code=None, detector_code=None):
        if vout_code is not None:
            tap_ratio(vout_code)
            self.vout_code = vout_code
        if detector_code is not None:
            if not 0 <= detector_code < 2 ** DETECTOR_BITS:
                raise ValueError(f"detector code {detector_code} outside 0 to 7")
            self.detector_code = detector_code
        self._codes()

    def set_load(self, amps):
        self.load = amps
        self.command(f"alter ILOAD dc = {amps}")

    def operating_point(self, *names):
        self.op()
        return {name: self.session.value(name) for name in names}

    def op(self):
        """One operating point. One that ngspice reached only by its transient operating point must
        show the regulator in regulation, with FB at VREF: such a transient that ended before the start
        gave FB far from VREF, and values that are not the regulator's. READY is not the test, since a
        fault that moves its condition leaves it low in a regulating macro, and an operating point that
        gmin stepping reached is a DC solution and is taken as it is."""
        before = self.session.count(TRANSIENT_OPERATING_POINT)
        self.command("op")
        if self.session.count(TRANSIENT_OPERATING_POINT) == before:
            return
        top = next(line.split()[-1] for line in self.device_lines.splitlines() if line.upper().startswith("XDUT "))
        fb = self.session.value("v(xdut.fb)" if top == "umbrid_core" else "v(xdut.xcore.fb)")
        vref = self.session.value("v(vref)")
        if abs(fb / vref - 1) > REGULATING:
            raise MeasurementError(f"operating point at VIN {self.vin:g} V and {self.load * 1e3:g} mA, reached by a "
                                   f"transient operating point, has FB at {fb:.4g} V against VREF {vref:.4g} V: "
                                   "the macro was not regulating")

    def load_points(self, loads, *names):
        """Operating points at each load, every one solved afresh."""
        result = {name: [] for name in names}
        for load in loads:
            self.set_load(load)
            for name, value in self.operating_point(*names).items():
                result[name].append(value)
        return {name: np.array(values) for name, values in result.items()}

    def send_wave(self, points):
        """The load wave as the vector staircase of time and value pairs.

        ngspice garbles a literal list past about 1000 characters, so the wave is built point by point."""
        self.command(f"let staircase = vector({2 * len(points)})")
        for index, (time, amps) in enumerate(points):
            self.command(f"let staircase[{2 * index}] = {time:.9g}")
            self.command(f"let staircase[{2 * index + 1}] = {amps:.9g}")

    def staircase(self, start, levels, hold, approach=STAIR_APPROACH):
        """Load held at each level in turn in one transient; DET read at the end of each hold.

        ngspice's DC sweep was seen to drop the comparator's state between points, so the
        state is carried by a transient. The run starts at a load where only one state exists."""
        levels = np.asarray(levels, dtype=float)
        points = [(0.0, start), (approach, levels[0])]
        samples = [2 * approach]
        for level in levels[1:]:
            edge = samples[-1]
            points += [(edge, points[-1][1]), (edge + STAIR_EDGE, level)]
            samples.append(edge + hold)
        self.set_load(start)
        self.send_wave(points)
        self.command("alter @iload[pwl] = staircase")
        self.command(f"tran {hold / 20:.6g} {samples[-1]:.9g} 0 {hold / 10:.6g}")
        time = self.session.vector("time")
        det = self.session.vector("v(det)")
        return levels, np.interp(np.array(samples) - STAIR_EDGE, time, det)
