# Flusi

Flusi is an eight-bit up-level-shifter bank with domain isolation for IHP SG13G2. It carries signals from a power-gated near-threshold core (VDDL, 0.45 to 1.0 V) into a 1.2 V always-on domain (VDDH, 1.08 to 1.32 V), from 0 to 85 C. Each bit is a capacitor-coupled level shifter after the thesis "Wireless Power Transfer for Combined Sensing and Stimulation in Implantable Biomedical Devices" (chapter 2), moved to sg13_lv MOS and cap_cmim, with an NMOS standby switch that removes the original's lowest operating frequency. A shared detector watches VDDL, and a shared clamp holds every output low while VDDL is absent or standby is asserted. Everything is transistors on the kit's devices, and the eight slices are drawn as a matched array whose extracted layout is what sign-off simulates. An event-free Verilog-A model of the bank, fitted at each corner to block simulations, gives each bit's delay and energy and the detector and clamp behaviour for sequences too long for transistors.

Flusi has no clocked logic. The clamp is a static transistor-level gate inside the bank, so there is no logic testbench, reset test, OpenROAD flow or logic fault.

doc/datasheet.md is the datasheet: pins, operating conditions, electrical characteristics over the corners, curves, the model, the changes from the original circuit, area, and what is not met.

```
             VDDL domain                 |                VDDH domain
 IN[i] -> INV_L1 -> B -> MP1/MN1 ==|== C ==|== MP2/MN2 + standby switch (gate CP) -> D -> NOR -> OUT[i]
   +----------------------------> mirror enable (MN3)  ^ PRE_N                          ^ ISO
                                                     shifter_slice x8 = shifter_array
 VDDL -> divider -> vddl_detector <- VREF
                      ^ bias_ref         +-> VDDL_OK -> iso_clamp <- STBY --> ISO, PRE_N to all slices
```

## Results

The figures below come from the CI run of commit b6b6ff5 on 2026-12-23 (`.ci/run` on a fresh clone with an empty HOME, which ran `signoff run` on all five configurations at the corners tt, ss_cold and ff_hot). The worst figure over the corners and samples that the row names is shown. signoff/flusi.toml simulates the shifter array, bias_ref and iso_clamp from their extracted layouts and vddl_detector from its schematic (signoff/pending, bank_extracted_detector), and signoff labels every row of it "on the schematic" for that reason, so the Source column says which blocks each figure rests on. Each leaf's own configuration simulates it and its neighbours from their layouts.

signoff 1.6c's spec check of signoff/flusi.toml stops at the locked row delay_floor_mismatch, whose out_of_reach records it reads as file paths (signoff/pending, flusi:spec:run). It writes its table of every row before it stops, and judges only the rows before that one, so the rows from detector_rise on and the three faults, which it compares with that stopped run, are held by scripts/stand_in.py (`make signoff`): every binding row that signoff did not judge must be met in signoff's own table of the run or stand in signoff/pending, and each fault's row must fail in signoff's own report of the planted copy. In this run the stand-in passed.

| Row | Bench | Condition | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|---|---|
| function_typical | system | whole sequence at tt | 0 errors | 0 | tt | bank |
| function | system | whole sequence, every corner | 0 errors | 0 | all three | bank |
| pattern | pattern | 100 cycles at 2 MHz, VDDL 0.45 V, every corner | 0 errors | 0 | all three | bank |
| delay (shifter_array) | delay | VDDL 0.5 V, VDDH 1.08 V, worst bit incl. first edge after a long low | at most 25 ns | 10.46 ns | ss_cold | extracted layout |
| delay | delay | as above, in the bank's configuration | at most 25 ns | 10.34 ns | ss_cold | bank |
| delay_low_vddl (stretch) | delay | VDDL 0.40 V, tt | at most 60 ns | 12.13 ns | tt | bank |
| energy | energy | 10 MHz, VDDL 0.5 V, VDDH 1.2 V, per bit per cycle | at most 150 fJ | 102.3 fJ | tt | bank |
| standby_current | standby | whole bank, 198.1 high, inputs low, VDDL 0.5 V | at most 300 nA | 198.1 nA | ff_hot | bank |
| hold | hold | 1 ms static high and low | at most 10% of VDDH | 0.00045% | ff_hot | bank |
| wake | supply | VDDL 0 to 0.5 V in 1 us, from 90% to outputs correct | at most 2 us | 0.36 us | ss_cold | bank |
| glitch | supply | VDDL ramp and 1 us collapse | at most 10% of VDDH | 3.23% | ss_cold | bank |
| power_on | power_on | VDDH ramp in 1 us and 100 us, VDDL present | at most 20 us | 16.55 us | ss_cold | bank |
| detector_rise | detector | rising trip, quasi-static | 0.30 to 0.43 V | 0.3564 to 0.3717 V | all three | bank |
| detector_fall | detector | rising minus falling trip | at least 1 mV | 29.6 mV | tt | bank |
| detector_rise_mismatch | detector | 30 samples a corner | 0.30 to 0.43 V | 0.3426 to 0.3861 V | all three | bank |
| detector_fall_mismatch | detector | 30 samples a corner | at least 1 mV | 28.5 mV | ss_cold | bank |
| model_delay | model | Verilog-A against transistors, VDDL 0.5 V, the corner's VDDH | at most 15% | 3.88% | ss_cold | model against the bank's array |

"bank" is signoff/flusi.toml: extracted array, bias_ref and iso_clamp, schematic detector. The first delay row is the array's own configuration (signoff/shifter_array.toml), where the input inverters and load buffers are extracted from the kit's layout as well. It holds the specification's delay row on the extracted layout. The wake and power_on figures and the detector's timing hold for the detector's schematic. With the drawn detector the wake row fails at ss_cold. power_on includes the wait for VREF, which its bench brings up 1 us after the end of the VDDH ramp (see the VREF rules under Ports).

Rows that the project added after its design reviews (doc/design_review.rst):

| Row | Bench | Condition | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|---|---|
| delay_mismatch | delay | 10 samples, VDDL 0.5 V, VDDH 1.08 V | at most 25 ns | 13.32 ns | ss_cold | bank |
| delay_floor_mismatch | delay | 10 samples, VDDL 0.45 V, VDDH 1.32 V | at most 25 ns | 28.2 to 39.8 ns, unmet | ss_cold | bank |
| hold_mismatch | hold | 10 samples, 1 ms static high and low | at most 10% of VDDH | 0.00068% | ff_hot | bank |
| rewake_stress | rewake | collapse and re-wake at VDDL 1.0 V, inputs high to low | at most 1.65 V | 1.45 V | tt | bank |
| hysteresis_ripple | hysteresis | VDDL 8 mV above the trip with 12 mV of ripple | exactly 1 edge | 1 | all three | bank |
| divider_lag | divider_step | VDDL 0 to 0.5 V in 1 us | at most 0.3 us | 0.061 us | ff_hot | bank |
| vref_late | vref_late | VREF 30 us after VDDH, VDDL at 0 V, 10 samples | at most 10% of VDDH | 3.44% | ss_cold | bank |
| vref_late_partial_vddl | vref_late | as vref_late with VDDL parked at 0.1 V and 0.25 V | at most 10% of VDDH | 3.44% | ss_cold | bank |
| in_load | in_load | charge that one IN draws over a VDDL swing, divided by VDDL | at most 5 fF | 3.97 fF (ss_cold), 4.73 fF (tt), 6.30 fF (ff_hot), unmet at ff_hot | all three | bank |
| clamped_current | clamped | array clamped with VDDL 1.0 V and inputs high | at most 300 nA | 98.5 nA | ff_hot | bank |
| op_converge | op | DC solves of the bank, codes 0x00, 0xFF, 0x55, 0xA5, 0 to 60 fF on each IN | 0 failed solves | 0 of 28 | all three | bank |
| op_converge_high_vddh | op | as op_converge at ss_cold with VDDH 1.32 V | 0 failed solves | 0 of 28 | ss_cold | bank |
| bias_loop | bias_loop | VDDH stepped by 20 mV, ringing of vbn | at most 10% | 0.0012% | ss_cold | bank |
| model_edges | model | characterisation edges at 10 MHz, VDDL 0.45 to 1.0 V, two temperatures, that did not switch | 0 edges | 0 | all three | bank's array |
| model_delay_spec | model | the model's own delay at VDDL 0.5 V, VDDH 1.08 V | at most 25 ns | 9.941 ns | ss_cold | model |
| model_energy | model | the model's own energy at 10 MHz, VDDL 0.5 V, VDDH 1.2 V | at most 150 fJ | 102.3 fJ | tt | model |

The leaves' own configurations, each on its extracted layout with its neighbours drawn and extracted, in the same run (all four SIGNOFF PASS):

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| signoff/bias_ref.toml | bias_start: start-up after VDDH at 90%, the worse of a 1 us and a 100 us ramp | at most 20 us | 6.85 us | 17.94 us | 3.18 us |
| signoff/vddl_detector.toml | detector_rise | 0.30 to 0.43 V | 0.3632 V | 0.3585 V | 0.3726 V |
| signoff/iso_clamp.toml | glitch | at most 10% of VDDH | 2.37% | 3.23% | 1.72% |
| signoff/shifter_array.toml | delay | at most 25 ns | 4.053 ns | 10.46 ns | 2.289 ns |

The open items of signoff/pending are the tool items flusi:spec:run and flusi:faults:* (above), delay_floor_mismatch, where every sample is late on its falling input but none is stuck (doc/design_notes.md, Delay at the bottom of VDDL), in_load at ff_hot, where INV_L1 and MN3 are in strong inversion at VDDL 1.0 V, crossing_delay_ss_cold_bcs outside CI, the bank on the drawn detector (its DC solve at ss_cold with VDDH 1.32 V; the bank's rows run on the schematic detector, and with the drawn detector the wake row fails at ss_cold), the CI time and the down-shifter bank.

The crossed corners outside CI (`make crossings`, doc/design_notes.md, Crossings) met every row but two checks in their last whole run (2026-12-22, commit 290861f). At ss, 0 C with res and cap at bcs and VDDL 0.45 V the array's delay is 26.6 ns against the 25 ns that the crossing applies beyond the specification (10.2 ns at the delay row's own supplies), which stays listed in signoff/pending. At ss, 0 C with VDDH 1.32 V and res and cap at wcs the bank's DC solve failed then in 21 of 28 cases. With the detector's new hysteresis gate it gave 0 of 28 at all seven crossings in the runs of the detector's shrink, and again at ss_cold_wcs after the review's fix of that gate (`signoff sim crossings/flusi.toml op`, 2026-12-23, schematic detector and bias, extracted array and clamp). The other crossing runs were not repeated after the bias and detector changes.


## Layout

The shifter array is drawn by layout/shifter_array.py (`make layout`, into build/gds/) from the kit's PCells, with plain boxes for wires and taps. One slice, 11.7 x 11.6 um, is placed eight times at one pitch in the same orientation. INV_L1's PMOS, MP1 and the always-off PMOS that leaks CM to VDDL sit in a VDDL NWell along the bottom over the VDDL rail. IN comes down in Metal2 to the right of the B track, and B leaves INV_L1's PMOS on the side away from the IN pad and crosses over the first NMOS row to the drain that INV_L1's NMOS shares with MN3, so no B wire crosses IN (0.18 fF between them after extraction). Two NMOS rows lie on either side of the VSS rail, and the VDDH PMOS row, the VDDH rail and the two 10 um keeper loads are above them. The VDDL and VDDH wells are 4.9 um apart (the kit asks 1.8 um), and the substrate is tapped on VSS only. The cap_cmim lies over the NMOS rows with its bottom plate on CM, and its top plate (CP) leaves in TopMetal1. The eight capacitors stand in one row at the slice pitch, and a dummy capacitor with both plates on VSS stands one pitch beyond each end, with the rails and wells carried through, so every slice sees the same surroundings.

| Figure | Value | Run |
|---|---|---|
| area | 1266.6 um2 (109.0 x 11.62 um), of which the end columns take about 179 um2 | `signoff run signoff/shifter_array.toml` in the CI run of commit fb6b15c |
| DRC (kit's KLayout deck) | 0 errors | same |
| LVS (Magic and netgen) | match, the two dummies dropped as shorted | same |
| LVS (kit's KLayout deck, `make lvs`) | "Netlists match", status PASS | `make lvs` on 2026-12-22 at commit fb6b15c |
| delay, extracted | 4.05 ns (tt), 10.47 ns (ss_cold), 2.29 ns (ff_hot) | same |
| bit spread at tt | 0.041 ns (3.998 to 4.040 ns) | `signoff run signoff/flusi.toml` in the same CI run, delay at tt |

Bit 3, which the delay bench starts from the drifted state of a long low, is the slowest bit. The other seven lie within 0.015 ns of each other. doc/shifter_array.png shows the array (`make layout-png`).

bias_ref is drawn by layout/bias_ref.py in 33.2 x 71.0 um. Its source resistor takes the lower 56 um as 48 rhigh bars of 0.5 x 55 um joined by Metal1 at alternate ends, with the loop capacitor XCN and BIAS_OK's capacitor XCS over it. Above the string lie the VSS rail, the NMOS row (a dummy, the eight series devices of the 1:4 pair's wide side, the eight of its narrow side and a dummy, one poly bar on all sixteen gates), the PMOS row in its own NWell (a dummy, the two mirror devices, the start-up copy and a dummy, one poly bar on VBP) and the VDDH rail. doc/bias_ref.png shows it.

iso_clamp is drawn by layout/iso_clamp.py as seven gate columns, each a PMOS over an NMOS on one poly gate, between a VSS rail at the bottom and a VDDH rail at the top, with the signals on two Metal2 tracks across the gap. doc/iso_clamp.png shows it.

vddl_detector is drawn by layout/vddl_detector.py in 92.0 x 54.0 um. Its divider takes the lower 35 um as thirteen rhigh units, each one PCell of ten 32.94 um segments with nine bends, joined at the top edge, with a two-segment dummy at each end and the six MIM capacitors over it. Above it an NMOS row and a PMOS row face each other across a channel of 28 Metal3 tracks, one a net, with VBP between VDDH and a shield track tied to VDDH. The comparator's input pair stands as A B A between dummies, and each nmos_stack is eight series devices on one poly bar. doc/vddl_detector.png shows it.

## Ports

The top level is `flusi_bank` (cells/flusi_bank.spice), with this port order: `IN0 .. IN7 OUT0 .. OUT7 STBY VREF VDDL_OK VDDH VDDL VSS`.

| Port | Direction | Level | Function |
|---|---|---|---|
| IN0..IN7 | input | VDDL | data from the core, each driven by a VDDL inverter; the load is INV_L1's and MN3's gates and wiring, 3.97 fF at ss_cold (VDDL 0.45 V), 4.73 fF at tt (0.5 V) and 6.30 fF at ff_hot (1.0 V) (row in_load) |
| OUT0..OUT7 | output | VDDH | shifted data, low while isolated |
| STBY | input | VDDH | standby from the always-on controller, high forces every output low |
| VREF | input | 0.200 V | reference from the always-on domain, gate load only |
| VDDL_OK | output | VDDH | detector decision, high while VDDL is present |
| VDDH, VDDL, VSS | supply | | one common ground |

VDDL_OK waits for VREF, so the always-on domain must deliver VREF in time (review cases 18 and 19):

- VREF rises from 0 to 0.2 V within 1 us, or is present before VDDL leaves 0 V. A slower VREF edge with VDDL parked just below the trip window can release the clamp.
- VREF is present at least 5 us before VDDL starts to rise, for the wake time.
- VREF starts to rise within 11 us of VDDH reaching 90%, for the power-on time, which then holds for the detector's schematic only. VDDL_OK follows VREF by about 6 us at ss, 0 C on the detector's schematic, and far longer on the drawn detector.

## Cells

| Cell | Contents |
|---|---|
| shifter_slice | one bit: INV_L1, coupling capacitor, mirror, keeper, standby switch, PRE_N devices, plate short, NOR output driver |
| shifter_array | eight slices, drawn by layout/shifter_array.py |
| bias_ref | self-biased PTAT reference on VDDH with 7.8 MOhm of rhigh, its start-up device and a BIAS_OK flag, drawn by layout/bias_ref.py |
| vddl_detector | thirteen-unit rhigh divider with switched-tap hysteresis, whose switch gate is coupled to VDDL_OK and held weakly at DC, a PMOS-input comparator on VDDH against VREF, and a gate that holds VDDL_OK low until VREF is present, drawn by layout/vddl_detector.py |
| iso_clamp | ISO = STBY or not VDDL_OK, PRE_N = VDDL_OK, buffered for eight slices, drawn by layout/iso_clamp.py |
| nmos_stack | eight short NMOS in series, used as the NMOS pair of bias_ref and the mirrors of vddl_detector |
| flusi_bank | top level |

doc/architecture_changes.md lists where the cells depart from the original plan and why, doc/design_review.rst the review cases and what covers each, and doc/design_notes.md the sizing data and every design failure met.

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. It runs the benches at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT.
- OpenVAF, which compiles the Verilog-A model (`make model`).
- Python 3 with numpy, and pytest for the tests. The datasheet plots (`make datasheet`) also need matplotlib, which CI does not install because it does not make them.
- A Python with the klayout module ($PYTHON_EXE, else python3) for the layout script, its picture and the kit's KLayout LVS. signoff brings KLayout's DRC, Magic and netgen itself.

## Use

| Command | What it does |
|---|---|
| `make` | the whole-sequence bench (power-up, wake, pattern, standby, collapse) at the typical corner |
| `make check` | the tests, `signoff run` on every configuration in signoff/ (the bank's beside the leaves', which run one after another on LEAF_JOBS more cores, default 2, each into build/logs/), scripts/stand_in.py for what signoff cannot judge in the bank's run (below), and the list of open items; this is what CI runs |
| `make layout` | runs every script in layout/ into build/gds/ (the shifter array, bias_ref, vddl_detector and iso_clamp); `make check` does this first |
| `make lvs` | the kit's own KLayout LVS on the drawn array, in build/lvs/ |
| `make layout-png` | doc/shifter_array.png, doc/bias_ref.png, doc/vddl_detector.png and doc/iso_clamp.png from the GDS |
| `make crossings` | the short benches once at the crossed corners of crossings/flusi.toml, the yield bench with 20 mismatch samples at the three cold crossings and the hold with 10 at fs, 85 C, outside CI, logged to build/crossings.log; CROSSINGS_JOBS (default 3) sets the ngspice runs at a time |
| `make toggle` | the highest input toggle rate at which every bit follows, at VDDL 0.45 and 0.5 V on the three cold crossings, outside CI, into build/toggle/toggle.md; TOGGLE_SAMPLES (default 6) sets the samples a corner |
| `make model` | compiles model/flusi_bank.va into build/model/flusi_bank.osdi; `make check` does this first |
| `make long` | fits the model at tt and runs it through a 10 s standby, a VDDL parked at the detector's trips and a VDDH power-up with VDDL absent for 1 s; the figures go into doc/design_notes.md |
| `make datasheet` | the datasheet's plots in doc/ from the sign-off run in build/signoff/flusi and the model |
| `make sweeps` | drain current against channel length at the slow and fast corners |
| `make patterns` | writes the pseudo-random stimuli into tests/cases/ again |

signoff/pending lists everything that is not met or not built yet.

The whole of CI (`.ci/run`, which ends in `make check`) took 26 minutes 5 seconds on 8 cores (172.6 CPU-minutes) on 2026-12-23 at commit b6b6ff5, in a fresh clone with an empty HOME, against the 30 minutes that CI aims at (37 minutes 58 seconds at commit fb6b15c). The benches were cut where a measurement showed that their figures do not move (doc/design_notes.md, Bench run time), and the leaves' configurations run beside the bank's. The spec check of signoff/flusi.toml took 1,269 s and its faults 253 s. The pattern bench took 12.6 minutes at ss_cold in that run (10.7 at tt and ff_hot), over the 10 minutes that a bench aims at (signoff/pending, ci_time).

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and it must fail a check that passes without it.

| Fault | Slip | Caught by |
|---|---|---|
| half_capacitor | bit 5's coupling capacitor drawn at 3 x 1.5 um | LVS of signoff/shifter_array.toml (area 4.5 against 9 um2) |
| iso_narrow_pulldown | XMN5, the ISO buffer's output pull-down in iso_clamp, drawn at 0.6 um instead of 0.8 um | LVS of signoff/iso_clamp.toml ("XMN5 is sg13_lv_nmos W=0.8 L=0.13 in the schematic and W=0.6 L=0.13 in the layout") |
| standby_gate | the standby switch gated from VDDL instead of CP, in the schematic and the layout | row standby_current of signoff/flusi.toml (30.5 uA against 300 nA at ff_hot in the CI run) |
| mirror_reversed | the mirror's ratio reversed (MP3 and MP4 exchange widths), in the schematic and the layout | row delay of signoff/flusi.toml: on a patched copy (`signoff sim signoff/flusi.toml delay`, 2026-12-23) the delay at tt rose from 4.04 to 20.3 ns, and at ss_cold no output crossed at all, so the row has no value there. Until 2026-12-23 the fault aimed at row model_edges (96 unswitched characterisation edges at ss_cold), which took three runs of the model bench; clamp_crowbar is the circuit slip that moves a figure of the fitted model |
| clamp_crowbar | the PMOS of the PRE_N buffer's first inverter in iso_clamp gated from VSS instead of VDDL_OK, in the schematic and the layout, so it fights its NMOS while VDDL is present; the bank still works | row model_energy of signoff/flusi.toml: the model's own energy at tt was 913.1 fJ against 150 fJ in the CI run, with the model fitted |
