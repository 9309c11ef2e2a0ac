# Changes to the architecture

The bank follows the plan (the Flusi architecture, revised after its first design review) except where listed here. Each change came out of the first cut on transistors, out of a review of the plan, or out of the work on the input path at the bottom of VDDL. The figures quoted are from the schematic, in scratch runs of one block, unless a row says otherwise (doc/design_notes.md).

## Shifter slice

| Change | Plan | Now | Why |
|---|---|---|---|
| Mirror enable | MN3 (gate A) from the mirror to VSS, in series with MN4 (gate D) | MN3's source returns to B instead of VSS, and an NMOS gated by PRE_N sits in series with MN3 and MN4 | B sits at VDDL while the input is low, so MN3 is held at Vgs = -VDDL and the mirror draws no leakage in standby. B falls with a rising input, which is exactly when the mirror must run. The budget line "MN3 times one plus the mirror ratio" no longer applies. The PRE_N device stops the mirror while the plates are shorted (review of the changed plan, case 13). |
| Plate short | none | NMOS between CP and CM, gated by a local inverter of PRE_N | While VDDL is absent the plates are shorted, so C cannot keep its charge through a collapse. Without it, a collapse at VDDL 1.0 V with IN high and a quick re-wake with IN low drives CM to -0.9 V under MP1's 1.0 V gate (1.9 V across MP1). With its gate at 0 V in normal operation the device only bleeds CM from about -0.5 V up to one threshold below ground after a falling input, which leaves MN2 off. |
| INV_L1 NMOS | short | 0.3/0.5 um | lv NMOS has its lowest threshold near L = 0.5 um, so this length gives the most current at a 0.45 V gate. It is the largest leakage term of the slice (3.8 nA at ff, 85 C) and stays within the slice's share. |
| Keeper | one weak PMOS gated by D | a small PMOS switch gated by D in series with two 0.15/10 um PMOS whose gates are grounded | A single device weak enough for MN1 to win at ss, 0 C, VDDL 0.45 V, VDDH 1.32 V loads D too much. The long pair sets the current (0.27 uA at ss, 0 C), the switch keeps the gate on D small. |
| Pull-down | standby switch and MN2 in series, PRE_N device unspecified | standby switch (gate CP), PRE_N switch and MN2 in series, with a PMOS from VDDH to D gated by PRE_N | The PRE_N switch opens the pull-down while VDDL is absent, the PMOS holds D high. |
| C | sized by eq. 2.2 of the thesis | cap_cmim 2.5 x 2.5 um, 9.4 fF | About twice the load on CM after extraction. The mirror must lift C across its whole swing on the first rising edge after a long low, and the smaller C took 0.9 ns off that edge at ss, 0 C, VDDL 0.45 V. |
| INV_L1 PMOS | most current per gate area (0.8/0.18 um) | 0.7/0.3 um | At ss, 0 C and VDDL 0.45 V a falling IN waits for the tail of the core's edge before INV_L1 turns B around. The longer PMOS has a lower threshold at ss, 0 C, so B turns earlier. It took 1.5 ns off the mean delay there, for 0.07 um2 more gate on IN. |
| MN3 | minimum width | 0.2/0.5 um | Starts the mirror sooner on a rising IN. A wider device costs more on the falling IN through the load on IN than it gains. |
| IN and B wiring | not given | INV_L1's PMOS has its drain on the side away from the IN pad, IN comes down in Metal2 to the right of the B track, and B crosses over row B1 to the terminal that XMNI (drain) and XMN3 (source) share | The wire capacitance between IN and B counts twice against the core's inverter, because the two move in opposite directions. It fell from 0.54 to 0.18 fF, and with the sizes above the extracted delay at ss, 0 C, VDDL 0.45 V, VDDH 1.32 V fell from 31.1 to 26.5 ns nominal, and from 31.7 to 39.5 ns in eight samples (two gave no value) to 27.9 to 38.8 ns in all ten. Row delay_floor_mismatch (25 ns) stays unmet and listed. |
| CM leak to VDDL | none | an always-off PMOS (0.15/0.13 um, gate and source on VDDL) from VDDL to CM | While the input is low, MP1 and the plate short are off and CM was held by about 0.04 pS of leakage. The bank's DC solve failed its last gmin step there at ss, 0 C in 10 of 20 cases. The device gives CM a leakage path to VDDL, where CM settles after a long low anyway. It carries current only where something else holds CM low: while the bank is clamped with VDDL present and an input low (CP and CM shorted and held at 0 V by MN1), and in standby through the plate short's own leakage, each under 0.6 nA a slice at ff, 85 C. CM drifts up faster after a falling input: at ff, 85 C and VDDL 0.5 V it reaches 90% of VDDL 15 us after the edge, where it had not in 60 us before (single-slice scratch runs). The rising edge after such a drift is the one that the delay bench starts bit 3 from. With the device, row delay_floor_mismatch gave 28.2 to 39.8 ns in the CI run of commit fb6b15c, against 27.9 to 38.8 ns without it. |

## Detector and bias

| Change | Plan | Now | Why |
|---|---|---|---|
| Bias ready | detector defaults low when its bias is missing | bias_ref has a BIAS_OK output, high once its loop runs, and VDDL_OK is gated by it | VDDL_OK stays low through a VDDH ramp until the bias has started. |
| Built-in offset | none | input pair 2:1 (tap side two units), about 21 mV of offset towards "VDDL absent" | With VDDL and VREF both at 0 V the comparator must read absent for either sign of its random offset. |
| VDDL floor | none | a long NMOS gated by VDDL forces VDDL_OK low while VDDL is below about 0.03 V (ff, 85 C) to 0.2 V (ss, 0 C) | At VDDL = VREF = 0 V the input pair has no headroom and the built-in offset alone no longer decides. |
| VREF gate | none | a second PMOS pair compares VREF with VSS, with four units on VREF against one on VSS and a mirrored sink on the VREF side. Its threshold lies between 45 and 125 mV at every corner and in ten mismatch samples. Its output vref_ok drives an NMOS in series with the floor device, so VDDL_OK stays low until VREF is present and for about 4 us more. It draws 5.5 nA at ff, 85 C. | With VREF late and VDDL between the floor and the trip window, the tap lies above VREF and the comparator reads VDDL present. Without the gate VDDL_OK rose to VDDH with VDDL parked at 0.25 V at every corner (review case 15). |
| Divider | rhigh or rppd string, compensated | 13 equal rhigh units of 0.5 x 340 um (1.1 MOhm each at tt), tap at 8/13, hysteresis by shorting one unit once VDDL_OK is high (8/12), MIM capacitors at the tap in the inverse ratio | Both trips are set by a ratio, and rhigh's temperature coefficient cancels in it. The first cut had 36 units of 131 um, whose megohm nodes sagged under the conductance that the DC solver adds at every node during its gmin steps. Thirteen units sag less, and 340 um keeps the bank's standby current at ff, 85 C under 200 nA with the rhigh bias and the hysteresis gate's two inverters (198.3 nA, against 214.5 nA with 262 um). The cell is estimated at about 4,750 um2 with the capacitors over the string. |
| Bias loop | self-biased nA reference, rppd | PTAT loop, NMOS pair 1:4 built from stacks of eight short devices, PMOS mirror, 7.8 MOhm of rhigh in eight 0.5 x 330 um units, a 12 x 12 um MIM (0.22 pF) on the NMOS gate | lv NMOS matches poorly at nA, so the pair gets the large gate area. The first cut had 8 MOhm of rppd (15,750 um of bar, about 11,800 um2 folded). rhigh needs a fifth of the squares, and its -2300 ppm/K and wider corner spread move the branch current to 5.5 nA at ss, 0 C and 14.0 nA at ff, 85 C (7.2 and 10.8 nA with rppd). The length trades the VREF gate's delay at ss, 0 C (power_on) against the standby current at ff, 85 C. The smaller string has less self-capacitance, so a quarter of the former capacitor damps the loop, and both MIM capacitors lie over the string. The cell is estimated at about 2,300 um2. |
| Bias start-up flag | not given | XMS1, which charges BIAS_OK from the loop, is a quarter of the branch device (0.5/2 um), and BIAS_OK's capacitor a quarter of its area (3 x 3 um) | In the DC solve's gmin steps the loop passes through a starved state. A full copy of the branch current held BIAS_OK high there, so the start-up device stayed off and the solve had to jump to the running loop, which failed at ss, 0 C. A quarter copy reads the starved loop as not running. |
| Hysteresis switch gate | not given | the switch that shorts the unit takes its gate from a node of its own: a 3 x 3 um MIM couples each edge of ok_d onto it, a 0.15/8 um PMOS on VBP (about a fiftieth of the unit current) holds it high through a switch gated by ok_b, and two 0.15/0.13 um NMOS in series gated by ok_b hold it low while VDDL is absent; ok_b is an inverter of VDDL_OK and ok_d an inverter of ok_b | With the gate on VDDL_OK the DC solve failed at ss, 0 C with VDDH 1.32 V (21 of 28 solves): as the solver's added conductance fell, the tap crossed the trip, and the hysteresis turned the crossing into a fold, so the tap, the comparator, the output gate and the switch had to change in one Newton step. The weak hold current cannot hold the gate against the solver's conductance, so the switch stays open until the tap already lies above the trip, and in a transient the capacitor moves the gate with VDDL_OK. The pull-down turns off one gate after VDDL_OK rises and the capacitor's edge comes one gate later, so the gate takes the whole edge (1.12 V 10 ns after VDDL_OK at ff, 85 C). With the pull-down on ok_n it was still on during the edge, and the hysteresis was lost for tens of us at tt and ff, 85 C (review of the shrunk bias and detector, case 40). |

## Interfaces

| Cell | Ports |
|---|---|
| shifter_slice | IN OUT ISO PRE_N VDDH VDDL VSS |
| shifter_array | IN0..IN7 OUT0..OUT7 ISO PRE_N VDDH VDDL VSS |
| bias_ref | VBP BIAS_OK VDDH VSS |
| vddl_detector | VDDL VREF VBP BIAS_OK VDDL_OK VDDH VSS |
| iso_clamp | STBY VDDL_OK ISO PRE_N VDDH VSS |

With the VREF gate, the detector needs its reference in time, so the bank's interface gains three sequencing rules (review cases 18 and 19):

- VREF rises from 0 to 0.2 V within 1 us, or is present before VDDL leaves 0 V.
- VREF is present at least 5 us before VDDL starts to rise, for the wake time to hold.
- VREF starts to rise within 11 us of VDDH reaching 90%, for the power-on time to hold, which it does for the detector's schematic only. VDDL_OK follows VREF by about 4 us on the detector's schematic, and far longer on the drawn detector, so the power-on budget line of 10 us no longer applies when VREF comes after VDDH.

## Model

| Change | Plan | Now | Why |
|---|---|---|---|
| Model bench blocks | the slice and the detector | the extracted shifter_array, and bias_ref, vddl_detector and iso_clamp in one schematic run, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST | The array is the drawn block, and the bias and clamp set the detector's start-up and the clamp delay. |
| Fit points | not given | the array at VDDL 0.45, 0.6, 0.8 and 1.0 V at the corner's temperature and at a second one (85 C, or 0 C at ff_hot), one point at a second VDDH, all eight bits toggling at 10 MHz for two measured cycles; VDDL 0.5 V is run but not fitted | The agreement row compares at 0.5 V, so that point must not be fitted. |
| Model form | not given | each bit three equal lags with a delay of fixed + scale x VDDL / ln(1 + exp((VDDL - threshold) / (2 n Ut)))^2 for each edge direction, constants at two temperatures and interpolated, a VDDH coefficient, edge charges as parabolas in VDDL drawn at the rate of the first lag, an output source of 500 Ohm from VDDH; the detector a lag on a smooth threshold whose trip moves with its state; the clamp a lag on VDDL_OK and STBY | Event-free and smooth, so OpenVAF and ngspice give correct results. |
| Fault mirror_reversed | moves the model's delay | caught by row delay of the transistors (by row model_edges until 2026-12-23); fault clamp_crowbar moves the fitted model's energy | The faulty array cannot be fitted, so it never moved a figure of the model, and row model_edges took three runs of the model bench in CI. See below. |

## Rows added by the project

| Row | Figure | Limit | Condition |
|---|---|---|---|
| delay_mismatch | delay.delay_ns | 25 ns | ss_cold, VDDL 0.5 V, VDDH 1.08 V, 10 mismatch samples |
| delay_floor_mismatch | delay.delay_ns | 25 ns | ss_cold, VDDL 0.45 V, VDDH 1.32 V, 10 mismatch samples |
| in_load | in_load.load_ff | 5 fF | every corner: the charge that one IN draws over a full VDDL swing, divided by VDDL |
| op_converge | op.failures | 0 solves | every corner: DC solves of the whole bank, extracted array, input codes 0x00, 0xFF, 0x55 and 0xA5 with 0, 5, 15, 20, 30, 40 and 60 fF from each IN to VSS, under the sign-off options; a solve fails if ngspice gives up or falls back to its transient operating point, or if VDDL_OK is not high or an input or output is not at the level that the code asks for |
| op_converge_high_vddh | op.failures | 0 solves | ss_cold with VDDH 1.32 V: as op_converge |
| bias_loop | bias_loop.ringing_pct | 10% | every corner: bias_ref with the detector as its load, VDDH stepped by 20 mV in 50 ns up and back down once settled; the largest swing of the NMOS pair's gate past its final level, in % of its first excursion, the worse step. 10% is the overshoot of a second-order loop with a damping ratio of 0.6 |
| hysteresis_ripple | hysteresis.ok_edges | exactly 1 edge | every corner: VDDL ramped in 1 us to 8 mV above the corner's own rising trip (found first on a slow ramp in the same deck), with 12 mV of 100 kHz ripple from about 9 us after the trip; the VDDL_OK edges counted over 300 us |
| rewake_stress | rewake.stress_v | 1.65 V | every corner, VDDL 1.0 V, VDDH 1.32 V: collapse and quick re-wake with inputs changed from high to low |
| divider_lag | divider_step.lag_us | 0.3 us | every corner, VDDL 0 to 0.5 V in 1 us |
| vref_late | vref_late.ok_max_pct | 10% of VDDH | every corner, 10 mismatch samples: VDDH ramps with VDDL at 0 V, VREF 30 us later |
| vref_late_partial_vddl | vref_late.partial_max_pct | 10% of VDDH | every corner, 10 mismatch samples: as vref_late with VDDL parked at 0.1 V and at 0.25 V, the worse of the two |
| clamped_current | clamped.current_na | 300 nA | ff_hot, VDDL 1.0 V: shifter array with ISO high, PRE_N low and every input high |
| hold_mismatch | hold.droop_pct | 10% of VDDH | ff_hot, 10 mismatch samples: each input static high and low for 1 ms, keeper against MN1's leakage |
| model_edges | model.unswitched_edges | 0 edges | every corner: the model bench's runs of the extracted array at 10 MHz, VDDL 0.45 to 1.0 V, two temperatures; an output that does not follow before its input moves again |
| model_delay_spec | model.delay_ns | 25 ns | every corner: the model's own delay at VDDL 0.5 V, VDDH 1.08 V |
| model_energy | model.energy_fj | 150 fJ | tt: the model's own energy at 10 MHz, VDDL 0.5 V, VDDH 1.2 V |

The plan had the planted mirror fault move the model's delay. With the mirror reversed the extracted array's outputs stop following their inputs at 10 MHz at ss_cold and at tt at VDDL 0.45 V, so the model bench cannot fit the model there, and row model_edges caught the fault by its count of such edges. Since 2026-12-23 the fault aims at row delay, where at ss_cold no output crosses on a patched copy, because model_edges took three runs of the model bench in the faults check. A second circuit fault, clamp_crowbar, moves a figure of the fitted model: the PMOS of the PRE_N buffer's first inverter takes its gate from VSS, the clamp draws about 54 uA from VDDH while the bank still works, and the model's own energy at tt goes past 150 fJ (row model_energy).
