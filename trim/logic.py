"""The counter and its VDD18 cells around the analog core, for whole-circuit runs."""

from pathlib import Path

from .core import ROOT
from .measure import MeasurementError

PERIOD = 1 / 1.8e6
# reset rises 2.3 periods in, away from both clock edges
RESET_CLOCKS = 2.3

LOGIC = """
* clock, reset and the counter's input and output cells on VDD18, each an inverter pair
VCLOCK clock_source 0 pulse(0 {vdd18} 0 5n 5n {half} {period})
XCLOCKIN clock_source 0 0 vdd18 vdd18 clock_b sky130_fd_sc_hd__inv_1
XCLOCKBUF clock_b 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__inv_1
VRESET reset_source 0 pwl(0 0 {release} 0 {release_end} {vdd18})
XRESETIN reset_source 0 0 vdd18 vdd18 reset_b sky130_fd_sc_hd__inv_1
XRESETBUF reset_b 0 0 vdd18 vdd18 rst_n sky130_fd_sc_hd__inv_1
XDETIN det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1
XDETIN2 det_b 0 0 vdd18 vdd18 det_in sky130_fd_sc_hd__inv_1
XREADYIN ready 0 0 vdd18 vdd18 ready_in_b sky130_fd_sc_hd__inv_1
XREADYIN2 ready_in_b 0 0 vdd18 vdd18 ready_in sky130_fd_sc_hd__inv_1

{counter}
XPWMOUT pwm_en 0 0 vdd18 vdd18 pwm_en_n sky130_fd_sc_hd__inv_1
CPWMLOAD pwm_en_n 0 50f
"""

# counter, with bridges that switch at mid-rail so the kit cells set the timing
COUNTER = """
.model counter_in adc_bridge(in_low = {mid} in_high = {mid} rise_delay = 10p fall_delay = 10p)
.model counter_out dac_bridge(out_low = 0 out_high = {vdd18} out_undef = {mid} input_load = 1f t_rise = 100p t_fall = 100p)
.model counter_rtl d_cosim simulation = "ivlng" sim_args = ["./umbrid_counter.vvp"] delay = 0.4n
ACOUNTERIN [clk rst_n det_in ready_in] [clk_d rst_n_d det_d ready_d] counter_in
ACOUNTER [clk_d rst_n_d det_d ready_d] [pwm_en_d] counter_rtl
ACOUNTEROUT [pwm_en_d] [pwm_en] counter_out
"""


def settings(vdd18):
    release = RESET_CLOCKS * PERIOD
    return dict(vdd18=vdd18, mid=vdd18 / 2, half=PERIOD / 2 - 5e-9, period=PERIOD,
                release=release, release_end=release + 5e-9)


def logic(vdd18, extra=""):
    """Cells with the counter co-simulated, and any more bench lines."""
    values = settings(vdd18)
    return LOGIC.format(counter=COUNTER.format(**values), **values) + extra


def link_counter(workdir):
    """Icarus image in the run folder under a lower-case name, which d_cosim's path needs."""
    image = ROOT / "build" / "counter" / "umbrid_counter.vvp"
    if not image.is_file():
        raise MeasurementError(f"{image} is missing; run make counter")
    link = Path(workdir) / "umbrid_counter.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
