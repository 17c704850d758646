`include "constants.vams"
`include "disciplines.vams"

module umbrid_model(vin, vss, vout, vref, trim_v4, trim_v3, trim_v2, trim_v1, trim_v0,
                    trim_d2, trim_d1, trim_d0, vdd18, det);
inout vin, vss, vout, vref, trim_v4, trim_v3, trim_v2, trim_v1, trim_v0;
inout trim_d2, trim_d1, trim_d0, vdd18, det;
electrical vin, vss, vout, vref, trim_v4, trim_v3, trim_v2, trim_v1, trim_v0;
electrical trim_d2, trim_d1, trim_d0, vdd18, det;
electrical filtered, latch;

// divider, FB over VOUT at each Vout code
parameter real ratio_00 = 0.70796 from (0:1);
parameter real ratio_01 = 0.70538 from (0:1);
parameter real ratio_02 = 0.70280 from (0:1);
parameter real ratio_03 = 0.70022 from (0:1);
parameter real ratio_04 = 0.69764 from (0:1);
parameter real ratio_05 = 0.69505 from (0:1);
parameter real ratio_06 = 0.69247 from (0:1);
parameter real ratio_07 = 0.68989 from (0:1);
parameter real ratio_08 = 0.68731 from (0:1);
parameter real ratio_09 = 0.68473 from (0:1);
parameter real ratio_10 = 0.68215 from (0:1);
parameter real ratio_11 = 0.67957 from (0:1);
parameter real ratio_12 = 0.67699 from (0:1);
parameter real ratio_13 = 0.67441 from (0:1);
parameter real ratio_14 = 0.67183 from (0:1);
parameter real ratio_15 = 0.66925 from (0:1);
parameter real ratio_16 = 0.66667 from (0:1);
parameter real ratio_17 = 0.66409 from (0:1);
parameter real ratio_18 = 0.66151 from (0:1);
parameter real ratio_19 = 0.65893 from (0:1);
parameter real ratio_20 = 0.65635 from (0:1);
parameter real ratio_21 = 0.65377 from (0:1);
parameter real ratio_22 = 0.65119 from (0:1);
parameter real ratio_23 = 0.64860 from (0:1);
parameter real ratio_24 = 0.64602 from (0:1);
parameter real ratio_25 = 0.64344 from (0:1);
parameter real ratio_26 = 0.64086 from (0:1);
parameter real ratio_27 = 0.63828 from (0:1);
parameter real ratio_28 = 0.63570 from (0:1);
parameter real ratio_29 = 0.63312 from (0:1);
parameter real ratio_30 = 0.63054 from (0:1);
parameter real ratio_31 = 0.62796 from (0:1);
parameter real ratio_tc = 0;
parameter real ratio_vc = 0;

// error amplifier and gate buffer: FB less VREF that holds the pass gate drive_headroom below VIN,
// and the gain from FB to the gate
parameter real drive_offset = 0;
parameter real drive_offset_tc = 0;
parameter real drive_offset_vc = 0;
parameter real drive_headroom = 1.2 from (0:inf);
parameter real drive_gain = 140 from (0:inf);
parameter real drive_gain_tc = 0;
parameter real drive_gain_vc = 0;

// pass array, source-gate voltage against load in the EKV form
parameter real pass_vt = 0.9;
parameter real pass_vt_tc = 0;
parameter real pass_vt_vc = 0;
parameter real pass_slope = 1.4 from (0:inf);
parameter real pass_ispec = 10e-3 from (0:inf);

// replica, 1 / ratio = (1 + lambda * (load / 5 mA) ^ -exponent * (VOUT - SENSE)) / units, its drain
// voltage against the pass device's
parameter real replica_units = 100 from (0:inf);
parameter real replica_units_tc = 0;
parameter real replica_units_vc = 0;
parameter real replica_lambda = 0.29;
parameter real replica_lambda_tc = 0;
parameter real replica_lambda_vc = 0;
parameter real replica_exponent = 0.3;

// sense string, resistance from the selected tap to ground at each detector code
parameter real sense_0 = 8400 from (0:inf);
parameter real sense_1 = 9156 from (0:inf);
parameter real sense_2 = 9980 from (0:inf);
parameter real sense_3 = 10878 from (0:inf);
parameter real sense_4 = 11857 from (0:inf);
parameter real sense_5 = 12924 from (0:inf);
parameter real sense_6 = 14088 from (0:inf);
parameter real sense_7 = 15355 from (0:inf);
parameter real sense_tc = 0;

// comparator trips, tap voltage over VREF
parameter real assert_share = 0.54 from (0:inf);
parameter real assert_share_tc = 0;
parameter real assert_share_vc = 0;
parameter real release_share = 0.46 from (0:inf);
parameter real release_share_tc = 0;
parameter real release_share_vc = 0;

// dynamics, nominal design values
parameter real filter_tau = 0.43e-6 from (0:inf);
parameter real latch_tau = 0.1e-6 from (0:inf);
parameter real latch_gain = 4 from (1:inf);

// reference divider of the detector
parameter real reference_load = 1.004e6 from (0:inf);

branch (vin, vout) pass;

integer vout_code, detector_code, step;
real celsius, supply, load, ratio, gain, offset, vsg, headroom, vout_target;
real sense_current, sense_voltage, replica_scale, lambda, tap, vassert, vrelease, centre, half;
real state, overdrive, fold_state, fold_input;

// a value at 25 C and 5.0 V with its slopes per kelvin and per volt
analog function real drift;
    input nominal, tc, vc, celsius, supply;
    real nominal, tc, vc, celsius, supply;
    drift = nominal + tc * (celsius - 25) + vc * (supply - 5.0);
endfunction

analog begin
    celsius = $temperature - `P_CELSIUS0;
    supply = V(vin, vss);

    // trim store levels are VIN for a set bit
    vout_code = 16 * (V(trim_v4, vss) > supply / 2) + 8 * (V(trim_v3, vss) > supply / 2)
              + 4 * (V(trim_v2, vss) > supply / 2) + 2 * (V(trim_v1, vss) > supply / 2)
              + (V(trim_v0, vss) > supply / 2);
    detector_code = 4 * (V(trim_d2, vss) > supply / 2) + 2 * (V(trim_d1, vss) > supply / 2)
                  + (V(trim_d0, vss) > supply / 2);

    case (vout_code)
        0: ratio = ratio_00;   1: ratio = ratio_01;   2: ratio = ratio_02;   3: ratio = ratio_03;
        4: ratio = ratio_04;   5: ratio = ratio_05;   6: ratio = ratio_06;   7: ratio = ratio_07;
        8: ratio = ratio_08;   9: ratio = ratio_09;  10: ratio = ratio_10;  11: ratio = ratio_11;
       12: ratio = ratio_12;  13: ratio = ratio_13;  14: ratio = ratio_14;  15: ratio = ratio_15;
       16: ratio = ratio_16;  17: ratio = ratio_17;  18: ratio = ratio_18;  19: ratio = ratio_19;
       20: ratio = ratio_20;  21: ratio = ratio_21;  22: ratio = ratio_22;  23: ratio = ratio_23;
       24: ratio = ratio_24;  25: ratio = ratio_25;  26: ratio = ratio_26;  27: ratio = ratio_27;
       28: ratio = ratio_28;  29: ratio = ratio_29;  30: ratio = ratio_30;  default: ratio = ratio_31;
    endcase
    ratio = ratio * drift(1.0, ratio_tc, ratio_vc, celsius, supply);

    // regulation: Vout = (VREF + offset - (Vsg(load) - headroom) / gain) / ratio
    load = max(I(pass), 1e-7);
    vsg = drift(pass_vt, pass_vt_tc, pass_vt_vc, celsius, supply)
        + 2 * pass_slope * $vt * ln(exp(sqrt(load / pass_ispec)) - 1 + 1e-12);
    gain = drift(drive_gain, drive_gain_tc, drive_gain_vc, celsius, supply);
    offset = drift(drive_offset, drive_offset_tc, drive_offset_vc, celsius, supply);
    vout_target = (V(vref, vss) + offset - (vsg - drive_headroom) / gain) / ratio;
    V(pass) <+ supply - vout_target;
    I(vref, vss) <+ V(vref, vss) / reference_load;

    // replica current into the selected tap of the sense string; SENSE, which sets the replica's
    // drain voltage, is found by a few fixed-point steps
    replica_scale = drift(replica_units, replica_units_tc, replica_units_vc, celsius, supply);
    lambda = drift(replica_lambda, replica_lambda_tc, replica_lambda_vc, celsius, supply)
           * pow(load / 5e-3, -replica_exponent);
    sense_current = load / replica_scale;
    for (step = 0; step < 6; step = step + 1) begin
        sense_voltage = sense_current * sense_7 * (1 + sense_tc * (celsius - 25));
        sense_current = load / replica_scale * (1 + lambda * (vout_target - sense_voltage));
    end
    case (detector_code)
        0: tap = sense_0;   1: tap = sense_1;   2: tap = sense_2;   3: tap = sense_3;
        4: tap = sense_4;   5: tap = sense_5;   6: tap = sense_6;   default: tap = sense_7;
    endcase
    tap = tap * (1 + sense_tc * (celsius - 25)) * sense_current;

    // ripple filter
    I(filtered, vss) <+ V(filtered, vss) - tap;
    I(filtered, vss) <+ ddt(filter_tau * V(filtered, vss));

    // comparator as a latch: state follows tanh(gain * (input + state)); the input is scaled so
    // that the state folds over exactly at the assert and release voltages
    vassert = drift(assert_share, assert_share_tc, assert_share_vc, celsius, supply) * V(vref, vss);
    vrelease = drift(release_share, release_share_tc, release_share_vc, celsius, supply) * V(vref, vss);
    centre = (vassert + vrelease) / 2;
    half = max((vassert - vrelease) / 2, 1e-6);
    fold_state = sqrt(1 - 1 / latch_gain);
    fold_input = fold_state - 0.5 * ln((1 + fold_state) / (1 - fold_state)) / latch_gain;
    overdrive = (V(filtered, vss) - centre) / half * fold_input;
    state = V(latch, vss);
    I(latch, vss) <+ state - tanh(latch_gain * (overdrive + state));
    I(latch, vss) <+ ddt(latch_tau * state);

    // level shift to VDD18
    V(det, vss) <+ V(vdd18, vss) * (1 + tanh(3 * state)) / 2;
end
endmodule
