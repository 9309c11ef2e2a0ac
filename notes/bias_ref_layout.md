# bias_ref layout

## Floorplan

bias_ref is drawn by layout/bias_ref.py in a cell of 33.2 x 71.0 um (2,357.5 um2, against the 3,000 um2 goal and the 2,300 um2 estimate of the schematic). The source resistor fills the lower 56 um. It is folded into 48 rhigh bars of 0.5 x 55 um at a pitch of 0.68 um, each drawn by the kit's PCell without bends and joined to the next by Metal1 at alternate ends, so both ends of the string (src and VSS) come out at the top edge. XCN (12 x 12 um) and XCS (3 x 3 um) lie over the upper part of the string, and their plates are taken down to Metal2 by via stacks at their corners and beside the MIM.

Above the string are, from bottom to top:

- the VSS rail with four substrate taps,
- the NMOS row: a dummy, the eight series 8/0.13 um devices of XMN2, the eight series 2/0.13 um devices of XMN1 and a dummy, with XMS2 to the right. The devices of a stack share their contact columns, and the stacks are aligned at the top, where one poly bar takes all sixteen gates to the vbn line in Metal1,
- the PMOS row in its own NWell: a dummy, XMP1, XMP2, XMS1 and a dummy, with XMS3 to the right. The three mirror gates share one poly bar under the row, which is the VBP line,
- the VDDH rail with two well taps.

The dummies have every terminal on their own rail (VSS or VDDH), so LVS drops them. vbn reaches XMP2 and XCN on Metal2 and XMS3 on Metal3, and BIAS_OK runs on a Metal2 track between the two rows. The ports are labelled on Metal1 (VBP, VDDH, VSS) and Metal2 (BIAS_OK).

The estimated wire loads Cw_vbp and Cw_vbn are gone from the schematic. Every device keeps its schematic size. The eight 330 um units of the schematic match the 48 bars after LVS merges the series resistors, and the extraction gives 48 rhigh of l = 55 um, 2,640 um in all, as drawn.

## Checks

All from `signoff run signoff/bias_ref.toml -j 2` at commit fc74b82, on the extracted layout:

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | 0 errors |
| LVS | match |
| bias_start, tt | 4.32 us |
| bias_start, ss_cold | 10.1 us |
| bias_start, ff_hot | 1.63 us |
| area goal | 2,357.5 um2 (at most 3,000) |
| verdict | SIGNOFF PASS |

bias_start is limited to 20 us. On the schematic with the wire loads it gave 3.51, 11.18 and 2.34 us (commit a37f0d4, design notes, Figures). The final branch current at ss_cold is 5.53 nA, at tt 8.10 nA and at ff_hot 14.00 nA, as on the schematic.

The whole run took 2 min 2 s of wall time (3 min 21 s of CPU) with `-j 2`, of which DRC took 82 s and the bias_start row 121 s, run side by side. The first whole run, at commit 95db9bf, took 2 min 20 s, with 26 s of DRC and 138 s for the row, so DRC time follows the machine's load.

## Wiring capacitance

Magic extracts 398.5 fF of wiring capacitance in all (figure bias_ref.wiring_fF, capacitance only). Of it, 371.4 fF touches the 47 inner nodes of the resistor string: 194.6 fF between those nodes and 175.4 fF from them to VSS. The signal nets carry the totals below, counting every coupling (build/extracted/bias_ref.spice, `signoff extract signoff/bias_ref.toml bias_ref` at commit 95db9bf, same layout):

| Net | Wiring capacitance (fF) | Estimate in the schematic (fF) |
|---|---|---|
| vbn | 10.19 | 2 |
| VBP | 5.19 | 2 |
| BIAS_OK | 4.33 | |
| src | 2.02 | |

vbn and VBP carry five and two and a half times the estimate. The largest parts are vbn to VSS (5.80 fF) and VBP to VDDH (2.56 fF), and vbn couples 0.79 fF to VBP. vbn also carries XCN (12 x 12 um), against which its wiring is small.

## The bank with the extracted bias

signoff/flusi.toml now names build/gds/bias_ref.gds, so the bank's benches simulate bias_ref from its extraction. All runs are at commit fc74b82, after `make layout`, with the extracted shifter array, iso_clamp and bias_ref and the schematic of vddl_detector. The schematic column comes from a copy of the configuration without the bias_ref entry, kept under build/ and not committed, at the same commit.

| Row | Command | Limit | Extracted bias_ref | Schematic bias_ref |
|---|---|---|---|---|
| power_on | `signoff sim -j 1 signoff/flusi.toml power_on --corner ss_cold` | at most 20 us | 17.20 us (9.68 us on the 1 us ramp) | 17.20 us (10.77 us on the 1 us ramp) |
| standby_current | `signoff sim -j 1 signoff/flusi.toml standby --corner ff_hot` | at most 300 nA | 198.86 nA | 199.10 nA |
| bias_loop | `signoff sim -j 1 signoff/flusi.toml bias_loop --corner tt` | at most 10% | 0.00041% | 0.00070% |
| op_converge, op_converge_high_vddh | `signoff sim -j 1 signoff/flusi.toml op --corner ss_cold --samples 0` | 0 failed solves | 0 of 28 at VDDH 1.08 V and 0 of 28 at 1.32 V | the same |
| function_typical, function | `signoff sim -j 1 signoff/flusi.toml system --corner tt` | 0 errors | 0 errors | not run |

The power_on figure comes from the 100 us ramp (17.203 against 17.202 us), where the VREF wait sets it. In bias_loop the 20 mV steps of VDDH kick vbn by +0.850 and -0.846 mV (+0.790 and -0.787 mV with the schematic bias), and vbn swings back by less than 0.001% of that. Standby stays under the plan's 200 nA target at ff_hot. The system bench at tt (power-up, wake, pattern, standby and collapse) ran with the extracted bias only. The whole bank configuration was not run.

## Failures met

- The first DRC run gave eight rule groups. pSD.b: the pSD of neighbouring PMOS PCells lay 0.21 um apart, under the 0.31 um notch rule, so one pSD box now covers the PMOS row. Cnt.g and M1.c: the end contacts of the NMOS gate bar stuck out of a bar that ended at the outer gate edges, so the bar and the vbn line were lengthened by 0.1 um. M1.d: the gate pad of XMS3 and the drain landing of its 0.15 um strip were under 0.09 um2, so the pads grew to 0.32 x 0.3 um and the strip got a longer landing. LU.a: the far end of the PMOS row was more than 20 um from the only well tap, so a second tap was put in the VDDH rail above the small dummy. TM1.b: the TopMetal1 lead of XCN started 30 nm above the end of the PCell's own TopMetal1, so the lead now overlaps it by 0.7 um.
- The next run gave M1.b notches at the Metal1 ties of the dummy gates and of XMS2's gate, whose pads met a strip or a rail with small steps and gaps. The ties now span the whole strip pair or meet the rail at the pad's full width, and DRC is clean.
- LVS first refused the schematic for its ideal elements, Cw_vbp and Cw_vbn. They were removed, as planned once the cell was drawn, and the match passed at once.
- The first whole run failed only on the pending rows bias_ref:spec:* and bias_ref:goals:*, under which nothing failed any more. They were removed.
- The first bank simulations stopped before ngspice with no file build/gds/iso_clamp.gds, because only bias_ref.gds had been built in the worktree. `make layout` built the other two.
