umbrid_counter co-simulated in Icarus between sky130_fd_sc_hd cells

.param period = {1 / 1.8e6}
.param edge = 5n
.param trelease = {2.3 * period}
.param tdet = {6 * period + edge / 2 - 20n}

* rail
vvdd18 vdd18 0 {vdd18}

* clock and reset
vclk clk_source 0 pulse(0 {vdd18} 0 {edge} {edge} {period / 2 - edge} {period})
xclkbuf clk_source 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_1
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease + edge} {vdd18})
xrstbuf rst_source 0 0 vdd18 vdd18 rst_n sky130_fd_sc_hd__buf_1

* detector output and input buffer
vdet det_source 0 pwl(0 0 {tdet - edge / 2} 0 {tdet + edge / 2} {vdd18})
xdetin1 det_source 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1
xdetin2 det_b 0 0 vdd18 vdd18 det sky130_fd_sc_hd__inv_1

* ready held high, and its input buffer
vready ready_source 0 {vdd18}
xreadyin1 ready_source 0 0 vdd18 vdd18 ready_b sky130_fd_sc_hd__inv_1
xreadyin2 ready_b 0 0 vdd18 vdd18 ready sky130_fd_sc_hd__inv_1

* counter
* bridges switch at mid-rail within 10 ps so the kit cells set the timing, and
* d_cosim's 0.4 ns output delay stands for a reset flop's clock-to-output at tt
.model counter_in adc_bridge(in_low = {vdd18 / 2} in_high = {vdd18 / 2}
+ rise_delay = 10p fall_delay = 10p)
.model counter_out dac_bridge(out_low = 0 out_high = {vdd18} out_undef = {vdd18 / 2}
+ input_load = 1f t_rise = 100p t_fall = 100p)
.model counter_rtl d_cosim simulation = "ivlng" sim_args = ["./umbrid_counter.vvp"] delay = 0.4n
acounterin [clk rst_n det ready] [clk_d rst_n_d det_d ready_d] counter_in
acounter [clk_d rst_n_d det_d ready_d] [pwm_en_d] counter_rtl
acounterout [pwm_en_d] [pwm_en] counter_out

* output stage and load
xpwmout pwm_en 0 0 vdd18 vdd18 pwm_en_n sky130_fd_sc_hd__inv_1
cload pwm_en_n 0 50f

.control
set num_threads=1

* counter image, linked under a lower-case name because ngspice lowers the case of sim_args
shell ln -sf $ROOT/build/counter/umbrid_counter.vvp umbrid_counter.vvp

save clk det ready pwm_en pwm_en_n vdd18
tran 0.1n 12u 0 0.5n

let mid = 0.5 * v(vdd18)[0]
let period = 1 / 1.8e6
meas tran t_det when v(det) = $&mid rise = 1
meas tran t_clock1 when v(clk) = $&mid rise = 1 td = $&t_det
meas tran t_pwm when v(pwm_en) = $&mid rise = 1
meas tran t_pwm_n when v(pwm_en_n) = $&mid fall = 1

let rise_clock = 1 + floor((t_pwm - t_clock1) / period + 0.5)
let det_lead_ns = 1e9 * (t_clock1 - t_det)
let clock_to_pwm_ns = 1e9 * (t_pwm - t_clock1 - (rise_clock - 1) * period)
let pwm_out_delay_ns = 1e9 * (t_pwm_n - t_pwm)
echo "rise_clock = $&rise_clock"
echo "det_lead_ns = $&det_lead_ns"
echo "clock_to_pwm_ns = $&clock_to_pwm_ns"
echo "pwm_out_delay_ns = $&pwm_out_delay_ns"
.endc

.end
