# Flusi

Flusi is an eight-bit up-level-shifter bank with domain isolation for IHP SG13G2. It carries signals from a power-gated near-threshold core (VDDL, 0.45 to 1.0 V) into a 1.2 V always-on domain (VDDH, 1.08 to 1.32 V), from 0 to 85 C. Each bit is a capacitor-coupled level shifter after the thesis "Wireless Power Transfer for Combined Sensing and Stimulation in Implantable Biomedical Devices" (chapter 2), moved to sg13_lv MOS and cap_cmim, with an NMOS standby switch that removes the original's lowest operating frequency. A shared detector watches VDDL, and a shared clamp holds every output low while VDDL is absent or standby is asserted. Everything is transistors on the kit's devices.

```
             VDDL domain                 |                VDDH domain
 IN[i] -> INV_L1 -> B -> MP1/MN1 ==|== C ==|== MP2/MN2 + standby switch (gate CP) -> D -> NOR -> OUT[i]
   +----------------------------> mirror enable (MN3)  ^ PRE_N                          ^ ISO
                                                     shifter_slice x8 = shifter_array
 VDDL -> divider -> vddl_detector <- VREF
                      ^ bias_ref         +-> VDDL_OK -> iso_clamp <- STBY --> ISO, PRE_N to all slices
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the sign-off run that `make check` makes (`signoff run signoff/flusi.toml`, corners tt, ss_cold and ff_hot), run on 2026-12-21. The worst figure over the corners the row names is shown.

| Row | Bench | Condition | Limit | Worst figure | Corner |
|---|---|---|---|---|---|
| function_typical | system | whole sequence at tt | 0 errors | 0 | tt |
| function | system | whole sequence, every corner | 0 errors | 0 | all three |
| pattern | pattern | 100 cycles at 2 MHz, VDDL 0.45 V, every corner | 0 errors | 0 | all three |
| delay | delay | VDDL 0.5 V, VDDH 1.08 V, worst bit incl. first edge after a long low | at most 25 ns | 9.18 ns | ss_cold |
| delay_low_vddl (stretch) | delay | VDDL 0.40 V, tt | at most 60 ns | 10.25 ns | tt |
| energy | energy | 10 MHz, VDDL 0.5 V, VDDH 1.2 V, per bit per cycle | at most 150 fJ | 94.3 fJ | tt |
| standby_current | standby | whole bank, STBY high, inputs low, VDDL 0.5 V | at most 300 nA | 171 nA | ff_hot |
| hold | hold | 1 ms static high and low | at most 10% of VDDH | 0.0005% | ff_hot |
| wake | supply | VDDL 0 to 0.5 V in 1 us, from 90% to outputs correct | at most 2 us | 0.31 us | tt |
| glitch | supply | VDDL ramp and 1 us collapse | at most 10% of VDDH | 3.0% | ss_cold |
| power_on | power_on | VDDH ramp in 1 us and 100 us, VDDL present | at most 20 us | 0.87 us | ss_cold |
| detector_rise | detector | rising trip, quasi-static | 0.30 to 0.43 V | 0.359 to 0.374 V | all three |
| detector_fall | detector | rising minus falling trip | at least 1 mV | 32.2 mV | ss_cold |
| detector_rise_mismatch | detector | 30 samples a corner | 0.30 to 0.43 V | 0.344 to 0.390 V | all three |
| detector_fall_mismatch | detector | 30 samples a corner | at least 1 mV | 30.4 mV | ss_cold |
| model_delay | model | Verilog-A against transistors, VDDL 0.5 V | at most 15% | not built yet |  |

Rows that the project added after its design reviews (doc/design_review.rst):

| Row | Bench | Condition | Limit | Worst figure | Corner |
|---|---|---|---|---|---|
| delay_mismatch | delay | 10 samples, VDDL 0.5 V, VDDH 1.08 V | at most 25 ns | 10.9 ns | ss_cold |
| delay_keeper_mismatch | delay | 10 samples, VDDL 0.45 V, VDDH 1.32 V | at most 25 ns | 34.1 ns, unmet | ss_cold |
| rewake_stress | rewake | collapse and re-wake at VDDL 1.0 V, inputs high to low | at most 1.65 V | 1.51 V | tt |
| divider_lag | divider_step | VDDL 0 to 0.5 V in 1 us | at most 0.3 us | 0.066 us | ff_hot |
| vref_late | vref_late | VREF 30 us after VDDH, VDDL at 0 V, 10 samples | at most 10% of VDDH | 2.4% | ss_cold |
| clamped_current | clamped | array clamped with VDDL 1.0 V and inputs high | at most 300 nA | 103 nA | ff_hot |

delay_keeper_mismatch and model_delay stand open in signoff/pending, so the verdict is SIGNOFF OPEN.

## Ports

The top level is `flusi_bank` (cells/flusi_bank.spice), with this port order: `IN0 .. IN7 OUT0 .. OUT7 STBY VREF VDDL_OK VDDH VDDL VSS`.

| Port | Direction | Level | Function |
|---|---|---|---|
| IN0..IN7 | input | VDDL | data from the core, each driven by a VDDL inverter |
| OUT0..OUT7 | output | VDDH | shifted data, low while isolated |
| STBY | input | VDDH | standby from the always-on controller, high forces every output low |
| VREF | input | 0.200 V | reference from the always-on domain, gate load only |
| VDDL_OK | output | VDDH | detector decision, high while VDDL is present |
| VDDH, VDDL, VSS | supply | | one common ground |

## Cells

| Cell | Contents |
|---|---|
| shifter_slice | one bit: INV_L1, coupling capacitor, mirror, keeper, standby switch, PRE_N devices, plate short, NOR output driver |
| shifter_array | eight slices |
| bias_ref | self-biased PTAT reference on VDDH with its start-up device and a BIAS_OK flag |
| vddl_detector | rhigh divider with switched-tap hysteresis, a PMOS-input comparator on VDDH against VREF, and a gate that holds VDDL_OK low until VREF is present |
| iso_clamp | ISO = STBY or not VDDL_OK, PRE_N = VDDL_OK, buffered for eight slices |
| nmos_stack | eight short NMOS in series, used as the NMOS pair of bias_ref and the mirrors of vddl_detector |
| flusi_bank | top level |

doc/architecture_changes.md lists where the cells depart from the original plan and why, doc/design_review.rst the review cases and what covers each, and doc/design_notes.md the sizing data and every design failure met.

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. It runs the benches at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT.
- Python 3 with numpy, and pytest for the tests.

## Use

| Command | What it does |
|---|---|
| `make` | the whole-sequence bench (power-up, wake, pattern, standby, collapse) at the typical corner |
| `make check` | the tests, `signoff run` on every configuration in signoff/, and the list of open items; this is what CI runs |
| `make crossings` | the short benches once at the crossed corners of crossings/flusi.toml, outside CI, logged to build/crossings.log |
| `make sweeps` | drain current against channel length at the slow and fast corners |
| `make patterns` | writes the pseudo-random stimuli into tests/cases/ again |

signoff/pending lists everything that is not met or not built yet.
