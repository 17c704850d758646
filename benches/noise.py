import ctypes
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError

LOAD = 10e-3
BOLTZMANN = 1.380649e-23
CHECK_CURRENT = 1e-6
TAP_LEVEL = 1.2

# a lone poly resistor, and a lone tap switch biased as the divider's switches are (gate on VIN, channel
# near 1.2 V), each carrying 1 uA so that its resistance can be read for 4kTR
CHECKS = """
XRCHECK rcheck 0 0 sky130_fd_pr__res_high_po w=1 l=100
ICHECK 0 rcheck dc 1u ac 1
VTAPCHECK tapcheck 0 1.2
XNCHECK ncheck vin tapcheck 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
INCHECK 0 ncheck dc 1u ac 1
"""

TAP_SWITCH = re.compile(r"^onoise_total\.m\.xdut\.xcore\.xdivider\.xmux[0-9_]+\.xmn[ab]\.[a-z0-9_]+\.id$")
LONE_CHANNEL = re.compile(r"^onoise\.m\.xncheck\.[a-z0-9_]+\.id$")
DEVICE_TERM = re.compile(r"^onoise_total(\.m\.[^.]+(\.[^.]+)*\.m[a-z0-9_]+|_r\.[a-z0-9_.]+\.r[a-z]+)$")


def vector_names(session, plot):
    library = session.library
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    names = library.ngSpice_AllVecs(plot.encode())
    found = []
    index = 0
    while names and names[index]:
        found.append(names[index].decode())
        index += 1
    return found


def current_plot(session):
    session.library.ngSpice_CurPlot.restype = ctypes.c_char_p
    return session.library.ngSpice_CurPlot().decode()


def noise_run(core, output, source, sweep):
    """Spectrum and integrated plots of one noise analysis, in V^2/Hz and V^2.

    ngspice lowers the names of the deck, and a source named in upper case is reported missing, after which
    the analysis aborts without an error that the session sees, so the plot it leaves is checked."""
    core.command(f"noise v({output}) {source.lower()} {sweep} 1")
    integrated = current_plot(core.session)
    number = re.fullmatch(r"noise([0-9]+)", integrated)
    if not number:
        raise MeasurementError(f"noise analysis left plot {integrated}: " + " | ".join(core.session.lines[-15:]))
    return f"noise{int(number.group(1)) - 1}", integrated


def plot_vector(core, plot, name):
    core.command(f"setplot {plot}")
    return core.session.vector(name)


def density_at(core, plot, frequency):
    return float(np.interp(frequency, plot_vector(core, plot, "frequency"), plot_vector(core, plot, "onoise_spectrum")))


def main():
    here = corner()
    kelvin = here.temperature + 273.15
    core = trimmed_core(here, logic=DETECTOR_LOAD + CHECKS, log_name="noise", solver="")
    core.set_load(LOAD)
    point = core.operating_point("v(rcheck)", "v(ncheck)", "v(vout)")
    figure("vout_v", point["v(vout)"])
    resistor = point["v(rcheck)"] / CHECK_CURRENT
    switch = (point["v(ncheck)"] - TAP_LEVEL) / CHECK_CURRENT
    if not 0 < switch < resistor:
        raise MeasurementError(f"lone switch reads {switch:.4g} Ohm, so it is not fully on")

    # signed densities, so that a negative term is seen rather than hidden in a square root
    core.command("set sqrnoise")
    core.command("alter VSUPPLY acmag = 1")

    # the lone checks first: each density over 4kTR of its own resistance
    spectrum, _ = noise_run(core, "rcheck", "ICHECK", "dec 10 1k 10k")
    resistor_ratio = density_at(core, spectrum, 1e3) / (4 * BOLTZMANN * kelvin * resistor)
    # the channel term alone, because the check current also gives the switch flicker noise that the
    # divider's switches, which carry no current, do not have
    spectrum, _ = noise_run(core, "ncheck", "INCHECK", "dec 10 1k 10k")
    channel = [name for name in vector_names(core.session, spectrum) if LONE_CHANNEL.match(name)]
    if len(channel) != 1:
        raise MeasurementError(f"{len(channel)} channel terms of the lone switch in the noise output")
    channel_density = np.interp(1e3, plot_vector(core, spectrum, "frequency"), plot_vector(core, spectrum, channel[0]))
    switch_ratio = float(channel_density) / (4 * BOLTZMANN * kelvin * switch)
    figure("resistor_ohm", resistor)
    figure("res_noise_ratio", resistor_ratio)
    figure("switch_ohm", switch)
    figure("switch_noise_ratio", switch_ratio)
    if not 0.9 < resistor_ratio < 1.1:
        raise MeasurementError(f"a lone res_high_po gives {resistor_ratio:.3g} of 4kTR")
    if switch_ratio == 0:
        raise MeasurementError("a lone tap switch gives no channel noise")

    # output noise over the band, integrated by ngspice for each generator
    _, integrated = noise_run(core, "vout", "VSUPPLY", "dec 20 10 100k")
    names = vector_names(core.session, integrated)
    total = plot_vector(core, integrated, "onoise_total")[0]
    if not total > 0:
        raise MeasurementError(f"integrated output noise of {total:.4g} V^2")
    switches = [name for name in names if TAP_SWITCH.match(name)]
    if not switches:
        raise MeasurementError("no tap switch terms in the integrated noise")
    switch_terms = sum(plot_vector(core, integrated, name)[0] for name in switches)

    # every other negative term must be too small to matter, or the correction below is not enough
    others = 0.0
    string = 0.0
    for name in names:
        if DEVICE_TERM.match(name) and ".xdivider.xmux" not in name:
            value = plot_vector(core, integrated, name)[0]
            if value < 0:
                others += value
            if name.startswith("onoise_total_r.xdut.xcore.xdivider."):
                string += value
    if abs(others) > 1e-3 * total:
        raise MeasurementError(f"negative noise outside the tap switches, {100 * others / total:.3g} % of the total")

    # a fully-on channel is a resistor at Vds = 0, so each tap switch term is scaled to 4kTR
    corrected = total + switch_terms * (1 / switch_ratio - 1)
    figure("noise_read_uv", 1e6 * np.sqrt(total))
    figure("noise_uv", 1e6 * np.sqrt(corrected))
    figure("switch_terms_pct", 100 * switch_terms / total)
    figure("switch_share_pct", 100 * switch_terms / switch_ratio / corrected)
    figure("divider_share_pct", 100 * string / corrected)
    figure("negative_other_pct", 100 * others / total)

    # density curve, with the same correction at each frequency
    spectrum, _ = noise_run(core, "vout", "VSUPPLY", "dec 20 10 1meg")
    frequency = plot_vector(core, spectrum, "frequency")
    density = plot_vector(core, spectrum, "onoise_spectrum")
    spectra = [name.replace("onoise_total", "onoise") for name in switches]
    switch_density = sum(plot_vector(core, spectrum, name) for name in spectra)
    fixed = density + switch_density * (1 / switch_ratio - 1)
    if np.any(fixed <= 0):
        raise MeasurementError("corrected noise density is not positive")
    np.savetxt(here.workdir / "noise_curve.csv",
               np.column_stack([frequency, 1e9 * np.sqrt(np.abs(density)) * np.sign(density), 1e9 * np.sqrt(fixed)]),
               delimiter=",", header="frequency_hz,density_read_nv,density_nv", comments="", fmt="%.9g")
    for spot in (1e3, 10e3):
        figure(f"density_{int(spot / 1e3)}khz_nv", 1e9 * np.sqrt(float(np.interp(spot, frequency, fixed))))


run(main)
