umbrid regulation loop gain by voltage injection

.include ip/umbrid.sp

* supplies and reference
VSUPPLY vin 0 {vdd}
VREFERENCE vref_source 0 1.2
RREFERENCE vref_source vref 100
VLOGIC vdd18_source 0 {vdd18}
RLOGIC vdd18_source vdd18 1

* nominal codes 16 and 4, set bits tied to VIN

* load and output capacitor
ILOAD vout 0 {iload_ma * 1m}
COUT vout cap_esr 4.7u
RESR cap_esr cap_esl {esr_mohm * 1m}
LESL cap_esl 0 1n

* injection into the divider's line from the output pad
VINJECT vout_sense vout dc 0 ac 1

XDUT vin 0 vout vout_sense vref vin 0 0 0 0 vin 0 0 vdd18 det umbrid_core
XDETLOAD det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set run = 1
repeat 2
  op
  ac dec 40 1 100meg
  let loop = -v(vout) / v(vout_sense)
  let mag = db(loop)
  let phase = 180 / pi * cph(loop)
  let count = length(mag)
  let worst = 1000
  let crossings = 0
  let first = 0
  let index = 1
  while index < count
    let before = mag[index - 1]
    let after = mag[index]
    if (before >= 0 and after < 0) or (before < 0 and after >= 0)
      let share = before / (before - after)
      let margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
      let margin = margin - 360 * floor((margin + 180) / 360)
      if margin < worst
        let worst = margin
      end
      if crossings = 0
        let first = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
      end
      let crossings = crossings + 1
    end
    let index = index + 1
  end
  if crossings = 0
    echo "error: no unity crossing between 1 Hz and 100 MHz"
  end

  * the row's load first, then the crossover at 5 mA
  if $run = 1
    wrdata loop_curve.dat mag phase
    echo "pm_deg = $&worst"
    let ugf = first / 1000
    echo "ugf_khz = $&ugf"
    echo "crossings = $&crossings"
  else
    echo "pm_5ma_deg = $&worst"
    let ugf = first / 1000
    echo "ugf_5ma_khz = $&ugf"
  end
  alter ILOAD dc = 5m
  set run = 2
end
.endc
.end
