# Flusi level-shifter bank, IHP SG13G2

Flusi carries eight signals from a power-gated near-threshold core (VDDL, 0.45 to 1.0 V) into a 1.2 V always-on domain (VDDH, 1.08 to 1.32 V). Each bit is a capacitor-coupled up-level shifter with an NMOS standby switch, built from sg13_lv MOS and a cap_cmim coupling capacitor. A VDDL-presence detector and an isolation clamp, shared by the eight bits, hold every output low while VDDL is absent or standby is asserted. When VDDL returns, each bit takes its state from its static input.

The bank is a transistor-level hard macro. The eight slices with their capacitors are drawn as one matched array; the bias, detector and clamp are drawn as cells of their own, and the bank's benches simulate the detector from its schematic. Flusi has no clocked logic: the clamp is a static transistor-level gate inside the bank, so there is no logic testbench, reset test, OpenROAD flow or logic fault.

## Block diagram

```
             VDDL domain                 |                VDDH domain
 IN[i] -> INV_L1 -> B -> MP1/MN1 ==|== C ==|== MP2/MN2 + standby switch (gate CP) -> D -> NOR -> OUT[i]
   +----------------------------> mirror enable (MN3)  ^ PRE_N                          ^ ISO
                                                     shifter_slice x8 = shifter_array
 VDDL -> divider -> vddl_detector <- VREF
                      ^ bias_ref         +-> VDDL_OK -> iso_clamp <- STBY --> ISO, PRE_N to all slices
```

## Pins

The top level is the subcircuit `flusi_bank` in cells/flusi_bank.spice. The Verilog-A model has the same ports in the same order.

| Pin | Direction | Level | Function |
|---|---|---|---|
| IN0 to IN7 | input | VDDL | data from the core, each driven by a VDDL inverter; the load is the gates of INV_L1 and MN3 and their wiring, 3.97 fF at ss_cold (VDDL 0.45 V), 4.73 fF at tt (0.5 V) and 6.30 fF at ff_hot (1.0 V) (row in_load) |
| OUT0 to OUT7 | output | VDDH | shifted data, not inverted, low while isolated |
| STBY | input | VDDH | standby from the always-on controller, high forces every output low |
| VREF | input | 0.200 V | reference from the always-on domain, gate load only |
| VDDL_OK | output | VDDH | detector decision, high while VDDL is present |
| VDDH | supply | 1.08 to 1.32 V | always-on supply |
| VDDL | supply | 0.45 to 1.0 V, or absent | core supply, may be switched off |
| VSS | ground | | common to both domains |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDH | 1.08 | 1.2 | 1.32 | V |
| VDDL, operating | 0.45 | 0.5 | 1.0 | V |
| Temperature | 0 | 27 | 85 | C |
| VREF | | 0.200 | | V |
| Output load (per bit) | | 20 fF and one sg13g2_buf_1 | | |
| Input toggle rate, VDDL 0.45 V | | | 5 | MHz |
| Input toggle rate, VDDL 0.5 V | | | 20 | MHz |
| Input toggle rate, VDDL 0.6 to 1.0 V, nominal devices | | | 10 | MHz |

The characterisation drives each input from an sg13g2_inv_1 on VDDL and feeds VREF through 10 kOhm.

The toggle rates are the highest at which every bit followed every edge, on the extracted array driven by sg13g2_inv_1, with 20 mismatch samples at each of ss, sf and fs, 0 C, VDDH 1.32 V (`make toggle TOGGLE_SAMPLES=20` on 2026-12-22 at commit 290861f; design notes, Toggle rate). At VDDL 0.45 V one bit lost two edges at 6.4 MHz. At 0.5 V the first search stopped on a simulator failure in one sf sample at 16 MHz, which the tighter truncation control of the yield bench removed. With it, 20 MHz followed at every corner and sample, and 25 MHz lost one edge at ss (design notes, Toggle rate, runs of 2026-12-23). Above 0.5 V the toggle search has not been run. There the model bench's characterisation of the CI run named under Electrical characteristics toggles all eight bits at 10 MHz at VDDL 0.6, 0.8 and 1.0 V at tt, ss_cold and ff_hot and two temperatures each, with nominal devices only, and every output followed (row model_edges), which is what the last row of the table rests on.

Two rows are not met inside these ranges on the bank's benches, and with the drawn detector the wake row fails as well (Not met or not built). At slow silicon and 0 C with VDDL 0.45 V the delay under mismatch is up to 39.8 ns against 25 ns, set by the falling input, and every bit still follows its input there at the rates above. At VDDL 1.0 V and ff, 85 C each input loads the core with 6.3 fF against 5 fF.

Between the detector's falling trip (0.31 to 0.36 V over the corners and mismatch samples) and 0.45 V, VDDL_OK can still be high, but the bits are not characterised there and may not follow their inputs. The core must keep VDDL at 0.45 V or more while it drives the inputs, or assert STBY.

The detector needs its reference in time, so the always-on domain must keep these sequencing rules:

- VREF rises from 0 to 0.2 V within 1 us, or is present before VDDL leaves 0 V.
- VREF is present at least 5 us before VDDL starts to rise, so that the wake time holds.
- VREF starts to rise within 11 us of VDDH reaching 90%, so that the power-on time holds, for the detector's schematic only. VDDL_OK follows VREF by about 4 us on the detector's schematic, and far longer on the drawn detector.

STBY may be asserted and released at any time while VDDH is up. The outputs follow it through iso_clamp within 0.31 to 0.57 ns over the corners (STBY to ISO, from the model bench's block run on the schematic clamp). The bank needs no order between VDDH and VDDL: VDDL may be present or absent while VDDH ramps, and outputs stay low until the detector has decided.

## Function

| Mode | Condition | OUT | Shifter core |
|---|---|---|---|
| Normal | VDDL_OK high, STBY low | follows IN | switches |
| Standby | STBY high, VDDL present | low | follows IN, leakage only |
| VDDL absent | VDDL_OK low | low | D held high, pull-down open, plates shorted |
| VDDH power-up | VDDH ramps | low until the detector has decided | bias starts, detector decides |
| Wake | VDDL_OK rises, STBY low | input-high bits rise once, input-low bits stay low | evaluates its static input |
| Collapse | VDDL falls below the falling trip | input-high bits fall once | held |

### Which path moves CP

CP is the top plate of the coupling capacitor and the gate of MP2 and of the standby switch. CM is the bottom plate and the gate of MN2. The figures below are for bit 0 at 10 MHz, VDDL 0.5 V, on the schematic (design notes, "CP on each edge"). They come from runs made before the input-path change, with C at 13.5 fF rather than 9.4 fF, and were not repeated after it, so they show how the paths share the work rather than the figures of the bank as built.

On a rising input the capacitor does most of the lift and the mirror finishes it. B falls, and MP1 takes CM from about -0.26 V up to VDDL, 90% of the way 2.2 ns after IN crosses VDDL/2 at tt. C carries CP up with CM. At the same time MN3, whose source returns to B, and MN4 (gate D, still high) turn the mirror MP3/MP4 on, and MP4 adds its current. When D crosses VDDH/2, CP stands at 0.89 V at tt (about 0.58 V through C and 0.31 V from MP4) and at 0.97 V at ss_cold with VDDH 1.08 V (0.65 V and 0.30 V). D low turns MN4 off and the mirror stops. From then on only the keeper, switched on by D, lifts CP, and at 10 MHz CP ends the half-cycle about 0.14 V below VDDH at tt.

On a falling input MN1 alone pulls CP down. B rises and MN1 takes CP below 0.1 V in 2.1 ns at tt (8.0 ns at ss_cold). C is bootstrapped, so CM is carried below ground (to about -0.41 V), MN2 turns off hard, and MP2 raises D with its full gate drive. The plate short bleeds CM back towards -0.26 V before the next rising input.

MP2 and the pull-down conduct together while CP passes through the middle of its range. This crowbar charge is 0.57 fC per cycle at tt, 0.68 fJ or 0.78% of the energy per bit per cycle on the schematic, and about a quarter of that at ss_cold (design notes, "D stage crowbar").

## Electrical characteristics

Every row of the specification and every row that the project added to signoff/flusi.toml, from two sign-off runs: `signoff run signoff/shifter_array.toml` (the delay row on the drawn array alone, with the input drivers and load buffers from the kit's layout) and `signoff run signoff/flusi.toml` (every other row). The table below comes from the CI run of commit b6b6ff5 on 2026-12-23 (`.ci/run` on a fresh clone with an empty HOME, `python3 scripts/datasheet_table.py` on its build folders), which gave SIGNOFF PASS for the array and SIGNOFF OPEN for the bank. signoff's spec check of the bank stops at the locked row delay_floor_mismatch (signoff/pending, flusi:spec:run) after writing its table, so the rows from detector_rise on were held by scripts/stand_in.py to signoff's own table of that run, and met. Min, Typ and Max run over the corners and mismatch samples that the row names, and Typ is the tt figure where the row has one. Values counts the figures behind them. The rows of the leaves' own configurations follow the table.

scripts/datasheet_table.py writes the table from a sign-off run. Its Source column now follows signoff/flusi.toml as it stands: the shifter array, bias_ref and iso_clamp from their extracted layouts (Magic, capacitance only) and vddl_detector from its schematic, since the bank's DC solve does not yet converge everywhere with its extraction (Not met or not built). signoff's own table labels such rows "schematic", because part of the netlist is. "Model" means the Verilog-A model, fitted at the same corner to block simulations of those netlists. The wake and power_on figures and the detector's timing hold for the detector's schematic. With the drawn detector the wake row fails at ss_cold.

<!-- electrical table: generated by scripts/datasheet_table.py, do not edit -->
| Row | Condition | Limit | Min | Typ | Max | Values | Source | Status |
|---|---|---|---|---|---|---|---|---|
| delay (array) | mean of rise and fall from IN to OUT, worst bit of the extracted array, including a first rising edge after a long low, VDDL 0.5 V, VDDH 1.08 V | at most 25 ns | 2.289 | 4.053 | 10.46 | 3 | extracted layout | met |
| function_typical | whole sequence on transistors: VDDH power-up with VDDL absent, VDDL ramp and wake, 20 cycles at 2 MHz, standby, VDDL collapse | at most 0 errors | 0 | 0 | 0 | 1 | extracted array, bias and clamp, schematic detector | met |
| function | whole sequence on transistors at every corner | at most 0 errors | 0 | 0 | 0 | 3 | extracted array, bias and clamp, schematic detector | met |
| pattern | 100-cycle pseudo-random pattern at 2 MHz on all eight bits | at most 0 errors | 0 | 0 | 0 | 3 | extracted array, bias and clamp, schematic detector | met |
| delay | mean of rise and fall from IN at 50% of VDDL to OUT at 50% of VDDH, worst bit, including a first rising edge after a long low, VDDL 0.5 V, VDDH 1.08 V | at most 25 ns | 2.288 | 4.04 | 10.34 | 3 | extracted array, bias and clamp, schematic detector | met |
| delay_low_vddl | mean of rise and fall from IN to OUT, worst bit, VDDL 0.40 V, schematic | at most 60 ns | 12.13 | 12.13 | 12.13 | 1 | extracted array, bias and clamp, schematic detector | stretch |
| energy | per bit per input cycle at 10 MHz, from the bank's VDDH and VDDL, input drivers and load buffers excluded, schematic | at most 150 fJ | 102.3 | 102.3 | 102.3 | 1 | extracted array, bias and clamp, schematic detector | met |
| standby_current | whole bank from its VDDH and VDDL after CM has settled, inputs low, STBY high, VDDL 0.5 V, input drivers excluded | at most 300 nA | 198.1 | - | 198.1 | 1 | extracted array, bias and clamp, schematic detector | met |
| hold | largest output excursion from its level, each input static high and static low for 1 ms | at most 10 % of VDDH | 0.0004545 | - | 0.0004545 | 1 | extracted array, bias and clamp, schematic detector | met |
| wake | VDDL 0 to 0.5 V in 1 us, mixed static inputs: time from VDDL at 90% until every output is correct, zero if already correct | at most 2 us | 0.19 | 0.27 | 0.36 | 3 | extracted array, bias and clamp, schematic detector | met |
| glitch | largest output glitch during the VDDL ramp and a 1 us VDDL collapse | at most 10 % of VDDH | 1.848 | 2.406 | 3.226 | 3 | extracted array, bias and clamp, schematic detector | met |
| power_on | start-up of the self-biased detector: VDDH ramps in 1 us and in 100 us with VDDL present; worse time from VDDH at 90% until every output is correct, zero if already correct | at most 20 us | 13.19 | 14.62 | 16.55 | 3 | extracted array, bias and clamp, schematic detector | met |
| delay_floor_mismatch | mean of rise and fall from IN to OUT, worst bit, fixed-seed mismatch, at the bottom of VDDL (0.45 V) and the top of VDDH (1.32 V), where every device on the input path, the core's own inverter included, runs below threshold | at most 25 ns | 28.22 | - | 39.84 | 10 | extracted array, bias and clamp, schematic detector | open |
| detector_rise | rising trip of VDDL, untrimmed, quasi-static | 0.3 to 0.43 V | 0.3564 | 0.3616 | 0.3717 | 3 | extracted bias and clamp, schematic detector | met |
| detector_fall | rising trip minus falling trip: the falling trip lies below the rising one | at least 1 mV | 29.56 | 29.56 | 29.78 | 3 | extracted bias and clamp, schematic detector | met |
| detector_rise_mismatch | rising trip, fixed-seed mismatch | 0.3 to 0.43 V | 0.3426 | - | 0.3861 | 90 | extracted bias and clamp, schematic detector | met |
| detector_fall_mismatch | falling trip below the rising one, fixed-seed mismatch | at least 1 mV | 28.49 | - | 33.98 | 90 | extracted bias and clamp, schematic detector | met |
| model_delay | Verilog-A delay against the transistors at VDDL 0.5 V, parameters from block simulations at the same corner | at most 15 % | 0.1957 | 0.1957 | 3.88 | 3 | model against extracted array | met |
| model_edges | edges of the model's characterisation, eight bits at 10 MHz at VDDL 0.45 to 1.0 V and two temperatures, whose output did not cross before the input's next edge (50 ns half period); the model is fitted only when every edge switched | at most 0 edges | 0 | 0 | 0 | 3 | extracted array | met |
| model_delay_spec | the Verilog-A model's own delay, mean of rise and fall, at VDDL 0.5 V and VDDH 1.08 V at the corner's temperature | at most 25 ns | 2.104 | 3.727 | 9.941 | 3 | model | met |
| model_energy | the Verilog-A model's own energy per bit per cycle at 10 MHz, VDDL 0.5 V, VDDH 1.2 V, whole bank | at most 150 fJ | 102.3 | 102.3 | 102.3 | 1 | model | met |
| delay_mismatch | delay row with fixed-seed mismatch on every slice; INV_L1, MN1 and the mirror run below threshold at VDDL 0.5 V, so the slowest bit sets the figure | at most 25 ns | 10.89 | - | 13.32 | 10 | extracted array, bias and clamp, schematic detector | met |
| rewake_stress | VDDL collapse from 1.0 V in 1 us and a quick re-wake with inputs changed from high to low, largest voltage across any terminal pair of the slice that held a high input | at most 1.65 V | 1.424 | 1.454 | 1.454 | 3 | extracted array, bias and clamp, schematic detector | met |
| hold_mismatch | hold row with fixed-seed mismatch on every slice; with an input held high only the keeper (about 14 nA at 20 mV of droop) holds CP against MN1's leakage, and the two are within a factor of two | at most 10 % of VDDH | 0.0004545 | - | 0.0006818 | 10 | extracted array, bias and clamp, schematic detector | met |
| hysteresis_ripple | VDDL_OK edges while VDDL sits 8 mV above the corner's own rising trip, reached by a 1 us ramp, with 12 mV of 100 kHz ripple from about 9 us after the trip; the hysteresis must be in place by then, so VDDL_OK rises once and stays high | 1 to 1 edges | 1 | 1 | 1 | 3 | extracted bias and clamp, schematic detector | met |
| divider_lag | delay of the divider tap behind its ratio of VDDL at the 0.365 V trip, VDDL 0 to 0.5 V in 1 us | at most 0.3 us | 0.03304 | 0.04611 | 0.06123 | 3 | extracted bias and clamp, schematic detector | met |
| vref_late | highest VDDL_OK with VDDL at 0 V while VDDH ramps in 1 us and VREF arrives 30 us later | at most 10 % of VDDH | 1.062 | - | 3.442 | 30 | extracted bias and clamp, schematic detector | met |
| vref_late_partial_vddl | highest VDDL_OK with VDDL parked at 0.1 V and at 0.25 V, between the detector's floor and its trip window, while VDDH ramps in 1 us and VREF arrives 30 us later | at most 10 % of VDDH | 1.062 | - | 3.441 | 30 | extracted bias and clamp, schematic detector | met |
| in_load | charge that IN of one bit draws over a full VDDL swing, divided by VDDL, the larger of rise and fall; each added fF costs about 2 ns of delay at ss, 0 C, VDDL 0.45 V | at most 5 fF | 3.966 | 4.731 | 6.301 | 3 | extracted array, bias and clamp, schematic detector | open |
| clamped_current | shifter array from its VDDH and VDDL while ISO is high and PRE_N low, VDDL present at 1.0 V and every input high; the mirror must not run into the shorted plates | at most 300 nA | 98.53 | - | 98.53 | 1 | extracted array, bias and clamp, schematic detector | met |
| op_converge | DC solves of the whole bank under the sign-off options, codes 0x00, 0xFF, 0x55 and 0xA5 with 0 to 60 fF from each IN to VSS; a solve fails when ngspice gives up, falls back to its transient operating point, or leaves VDDL_OK, an input or an output off the rail that the code asks for | at most 0 solves | 0 | 0 | 0 | 3 | extracted array, bias and clamp, schematic detector | met |
| op_converge_high_vddh | op_converge at ss_cold with VDDH 1.32 V, the highest VDDH of the specification with the slow process at 0 C | at most 0 solves | 0 | - | 0 | 1 | extracted array, bias and clamp, schematic detector | met |
| bias_loop | bias_ref with the detector on VBP and BIAS_OK, VDDH stepped by 20 mV in 50 ns up and back down once settled: largest swing of the NMOS pair's gate vbn past its final level, against the side of its first excursion, in % of that excursion, worse of the two steps | at most 10 % | 3.274e-05 | 3.274e-05 | 0.00124 | 3 | extracted bias and clamp, schematic detector | met |
<!-- end of electrical table -->

Each drawn leaf has its own configuration with one locked row, judged on its extracted layout with the blocks that feed it and the loads that it drives drawn as well. The figures come from `.ci/run` on a fresh clone of commit b218029 on 2026-12-23, where all four leaf configurations gave SIGNOFF PASS.

| Configuration | Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| bias_ref | bias_start: start-up time after VDDH at 90%, 1 us and 100 us ramps, the worse | at most 20 us | 6.85 us | 17.94 us | 3.18 us | met |
| vddl_detector | detector_rise: rising trip, quasi-static | 0.30 to 0.43 V | 0.3632 V | 0.3585 V | 0.3726 V | met |
| shifter_array | delay: mean of rise and fall, worst bit, VDDL 0.5 V, VDDH 1.08 V | at most 25 ns | 4.05 ns | 10.46 ns | 2.29 ns | met |
| iso_clamp | glitch: largest output glitch through a VDDL ramp and a 1 us collapse | at most 10% of VDDH | 2.37% | 3.23% | 1.72% | met |

## Typical curves

The plots are made by `make datasheet` (scripts/datasheet_plots.py) from the sign-off run named above and from the model with the parameters that run fitted; these were made from the CI run of commit fb6b15c (`python3 scripts/datasheet_plots.py` on its build folder). Transistor figures come from the extracted array, detector trips from the schematic.

![Mean delay against VDDL at the three corners, transistors and model](delay_vddl.png)

The delay falls steeply below about 0.6 V, where INV_L1, MN1 and the mirror leave subthreshold. The model's curve passes within 1.4% of every transistor point at tt and within 1.6% at ff_hot. At ss_cold it is 3.9% above the transistors at 0.5 V, which the fit does not use, and 4.5% below them at 0.45 V (23.9 against 25.0 ns).

![Energy per bit per cycle at 10 MHz against VDDL](energy_vddl.png)

The energy is the whole bank's per bit per cycle, with the shared blocks' quiescent current spread over the eight bits. At ff_hot it is highest at the lowest VDDL and lowest between 0.6 and 0.8 V. We have not split that curve into its parts. The model's charge per edge is a parabola in VDDL and passes within 3% of the transistor points.

![Detector trips over 30 mismatch samples at each corner](detector_trips.png)

The rising trips of 30 mismatch samples at each corner lie between 0.344 and 0.390 V, inside the specification's 0.30 to 0.43 V, and every falling trip lies 30 to 35 mV below its rising trip (detector bench, schematic).

![Standby, VDDL collapse and wake on the model at tt](standby_wake.png)

On the model at tt, STBY forces the outputs low at once, VDDL_OK falls with the collapse and rises 298 ns after VDDL is back at 90%, and the input-high bit returns 0.44 ns after STBY is released.

![The drawn shifter array](shifter_array.png)

## Verilog-A model

model/flusi_bank.va is an event-free behavioural model of the whole bank, compiled by OpenVAF (`make model`, into build/model/flusi_bank.osdi). In ngspice it is loaded with `pre_osdi` and instantiated as an N device with a `.model` card of type flusi_bank.

- Each bit is three equal lags of its input level followed by a smooth threshold and an output source of 500 Ohm that charges the load from VDDH. The median of the three lags is the bit's delay, a function of VDDL and temperature: delay = fixed + scale x VDDL / F^2, with F = ln(1 + exp((VDDL - threshold) / (2 n Ut))), the current of a device driven by VDDL from subthreshold to strong inversion. Rising and falling edges have their own constants.
- Each input edge draws from VDDH and VDDL the charge per edge that was fitted, a parabola in VDDL, at the rate at which the first lag moves.
- The detector compares VDDL with its trip scaled by VREF. The trip moves from the rising to the falling value as the decision state rises, which gives the hysteresis. Decision times, the VREF gate, the bias start-up and the clamp delay are lags with fitted time constants.
- The clamp forces every output low while VDDL_OK is low or STBY is high.
- VDDL_OK also waits for a bias state, which follows VDDH with the bias start-up time, and a VREF-gate state, whose delay starts once the bias is up.

The model leaves out what it was not fitted to:

- Its delay is that of a periodic edge. The first edge after a long low, with CM drifted to VDDL, is up to 2.2% slower on the transistors (delay bench, bit 3 against the others).
- It draws the shared blocks' quiescent current but not the slices' leakage (about 7 nA a slice at ff, 85 C), so its energy over a long standby is low by that much.
- Its comparator has no noise, so it cannot show chatter with VDDL parked at a trip.
- Below VDDL 0.45 V its delay is an extrapolation of the fitted curve.
- Its VDDH dependence is one coefficient, fitted at VDDL 0.6 V. The bench checks it at the specification's delay condition (VDDL 0.5 V, VDDH 1.08 V) at every corner, in the table below.

The model bench (`signoff sim signoff/flusi.toml model`, scripts/model_bench.py) fits the model at each corner. It simulates the extracted array at VDDL 0.45, 0.6, 0.8 and 1.0 V at the corner's temperature and at a second one (85 C, or 0 C at ff_hot), at the corner's VDDH and once at a second VDDH, with all eight bits toggling at 10 MHz, and the bias, detector and clamp together in one run. It then fits the parameters, simulates the model with the same drivers and loads, and compares it with the transistors at VDDL 0.5 V, which is not a fitted point, at the corner's VDDH and at the specification's 1.08 V.

<!-- model table: generated by scripts/datasheet_table.py, do not edit -->
| Corner | VDDH, temperature | Delay at VDDL 0.5 V, transistors / model (ns) | Error | Energy at VDDL 0.5 V, transistors / model (fJ) | Error | Worst error at a fitted point | Delay at VDDL 0.5 V, VDDH 1.08 V, transistors / model (ns) | Error | Model energy, VDDL 0.5 V, VDDH 1.2 V (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V, 27 C | 3.625 / 3.632 | 0.20% | 102.4 / 102.3 | 0.15% | 1.38% | 3.664 / 3.727 | 1.71% | 102.3 |
| ss_cold | 1.08 V, 0 C | 9.570 / 9.941 | 3.88% | 81.7 / 79.4 | 2.73% | 4.52% | 9.570 / 9.941 | 3.88% | 100.6 |
| ff_hot | 1.32 V, 85 C | 1.984 / 1.997 | 0.64% | 143.9 / 146.7 | 1.97% | 1.61% | 2.042 / 2.104 | 3.07% | 115.9 |
<!-- end of model table -->

The detector's block run in the same sign-off run gives these figures, which the model takes as its parameters (schematic bias_ref, vddl_detector and iso_clamp, VREF 0.2 V):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rising trip (V), VDDL ramp at 2 mV/us | 0.366 | 0.361 | 0.376 |
| falling trip (V) | 0.329 | 0.323 | 0.340 |
| decision after VDDL passes the rising trip, 1 us ramp (ns) | 466 | 468 | 460 |
| decision after VDDL passes the falling trip, 1 us collapse (ns) | 484 | 586 | 383 |
| VDDL_OK after VREF arrives, VDDL present (us) | 3.62 | 4.72 | 2.65 |
| STBY to ISO (ns) | 0.40 | 0.57 | 0.31 |
| quiescent current of bias, detector and clamp, VDDL 0.5 V, from VDDH / VDDL (nA) | 45.7 / 35.7 | 37.0 / 26.8 | 67.5 / 54.6 |

These decision times are the schematic's. The drawn detector decides several times more slowly, so the model, which takes them as its parameters, wakes and clamps sooner than the drawn bank.

The trips of this run lie within 5 mV of the detector bench's, whose ramp is slower (0.6 mV/us). The sign-off rows take the detector bench.

`make long` runs the model fitted at tt through sequences too long for CI (design notes, "Long sequences on the model"). After a 10 s standby with VDDL collapsed, VDDL_OK rises 281 ns after VDDL reaches 90% and the outputs are correct 0.44 ns after STBY is released, with no output above 0.000% of VDDH during the standby. With VDDL parked at either trip for 1 s, VDDL_OK changes once and no more. With VDDH powered up and VDDL absent for 1 s, VDDL_OK and the outputs stay at 0. The model has no leakage and no noise, so these runs say nothing about drift over seconds or chatter at a trip.

## Changes from the 0.18 um circuit

The shifter is the capacitor-coupled level shifter of the thesis "Wireless Power Transfer for Combined Sensing and Stimulation in Implantable Biomedical Devices" (chapter 2, Fig. 2.2), built there in a 0.18 um, 1.8 V process with a MOS capacitor of 880 fF. Flusi moves it to sg13_lv devices at 1.2 V and a 9.4 fF cap_cmim, and changes it where the new process, the wider supply range or the bank around it asked for it.

| Change | Why |
|---|---|
| NMOS standby switch in series with MN2, gated by CP | In the original, leakage through MP1 lifts CM to VDDL while the input sits low, turns MN2 on against MP2 and sets a lowest operating frequency (section 2.4 of the thesis). The switch is open exactly while CP is at ground and gets a full VDDH gate drive when it must conduct. |
| MN3's source on B instead of VSS | B sits at VDDL while the input is low, so MN3 is held at Vgs = -VDDL and the mirror draws no leakage in standby. B falls with a rising input, which is when the mirror must run. |
| Keeper from VDDH to CP, switched by D | After a rising input CP floats at VDDH with the mirror off, and MN1 leaks it down. The keeper holds it for the 1 ms hold row. It is a small switch in series with two 0.15/10 um devices, so that MN1 overcomes it on a falling input at every corner and in every mismatch sample run. It does not set the delay: at ss, 0 C and VDDL 0.45 V the falling delay of a single slice was 31.1 ns at VDDH 1.08 V and 31.3 ns at 1.32 V, where the keeper is stronger (design notes, Delay at the bottom of VDDL). |
| PRE_N devices | While VDDL is absent, a PRE_N switch opens the pull-down, a PMOS holds D high, and a PRE_N switch cuts the mirror. On wake each bit starts from the output-low state and evaluates its static input once. |
| Plate short | An NMOS between CP and CM shorts the plates while VDDL is absent, so C cannot carry charge through a collapse. Without it a collapse at VDDL 1.0 V with the input high and a quick re-wake with the input low put 1.9 V across MP1. |
| Mirror cut | The PRE_N switch in series with MN3 and MN4 stops the mirror from driving current into the shorted plates while the bank is clamped with VDDL present (99.5 uA without it at ff, 85 C). |
| CM leak | An always-off PMOS from VDDL to CM gives CM a DC path while MP1 and the plate short are off. CM settles at about VDDL after a long low anyway. With it and the detector's own gate node for its hysteresis switch the bank's DC solve converges in every case at the three sign-off corners, at VDDH 1.32 V at ss, 0 C and at all seven crossings, with the schematic detector (Not met or not built). |
| Input path | INV_L1's PMOS has a 0.3 um channel, whose lower threshold at ss, 0 C turns B sooner on the slow tail of a falling input, and IN is routed away from B, since the coupling between two nodes that move in opposite directions counts twice against the core's inverter. |
| NOR output driver | The output stage takes ISO as a second input, so the clamp forces OUT low whatever the core does. |
| Detector and clamp around the bank | A bank between power domains must isolate while its source domain is off and know when it is back. The detector compares a division of VDDL with VREF, with hysteresis set by a ratio, and iso_clamp makes ISO and PRE_N from its decision and STBY. |
| Sizes | The kit's lv NMOS has its lowest threshold near L = 0.5 um, so the devices that must conduct with a VDDL gate at ss and 0 C (INV_L1's NMOS, MN1, MN3) are long, and those that must block at ff and 85 C are short or stacked. MP1 is a minimum-size 0.15/0.18 um device, and on a rising input it still takes CM up to VDDL within about 2 ns at tt while the mirror adds its current to CP. |

## Area

Every cell is drawn, and each area below is the layout's bounding box as signoff measures it. The bank is not yet assembled as one macro, so its figure is the sum of the four leaves.

| Cell | Area (um2) | Goal (um2) | Run |
|---|---|---|---|
| shifter_array | 1266.6 | 1,300 | `signoff run signoff/shifter_array.toml` in the CI run of commit b218029 |
| bias_ref | 2357.5 | 3,000 | `signoff run signoff/bias_ref.toml`, same run |
| vddl_detector | 4972.3 | 5,000 | `signoff run signoff/vddl_detector.toml`, same run (4861.6 as first drawn, with 130 straight bars and no VBP shield) |
| iso_clamp | 63.8 | 100 | `signoff run signoff/iso_clamp.toml`, same run |
| bank, sum of the leaves | 8660.2 | 10,000 | |

The resistor strings take most of bias_ref and vddl_detector, and the MIM capacitors lie over them (design notes, Cell area, bias_ref layout and vddl_detector layout).

## Not met or not built

These items of signoff/pending, the project's list of what is unmet, concern the bank. The list also holds the CI run time, which does not.

| Item | Condition | Figure | Limit | Status |
|---|---|---|---|---|
| delay_floor_mismatch | ss, 0 C, VDDL 0.45 V, VDDH 1.32 V, 10 mismatch samples, extracted array | 28.2 to 39.8 ns; every sample gave a value and every bit followed | 25 ns | unmet after three recorded attempts |
| in_load | load of one IN on the core, ff, 85 C, VDDL 1.0 V | 6.30 fF (3.97 fF at ss, 0 C, VDDL 0.45 V) | 5 fF | unmet at ff_hot |
| crossing_delay_ss_cold_bcs | ss, 0 C, res and cap bcs, VDDL 0.45 V, VDDH 1.08 V, nominal devices, extracted array | 26.6 ns | 25 ns, a check beyond the specification | missed outside CI (`make crossings`) |
| bank_extracted_detector | the bank's benches with the extracted detector: DC solve at ss, 0 C, VDDH 1.32 V, and the wake row | on the 130-bar layout with VBP shielded, code 0xA5 fell back at 0 and 5 fF (the run was stopped there) while 0x00, 0xFF and 0x55 converged, at five to seven times the solve time; on the present bent divider the 0xA5 case at 0 fF still fell back (a reduced copy of the run) | no DC solve may fail; wake at most 2 us | the bank's rows run on the schematic detector; with the drawn detector the wake row fails at ss_cold |

At slow silicon and 0 C with VDDL at its lowest, the falling input is late: the core's own inverter takes IN down slowly, and INV_L1 does not turn B around until IN is close to 0 V. The keeper plays no part, since the delay is nearly the same at VDDH 1.08 V and 1.32 V (design notes, Delay at the bottom of VDDL). Every bit of the 20 samples at each of ss, sf and fs, 0 C followed every edge at 2 MHz, the specification's pattern rate, so the bank works there, only more slowly than the delay row asks. At VDDL 0.5 V and VDDH 1.08 V, the specification's delay condition, the same ten samples give at most 13.3 ns.

The in_load limit was set for the bottom of VDDL, where each fF costs the core's inverter time, and there the load is 3.97 fF. At VDDL 1.0 V the gates of INV_L1 and MN3 are in strong inversion and load the core more, where it is also fast.

crossing_delay_ss_cold_bcs is stricter than the specification, whose delay condition is VDDL 0.5 V, where the same crossing gives 10.2 ns. With the schematic detector the bank's DC solve converges at every sign-off corner, at VDDH 1.32 V at ss, 0 C and at every crossing. With the detector's extraction it fails at ss, 0 C with VDDH 1.32 V for code 0xA5 (design notes, The divider as thirteen bent units), so a bench there that simulates the drawn detector can start its supplies from 0 V in a transient until that is fixed.

A matching down-shifter bank is later work and is not part of this macro.
