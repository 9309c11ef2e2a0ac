# bias_ref

## Circuit

bias_ref stays a self-biased PTAT reference on VDDH: a 2/2 um PMOS mirror, an NMOS pair of ratio 4 made of nmos_stack, a source resistor, the start-up devices XMS1 to XMS3 with XCS, and a loop capacitor XCN on vbn. Its ports (VBP BIAS_OK VDDH VSS) and the mirror, pair and start-up devices are unchanged. Two devices changed:

| Device | Before | After | Reason |
|---|---|---|---|
| source resistor | nine rppd bars, 0.5 x 1750 um (8 MOhm) | eight rhigh bars, 0.5 x 330 um (7.8 MOhm at tt) | rhigh needs a fifth of the squares, so the string drops from 15,750 to 2,640 um of bar |
| XCN | cap_cmim 24 x 24 um | cap_cmim 12 x 12 um | the rhigh string has a sixth of the poly area, so less capacitance is needed to damp the loop, and the current settles sooner after start-up |

rhigh has a temperature coefficient of -2300 ppm/K and a sheet spread of -25% (bcs) to +25% (wcs), against +170 ppm/K and 10% for rppd. Both add to the PTAT rise, so the branch current (read through a unit copy of the mirror in the bias_start bench) now spans more than before:

| Corner | Before (nA) | After (nA) |
|---|---|---|
| tt | 8.67 | 8.11 |
| ss_cold | 7.20 | 5.54 |
| ff_hot | 10.84 | 14.05 |

Every copy of VBP in the detector scales with it, so the resistor length is a trade between two rows. The VREF gate's delay (XCR charged by a quarter unit) sets power_on at ss_cold, and the bias with its copies adds to the standby current at ff_hot. We tried two lengths:

| Bar length | R at tt | power_on, ss_cold | standby, ff_hot |
|---|---|---|---|
| 375 um, XCN 24 x 24 um | 8.9 MOhm | 17.91 us | 185.0 nA |
| 330 um, XCN 12 x 12 um (taken) | 7.8 MOhm | 17.18 us | 194.0 nA |

The 375 um runs were made on an uncommitted state on top of commit 21426f3, the 330 um runs at commit a37f0d4, both with `signoff sim signoff/flusi.toml BENCH --corner C`.

330 um keeps power_on 2.8 us inside its 20 us limit and standby inside the plan's 200 nA target at ff, 85 C. The current with VDDL absent (target within 200 nA at ff, 85 C, res wcs) was not run. At res wcs the rhigh sheet is 67% above its bcs value, so that case draws less bias current than the standby row at ff_hot, where the change added 17.2 nA.

## Area

The estimate follows the kit's PCell outlines. The folded rhigh string costs about 0.75 um2 per um of 0.5 um bar, and both capacitors lie over it. The MOS outlines, (W + 0.36) x (L + 0.68) um, get the spacing factor of the drawn shifter array (3.77).

| Part | Outline (um2) | Estimate (um2) |
|---|---|---|
| rhigh string, 8 x 330 um folded | | 1,980 |
| MOS (mirror, pair, start-up) | 85.8 | 323 |
| XCN 13.2 x 13.2 um and XCS 4.2 x 4.2 um | 191.9 | 0, over the string |
| bias_ref | | about 2,300 |

Before the change the same rule gave about 11,800 um2 for the folded rppd string and 14,600 um2 for the cell. `make area` applies the array's factor to every device, resistor included, and prints 6,038 um2 for the new cell (32,497 um2 before).

## Loop stability

benches/bias_loop.sp holds the stability row bias_loop in the bank's configuration. The bias drives the detector and the clamp, as in the bank. Once the bias has settled, VDDH steps by 20 mV in 50 ns at 80 us and back at 160 us, through 10 Ohm. The figure is read on vbn, the gate of the diode XMN1, whose current it sets exactly; the supply current would carry the direct coupling of the step. For each step it is the largest swing of vbn past its final level, against the side of its first excursion, in % of that excursion, and the worse step counts. The limit is 10%, the overshoot of a second-order loop with a damping ratio of 0.6 (about 60 degrees of phase margin).

The row tells a damped loop from a ringing one. The old circuit without XCN, in a scratch copy, gave 15.79% at tt and 14.02% at ff_hot, and at tt vbn swung back 15% of its 1.87 mV kick, 5 us after it. The new string without XCN gave 4.35% at tt (bars of 375 um, scratch copy).

## Figures

All runs are on the schematic of bias_ref, vddl_detector and iso_clamp and on the extracted shifter array, with `signoff sim signoff/flusi.toml BENCH --corner C` (bias_start with signoff/bias_ref.toml). Before is the circuit of commit 9668bbf (bias_loop at 9a54d04, the same circuit), after is commit a37f0d4. Before figures marked README are the worst over the corners from the CI run of commit fb6b15c, as the README's Results tables give them.

| Row | Limit | Corner | Before | After |
|---|---|---|---|---|
| bias_loop | at most 10% | tt / ss_cold / ff_hot | 0.129 / 0.105 / 0.243% | 0.0006 / 0.00002 / 0.0003% |
| bias_start | at most 20 us | tt / ss_cold / ff_hot | 10.34 / 12.95 / 4.17 us | 3.51 / 11.18 / 2.34 us |
| standby_current | at most 300 nA | ff_hot | 176.8 nA (README) | 193.98 nA |
| power_on | at most 20 us | tt / ss_cold / ff_hot | 14.85 / 15.84 / 14.0 us (design notes, VREF gate) | 15.09 / 17.18 / 13.45 us |
| wake | at most 2 us | tt / ss_cold / ff_hot | 0.31 / 0.31 / 0.31 us | 0.33 / 0.43 / 0.23 us |
| glitch | at most 10% of VDDH | tt / ss_cold / ff_hot | 1.83 / 2.57 / 1.47% | 1.84 / 2.60 / 1.42% |
| detector_rise | 0.30 to 0.43 V | tt / ss_cold / ff_hot | 0.359 to 0.374 V (README) | 0.364 / 0.359 / 0.374 V |
| detector_fall | at least 1 mV | tt / ss_cold / ff_hot | 32.2 mV worst (README) | 32.30 / 32.55 / 32.41 mV |
| detector_rise_mismatch, 30 samples | 0.30 to 0.43 V | tt / ss_cold / ff_hot | 0.344 to 0.390 V (README) | 0.351-0.381 / 0.344-0.377 / 0.361-0.390 V |
| detector_fall_mismatch, 30 samples | at least 1 mV | tt / ss_cold / ff_hot | 30.4 mV worst (README) | 31.13 / 31.14 / 31.24 mV |
| divider_lag | at most 0.3 us | tt / ss_cold / ff_hot | 0.049 / 0.034 / 0.066 us | 0.049 / 0.033 / 0.066 us |
| vref_late, 10 samples | at most 10% of VDDH | tt / ss_cold / ff_hot | 2.39% worst, ss_cold (README) | 1.74 / 2.44 / 1.05% |
| vref_late_partial_vddl, 10 samples | at most 10% of VDDH | tt / ss_cold / ff_hot | 2.44% worst, ss_cold (README) | 1.77 / 2.49 / 1.06% |

The divider_step and supply benches also print the detector's decision times, which no row holds. decide is from VDDL at the 0.365 V trip to VDDL_OK at half of VDDH, clamp from the start of the VDDL collapse to ISO at 90% of VDDH, and collapse from VDDL at 0.1% to every output low.

| Figure | Corner | Before | After |
|---|---|---|---|
| decide (divider_step) | tt / ss_cold / ff_hot | 0.474 / 0.475 / 0.483 us | 0.499 / 0.593 / 0.396 us |
| clamp (divider_step) | tt / ss_cold / ff_hot | 0.824 / 0.937 / 0.704 us | 0.844 / 1.056 / 0.656 us |
| collapse (supply) | tt / ss_cold / ff_hot | 0 / 0 / 0 us | 0 / 0.04 / 0 us |
| standby current (standby) | tt / ss_cold | not run | 79.4 / 55.4 nA |

The detector mismatch rows ran within the same `signoff sim ... detector` calls, 30 samples a corner, at all three corners. Before figures for divider_step and supply come from a copy of commit 9668bbf in the build folder, run with the same command.

## Failures met

- bias_start at ss_cold gave 16.96 us with the 375 um rhigh bars and XCN still at 24 x 24 um (limit 20 us). BIAS_OK was high at about 9 us, and the bias's supply current then crept down to its final value for another 8 us, still 8% above it at 14 us. The loop's slow pole is XCN against the gm of the pair, and the smaller current at ss_cold made it slower still. The stability row showed that the rhigh string needs far less damping, so XCN went to 12 x 12 um, and the same bench gave 11.18 us with the 330 um bars.
- power_on at ss_cold rose from 15.84 to 17.91 us with the 375 um bars. The slow ramp sets it: VREF arrives 11 us after VDDH reaches 90%, and the VREF gate's delay after that grew from about 4.8 to 6.9 us, in step with the lower current. The 330 um bars give 17.18 us and cost 9 nA of standby current at ff_hot.
- The first bias_start deck read the reference current from the bias's own VDDH source. On the 100 us ramp that current carries the charge of VBP and BIAS_OK, about 0.7 nA at 12 mV/us, which is 5% of the smaller rhigh current, so the slow ramp read 10 us, the time until the ramp ended. The bench now reads a unit copy of the mirror (2/2 um PMOS on VBP into a 0 V source), as the detector's tail devices see it.
- The first version of the loop figure read 18% on the old circuit at tt. Its window for the step up ended at the middle of the step down's edge, so the start of the next kick counted as a swing back. The window now ends 1% of its length before the next edge, and the same waveform gives 0.129%.

## Open

- The cell is not drawn. Its design review comes first, and signoff/pending keeps the bias_ref lines until then. bias_start runs on the schematic.
- The current with VDDL absent at ff, 85 C, res wcs has no bench and was not run.
- The decision times at ss_cold grew with the lower current there (wake 0.31 to 0.43 us, decide 0.475 to 0.593 us, clamp 0.937 to 1.056 us) and stay well inside their limits.
- The README's Results tables, the datasheet and the Cell area table of the design notes still give the figures before this change.
