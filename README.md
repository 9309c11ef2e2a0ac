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

RESULTS_TABLE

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
| vddl_detector | rhigh divider with switched-tap hysteresis and a PMOS-input comparator on VDDH against VREF |
| iso_clamp | ISO = STBY or not VDDL_OK, PRE_N = VDDL_OK, buffered for eight slices |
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
| `make sweeps` | drain current against channel length at the slow and fast corners |
| `make patterns` | writes the pseudo-random stimuli into tests/cases/ again |

signoff/pending lists everything that is not met or not built yet.
