# vddl_detector layout

## Floorplan

vddl_detector is drawn by layout/vddl_detector.py in a cell of 89.98 x 54.03 um (4,861.6 um2, against the 5,000 um2 goal). The divider fills the lower 35 um. Each 340 um unit is folded into ten rhigh bars of 0.5 x 34 um at a pitch of 0.68 um, joined by Metal1 at alternate ends, so the 130 bars form one string whose unit nodes all come out at its top edge. A dummy bar at each end has both heads tied together and to VSS, and LVS drops it. The six MIM capacitors lie over the string in one band: XCTA, XCTS, XCL, XCOK and XCR side by side near its bottom, and XCH above XCTA, close to the hysteresis switch. Each plate is taken down to Metal4 beside or above its MIM.

Above the string are two device rows facing each other across a channel of 27 Metal3 tracks, one for each net:

- the NMOS row, from left to right: the hysteresis switch and the small devices of the hysteresis gate, the floor, the VREF gate's output, the second stage and the output gate, then a dummy, XLA, XLB and a dummy, then XGB, XGA, XLRB, XLRA and XMN9, and XMRS in a well of its own at the end. Each nmos_stack is eight series devices with shared contact columns and one poly bar over the gates,
- the PMOS row in one NWell: the hysteresis gate's devices, then a dummy, XMT, XMA1, XMB, XMA2, XMT2 and a dummy, so the two tap-side units sit around the VREF unit, then the keep-alive devices, XMP5, XMP9, the VREF gate pair (XMRA1, XMRA2, XMRB, XMRA3, XMRA4) and the output gate.

Every terminal of the NMOS row rises to its track in Metal2, and every terminal of the PMOS row, of the string and of the capacitors reaches its track in Metal4, at columns chosen clear of each other. Substrate and well taps sit in the rows, so that no device lies more than 20 um from one. The ports are labelled on their Metal3 tracks.

The load mirror XLA, XLB is placed side by side between dummies, not interdigitated, because the eight series devices of a stack share their diffusion. The estimated wire loads (Cw_*) are gone from the schematic, and every device keeps its schematic size.

## Checks

All from `signoff run -j 2 signoff/vddl_detector.toml` at commit 843e567, on the extracted detector with the schematic of bias_ref and iso_clamp in the bench:

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | 0 errors |
| LVS | match (90 MOS with the four dummies, 132 rhigh bars, 6 MIM) |
| detector_rise, tt | 0.3632 V (fall 0.3298 V, hysteresis 33.4 mV) |
| detector_rise, ss_cold | 0.3585 V (fall 0.3229 V, hysteresis 35.7 mV) |
| detector_rise, ff_hot | 0.3726 V (fall 0.3408 V, hysteresis 31.8 mV) |
| area goal | 4,861.6 um2 (at most 5,000) |
| verdict | SIGNOFF PASS |

detector_rise is limited to 0.30 to 0.43 V. The spec rows took 288 s with `-j 2`. The fall and the hysteresis are printed by the same bench and are not rows of this configuration.

## Wiring capacitance

Magic extracts 968.4 fF of wiring capacitance in all (`signoff extract signoff/vddl_detector.toml vddl_detector` at commit 843e567, capacitance only). The tap carries 25.6 fF, of which 15.1 fF goes to VSS, 1.8 fF to VDDL, 2.5 fF to the inner nodes of the string and 1.4 fF to da. The schematic estimated 2 fF, and XCTA and XCTS, which hold the tap's ratio, are far larger. Other nets:

| Net | Wiring capacitance (fF) | Estimate in the schematic (fF) |
|---|---|---|
| tap | 25.6 | 2 |
| hold | 10.8 | 1 |
| da | 19.3 | 1 |
| db | 17.9 | 1 |
| o2 | 36.3 | 1 |
| VDDL_OK | 34.5 | 2 |

o2 couples 13.8 fF to VDDL_OK and 15.6 fF to VDDH, both through its neighbouring tracks.

## The bank with the extracted detector

With a [[cell]] entry for vddl_detector in signoff/flusi.toml (commit bb739a1), the bank's benches simulate the detector from its extraction. The runs below use the files of that commit, after `make layout`, with the extracted shifter array, iso_clamp and detector and the schematic of bias_ref (bias_ref is not drawn on main).

| Row | Command | Limit | Extracted detector |
|---|---|---|---|
| detector_rise, detector_fall | `signoff sim -j 1 signoff/flusi.toml detector --corner ss_cold --samples 0` | 0.30 to 0.43 V, at least 1 mV | 0.3585 V, 35.7 mV (fall 0.3229 V) |
| hysteresis_ripple | `signoff sim -j 1 signoff/flusi.toml hysteresis --corner ff_hot` | exactly 1 edge | 1 edge (rise 0.3726 V, park 0.3806 V) |
| divider_lag | `signoff sim -j 1 signoff/flusi.toml divider_step --corner ff_hot` | at most 0.3 us | 0.091 us (decision 0.79 us, clamp 0.90 us) |
| standby_current | `signoff sim -j 1 signoff/flusi.toml standby --corner ff_hot` | at most 300 nA | 198.0 nA |
| op_converge, op_converge_high_vddh | `signoff sim -j 2 signoff/flusi.toml op --corner ss_cold --samples 0` | 0 failed solves | VDDH 1.08 V: 0 of 28 failed. VDDH 1.32 V: 14 of 28 failed (missed) |

At VDDH 1.32 V every case of codes 85 and 165 failed dynamic gmin, true gmin and source stepping and ended in ngspice's transient operating point, which left VDDL_OK at 5 mV with VDDL at 0.45 V (code 85, no load). Codes 0 and 255 converged at every load. The cause was not looked into. A lead to check first: the extraction holds 130 rhigh instances where the schematic holds 13, each with its own contact nodes, so the divider has about ten times as many high-impedance nodes under the solver's gmin conductance (design notes, DC operating point at the crossings). Drawing each unit as one bent bar would give 13 instances again. Because op_converge_high_vddh fails with it, the [[cell]] entry of vddl_detector in signoff/flusi.toml was taken out again in the branch's last commit, and the bank configuration there still simulates the schematic detector. The entry is in commit bb739a1.

The runs used `-j 1` so that two of them could share the two ngspice processes with the sign-off run. Standby was 198.3 nA on the schematic detector with its wire loads (commit 5c551f6). The mismatch rows, the other corners and the whole bank configuration were not run.

## Failures met

- The first DRC run gave four rules. M1.d: the inner contact strips of the narrow stacks and the strips of the 0.15 and 0.3 um devices were under 0.09 um2, so every strip is drawn 0.6 um long. LU.a and LU.b: parts of both rows lay more than 20 um from a tap, so two well taps and two substrate taps were added in the rows. TM1.a: the 2 x 2 um MIM's own TopMetal1 is 1.26 um wide, so the lead of XCR now covers it.
- LVS first refused the schematic for its estimated wire loads, which were removed.
- The first layout gave a rising trip inside the limits at every corner, but the falling trip at the same VDDL (tt 0.3622 V, ss_cold 0.3572 V, `signoff run -j 2 signoff/vddl_detector.toml` at commit 2718b90). A copy of the ss_cold deck that saved the nodes along the path showed VDDL_OK crossing half of VDDH seven times within 0.2 us at 615.4 us. o2 rose slowly through the NAND's threshold (0.55 V), and each rise of VDDL_OK pulled ok_b down, which through 0.9 fF of coupling took o2 25 mV back down (0.554 to 0.528 V). ok_n then rose from 0.46 to 0.67 V and VDDL_OK fell again. The tracks were reordered so that o2 lies between VDDH and VDDL_OK, whose rising edge helps it on, with ok_b and ok_n away from it, and XMN5, XMN10 and XMP10 were turned or moved so that fewer columns of ok_b and VDDL_OK run beside one of o2 or ok_n. o2 to ok_b fell from 0.90 to under 0.3 fF and o2 to VDDL_OK rose from 0.35 to 13.8 fF, while ok_n to VDDL_OK rose from 1.2 to 2.7 fF. The same deck on the new extraction (commit 843e567) then gave one clean crossing, at VDDL 0.3585 V.
- With the extracted detector in the bank, op_converge_high_vddh fails at ss_cold (above). It is open.
