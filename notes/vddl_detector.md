# VDDL detector: shrink and DC solve

## The change

The divider is now thirteen equal rhigh units of 0.5 x 262 um (850 kOhm each at tt, 11.05 MOhm in all), four above the switched unit and eight below the tap. The rising trip sits at 13/8 of the comparator's trip at the tap and the falling one at 12/8, so the hysteresis is 7.7% of the rising trip, set by the ratio as before (8.3% with the old 33/36). The compensation capacitors, the comparator, the VREF gate, the floor and the output gate are unchanged, and so is the input pair's built-in offset.

The hysteresis switch XMSW no longer takes its gate from VDDL_OK. Its gate (node hold) is coupled to VDDL_OK through XCH (cap_cmim 3 x 3 um) and held at DC by a fiftieth of the unit current from VBP (XMHS, 0.15/8 um) through XMHP, which conducts while ok_n is low. Two 0.15/0.13 um NMOS in series, gated by ok_n, pull it low while VDDL is absent.

| Device | W/L (um) | Reason |
|---|---|---|
| XRD01..XRD13 | rhigh 0.5/262 | thirteen nodes instead of thirty-six, and 76 nA from VDDL at ff_hot, which keeps the standby row under 200 nA |
| XCH | cap_cmim 3 x 3 | carries each VDDL_OK edge onto hold, about seven times the gate node |
| XMHS | 0.15/8, gate on VBP | a fiftieth of the unit current, weak enough that the solver's gmin steps hold hold low |
| XMHP | 0.15/0.13, gate on ok_n | connects the source while VDDL_OK is high |
| XMHN1, XMHN2 | two 0.15/0.13 in series, gates on ok_n | pull hold low while VDDL is absent, and leak less than XMHS gives at ff_hot |

### Why the DC solve failed

During ngspice's gmin steps every node takes a conductance G to ground. The string's nodes are megohm nodes, and each rhigh instance adds two more nodes of its own (the contact ends i1 and i2 of the kit's model), so the tap sags well below its ratio of VDDL. From G = 1 uS down, the bias runs and the comparator reads VDDL as absent. As G falls, the tap crosses the trip, and with the switch driven from VDDL_OK the hysteresis turns the crossing into a fold: the absent branch ends and the solve must jump onto the present one, with the tap, the comparator, the output gate and the switch all changing in one Newton step. At ss, 0 C with VDDH 1.32 V that jump failed.

Fewer string nodes alone only moved the crossing to a higher G, and the fold was still there (Failures met). Holding the switch gate with a current far below the solver's conductance takes the switch out of the loop while G is large: the tap crosses the trip with the switch open, which is a steep but single-valued step, and the switch closes only when G has fallen below about 0.03 nS, with the tap already above the trip. In a transient, XCH moves hold with VDDL_OK at once, so the hysteresis acts as fast as before.

Detector alone with bias_ref and the clamp at ss, 0 C, VDDH 1.32 V, VDDL 0.45 V, res and cap wcs, solved with `.option gshunt=G` (scratch decks, schematic):

| G (nS) | tap, before (V) | VDDL_OK, before | tap, after (V) | VDDL_OK, after |
|---|---|---|---|---|
| 10 | 0.067 | low | 0.156 | low |
| 5 | 0.116 | low | 0.201 | low |
| 3 | 0.154 | low | 0.226 | low |
| 2 | 0.181 | low | 0.241 | high |
| 1 | 0.220 | low | 0.258 | high |
| 0.8 | 0.254 | high | 0.262 | high |
| 0.2 | 0.287 | high | 0.273 | high |
| 0.03 | | | 0.277 | high |
| 0.001 | 0.300 | high | 0.300 | high |

After the change the tap follows 8/13 of VDDL (0.277 V) down to G = 0.03 nS and jumps to 8/12 (0.300 V) only when the switch closes, below 0.03 nS. Before, VDDL_OK and the switch changed together between 1 and 0.8 nS.

In a transient the coupling holds. In a scratch copy of the divider_step deck at ss_cold (VDDH 1.08 V, VDDL 0 to 0.5 V in 1 us, schematic) with hold saved, hold crossed half of VDDH 0.6 ns after VDDL_OK did, stood at 0.947 V 40 ns later and at 1.02 V before the collapse, and the tap sat at 0.3323 V, 8/12 of VDDL. On the collapse hold fell with VDDL_OK (0.2 ns apart).

## Area

Estimated from the kit's PCell outlines as in the design notes (Cell area), with the string folded at 0.75 um2 for each um of 0.5 um bar, including the 0.86 um contact heads and a dummy unit at each end, XCTA and XCTS placed over the string, and every other device at its outline times the spacing factor 3.77 of the drawn shifter array (scratch script on scripts/cell_area.py's reader, commit of this change).

| | Units | Bar with dummies (um) | String (um2) | Other devices (um2) | Estimate (um2) |
|---|---|---|---|---|---|
| before | 36 x 131 um | 5011 | 3758 | 210.5 x 3.77 = 794 | 4552 |
| after | 13 x 262 um | 3943 | 2957 | 233.9 x 3.77 = 882 | 3839 |

`make area`, which multiplies every device outline by the factor and does not fold the string, gives 9810 um2 after the change (12229 um2 before).

## Figures

Schematic of every block except the shifter array, which is the extracted layout built by `make layout` in this worktree. Every row below stays met, and the hysteresis is about 3 mV smaller, as the 8/12 ratio sets. Before is the README's CI run of commit fb6b15c (the cells were the same at f3b3977, the base of this branch) unless a run is named. After is commit b415f41 of this branch, each run `signoff sim CONFIG BENCH --corner C --out build/runs/v4/...`, nominal devices unless samples are given.

| Row | Bench | Before | After | Run (after) |
|---|---|---|---|---|
| op_converge | op | 0 of 28 at tt, ss_cold, ff_hot | 0 of 28 at tt, ss_cold, ff_hot | signoff/flusi.toml op, each corner |
| op_converge_high_vddh (new) | op at VDDH 1.32 V | not run; ss_cold_wcs, which differs only in the HBT corner, gave 21 of 28 (next line) | 0 of 28 at ss_cold | signoff/flusi.toml op --corner ss_cold |
| op_converge, crossings | op | 21 of 28 at ss_cold_wcs (`signoff sim crossings/flusi.toml op --corner ss_cold_wcs` at f3b3977 in this worktree), 0 of 28 at the other six (make crossings at 290861f) | 0 of 28 at each of the seven crossings | crossings/flusi.toml op, each crossing |
| detector_rise | detector | 0.359 to 0.374 V | 0.3564 (ss_cold), 0.3616 (tt), 0.3714 V (ff_hot) | signoff/flusi.toml detector --samples 0 |
| detector_fall | detector | at least 32.2 mV | 29.15 (ss_cold), 29.31 (tt), 29.61 mV (ff_hot) | same |
| detector_rise_mismatch | detector, 30 samples | 0.344 to 0.390 V | 0.3450 to 0.3802 (tt), 0.3394 to 0.3774 (ss_cold), 0.3540 to 0.3893 V (ff_hot) | signoff/flusi.toml detector --samples 30 -j 2 |
| detector_fall_mismatch | detector, 30 samples | at least 30.4 mV | 27.82 to 31.44 (tt), 27.47 to 32.19 (ss_cold), 27.98 to 31.45 mV (ff_hot) | same |
| divider_lag | divider_step | 0.066 us (ff_hot) | 0.0139 (ss_cold), 0.0213 (tt), 0.0308 us (ff_hot) | signoff/flusi.toml divider_step |
| standby_current | standby | 176.8 nA (ff_hot) | 73.9 (ss_cold), 95.7 (tt), 197.4 nA (ff_hot) | signoff/flusi.toml standby |
| wake | supply | 0.31 us (worst corner) | 0.28 (tt), 0.29 (ss_cold), 0.27 us (ff_hot) | signoff/flusi.toml supply |
| glitch | supply | 2.57% of VDDH (ss_cold) | 1.93% (tt), 2.62% (ss_cold), 1.52% (ff_hot) | same |
| power_on | power_on | 14.85 (tt), 15.84 (ss_cold), 14.0 us (ff_hot) | 14.85 (tt), 15.85 (ss_cold), 14.0 us (ff_hot) | signoff/flusi.toml power_on |
| vref_late | vref_late, 10 samples | 2.39% of VDDH (ss_cold) | 1.77% (tt), 2.56% (ss_cold), 0.97% (ff_hot) | signoff/flusi.toml vref_late |
| vref_late_partial_vddl | vref_late, 10 samples | 2.44% of VDDH (ss_cold) | 1.80% (tt), 2.60% (ss_cold), 0.98% (ff_hot) | same |
| detector_rise (signoff/vddl_detector.toml) | detector | no bench | 0.3616 (tt), 0.3564 (ss_cold), 0.3714 V (ff_hot) | signoff/vddl_detector.toml detector, schematic |

divider_step also gave a rising decision of 0.445, 0.454 and 0.440 us and a clamp time of 0.80, 0.92 and 0.62 us at tt, ss_cold and ff_hot. These have no row. Note that the bench compares the tap with 22/36 of VDDL, the old ratio, so with 8/13 the lag reads about 5 ns short (the tap reaches 0.365 x 22/36 V at VDDL 0.3625 V on a 0.5 V/us ramp).

## Failures met

- Thirteen units alone (four above the switched unit, eight below the tap, switch gate on VDDL_OK): the op bench at ss_cold_wcs failed 14 of 28, codes 0x55 and 0xA5 at every load, where 0x00 and 0xFF now passed (`signoff sim crossings/flusi.toml op --corner ss_cold_wcs`, scratch copy of the cell). A copy of the deck for code 0x55 with `set ngdebug` stalled at G = 2.578 nS, and the gshunt sweep of the detector alone put the tap's crossing of the trip between 3 and 2 nS (tap 0.226 V with VDDL_OK low, 0.265 V with it high). Cause: the same fold as before at a higher G. Fewer nodes shift the gamble but do not remove it.
- Equal input pair and VREF through a line of twelve rhigh units (0.5 x 70 um), so that the reference input sags with the tap under the solver's conductance, and a 7/13 ratio for the trip: code 0x55 still failed at every load it reached (scratch copy, run stopped after 22 solves). ngdebug stalled at G = 12.16 nS. We saved every node of the bank at G = 13 and 11 nS and read them. VDDL_OK went from 0 to 1.318 V, the clamp released and the outputs followed, while the tap went from 0.109 to 0.137 V and the reference input from 0.094 to 0.103 V. At 13 nS the tap was already 15 mV above the reference, yet da sat at 0.52 V against db at 0.48 V and o2 at 0.55 V, mid-swing. Cause: the second stage (XMN5 against XMP5) reads a balanced first stage as absent, and with da and db loaded by G that offset grows, so the crossing remains at whatever G the input difference meets it. A reference that sags along with the tap cannot remove it, so that variant was dropped.
- Before the change, the detector alone (gshunt sweep above) read absent down to 1 nS with the tap at 0.2195 V and present at 0.8 nS with the tap at 0.2541 V and the segment shorted, in line with the design notes (DC operating point at the crossings). With the weakly held switch gate, the op bench gave 0 of 28 at ss_cold_wcs in 2 minutes, where the failing runs took 6.7 minutes.

## Open

- Not run after the change: the crossings' divider_step, detector, vref_late and supply runs, and the model, system and pattern benches. The model fits its detector delays from the transistors, so its rows should be rerun before the change lands.
- The bench divider_step still compares the tap with 22/36 of VDDL (about 5 ns of its lag, see above).
- The detector is not drawn. Its configuration signoff/vddl_detector.toml now has the detector bench (benches/detector.sp, with bias_ref feeding it and the clamp on VDDL_OK), and its rows stay in signoff/pending until the layout exists.
