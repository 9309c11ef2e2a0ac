// Behavioural model of the Flusi level-shifter bank, smooth and event-free.
`include "disciplines.vams"
`include "constants.vams"

// smooth step, 0 to 1
`define STEP(x) (0.5 * (1.0 + tanh(x)))
// smooth max(x, 0)
`define POSITIVE(x, e) (0.5 * ((x) + sqrt((x) * (x) + (e) * (e))))

// delay curve between the constants at temp_a and temp_b, at share_b of the way
`define DELAY(fixed_a, scale_a, threshold_a, factor_a, fixed_b, scale_b, threshold_b, factor_b) \
    ((fixed_a + share_b * (fixed_b - fixed_a)) \
     + scale_a * pow(scale_b / scale_a, share_b) * vddl_drive \
       / pow(ln(1.0 + exp(max((vddl - threshold_a - share_b * (threshold_b - threshold_a)) \
                              / (2.0 * (factor_a + share_b * (factor_b - factor_a)) * $vt), -40.0))), 2))

// parabola in VDDL between the constants at temp_a and temp_b
`define PARABOLA(at, slope, curve) (at + (slope + curve * (vddl - 0.45)) * (vddl - 0.45))
`define CHARGE(at_a, slope_a, curve_a, at_b, slope_b, curve_b) \
    (`PARABOLA(at_a, slope_a, curve_a) + share_b * (`PARABOLA(at_b, slope_b, curve_b) - `PARABOLA(at_a, slope_a, curve_a)))

// Three equal lags give each bit a delay with a sharp median and little tail.
// STAGES_MEDIAN is the median of the Erlang(3) step response in units of one stage.
`define STAGES_MEDIAN 2.67406

// BIT
// Input level, three lags, then the output threshold and the clamp. OUT is a source behind
// out_resistance that charges the load from VDDH and discharges it into VSS, with no current
// between the rails, so the driver's own crowbar current is part of the fitted edge charge.
// The edge charges are drawn at the rate at which the first lag moves, so a whole edge draws
// each of them once.
`define BIT(IN, X1, X2, X3, OUT) \
    level = `STEP((V(IN, VSS) - 0.5 * vddl) / in_width); \
    rising = `STEP((level - V(X1)) / direction_width); \
    stage = (rising * rise_delay + (1.0 - rising) * fall_delay) / `STAGES_MEDIAN; \
    I(X1) <+ state_cap * (ddt(V(X1)) + (V(X1) - level) / stage); \
    I(X2) <+ state_cap * (ddt(V(X2)) + (V(X2) - V(X1)) / stage); \
    I(X3) <+ state_cap * (ddt(V(X3)) + (V(X3) - V(X2)) / stage); \
    speed = (level - V(X1)) / stage; \
    I(VDDH, VSS) <+ vddh_on * (rise_charge_vddh * `POSITIVE(speed, speed_floor) \
                               + fall_charge_vddh * `POSITIVE(-speed, speed_floor)); \
    I(VDDL, VSS) <+ rise_charge_vddl * `POSITIVE(speed, speed_floor) \
                    + fall_charge_vddl * `POSITIVE(-speed, speed_floor); \
    drive = (unclamped * `STEP((V(X3) - 0.5) / out_width) * vddh - V(OUT, VSS)) / out_resistance; \
    I(VDDH, OUT) <+ `POSITIVE(drive, current_floor); \
    I(OUT, VSS) <+ `POSITIVE(-drive, current_floor);

module flusi_bank(IN0, IN1, IN2, IN3, IN4, IN5, IN6, IN7,
                  OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7,
                  STBY, VREF, VDDL_OK, VDDH, VDDL, VSS);

inout IN0, IN1, IN2, IN3, IN4, IN5, IN6, IN7;
inout OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7;
inout STBY, VREF, VDDL_OK, VDDH, VDDL, VSS;
electrical IN0, IN1, IN2, IN3, IN4, IN5, IN6, IN7;
electrical OUT0, OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7;
electrical STBY, VREF, VDDL_OK, VDDH, VDDL, VSS;

// lag states, 0 to 1
electrical x0a, x0b, x0c, x1a, x1b, x1c, x2a, x2b, x2c, x3a, x3b, x3c;
electrical x4a, x4b, x4c, x5a, x5b, x5c, x6a, x6b, x6c, x7a, x7b, x7c;
electrical bias, vref_ok, ok, unclamp_state;

// DELAY
// delay = fixed + scale * VDDL / F^2 with F = ln(1 + exp((VDDL - threshold) / (2 factor Ut))),
// the drain current of a device driven by VDDL from subthreshold to strong inversion. Each
// constant is fitted at temp_a and temp_b and interpolated, then the delay is scaled by
// (1 + delay_vddh_coeff * (VDDH - vddh_fit)).
parameter real temp_a = 27.0;
parameter real temp_b = 85.0;
parameter real rise_fixed_a = 1n from [0:inf);
parameter real rise_scale_a = 0.5n from (0:inf);
parameter real rise_threshold_a = 0.35;
parameter real rise_factor_a = 1.3 from (0:inf);
parameter real rise_fixed_b = 1n from [0:inf);
parameter real rise_scale_b = 0.5n from (0:inf);
parameter real rise_threshold_b = 0.35;
parameter real rise_factor_b = 1.3 from (0:inf);
parameter real fall_fixed_a = 1n from [0:inf);
parameter real fall_scale_a = 0.5n from (0:inf);
parameter real fall_threshold_a = 0.35;
parameter real fall_factor_a = 1.3 from (0:inf);
parameter real fall_fixed_b = 1n from [0:inf);
parameter real fall_scale_b = 0.5n from (0:inf);
parameter real fall_threshold_b = 0.35;
parameter real fall_factor_b = 1.3 from (0:inf);
parameter real vddh_fit = 1.2;
parameter real delay_vddh_coeff = 0.0;
parameter real delay_limit = 1u from (0:inf);

// CHARGE PER EDGE
// charge = at + slope * (VDDL - 0.45) + curve * (VDDL - 0.45)^2 at temp_a and temp_b, VDDH charges
// times (1 + charge_vddh_coeff * (VDDH - vddh_fit)); the output load is charged by OUT itself.
parameter real rise_vddh_a = 0.0;
parameter real rise_vddh_slope_a = 0.0;
parameter real rise_vddh_curve_a = 0.0;
parameter real rise_vddh_b = 0.0;
parameter real rise_vddh_slope_b = 0.0;
parameter real rise_vddh_curve_b = 0.0;
parameter real rise_vddl_a = 0.0;
parameter real rise_vddl_slope_a = 0.0;
parameter real rise_vddl_curve_a = 0.0;
parameter real rise_vddl_b = 0.0;
parameter real rise_vddl_slope_b = 0.0;
parameter real rise_vddl_curve_b = 0.0;
parameter real fall_vddh_a = 0.0;
parameter real fall_vddh_slope_a = 0.0;
parameter real fall_vddh_curve_a = 0.0;
parameter real fall_vddh_b = 0.0;
parameter real fall_vddh_slope_b = 0.0;
parameter real fall_vddh_curve_b = 0.0;
parameter real fall_vddl_a = 0.0;
parameter real fall_vddl_slope_a = 0.0;
parameter real fall_vddl_curve_a = 0.0;
parameter real fall_vddl_b = 0.0;
parameter real fall_vddl_slope_b = 0.0;
parameter real fall_vddl_curve_b = 0.0;
parameter real charge_vddh_coeff = 0.0;

// DETECTOR AND BIAS
// VDDL is divided so that each trip lands on VREF at its nominal value.
parameter real trip_rise = 0.365 from (0:inf);
parameter real trip_fall = 0.335 from (0:inf);
parameter real vref_nominal = 0.2 from (0:inf);
parameter real decide_rise = 0.3u from (0:inf);
parameter real decide_fall = 0.1u from (0:inf);
parameter real vref_present = 0.085 from (0:inf);
parameter real vref_delay = 4u from (0:inf);
parameter real bias_vddh = 0.8 from (0:inf);
parameter real bias_delay = 5u from (0:inf);
parameter real clamp_delay = 1n from (0:inf);
parameter real quiescent_vddh = 100n from [0:inf);
parameter real quiescent_vddl = 10n from [0:inf);
parameter real quiescent_vddl_at = 0.5 from (0:inf);

// OUTPUT STAGE AND NUMERICS
parameter real out_resistance = 500 from (0:inf);
parameter real in_width = 10m from (0:inf);
parameter real out_width = 0.02 from (0:inf);
parameter real direction_width = 0.02 from (0:inf);
parameter real trip_width = 2m from (0:inf);
parameter real state_cap = 1p from (0:inf);
parameter real speed_floor = 1e3 from (0:inf);
parameter real current_floor = 1p from (0:inf);

real vddh, vddl, temp, share_b, scale_vddh, charge_scale;
real rise_delay, fall_delay, vddl_drive;
real rise_charge_vddh, fall_charge_vddh, rise_charge_vddl, fall_charge_vddl;
real vddh_on, level, rising, stage, speed, drive;
real trip, ok_target, ok_stage, unclamped, stby_level;

analog begin
    vddh = V(VDDH, VSS);
    vddl = V(VDDL, VSS);
    temp = $temperature - `P_CELSIUS0;
    share_b = (temp - temp_a) / (temp_b - temp_a);
    scale_vddh = 1.0 + delay_vddh_coeff * (vddh - vddh_fit);
    vddl_drive = 0.05 + `POSITIVE(vddl - 0.05, 0.01);

    // delay at this VDDL, VDDH and temperature
    rise_delay = scale_vddh * `DELAY(rise_fixed_a, rise_scale_a, rise_threshold_a, rise_factor_a,
                                     rise_fixed_b, rise_scale_b, rise_threshold_b, rise_factor_b);
    fall_delay = scale_vddh * `DELAY(fall_fixed_a, fall_scale_a, fall_threshold_a, fall_factor_a,
                                     fall_fixed_b, fall_scale_b, fall_threshold_b, fall_factor_b);

    // A missing VDDL would make the delay infinite, so it is held below delay_limit.
    rise_delay = rise_delay * delay_limit / (rise_delay + delay_limit);
    fall_delay = fall_delay * delay_limit / (fall_delay + delay_limit);

    // charge per edge
    charge_scale = 1.0 + charge_vddh_coeff * (vddh - vddh_fit);
    rise_charge_vddh = charge_scale * `CHARGE(rise_vddh_a, rise_vddh_slope_a, rise_vddh_curve_a,
                                              rise_vddh_b, rise_vddh_slope_b, rise_vddh_curve_b);
    fall_charge_vddh = charge_scale * `CHARGE(fall_vddh_a, fall_vddh_slope_a, fall_vddh_curve_a,
                                              fall_vddh_b, fall_vddh_slope_b, fall_vddh_curve_b);
    rise_charge_vddl = `CHARGE(rise_vddl_a, rise_vddl_slope_a, rise_vddl_curve_a,
                               rise_vddl_b, rise_vddl_slope_b, rise_vddl_curve_b);
    fall_charge_vddl = `CHARGE(fall_vddl_a, fall_vddl_slope_a, fall_vddl_curve_a,
                               fall_vddl_b, fall_vddl_slope_b, fall_vddl_curve_b);

    // BIAS AND VREF
    vddh_on = `STEP((vddh - bias_vddh) / 0.02);
    I(bias) <+ state_cap * (ddt(V(bias)) + (V(bias) - vddh_on) / bias_delay);
    // The VREF gate runs on VDDH and the bias, so its delay starts once the bias is up.
    I(vref_ok) <+ state_cap * (ddt(V(vref_ok))
                  + (V(vref_ok) - `STEP((V(bias) - 0.5) / 0.02) * `STEP((V(VREF, VSS) - vref_present) / trip_width))
                    / vref_delay);

    // DETECTOR
    // The trip follows the decision, which gives the hysteresis.
    trip = (trip_rise + (trip_fall - trip_rise) * V(ok)) * V(VREF, VSS) / vref_nominal;
    ok_target = `STEP((V(bias) - 0.5) / 0.02) * `STEP((V(vref_ok) - 0.5) / 0.02)
                * `STEP((vddl - trip) / trip_width);
    ok_stage = `STEP((ok_target - V(ok)) / direction_width) * decide_rise
               + `STEP((V(ok) - ok_target) / direction_width) * decide_fall;
    I(ok) <+ state_cap * (ddt(V(ok)) + (V(ok) - ok_target) / ok_stage);
    drive = (`STEP((V(ok) - 0.5) / 0.02) * vddh - V(VDDL_OK, VSS)) / out_resistance;
    I(VDDH, VDDL_OK) <+ `POSITIVE(drive, current_floor);
    I(VDDL_OK, VSS) <+ `POSITIVE(-drive, current_floor);

    // CLAMP
    stby_level = `STEP((V(STBY, VSS) - 0.5 * vddh) / in_width);
    I(unclamp_state) <+ state_cap * (ddt(V(unclamp_state))
        + (V(unclamp_state) - `STEP((V(ok) - 0.5) / 0.02) * (1.0 - stby_level)) / clamp_delay);
    unclamped = `STEP((V(unclamp_state) - 0.5) / 0.02);

    // QUIESCENT CURRENT
    I(VDDH, VSS) <+ vddh_on * quiescent_vddh;
    I(VDDL, VSS) <+ quiescent_vddl * vddl / quiescent_vddl_at;

    // BITS
    `BIT(IN0, x0a, x0b, x0c, OUT0)
    `BIT(IN1, x1a, x1b, x1c, OUT1)
    `BIT(IN2, x2a, x2b, x2c, OUT2)
    `BIT(IN3, x3a, x3b, x3c, OUT3)
    `BIT(IN4, x4a, x4b, x4c, OUT4)
    `BIT(IN5, x5a, x5b, x5c, OUT5)
    `BIT(IN6, x6a, x6b, x6c, OUT6)
    `BIT(IN7, x7a, x7b, x7c, OUT7)
end

endmodule
