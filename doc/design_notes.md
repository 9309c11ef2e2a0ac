# Design notes

## Device lengths

The slice has to conduct with a VDDL gate at ss and 0 C and block with a zero gate at ff and 85 C. We swept the drain current of sg13_lv MOS against channel length at both corners (`make sweeps`, scripts/sweep_length.py, schematic devices, W = 1 um, source and bulk grounded).

| L (um) | NMOS on (uA/um) | PMOS on (uA/um) | NMOS off (nA/um) | PMOS off (nA/um) |
|---|---|---|---|---|
| 0.13 | 0.227 | 0.156 | 1.88 | 4.26 |
| 0.18 | 0.958 | 0.285 | 4.29 | 1.28 |
| 0.22 | 1.725 | 0.336 | 6.49 | 0.85 |
| 0.30 | 2.900 | 0.366 | 9.91 | 0.55 |
| 0.50 | 3.864 | 0.329 | 13.1 | 0.33 |
| 1.00 | 3.429 | 0.219 | 12.0 | 0.19 |

On is ss, 0 C, |Vgs| = |Vds| = 0.45 V. Off is ff, 85 C, Vgs = 0, |Vds| = 1.32 V.

The NMOS has a strong reverse short-channel effect. Its threshold falls up to L = 0.5 um, so a longer channel gives both more on-current and more leakage, and the best current per unit of gate area sits near 0.3 um. The PMOS is about ten times weaker than the NMOS at a 0.45 V gate and peaks near 0.22 um, while its leakage keeps falling with length. The minimum-length NMOS has the lowest leakage but also the worst on/off ratio (about 120 against 290 at 0.3 um).


## Slice sizes

| Device | W/L (um) | Reason |
|---|---|---|
| INV_L1 PMOS | 0.7/0.3 | l = 0.3 um has a lower threshold at ss, 0 C than 0.18 um, so B starts to rise earlier on the tail of a falling IN; width traded against the load on IN |
| INV_L1 NMOS | 0.3/0.5 | lowest threshold, so the most current at a 0.45 V gate; it also sinks the mirror's reference current |
| MP1 | 0.15/0.18 | only holds CM at VDDL, so a weak device lets the mirror lift both plates |
| MN1 | 0.8/0.5 | more than ten times the keeper at ss, 0 C, VDDL 0.45 V |
| MN3 | 0.2/0.5 | source on B, so Vgs = -VDDL in standby; l = 0.5 um for current at 0.45 V; wider costs more on the falling IN than it gains on the rising one |
| MN4, mirror cut | 0.15/0.13 | full VDDH gate drive |
| MP3, MP4 | 0.15/0.22, 0.9/0.22 | ratio 6; l = 0.22 um cut MP4's leakage from 5 nA to 0.8 nA |
| Keeper | 0.15/0.5 switch, two 0.15/10 in series | 0.27 uA at ss, 0 C; the model stops at 10 um, so two devices |
| MP2 | 0.3/0.3 | raises D in about 1 ns and still loses to MN2 once CP is high |
| Standby switch, PRE_N switch | 0.3/0.13 | shortest length leaks least |
| MN2 | 0.6/0.3 | small gate, so CM carries only 2.5 fF |
| Plate short | 0.15/0.13 | smallest and highest threshold, so it bleeds least |
| Output NOR | PMOS 1.5/0.18, NMOS 0.5/0.13 | 22 fF in under 1 ns; l = 0.18 um for a third of the PMOS leakage |
| C | cap_cmim 2.5 x 2.5 um, 9.4 fF | about twice CM's load after extraction (MN2's gate and 2.0 fF of wiring); a larger C slows the first edge after a long low, where the mirror must lift CP across all of C |
| CM leak (XMPD) | 0.15/0.13, always off | gives CM a DC path to VDDL while MP1 and the plate short are off (DC operating point, under Failures met) |

## Slice leakage at ff, 85 C

One slice at VDDH 1.32 V, VDDL 0.5 V, input low, standby asserted, read at 90 to 100 us of a transient that started from CM at VDDL (CM settled at 0.416 V). This was a scratch run of the slice before the mirror cut was added, not a sign-off run.

| Device | Role | Leakage (nA) | Supply |
|---|---|---|---|
| INV_L1 NMOS | input inverter | 3.80 | VDDL |
| plate short | through MP1 | 0.32 | VDDL |
| MP4 | mirror output | 0.78 | VDDH |
| output PMOS pair | NOR pull-up | 0.69 | VDDH |
| standby switch, PRE_N switch, MN2 | pull-down stack | 0.52 | VDDH |
| keeper | switch and long pair | 0.12 | VDDH |
| PRE_N inverter PMOS | plate short gate | 0.12 | VDDH |
| MP3, MN4 | mirror reference | 0.007 | VDDH |
| MN3 | mirror enable, Vgs = -VDDL | under 0.001 | VDDH |
| total | | 6.58 | |

The slice's share of the standby budget is 15 nA.

## Detector and bias currents at ff, 85 C

From scratch transients of the detector with its bias at VDDH 1.32 V and VDDL 0.5 V, averaged over 150 to 200 us, nominal and the worst of 20 mismatch samples. These were not sign-off runs.

| Block | Nominal (nA) | Worst sample (nA) | Budget (nA) |
|---|---|---|---|
| bias_ref | 22.1 | 25.2 | 30 |
| comparator | 34.7 | 38.0 | 40 |
| divider (from VDDL) | 54.6 | 54.5 | 60 |

The VREF gate came later. A copy of the gate on its own supply, biased by bias_ref, drew 5.45 nA at ff, 85 C with VREF present (5.76 nA in the worst of ten mismatch samples, scratch transients) and 8.5 nA while VREF is absent. The standby bench went from 171.39 nA to 176.87 nA at ff_hot (`signoff sim signoff/flusi.toml standby --corner ff_hot`, schematic). The comparator and the gate together take about 40 nA nominal, the whole of the comparator's share, while the bank stays well inside its 300 nA limit.

## VREF gate

While VREF is late the comparator reads any VDDL whose tap lies above its offset as present, and the floor device only covers VDDL below 0.03 V (ff, 85 C) to 0.2 V (ss, 0 C). The gate compares VREF with VSS in a second PMOS pair. Four units sit on VREF and one on VSS, and the VREF side is loaded by a sink mirrored from its own branch. In weak inversion the threshold follows n Ut ln(k (1 - r) / r), with k the unit ratio and r the sink's share of the tail, so it is set by ratios and temperature rather than by a device threshold. The output vref_ok gates an NMOS in series with the floor device, so low_n stays high, and VDDL_OK low, until VREF is present. The VSS-side device has its drain on VSS, which keeps the pair in saturation with both gates near 0 V.

| Device | W/L (um) | Reason |
|---|---|---|
| XMRT, tail | 0.5/2 | a small share of the unit current from VBP |
| XMRA1..4, VREF side | four of 1/2 | four units against one set the threshold with r |
| XMRB, VSS side | 1/2, gate and drain on VSS | the reference device |
| XMRS, sink branch | 0.5/8 | feeds the sink mirror from VBP |
| XLRB, XLRA, sink mirror | nmos_stack 0.6 and 0.4 | long single devices leak more than the tail at ff, 85 C |
| XMRN, XMRP, output | 0.3/0.13, 0.5/2 | XMRN must beat XMRP with ref_side at 0.41 V at ss, 0 C, and leak under it at ff, 85 C |
| XCR | cap_cmim 2 x 2 um | holds vref_ok low while the bias starts and delays it by about 4 us |
| XMN11 | 0.3/0.13 | in series with the floor device XMN9 |

We measured the cell in scratch runs of the detector with its bias (schematic). The threshold was read on a VREF ramp of 1.25 mV/us, rising and falling, so each figure carries a few mV of lag. The delay is from VREF at 0.1 V on a 1 us edge to vref_ok at half of VDDH.

| Corner | Threshold, VREF rising (mV) | Threshold, VREF falling (mV) | Delay (us) |
|---|---|---|---|
| tt | 97 | 73 | 3.95 |
| ss, 0 C | 88 (68 to 94 over ten samples) | 62 (46 to 67) | 4.43 (3.42 to 5.22) |
| ff, 85 C | 114 (98 to 122) | 97 (82 to 103) | 3.41 (2.71 to 3.87) |

While the bias starts, vref_ok peaked at 0.11 V at 1.28 us at ss, 0 C (0.27 V at 1.41 us in the worst sample), and BIAS_OK crossed half of VDDH only at 1.80 us (1.88 us), so VDDL_OK was held low through that time anyway.

The delay is what covers the rise of VREF through the tap of a partly present VDDL, where both the gate and the comparator read present for a moment. In scratch runs at ss, 0 C, VDDL_OK stayed low for VREF edges up to 10 us with VDDL at 0.25 V and up to 3 us with VDDL at 0.29 V. It rose to VDDH with a 30 us edge at 0.25 V and a 10 us edge at 0.29 V. At ff, 85 C only a 30 us edge at 0.29 V let it rise. A slower VREF edge with VDDL parked just under the trip window is therefore not covered. The benches use a 1 us edge.

The power_on figure now includes the wait for VREF, which the bench brings up 1 us after the end of the VDDH ramp, 11 us after VDDH reaches 90% on the 100 us ramp. It went from 0.87 us (worst corner in the last sign-off run) to 14.85 us (tt), 15.84 us (ss_cold) and 14.0 us (ff_hot) (`signoff sim signoff/flusi.toml power_on --corner CORNER`, schematic).

## Crossings

The sign-off corners put the slow process with the low supplies and the fast one with the high supplies. The crossings below mix them within the specification's ranges: a process skewed between NMOS and PMOS, the fast process hot at the lowest VDDL, and the passives at the extreme opposite to the transistors. They are kept out of CI in crossings/flusi.toml, which has the same cells, layout and spice options as signoff/flusi.toml and the same limits, each held at the corner's own VDDH and VDDL. The delay is held to 25 ns there as well, which is stricter than the specification at VDDL 0.45 V, and again at the delay row's own supplies (row delay_row, VDDL 0.5 V, VDDH 1.08 V). `make crossings` runs each bench once at each corner with `signoff sim`, nominal devices, and writes build/crossings.log.

| Corner | Process | Temp (C) | VDDH (V) | VDDL (V) | res, cap |
|---|---|---|---|---|---|
| sf_cold | sf | 0 | 1.32 | 0.45 | typical |
| fs_hot | fs | 85 | 1.08 | 1.0 | typical |
| ff_hot_low | ff | 85 | 1.32 | 0.45 | typical |
| ss_cold_bcs | ss | 0 | 1.08 | 0.45 | bcs |
| ff_hot_wcs | ff | 85 | 1.32 | 1.0 | wcs |
| ss_cold_wcs | ss | 0 | 1.32 | 0.45 | wcs |
| fs_cold | fs | 0 | 1.32 | 0.45 | typical |

The shifter array is shown by delay at the first five crossings and by hold and clamped at the three hot ones, where MN1 leaks most against the keeper and the clamped mirror conducts most. The detector with its bias is shown by divider_step, detector and vref_late, and the whole bank by supply, at the first five. The yield bench runs at the three cold crossings with VDDH 1.32 V (Yield at the bottom of VDDL), and the op bench, the bank's DC solve, at all seven. Pattern and system were left out, because the short benches already show each block and those two take several minutes a corner.

The first run on the schematic, before the array was drawn and the VREF gate added, gave 23.8 ns for the delay at ss_cold_bcs, VDDL 0.45 V. The second, with the array as first drawn, gave 31.2 ns there. The table is from the third, `make crossings CROSSINGS_JOBS=8` on 2026-12-22 at commit 290861f, after the input-path change and the CM leak (48 runs, 77 minutes and 145 CPU-minutes while `make toggle` shared the machine). The shifter array is extracted from its layout and the other blocks are on the schematic. The delay_row figures come from the same runs, which signoff repeats at VDDL 0.5 V and VDDH 1.08 V.

| Corner | Bench | Figures | Rows |
|---|---|---|---|
| sf_cold | delay | 10.81 ns (rise 11.47, fall 10.15); at VDDL 0.5 V, VDDH 1.08 V 5.73 ns | delay, delay_row met |
| fs_hot | delay | 1.15 ns (rise 1.45, fall 0.86); at the row's supplies 3.11 ns | delay, delay_row met |
| ff_hot_low | delay | 2.94 ns (rise 3.47, fall 2.40); at the row's supplies 2.30 ns | delay, delay_row met |
| ff_hot_wcs | delay | 0.83 ns (rise 1.04, fall 0.62); at the row's supplies 2.31 ns | delay, delay_row met |
| ss_cold_bcs | delay | 26.60 ns (rise 23.93, fall 29.27); at the row's supplies 10.24 ns | delay missed at VDDL 0.45 V, delay_row met |
| fs_hot | hold | 0.00028% of VDDH; 0.00028 to 0.00046% in ten samples | hold, hold_mismatch met |
| ff_hot_low | hold | 0.00045% of VDDH; 0.00045 to 0.00068% in ten samples | hold, hold_mismatch met |
| ff_hot_wcs | hold | 0.00045% of VDDH; 0.00045 to 0.00068% in ten samples | hold, hold_mismatch met |
| fs_hot | clamped | 38.6 nA (12.8 nA from VDDH, 25.9 nA from VDDL) | clamped_current met |
| ff_hot_low | clamped | 71.5 nA (32.7 nA from VDDH, 38.8 nA from VDDL) | clamped_current met |
| ff_hot_wcs | clamped | 98.5 nA (32.1 nA from VDDH, 66.4 nA from VDDL) | clamped_current met |
| sf_cold | divider_step | lag 0.060 us, decision 0.51 us, clamp 0.80 us | divider_lag met |
| fs_hot | divider_step | lag 0.018 us, decision 0.42 us, clamp 1.07 us | divider_lag met |
| ff_hot_low | divider_step | lag 0.056 us, decision 0.59 us, clamp 0.64 us | divider_lag met |
| ff_hot_wcs | divider_step | lag 0.008 us, decision 0.47 us, clamp 1.06 us | divider_lag met |
| ss_cold_bcs | divider_step | lag 0.080 us, decision 0.46 us, clamp 0.81 us | divider_lag met |
| sf_cold | detector | rise 0.3605 V, fall 0.3283 V, hysteresis 32.2 mV | detector_rise, detector_fall met |
| fs_hot | detector | rise 0.3718 V, fall 0.3393 V, hysteresis 32.5 mV | detector_rise, detector_fall met |
| ff_hot_low | detector | rise 0.3741 V, fall 0.3412 V, hysteresis 32.9 mV | detector_rise, detector_fall met |
| ff_hot_wcs | detector | rise 0.3741 V, fall 0.3410 V, hysteresis 33.1 mV | detector_rise, detector_fall met |
| ss_cold_bcs | detector | rise 0.3590 V, fall 0.3276 V, hysteresis 31.5 mV | detector_rise, detector_fall met |
| sf_cold | vref_late | VDDL_OK at most 1.81% of VDDH, 1.84% with VDDL partly up | vref_late, vref_late_partial_vddl met |
| fs_hot | vref_late | 1.03%, 1.05% | vref_late, vref_late_partial_vddl met |
| ff_hot_low | vref_late | 0.82%, 0.83% | vref_late, vref_late_partial_vddl met |
| ff_hot_wcs | vref_late | 0.77%, 0.78% | vref_late, vref_late_partial_vddl met |
| ss_cold_bcs | vref_late | 2.64%, 2.69% | vref_late, vref_late_partial_vddl met |
| sf_cold | supply | wake 0.42 us, glitch 1.83% of VDDH, collapse 0 us | wake, glitch met |
| fs_hot | supply | wake 0 us, glitch 1.65% of VDDH, collapse 0.07 us | wake, glitch met |
| ff_hot_low | supply | wake 0.50 us, glitch 1.51% of VDDH, collapse 0 us | wake, glitch met |
| ff_hot_wcs | supply | wake 0 us, glitch 1.52% of VDDH, collapse 0.05 us | wake, glitch met |
| ss_cold_bcs | supply | wake 0.38 us, glitch 2.54% of VDDH, collapse 0 us | wake, glitch met |
| ss_cold_wcs, sf_cold, fs_cold | yield | 0 failed edges in 20 samples each (Yield at the bottom of VDDL, Runs) | yield_edges met |
| sf_cold, fs_hot, ff_hot_low, ff_hot_wcs, ss_cold_bcs, fs_cold | op | 0 failed solves of 28 each | op_converge met |
| ss_cold_wcs | op | 21 failed solves of 28: codes 0x00, 0x55 and 0xA5 at every load | op_converge missed |

The decision and clamp times of divider_step and the collapse time of supply have no row and are listed for the record.

Two checks were missed. At ss_cold_bcs, VDDL 0.45 V, the extracted array's delay is 26.6 ns, set by the falling edge (29.3 ns), against the 25 ns that the crossing applies beyond the specification. The input-path change brought it down from 31.2 ns. At the delay row's own supplies the same crossing gives 10.2 ns. The case is listed in signoff/pending as crossing_delay_ss_cold_bcs. The pattern row, which runs at VDDL 0.45 V, needs each edge within its 250 ns half-cycle and is met at ss_cold. The bank's DC solve failed at ss_cold_wcs, the only crossing with both the slow process and VDDH 1.32 V. It is listed as crossing_op_ss_cold_wcs, and the next section gives what the runs show.

### DC operating point at the crossings

We repeated code 0x00 without a load from the op bench's deck at ss_cold_wcs with `set ngdebug`, which prints each gmin step (scratch copy of the deck from the crossings run, 2026-12-22). Dynamic gmin stepping went down in steps to 0.84 nS and then stalled: the step shrank to a ratio of 1.00004 between 0.83719 and 0.83725 nS and the last one failed. True gmin stepping failed at once, and source stepping stalled at 0.5% of the supplies. Solves with the conductance held fixed at every node (`.option gshunt`) show what changes there. At 1 nS VDDL_OK was at 32 nV and the divider tap at 0.2195 V, 19.5 mV above VREF, within the comparator's built-in offset of about 20 mV. At 0.6 nS VDDL_OK was at VDDH and the tap at 0.2642 V, the segment shorted. The bias loop ran in both (src at 75 and 72 mV). The added conductance thus pulls the high-impedance divider tap below the comparator's trip, and as it is taken away the tap crosses the trip, so the comparator, the output gates and the hysteresis switch must all change in one Newton step. Code 0xFF stalled at the same place and passed it after about twenty tries, which is why the same deck passes at one corner and fails at the next.

In scratch copies of the deck:

- With the hysteresis switch held open (gate on VSS), code 0x00 converged at ss_cold_wcs.
- With the node-sets of a converged solve on all the nodes of bias_ref, vddl_detector and iso_clamp, code 0x00 converged. Node-sets on the bias alone, or on the clamp with VDDL_OK, also converged, but on VDDL_OK alone or on the divider and VDDL_OK it did not, so node-sets only move the gamble.
- A 1 TOhm resistor from each CM to VSS or to VDDL did not help code 0x00.
- The hysteresis switch driven by a source of about 0.1 nA from VBP, so that the added conductance holds its gate low through the crossing, cut the failures at ss_cold_wcs to 7 of 28 (`signoff sim crossings/flusi.toml op --corner ss_cold_wcs` on the changed copy). Code 0x55 failed the first time and 0xA5 with a source about three times as strong. With the weaker source, 1 TOhm from each CM to VSS or to VDDL did not help code 0x55, and 10 TOhm to VSS did. ngdebug showed the stall at 0.837 nS still there, now without the switch in the loop, and in another case a failure of the last step from 1 pS to none. That step moves the nodes that only leakage holds in the slices whose input is low (CM, the keeper node, the pull-down stack and the mirror nodes) by up to 0.2 V between 10 and 0.1 pS. The drive also delayed the hysteresis by 8 us after VDDL_OK at ss, 0 C, so it was not kept.

The sign-off corners, ss_cold with VDDH 1.08 V among them, and the other six crossings converged in every case. A fix has to keep the solve away from the trip: either the tap must stay above it while the solver's conductance is large, which with the divider's megohm units needs far more divider current than the standby budget leaves, or the comparator must reach its decision before the high-gain stages see it. Neither was tried.

The detector's shrink fixed it another way: the hysteresis switch now has a gate node of its own, which the solver's conductance holds low while the tap crosses the trip, and the op bench gives 0 of 28 at every crossing (Detector shrink and the DC solve).

## Hold under mismatch

The row hold_mismatch holds the hold figure to 10% of VDDH with ten fixed-seed samples at ff_hot. The CI run of commit fb6b15c gave these figures on the extracted array (`signoff run signoff/flusi.toml`, 2026-12-22):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| droop_pct (% of VDDH) | 0.00068 | 0.00061 | 0.00053 | 0.00061 | 0.00061 | 0.00045 | 0.00045 | 0.00045 | 0.00068 | 0.00061 |

The nominal figure was 0.00045%. The bench reads the outputs only, and the NOR driver hides how far CP sags behind it. Before the array was drawn, a scratch copy of the bench that also read CP of the four bits held high, at the same corner and seeds (not a sign-off run), found CP of bit 0 11 to 22 mV below VDDH at the end of the 1 ms hold, so the keeper wins in every sample. On all four bits CP sags by up to 157 mV at the start of the window, 50 ns after the last edge, while it is still settling.

## Yield at the bottom of VDDL

benches/yield.sp toggles every bit of the shifter array at the specification's pattern rate and counts the edges that the outputs do not follow. It drives the array through the harness's sg13g2_inv_1 inputs on their own VDDL source and loads each output with 20 fF and an sg13g2_buf_1, as the delay bench does. The array is simulated from its extracted layout (Magic, capacitance only). The input inverters and load buffers come from the kit's schematics, which is why signoff labels these rows "on the schematic".

The pattern has 16 slots of one half period each, 250 ns at 2 MHz, set by the deck parameter half_ns. Even bits start low and odd bits high, and the bits take their first edges at slots 1 to 4, each followed by a one-slot pulse, so every bit meets its first edge after a long static level with the least time to follow it. The rest mixes one-slot pulses with runs of two and three slots, and neighbours switch both the same way and opposite ways. There are 73 judged edges, 37 rising and 36 falling, four or five of each on every bit. Every bit toggles once more at slot 16, which only closes the window of its last judged edge.

We judge each edge from IN crossing half of VDDL after its drive edge. It fails if IN does not cross before the next drive edge, if OUT does not cross half of VDDH in the same direction before IN's next crossing, or if OUT has left the new side again by then. The deck always prints failed_edges. Only when every edge followed does it print the worst delay (delay_ns, the mean of the worst rise and worst fall of the worst bit, and rise_ns and fall_ns, the worst over every bit) and the least time left between an output crossing and the next input edge (slack_ns). It also prints slot_ns, the half period as applied, read from bit 0's drive edges. Each measure is preset to a value it cannot return and checked.

### Settled start

Held static after a falling input, CM climbs from its bootstrapped level towards the point where the leakage of MP1 and of the plate short balance. In a 1 s static transient at ss, 0 C, VDDH 1.32 V, VDDL 0.45 V (nominal devices, scratch deck) it went from -0.37 V to -0.23 V at 10 us, -0.10 V at 1 ms, 0.09 V at 100 ms and 0.27 V at 0.3 s, and reached the operating point's 0.363 V at 1 s. Bit 0's operating point lay between 0.04 and 0.40 V in 20 mismatch samples at ss_cold_wcs, always below VDDL.

The bench therefore starts every bit at its level by initial condition (.ic on CM, CP and D), with CM of a low bit at VDDL, that is with all of its bootstrap charge gone. This is the far end of the drift, and the delay bench takes the same state for its bit 3, where it cost 0.3 ns against the operating point at ss_cold_wcs (31.13 against 30.82 to 30.93 ns). We chose the initial condition over a settling transient because the plain operating point did not converge in 3 of the 20 samples at ss_cold_wcs (KLU instead failed in 2 others), and a transient that settles CM for about 1 s needs one to start from. With the initial condition the operating points of all 20 samples converged at each of ss_cold_wcs, sf_cold and fs_cold, at VDDL 0.45 V and at 0.5 V (scratch runs of the operating point alone). The deck turns off ngspice's fallback to a 10 us transient operating point, so an operating point that fails stops the run.

### Time step

ngspice takes a breakpoint at every PWL corner. A PWL source on its own node repeats ten corners in the first 40% of every slot, where the edges settle, the maximum step is a fifth of a slot, and the deck sets ngspice's default tolerances (`reltol=1e-3 trtol=7`) over the sign-off options. We compared it with the sign-off options and a 0.2 ns maximum step everywhere, on the extracted array at ss_cold_wcs with nominal devices (scratch copies of the deck, 2026-12-22). The difference is the largest change of any of the 73 edge delays.

| Slot (ns) | Tolerances | Step control | CPU (s) | Largest delay difference |
|---|---|---|---|---|
| 250 | sign-off | 0.2 ns maximum | 180 | reference |
| 250 | default | breakpoint grid, 50 ns maximum (the bench) | 30.5 | 0.064 ns (0.19%) |
| 250 | sign-off | 50 ns maximum, no grid | 114 | 0.012 ns |
| 250 | default | 50 ns maximum, no grid | 40 | 0.18 ns |
| 60 | sign-off | 0.2 ns maximum | 130 | reference |
| 60 | default | breakpoint grid, 12 ns maximum (the bench) | 42 | 0.096 ns (0.28%) |

The first two rows are the bench as committed. The others ran on an earlier version of the deck that started from the plain operating point, with the same pattern and step control. CPU is the user time of the process for the bench and the references, and ngspice's analysis time for the two runs without a grid. The delay figures of the first two rows were 31.16 and 31.13 ns.

### Runs

crossings/flusi.toml holds two rows on these benches, and `make crossings` runs them with the other crossings, three samples at a time.

| Corner | Process | Temp (C) | VDDH (V) | VDDL (V) | res, cap |
|---|---|---|---|---|---|
| ss_cold_wcs | ss | 0 | 1.32 | 0.45 | wcs |
| sf_cold | sf | 0 | 1.32 | 0.45 | typical |
| fs_cold | fs | 0 | 1.32 | 0.45 | typical |
| fs_hot | fs | 85 | 1.08 | 1.0 | typical |

| Row | Bench | Condition | Limit |
|---|---|---|---|
| yield_edges | yield | 20 fixed-seed mismatch samples at ss_cold_wcs, sf_cold and fs_cold, 2 MHz | 0 failed edges |
| hold_mismatch | hold | 10 fixed-seed mismatch samples at fs_hot, 1 ms static high and low | at most 10% of VDDH |

The figures below come from `make crossings CROSSINGS_JOBS=8` on 2026-12-22 at commit 290861f, after the input-path change and the CM leak, which ran `signoff sim -j 8 crossings/flusi.toml BENCH --corner CORNER` for each pair (Crossings). The runs before the change, at commit 6dcbe68, gave 30.54 to 43.25 ns at ss_cold_wcs with a worst fall of 63.4 ns.

| Corner | Failed edges | delay_ns | rise_ns | fall_ns | slack_ns | CPU |
|---|---|---|---|---|---|---|
| ss_cold_wcs | 0 in 20 samples | 26.56 to 38.73 | 24.14 to 31.05 | 29.39 to 54.49 | 170.1 least | 19.9 min |
| sf_cold | 0 in 20 samples | 11.01 to 13.68 | 11.33 to 15.83 | 10.04 to 16.85 | 221.9 least | 25.8 min |
| fs_cold | 0 in 20 samples | 8.06 to 9.25 | 7.38 to 9.10 | 8.48 to 10.26 | 237.9 least | 20.6 min |

Every edge followed in all 60 samples. The slowest was sample 7 at ss_cold_wcs, whose worst falling edge took 54.5 ns. At ss_cold_wcs the falling edge sets the worst figure, because the delay runs from IN at half of VDDL while INV_L1 still waits for the slow rest of IN's fall from the core's inverter (Delay at the bottom of VDDL). The CPU times are larger than the bench alone needs, since `make toggle` ran on the same machine.

The hold row gave 0.00028% of VDDH on nominal devices and 0.00028 to 0.00046% in the ten samples at fs_hot, and 0.00045% and at most 0.00068% at ff_hot_low and ff_hot_wcs. The bench reads the outputs only, as noted under Hold under mismatch.

### Toggle rate

scripts/toggle_rate.py (`make toggle`) searches for the highest input toggle rate at which every edge of the yield bench follows. For each VDDL it runs the bench at a grid of rates, 2, 2.5, 3.2, 4, 5, 6.4, 8, 10, 12.5, 16, 20, 25, 32 and 40 MHz, by setting half_ns through signoff's `--at`, and checks that each run's slot_ns is the half period asked for. A rate passes when no edge failed in any corner and sample. The lowest rate must pass and the highest is tried next, then the search bisects the grid, so it runs at most six rates for each VDDL. It assumes that a rate passes when a higher one does. It runs ss_cold_wcs, sf_cold and fs_cold with the samples asked for (the first ones of the yield row), slowest corner first, and a failing corner ends that rate. A run that fails or prints no figure stops the search with an error. The script writes its tables to build/toggle/toggle.md.

`make toggle TOGGLE_SAMPLES=20 CROSSINGS_JOBS=6` ran on 2026-12-22 at commit 290861f, beside `make crossings`. It took 20 runs of twenty samples, 72 minutes and 330 CPU-minutes, and then stopped with an error: at VDDL 0.5 V and 16 MHz, sample 10 at sf_cold ended at 44.9 ns with 'timestep too small', trouble with node iso. That run printed failed_edges = 73 and no slot_ns, which the script counts as a run that did not run, so it wrote no build/toggle/toggle.md and the search at 0.5 V is not decided above 8 MHz. The same sample's deck, run alone, failed again in the same place. With `trtol=1` instead of the bench's `trtol=7`, or with the sign-off tolerances, it followed every edge with 24.0 ns of slack (scratch copies of the deck, 89 s and 133 s against 10 s). The step failure is thus the bench's loose truncation control, not the circuit. It stands in signoff/pending as toggle_rate_vddl_0.5.

| VDDL (V) | Highest rate with every edge followed | Half period (ns) | Least slack there (ns) | First rate that failed |
|---|---|---|---|---|
| 0.45 | 5 MHz | 100 | 19.6 (ss_cold_wcs) | 6.4 MHz, 2 edges of bit 5 in sample 7 of 20 at ss_cold_wcs |
| 0.5 | 8 MHz, not decided above | 62.5 | 42.3 (ss_cold_wcs) | none; 16 MHz followed at ss_cold_wcs, and at sf_cold in the 19 samples that ran |

| Corner | VDDL (V) | Rate (MHz) | Result (20 samples) | CPU (s) |
|---|---|---|---|---|
| ss_cold_wcs | 0.45 | 2 | every edge followed, least slack 170.1 ns, worst delay 38.73 ns | 1259 |
| sf_cold | 0.45 | 2 | every edge followed, least slack 221.9 ns, worst delay 13.68 ns | 1242 |
| fs_cold | 0.45 | 2 | every edge followed, least slack 237.9 ns, worst delay 9.25 ns | 794 |
| ss_cold_wcs | 0.45 | 40 | 1189 edges did not follow, in 20 samples | 295 |
| ss_cold_wcs | 0.45 | 8 | 18 edges did not follow, in 5 samples | 911 |
| ss_cold_wcs | 0.45 | 4 | every edge followed, least slack 44.9 ns, worst delay 38.70 ns | 862 |
| sf_cold | 0.45 | 4 | every edge followed, least slack 96.9 ns, worst delay 13.67 ns | 782 |
| fs_cold | 0.45 | 4 | every edge followed, least slack 112.9 ns, worst delay 9.23 ns | 680 |
| ss_cold_wcs | 0.45 | 5 | every edge followed, least slack 19.6 ns, worst delay 38.70 ns | 1110 |
| sf_cold | 0.45 | 5 | every edge followed, least slack 71.9 ns, worst delay 13.66 ns | 1225 |
| fs_cold | 0.45 | 5 | every edge followed, least slack 87.9 ns, worst delay 9.24 ns | 978 |
| ss_cold_wcs | 0.45 | 6.4 | 2 edges did not follow, in 1 sample | 1285 |
| ss_cold_wcs | 0.5 | 2 | every edge followed, least slack 229.8 ns, worst delay 12.60 ns | 1078 |
| sf_cold | 0.5 | 2 | every edge followed, least slack 241.0 ns, worst delay 6.63 ns | 908 |
| fs_cold | 0.5 | 2 | every edge followed, least slack 244.4 ns, worst delay 4.62 ns | 1136 |
| ss_cold_wcs | 0.5 | 40 | 104 edges did not follow, in 16 samples | 1079 |
| ss_cold_wcs | 0.5 | 8 | every edge followed, least slack 42.3 ns, worst delay 12.57 ns | 1245 |
| sf_cold | 0.5 | 8 | every edge followed, least slack 53.5 ns, worst delay 6.61 ns | 1100 |
| fs_cold | 0.5 | 8 | every edge followed, least slack 56.9 ns, worst delay 4.61 ns | 930 |
| ss_cold_wcs | 0.5 | 16 | every edge followed, least slack 11.1 ns, worst delay 12.49 ns | 906 |
| sf_cold | 0.5 | 16 | sample 10 stopped with 'timestep too small'; the other 19 followed every edge | not counted |

The yield bench now runs at trtol=1 with ngspice's default reltol and the same step grid. On the stopped sample (sample 10 at sf_cold, VDDL 0.5 V, 16 MHz, a copy of its run folder run by ngspice alone) trtol 1, 2 and 3 each followed every edge with 24.0 ns of slack, and the worst delay differed by under 0.01 ns between them. On sample 1 of the same run the CPU time was 47 s at trtol=7, 65 s at 3 and 85 s at 1, with the worst delay at 6.452, 6.451 and 6.453 ns. We kept trtol=1, the sign-off's own value, at 1.8 times the cost, because trtol=3 is shown on two samples only.

We then closed the search at VDDL 0.5 V with the changed bench, twenty samples a corner (`signoff sim -j 2 crossings/flusi.toml yield --corner C --samples 20 --at half_ns=H --at vddl=0.5`, 2026-12-23, commits 7404c8c to 75fefac, which leave the array and the bench unchanged):

| Corner | Rate (MHz) | Result (20 samples) | Least slack (ns) | Wall time (s) |
|---|---|---|---|---|
| sf_cold | 16 | every edge followed | 22.2 | 734 |
| fs_cold | 16 | every edge followed | 25.7 | 524 |
| ss_cold_wcs | 16 | every edge followed | 11.1 | 619 |
| ss_cold_wcs | 20 | every edge followed | 4.7 | 586 |
| sf_cold | 20 | every edge followed | 16.0 | 552 |
| fs_cold | 20 | every edge followed | 19.4 | 508 |
| ss_cold_wcs | 25 | 1 edge did not follow, in sample 7 | | 608 |

The highest rate at VDDL 0.5 V is therefore 20 MHz. The grid's next rate, 25 MHz, lost one edge at ss_cold_wcs.

The search before the input-path change, with six samples, gave 6.4 MHz at VDDL 0.45 V and 25 MHz at 0.5 V, and twenty samples at ss_cold_wcs then moved both one grid step down, to 5 and 16 MHz, through bit 5 of sample 7. With twenty samples at every corner the answer at 0.45 V is again 5 MHz: at 6.4 MHz bit 5 of sample 7 lost two edges, its first and its fifth, both falling.

## Bench run time

The pattern bench took 800 s at tt (`signoff sim signoff/flusi.toml pattern --corner tt`, schematic, 2026-12-22) with the sign-off options `method=gear reltol=1e-4 trtol=1 chgtol=1e-16` and a 1 ns maximum step. We profiled the first 12 us of its deck with ngspice's `rusage all`:

- Loading the matrix, that is evaluating the PSP devices, took 91% of the 169 s. Factoring and solving took 6%.
- The 45 resistors of the divider and the bias (r3_cmc) took 13%. The same run with ideal resistors took 146 s, with the same number of time points.
- The step count sets the time. Each group of input edges took about 500 time points at about 20 ps, and the 1 ns maximum step put 250 more into every quiet half-cycle.

| reltol | trtol | Max step (ns) | CPU for 12 us (s) | Worst output-edge shift |
|---|---|---|---|---|
| 1e-4 | 1 | 1 | 169 (tt), 167 (ss_cold) | reference |
| 1e-4 | 7 | 1 | 127 | 0.11% of the delay |
| 1e-4 | 1 | 2 | 148 | 0.01% |
| 1e-4 | 7 | 5 | 85 | 0.12% |
| 1e-3 | 1 | 5 | 68 | 0.18% |
| 3e-4 | 7 | 5 | 60 | 0.59% |
| 1e-3 | 3 | 5 | 61 (ss_cold) | 0.74% (ss_cold) |
| 1e-3 | 7 | 5 | 42 (tt), 45 (ss_cold) | 1.22% (tt), 1.60% (ss_cold) |
| 1e-3 | 7 | 10 | 35 | 1.23% |

The shift is the largest change of any output's 50% crossing against the reference run, as a share of that edge's delay from its input edge (6.4 ns and up at tt, 27 ns and up at ss_cold). The pattern and system benches now set ngspice's default tolerances (`reltol=1e-3 trtol=7`) and a 5 ns maximum step in their own decks. Every other bench keeps the sign-off options. Their figure is the error count, and it stayed at 0 at every corner. Whole runs, three corners at a time (`signoff sim signoff/flusi.toml pattern`, then `system`, schematic):

| Bench | tt (s) | ss_cold (s) | ff_hot (s) | errors |
|---|---|---|---|---|
| pattern | 189 | 228 | 190 | 0, 0, 0 |
| system | 69 | 81 | 67 | 0, 0, 0 |

On the system bench at ss_cold the 198 output edges moved by at most 0.60 ns against the sign-off options (293 s of CPU against 77 s), and VDDL_OK's edges by under 0.1 ns.

### Cuts for the CI time

The CI run of commit fb6b15c took 38 minutes. Under its load energy at tt took 11.3 minutes and pattern at ss_cold 11.0. We timed single runs of the longest benches on the bank with the extracted array (`signoff sim -j 1 --samples 0 signoff/flusi.toml BENCH --corner C`, against a scratch configuration with the changed deck, 2026-12-23, commits f3b3977 to 7404c8c). The other helpers' runs shared the machine, so the times are wall-clock and only roughly comparable, but each pair ran side by side.

| Bench | Corner | Change | Before (s) | After (s) | Figure before | Figure after |
|---|---|---|---|---|---|---|
| energy | tt | inputs start 2 us after the operating point instead of 20 us, 5 cycles before the 10 counted instead of 10 and 20, 5 ns maximum step | 628 | 197 | 102.39 fJ | 102.34 fJ |
| supply | ss_cold | 10 ns maximum step instead of 1 ns | 348 | 67 | glitch 2.5673%, wake 0.31 us | glitch 2.5677%, wake 0.31 us |
| supply | ff_hot | same | 419 | 61 | glitch 1.4705%, wake 0.31 us | glitch 1.4718%, wake 0.31 us |
| power_on | ss_cold | 20 ns and 50 ns maximum steps instead of 2 ns and 10 ns | 326 | 127 | 15.838 us | 15.837 us |
| power_on | tt | same | 90 | 94 | 14.85 us | 14.85 us |
| delay | ss_cold | 1 ns maximum step instead of 0.2 ns | 152 | 113 | 10.344 ns | 10.344 ns |
| delay | ff_hot | same | 168 | 126 | 2.287 ns | 2.287 ns |
| delay | ss_cold | reltol 1e-3 as well | 113 | 80 | 10.344 ns | 10.337 ns |
| delay | tt | both | | 86 | 4.05 ns (CI run of fb6b15c) | 4.040 ns |
| pattern | ss_cold | 20 ns maximum step instead of 5 ns | 666 | 626 | 0 errors, 33490 time points | 0 errors, 27118 time points |

The energy with 20 us of settling and the 5 ns step alone was 102.34 fJ as well (330 s), so the bias settles in the operating point and the shorter start moves nothing. On the pattern bench every one of the 103 output edges at ss_cold stayed within 0.17 ns of the run with the 5 ns step (0.15 ns with 20 ns, 0.17 ns with 10 ns), against delays of 27 ns and more there. Its time per point rose under the load of that pair, so the saving shows in the time points rather than in the seconds. A default chgtol (1e-14 instead of the sign-off's 1e-16) stopped the pattern run at ss_cold with 'timestep too small' at ok_n after 11.5 us, so it was not kept.

The op bench (20 DC solves a corner on the extracted array) ran for 39 s at tt, 107 s at ss_cold and 36 s at ff_hot, one ngspice run each (`signoff sim -j 3 signoff/flusi.toml op`, 109 s in all). Each solve that falls back costs about 14 s, almost all of it in the failed gmin and source stepping, since the deck cuts ngspice's transient fallback to 1 ns.

A whole `signoff run signoff/flusi.toml` on a fresh clone of commit 62a974d (2026-12-23, 8 cores, other runs of ours sharing the machine from its tenth minute) kept all eight cores busy for the 31.6 minutes of its spec check, so its time follows the sum of the runs' times and not the longest run. The largest sums were the detector bench (90 runs), vref_late (30 runs of three transients each), the model bench (three runs of about 12 minutes, each with two ngspice processes), pattern (three runs of 10 to 12 minutes) and delay (24 runs). The faults check then ran the model bench four more times. The cuts below were measured against the runs of that clone at the same seeds. The CPU times in this table are from runs on a loaded machine, so only the time points compare exactly.

| Bench | Change | Runs compared | Figures | Time points or CPU |
|---|---|---|---|---|
| detector | print step, and so the largest step, 1 us instead of 0.5 us | all 93 runs of the rows: tt, ss_cold, ff_hot, each nominal and samples 1 to 30 (`signoff sim` of a scratch configuration with the changed deck, against one with 0.5 us, each on an otherwise idle machine) | rise_v and fall_v within 0.005 mV in all 93 | 5,572 to 3,523 time points a run on average; 39.8 to 31.1 CPU-minutes for the 93 |
| vref_late | print step, and so the largest step, 200 ns instead of 20 ns | the same corners, samples 1 to 4 | ok_max_pct and partial_max_pct within 0.002 points, ok_final_pct equal, in all 12 | 14,181 to 15,057 time points a run before, 3,906 to 5,143 after |
| model, detector run | largest step 250 ns instead of the 10 ns print step | tt, ss_cold, ff_hot, the clone's deck run by ngspice alone | every detector figure of the fit within 0.2% (largest: clamp_delay at ff_hot, 0.39 ns); trips within 0.001% | 155, 137, 134 s CPU before, 36, 34, 29 s after (38,933 to 4,762 time points at tt); a largest step of 100 ns gave 45 s |
| fault mirror_reversed | aimed at row delay instead of model_edges | a patched worktree: `signoff sim -j 1 signoff/flusi.toml delay --corner tt`, then `--corner ss_cold` | delay 20.3 ns at tt (4.04 ns without the fault); at ss_cold no output crossed, so the row has no value | three runs of the delay bench instead of three of the model bench |

A detector bench with the ramp twice as steep (1.2 mV/us) and a 1 us step moved the trips by up to 0.9 mV (rise) and 2.6 mV (fall) in 15 runs (the three corners, nominal and samples 1 to 4), so the ramp was kept.

- A 2 us step first moved no trip by more than 0.01 mV in those 15 runs, with 55% fewer time points, and was committed. In the CI run of commit b218029 three samples at ss_cold (16, 18 and 21) then stopped with 'timestep too small, trouble with node vref' at 0.60 to 0.64 ms, during the rising trip, so detector_rise_mismatch and detector_fall_mismatch had no value. signoff's spec check had stopped before those rows (flusi:spec:run), and scripts/stand_in.py failed CI on them. The 1 us step in the table above ran all 93 runs of the rows.

## Extracted wiring

The slice's wiring capacitance after extraction, summed over every coupling of the net in bit 3. The figures are read from the extracted netlist of the array (Magic, capacitance only) that `make crossings` wrote on 2026-12-22 at commit 290861f, the layout after the input-path change. The estimates are the loads the schematic carried before the layout was drawn, and the column before the change is the first drawn array.

| Net | Estimate (fF) | Extracted before the change (fF) | Extracted (fF) | Largest parts now |
|---|---|---|---|---|
| IN | | 1.4 | 1.11 | 0.48 fF to VSS, 0.36 fF to VDDL, 0.18 fF to B |
| B | 0.5 | 1.68 | 1.46 | 0.55 fF to VSS, 0.33 fF to VDDL, 0.18 fF to IN |
| CM | 1.0 | 2.04 | 1.96 | 0.76 fF to VSS, 0.40 fF to CP |
| CP | 1.0 | 4.26 | 4.30 | 1.13 fF to VSS, 0.75 fF to VDDH |
| D | 1.0 | 2.33 | 2.33 | 0.62 fF to VSS |
| OUT | 2.0 | 1.18 | 1.18 | 0.41 fF to ISO |

The CM to CP part adds to C rather than loading either plate. The coupling between IN and B fell from 0.54 to 0.18 fF when B was routed away from IN (Delay at the bottom of VDDL, attempt 6).

## Cell area

All four cells are now drawn, and their areas come from the layouts (signoff's area figures, table below), so the estimate and its script (scripts/cell_area.py, removed) have retired. What follows is the estimate as it was used before the cells were drawn. Only the shifter array was drawn then. For the other cells we estimated the area from the schematic (`make area`, scripts/cell_area.py). Each device gets the outline that the kit's PCell draws for it, and the sum is multiplied by one spacing factor. An nmos_stack counts as its eight devices, and the estimated wire loads count as nothing.

| Cell | Drawn area (um2) | Goal (um2) | Run |
|---|---|---|---|
| shifter_array | 1266.6 | 1,300 | `signoff run -j 3 signoff/iso_clamp.toml`, 2026-12-23, commit 8253243 |
| bias_ref | 2357.5 | 3,000 | same |
| vddl_detector | 4861.6 | 5,000 | `signoff run -j 4 signoff/vddl_detector.toml`, 2026-12-23, on the commit that merged its layout |
| iso_clamp | 63.8 | 100 | `signoff run -j 3 signoff/iso_clamp.toml`, as above |
| the four leaves | 8549.5 | 10,000 for the bank | sum of the above, before the bank is assembled as one macro |


| Device | Outline (um) | Layout rules |
|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | (W + 0.36) x (L + 0.68), or (W + 0.36) x (L + 0.74) below W = 0.3 um | gate end cap 0.18 (Gat.c), contact 0.16 (Cnt.a) with 0.07 of Activ around it (Cnt.c) and 0.11 to the gate (Cnt.f), 0.14 in a narrow device (Cnt.c plus Gat.d) |
| cap_cmim | (W + 1.2) x (L + 1.2) | Metal5 plate 0.6 around the MIM (MIM.c) |
| rppd, rhigh | W x (L + 0.86) | a contact head of 0.43 at each end: salicide block 0.2 to the contact (Sal.e), contact 0.16, poly 0.07 around it (Cnt.d) |

The outline is Activ and gate poly for the MOS, the bottom plate for the capacitor and the poly for the resistors. The well, implants and salicide block are shared between devices in a layout, so they go into the allowance. For every device size in the cells the rule gives exactly the outline of the PCell, which we checked by generating each size from the kit's SG13_dev library in $PYTHON_EXE (a scratch script, not kept). A 0.3/0.13 um nmos comes out at 0.81 x 0.66 um and a 3 x 3 um cmim at 4.2 x 4.2 um.

The spacing factor is the one that the drawn array achieved, 1266.6 um2 drawn (`signoff run signoff/shifter_array.toml`, 109.0 x 11.62 um) against 335.9 um2 of outlines by the same rule, that is 3.77. It covers wells, taps, rails, routing and the gap between the VDDL and VDDH wells, and it includes the two end columns with their dummy capacitors (about 179 um2). Without them the array would stand at 3.24. The factor rose from 3.50 when the input-path change shrank C from 3 x 3 to 2.5 x 2.5 um within a slice of nearly the same size, which took 27 um2 of outline away while the drawn area fell by only 5.8 um2 (from 1272.4 um2). The coupling capacitors lie above the NMOS rows but are counted in full, so the factor is on the safe side for cells with large capacitors.

| Cell | Devices | Device area (um2) | Estimate (um2) |
|---|---|---|---|
| bias_ref | 32 | 8617.3 | 32497 |
| vddl_detector | 119 | 3242.8 | 12229 |
| iso_clamp | 14 | 11.9 | 45 |
| shifter_slice | 26 | 42.0 | 158 |
| shifter_array | 208 | 335.9 | 1267 |

The table is the output of `make area` on 2026-12-22 at commit 290861f.

The resistor strings dominate both analog cells. The nine 0.5 x 1750 um rppd bars of bias_ref take 7879 um2 of its 8617 um2, and the thirty-six 0.5 x 131 um rhigh bars of the divider 2373 of 3243 um2. Neither string would be drawn as straight bars. It would be folded into parallel bars joined at alternate ends, at a pitch of the bar width plus a 0.18 um poly space under one salicide block. The rppd PCell with four 100 um bars (b = 3, ps = 0.18 um) is 2.94 x 101.7 um, about 0.75 um2 per um of bar, and rhigh comes out the same. The array's factor therefore overstates a folded string by more than two times. Folded, the bias resistor needs about 11,800 um2 and the divider about 3,500 um2, which brings bias_ref to about 14,600 um2 and vddl_detector to about 6,800 um2 with the factor kept on their other devices. The table keeps the one factor.

## D stage crowbar

The runs of this section and of the next were made before the input-path change, on the slice with C at 3 x 3 um, INV_L1's PMOS at 0.8/0.18 um and MN3 at 0.15/0.5 um, and were not repeated after it.

In each slice MP2 (gate CP) drives D from VDDH against the pull-down of XMNS (gate CP), XMNP (gate PRE_N) and XMN2 (gate CM). While CP lies between about one threshold above VSS and one below VDDH, both sides conduct. benches/crowbar.sp measures this on bit 0. It is the energy bench with the channel currents of bit 0 saved, so the conditions are the same (10 MHz, all eight bits toggling, 20 cycles counted). The crowbar charge of an edge is the integral of the smaller of the MP2 and XMNS currents over the half-cycle after the input edge. The deck is not listed in signoff/flusi.toml. We ran it from a copy of that configuration with the deck added as a bench named crowbar, with `--schematic` because the device currents need the schematic's device names.

| Figure | tt | ss_cold |
|---|---|---|
| VDDL, VDDH (V) | 0.5, 1.2 | 0.5, 1.08 |
| crowbar charge, rising input (fC) | 0.339 | 0.050 |
| crowbar charge, falling input (fC) | 0.227 | 0.085 |
| part that also passes XMN2, per cycle (fC) | 0.287 | 0.002 |
| crowbar energy per cycle, VDDH x Q (fJ) | 0.679 | 0.146 |
| energy per bit per cycle, same run (fJ) | 87.30 | 68.72 |
| crowbar share of the energy | 0.78% | 0.21% |
| highest CP in the first counted high half-cycle (V) | 1.064 | 1.025 |
| CP within 0.1 V of VDDH, from IN at VDDL/2 (ns) | not within the 50 ns half-cycle | 7.2 |

The tt column comes from `signoff sim CONFIG crowbar --corner tt --schematic` and the ss_cold column from `signoff sim CONFIG crowbar --corner ss_cold --schematic --at vdd=1.08 --at vddl=0.5`, both on the schematic, with CONFIG the copy of signoff/flusi.toml. The energy bench itself gave 87.30 fJ on the same schematic (`signoff sim CONFIG energy --corner tt --schematic`). The 94.3 fJ of the earlier schematic runs included the estimated wire loads that the slice lost when it was drawn, and the extracted array gives 102.0 fJ. The crowbar stays under 1% of either.

At tt the rising edge's overlap peaks at 0.43 uA, 1.8 ns after IN crosses VDDL/2, and stays above a tenth of that from 1.7 to 2.4 ns. About 0.13 fC of its 0.34 fC flows more than 10 ns after IN, while the keeper lifts CP slowly and MP2 is not yet fully off. The falling edge's overlap peaks at 0.91 uA at 1.8 ns, but by then CM has taken XMN2's gate below VSS. Only 0.015 fC of it reaches VSS during the edge, and the rest charges the inner nodes of the stack, which discharge at the next rising edge. Counted at XMN2, the crowbar is 0.287 fC per cycle, that is 0.34 fJ or 0.39% of the energy.

At ss_cold the crowbar is about a quarter of the tt figure. The thresholds are higher and VDDH lower, so the window in which both sides conduct is narrow. CP did not stall on the way up. It passed VDDH - 0.1 V 7.2 ns after IN and reached 1.025 V. A voltage-only copy of the deck on the extracted array at the same supplies gave 9.63 ns and 1.060 V (`signoff sim CONFIG cp_volts --corner ss_cold --at vdd=1.08 --at vddl=0.5`, extracted array, scratch deck not kept). Neither run showed CP stalling near 0.68 V at these supplies.

### CP on each edge

The figures below are from the waveforms of bit 0 that the two schematic runs above wrote, read by a scratch script. To split the rise of CP between the capacitor and the mirror we took C from the capacitor's own current (14.0 fF at tt, 15.3 fF at ss_cold) and the rest of CP's load from the charge balance, about 5 fF while the mirror runs.

On a rising input the capacitor does most of the lift and the mirror finishes it. INV_L1 pulls B low, and MP1 takes CM from -0.26 V to 0.50 V, 90% of the way 2.2 ns after IN crosses VDDL/2 (tt). The mirror starts at the same time through MN3 and peaks at 5.6 uA at 2.2 ns. When D crosses VDDH/2 at 2.5 ns, CP stands at 0.89 V, of which about 0.58 V came through C and 0.31 V from MP4. D low turns MN4 off, and the mirror has stopped by 4.9 ns with CP at 0.92 V, after 8.0 fC (about 0.38 V) from MP4 in all. Only the keeper lifts CP after that, to 1.065 V by the end of the half-cycle, so at 10 MHz CP stays about 0.14 V below VDDH at tt. At ss_cold CM starts from -0.37 V and is 90% of the way up 6.1 ns after IN, and when D crosses VDDH/2 at 6.9 ns CP stands at 0.97 V, about 0.65 V from C and 0.30 V from MP4.

On a falling input MN1 alone pulls CP down. B rises to VDDL and MN1 takes CP from 1.065 V to below 0.1 V in 2.1 ns after IN crosses VDDL/2 (tt), removing 7.5 fC, while D crosses VDDH/2 at 2.1 ns. C carries CM down with CP, to -0.41 V at 2.8 ns, and the plate short bleeds it back to -0.26 V by the next rising input. MP4 still delivers 0.25 fC into CP during the fall at tt and 2.4 fC at ss_cold, where CP takes 8.0 ns to fall below 0.1 V and CM reaches -0.42 V.

## Verilog-A model

The model bench (scripts/model_bench.py, listed as bench model in signoff/flusi.toml) fits model/flusi_bank.va at each corner from block runs of the same corner. All eight inputs toggle together at 10 MHz, driven by sg13g2_inv_1 on VDDL and loaded by 20 fF and an sg13g2_buf_1, as in the energy bench. The first cycle restores the bootstrap charge that the operating point leaves out, and the next two are measured. The run takes 360 ns, 0.2 ns maximum step as in the delay bench.

| Run | Netlist | Gives |
|---|---|---|
| VDDL 0.45, 0.6, 0.8, 1.0 V at the corner's VDDH and temperature | extracted array | delay curve and edge charges at temp_a |
| the same at the second temperature (85 C, or 0 C at ff_hot) | extracted array | the same at temp_b |
| VDDL 0.6 V at the second VDDH (1.08 V, or 1.32 V at ss_cold) | extracted array | VDDH coefficients of delay and charge |
| VDDL 0.5 V at the corner's VDDH and temperature | extracted array | the comparison, not fitted |
| VDDL 0.5 V, VDDH 1.08 V at the corner's temperature (tt and ff_hot) | extracted array | the comparison at the specification's delay condition, not fitted |
| VDDH ramp, late VREF, slow VDDL ramp down and up, collapse, wake, STBY pulse | schematic bias_ref, vddl_detector, iso_clamp | trips, decision times, VREF and bias delays, clamp delay, quiescent currents |

The delay curve is fitted on the relative error by a grid over threshold and slope factor with a linear least-squares fit of the fixed part and the scale at each grid point. The edge charges are the array's charge per half period, plus the shared blocks' quiescent current, less what the model itself draws for the output load in a first model run with no edge charge, fitted as a parabola in VDDL at each temperature. An output that does not cross before its input moves again counts as an unswitched edge, and the model is fitted only when there is none (row model_edges).

The model's agreement with the transistors at each corner is tabled in the datasheet (section Verilog-A model), from the sign-off run that it names.

## Failures met

Each entry gives what failed, its cause and the fix. Figures are from the schematic, in scratch runs of one block unless a bench is named.

- Keeper too strong. A 0.15/3 um PMOS gated by D was as strong as MN1 at ss, 0 C, VDDH 1.32 V, VDDL 0.45 V, so CP stalled near 0.87 V and the mean delay was 47.7 ns. The keeper became a small switch in series with two long grounded-gate devices.
- Slice leakage 12.7 nA. MP4 at l = 0.13 um leaked 5 nA and the output PMOS 1.6 nA. Longer channels and a narrower standby switch brought the slice to 6.6 nA.
- Mirror leakage multiplied by the mirror ratio. With MN3's source on VSS its leakage is mirrored into CP. Its source now returns to B.
- Charge on C through a collapse. Without the plate short, a collapse at VDDL 1.0 V with the input high and a re-wake with the input low drove CM to -0.92 V and put 1.91 V across MP1 at tt. With the short CM stays above -0.01 V. It costs under 0.03 ns of delay.
- Mirror running into the shorted plates. With PRE_N low, VDDL present and an input high, the array drew 99.5 uA from VDDH at ff, 85 C (bench clamped). A PRE_N switch in series with MN3 and MN4 brought it to 103 nA and cost 0.2 ns of delay at ss, 0 C.
- Bias starved after a fast VDDH ramp. The resistor's own capacitance held the loop's source node low. The later redesign of the loop removed the problem.
- Bias current spread 3.7 to 121 nA under mismatch. A short-stack NMOS mirror at a 1:2 ratio matched poorly. The loop now has an NMOS 1:4 pair of large stacks and a PMOS mirror, with a sigma of 8 to 10%.
- Bias ringing for about 15 us after start-up. Above about 30 kHz the resistor's own capacitance bypasses the degeneration. A 0.86 pF capacitor on the NMOS gate damps it.
- Junction areas far too large. `{w*0.34u}` inside braces was not read as micro, and the runs stopped on the timestep. The expressions now write `0.34e-6`.
- Trips moved 4 to 6 mV with the ramp slope. The first stage's pole at full gain lagged the ramp. Small diodes limit its gain, and the bench ramp is 0.6 mV/us.
- Timestep failures in some mismatch samples. Two series pass gates left the comparator input floating during a tap change. A switch that shorts a divider segment replaced them, and `trtol=1 chgtol=1e-16` was added to every run.
- VDDL_OK high for about 1.5 us at ss, 0 C with VDDL = VREF = 0 V. The input pair has no headroom there, so the built-in offset did not decide. A floor device gated by VDDL now holds VDDL_OK low.
- VDDL_OK at 11% of VDDH while VDDH was below 0.5 V. The clamp's PMOS gates coupled it upward. MIM capacitors on VDDL_OK and from the floor node to VDDH hold it down.
- Rising decision 0.96 us at ss, 0 C. The mirror node had to recover from a collapsed state. Keep-alive currents (4 nA) cut it to 0.47 us.

- VDDL_OK high from 1.54 to 2.17 us during power-up at ss, 0 C, with VDDL and VREF at 0 V (bench system, 1 error). The VDDH ramp coupled through the input pair and held the tap 12 to 17 mV above VREF, which ate most of the built-in offset. The VDDL floor device fixed it.
- Pattern bench stopped with 'timestep too small' at 23.52 us at ss, 0 C, on the first rising edge after a low with CM starting from -0.33 V. The pattern and system benches then took a 1 ns maximum step. With ngspice's default tolerances they now run at up to 5 ns without stopping (Bench run time).
- Supply bench operating point failed at ss, 0 C with VDDH up and VDDL at 0 V, and every node came out as nan. The bench now starts with every supply at 0 V.
- VDDL_OK at VDDH with VDDL parked at 0.25 V while VREF was late, at tt, ss_cold and ff_hot, and with VDDL at 0.1 V at ff_hot (vref_late bench with the partial runs, `signoff sim signoff/flusi.toml vref_late --corner CORNER --samples 0`, schematic, before the gate). The tap lay above VREF at 0 V, and the floor device had already let go. The VREF gate fixed it. The partial figure is now at most 2.41% of VDDH (ss_cold, ten samples).
- First cut of the VREF gate read VREF present at 0 V at ff, 85 C (scratch runs). Its mirror load of long single NMOS (l = 1 and 2 um) leaked more than the quarter-unit tail, so the VREF-side node stayed below 0.1 V. The sink is now a mirror of stacked short devices, and the VSS-side drain goes straight to VSS.
- VREF gate delay of 5 to 10 us with a 4 x 4 um capacitor on vref_ok (scratch runs of an earlier sizing). On the 100 us VDDH ramp VREF arrives 11 us after VDDH reaches 90%, so we estimated power_on at about 21 us at ss, 0 C and did not run it. The capacitor is now 2 x 2 um.
- Detector bench, 30 samples at ss_cold: sample 7 stopped with 'timestep too small' at the rising trip, trouble with node vref (`signoff sim signoff/flusi.toml detector --corner ss_cold --samples 30`). A 0.1% change of the 10 kOhm VREF resistor or 0.5% of XCR let the same sample run through, which points at the step control rather than the circuit. The detector bench now sets abstol=1e-13, a tenth of the default, for branch currents of a few nA, and all 30 samples run at each of tt, ss_cold and ff_hot.

- Model delay 8% high at VDDL 0.5 V at tt (`signoff sim signoff/flusi.toml model --corner tt`, first cut). The first delay curve, fixed + scale x exp(-(VDDL - 0.45) / slope), could not follow the delay's steeper fall between 0.45 and 0.6 V, where the driving devices leave subthreshold, and it overshot the fall delay at 0.5 V by 10%. A curve in the interpolated drain current of a device driven by VDDL, VDDL / ln(1 + exp((VDDL - threshold) / (2 n Ut)))^2, brought the error to 0.26%.
- Model delays 0.04 ns long at every point, and 0.7 uA of extra VDDH current at 10 MHz, in the first cut of the model. The output stage was two conductances switched in opposite directions, which added an RC delay and a crowbar current of its own. OUT is now a source behind 500 Ohm that charges the load from VDDH and discharges it into VSS, with no current between the rails.
- Model bench at ss_cold, VDDL 0.45 V: 16 of 32 edges counted as missing (`signoff sim signoff/flusi.toml model --corner ss_cold`). The core's inverter takes 13 ns to move IN there and the falling output follows 34 ns later, after the fixed 50 ns window. An output edge now counts if it comes before the input's next edge, and the run goes on 45 ns after the last input edge.
- Model energy 8% off the transistors at ff_hot, VDDL 0.6 V, and 6% off at 0.45 V, with the edge charges a straight line in VDDL (`python3 scripts/datasheet_plots.py` on a snapshot of the model bench's runs). The array's energy at ff_hot falls from 0.45 to 0.8 V and rises again towards 1.0 V. The charges are now parabolas in VDDL. The error at the unfitted 0.5 V point went from 0.6% to 2.0% at ff_hot (`signoff sim signoff/flusi.toml model --corner ff_hot`).
- Model wake 159 ns after VDDL reached 90% against about 0.3 us on the transistors (`make long`, first cut). The fit took each measured delay as a lag's time constant, but a lag crosses one half at ln 2 of its time constant. The decision, bias, VREF-gate and clamp constants are now the measured delays divided by ln 2, and the same run gives 281 ns.
- With VDDH ramped and VREF already present, the model released VDDL_OK 1.5 us after VDDH started, because its VREF-gate delay ran from t = 0 while the gate on the transistors needs VDDH and the bias (review case 25, scratch deck with the tt card). The gate's delay now starts once the bias is up, and the same deck gives 4.6 us.
- Long runs on the model stopped with 'timestep too small' at t = 10 s with a 5 ms maximum step, and with 7 printed digits the times near 10 s could not resolve the nanosecond wake. A 1 ms maximum step (a ten-thousandth of the run) and `set numdgt=15` fixed both.
- The mirror_reversed fault patch broke the layout rules twice (checked with `signoff extract` and `signoff run signoff/shifter_array.toml` on a patched copy). The narrow MP4's drain strip on CP fell under the Metal1 minimum area (M1.d), and MP4's gate pad no longer lined up with MP3's (Gat.b, M1.b). The patch draws the strip up to MP3's top and lowers the pad.

- Fault standby_gate's build failed in `signoff run signoff/flusi.toml --only faults` with FileNotFoundError on /tmp/bondpad_code_pre.py, which is no catch. Its layout build ran at the same time as mirror_reversed's, and the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes them after loading. The layout script now gives each build a temporary folder of its own, and three builds started together all finished.

Layout of the shifter array, checked with the kit's KLayout DRC deck (run_drc.py, no density) and `signoff extract`:

- Gat.a and Gat.b at gate contacts moved sideways off their gates. A moved pad met the gate's poly extension through a 0.01 um overlap, and XMNS's pad came 0.135 um from XMNP's gate. The gate extension now runs through the whole pad, and the pads keep 0.18 um from a neighbouring gate.
- Gat.d in row B1. XMN1 (W 0.8 um) shared a contact column with XMNI (W 0.3 um), so XMN1's taller active came within 0.04 um of XMNI's gate. The two devices no longer share a column.
- M1.d on via landings over single contact strips and on the internal nodes SW and ON, under 0.09 um2. The landings were lengthened and SW and ON got wider Metal1.
- TM1.a at the top-plate lead. The TopMetal1 strip from the capacitor met the TopVia1 landing through a 0.8 um neck. The TopVia1 now sits on the strip's axis.
- IN0 to IN7 open in LVS after the IN via moved to the other end of the IN bar, because the port labels stayed at the old x. The top cell now takes the pin positions from the slice.
- Extracted delay 12.44 ns at ss_cold (`signoff sim signoff/shifter_array.toml delay --corner ss_cold`, extracted layout) against 8.61 ns on the schematic without wire loads (same command with `--schematic`). CP carried 4.6 fF, 0.67 fF of it to KEEP, whose wire crossed the whole slice; D carried 3.1 fF, 0.51 fF of it to PRE_N, whose Metal3 line ran over the D track; and IN coupled 0.72 fF into B. Putting the keeper switch under its load, taking PRE_N and ISO off the D track, shortening the D track and the CP link to MP2, and turning the B track away from the IN pads brought it to 11.86 ns (same command and corner).
- The kit's KLayout LVS (`make lvs`) did not match. The ntap1 and ptap1 PCells carry "well" and "sub!" marks, which the kit's deck extracts as two-terminal tap devices with the wells on nodes of their own, and its netlist reader takes no device from an X line. The taps are now drawn as plain Activ, Cont and Metal1 (and pSD) boxes, as in the kit's standard cells, and `make lvs` writes its CDL copy with M and C lines. The deck then reported "Netlists match", and signoff's DRC, LVS and delay rows on signoff/shifter_array.toml stayed as they were.
- Magic's extraction ran for 11 minutes without ending on a first draft of the standby-gate fault patch, whose Via1 landing abutted the D strip at 2.655 um. Moving the new Metal4 route 15 nm to the left let the extraction finish in under 2 s and match the patched schematic.

- Model bench at ff_hot stopped with 'bias_delay is not positive (-7.96e-09 s)' in the CI run of commit 10bc68c, so model_delay, model_edges and model_delay_spec gave no value there and fault mirror_reversed could not be judged. After the bias start-up change (XMS1 and XCS at a quarter) BIAS_OK crossed half of VDDH 8 ns before VDDH reached 90% of its 1 us ramp, the point from which the bench measured the delay. The model's bias state starts to follow VDDH at bias_vddh (0.8 V), so the bench now measures from there, and a test covers a bias faster than the ramp. `signoff sim -j 3 signoff/flusi.toml model` then met every model row at the three corners.

DC operating point of the whole bank (bench op, row op_converge):

- Every DC solve failed at ss_cold on the extracted array: 20 of 20 (four codes, five input loads) fell back to ngspice's transient operating point, whose end state had VDDL_OK at 22 uV (`signoff sim signoff/flusi.toml op --corner ss_cold`, before the fix). tt gave 0 of 20, each after dynamic gmin stepping. The capacitors on IN are open at DC and decide only where the transient fallback ends, which is why the loads seemed to matter. The node that ngspice names is the first of its node list that holds nan once a plain Newton step has diverged (vref in the bank, in0 without the shared blocks), so it changes with the deck and says nothing about the cause. Scratch decks with `set ngdebug` printed each gmin step and showed two separate faults.
- Bias loop. With a conductance G from every node to ground (`.option gshunt`, scratch decks of bias_ref alone at ss, 0 C), the loop stayed starved down to G = 0.35 nS: src at 0.58 mV and vbn at 0.196 V, with BIAS_OK at 1.03 V. At G = 0.25 nS it ran: src at 58 mV and vbn at 0.394 V, with no solution between. In the bank the gmin steps of codes 0xFF and 0x55 stalled at 0.824 nS, where ngspice reported a singular matrix at the bias resistor string. In the starved state XMS1, a full copy of the branch current, held BIAS_OK high, so XMS3 did not inject. XMS1 is now a quarter of XMP1 (0.5/2 um) and XCS a quarter of its area (3 x 3 um). The same sweep then moves continuously, src between 41 and 115 mV, to the unchanged solution (VBP 0.7526 V, vbn 0.4001 V, 14.31 nA from VDDH at ss, 0 C). XMS1 carries no static current, since BIAS_OK only charges XCS. After a 1 us VDDH ramp at ss, 0 C, BIAS_OK crosses half of VDDH at 1.83 us (1.82 us before) and is coupled up to 0.11 V during the ramp (0.05 V before). Codes 0xFF and 0x55 then converge at ss_cold. The benches that the bias touches, rerun after the change (`signoff sim signoff/flusi.toml BENCH --corner CORNER`), gave the figures of the README's Results table: power_on 14.85, 15.84 and 14.0 us (tt, ss_cold, ff_hot), wake 0.31 us and glitch at most 2.56% (ss_cold), detector trips 0.359 to 0.374 V with at least 32.2 mV of hysteresis and, over 30 samples, 0.344 to 0.390 V and at least 30.4 mV, standby 176.7 nA at ff_hot, and 0 errors in system at tt. Only vref_late moved, to 2.39% and 2.44% of VDDH at ss_cold over ten samples (2.36% and 2.41% before).
- Bottom plate CM of a slice whose input is low. With code 0x00 the gmin steps reached 1 pS every time and failed only when they removed that last 1 pS. Solving with G held at 10, 1 and 0.1 pS, the nodes that moved were all inside the slices: CM at 1.3, 12 and 98 mV (0.36 V in a passing solve of the schematic array), KEEP at 2.6, 25 and 181 mV (0.245 V), and the mirror node M at 0.838, 0.910 and 0.977 V (1.02 V). The shared blocks moved by at most 3.3 mV. CM's own conductance is thus about 0.036 pS: MP1 is off with B at VDDL, and the plate short is off with its gate at 0 V. With the bias fixed, a 1 TOhm resistor from each CM to VSS in a scratch copy of the extracted array let all four codes converge, while the same resistor on KEEP, KEEP_MID, M, ON and EN instead, with the bias held by sources, did not. Node-sets on these nodes did not help either: ngspice applies them only in the first iterations, and dynamic gmin stepping starts again from zero. The fix belongs in shifter_slice, which this change leaves alone. A 0.15/10 um NMOS from CM to VSS gated by B, added in a scratch copy, made every code converge at ss_cold (CM at 1.6 uV with the input low), but it raised the schematic delay at ss_cold, VDDL 0.5 V, VDDH 1.08 V from 8.61 to 11.73 ns (`signoff sim signoff/flusi.toml delay --corner ss_cold --schematic --samples 0` in both copies). Four such devices in series made it 14.90 ns, and their inner nodes, held only by leakage while the input is high, broke the solve of codes 0x55 and 0xA5 again. The op bench at ss_cold stayed at 10 of 20 (codes 0x00 and 0xA5; 0x55, which has low inputs too, converged) and was listed in signoff/pending.
- CM leak. The fix that landed is an always-off PMOS (XMPD, 0.15/0.13 um, gate, source and bulk on VDDL) from VDDL to CM. It loads neither B nor IN, and it pulls CM towards VDDL, where CM settles after a long low anyway (Settled start, under Yield at the bottom of VDDL). With it the op bench gave 0 failed solves of 20 at tt, ss_cold and ff_hot (`signoff sim signoff/flusi.toml op`, extracted array, before the loads of 20 and 40 fF were added). The device carries current only where something else holds CM low, under 0.6 nA a slice at ff, 85 C (review case 37), and CM drifts up faster after a falling input (Changes to the architecture, Shifter slice). The figures of the rows that it touches are those of the CI run in the README.

## Delay at the bottom of VDDL

Row delay_floor_mismatch holds the delay to 25 ns with ten mismatch samples at ss, 0 C, VDDL 0.45 V and VDDH 1.32 V. Every device that the signal passes on the VDDL side runs below threshold there: the core's own sg13g2_inv_1, INV_L1, MN3 and MN1.

### What the waveforms show

We reran sample 7 of the sign-off run with the nodes of bit 5 saved (extracted array, seed as in the sign-off run, the delay bench with its run extended to 1.1 us; scratch copy of the deck, not kept). The same bit gave no value in the sign-off run before the input-path change, and the slowest figure after it. Its falling input is late, not lost:

- The core's inverter takes IN from VDDL to 50% in 34 ns after its own input edge, and from 50% to 10% in 37 ns more.
- INV_L1 does not turn B around until IN is close to 0 V. A PMOS with a 0.45 V gate at ss, 0 C conducts only with nearly its whole gate swing, while INV_L1's NMOS, at its lowest threshold, still holds B low on the tail of IN. In the single-slice deck described below, the landed slice's wiring between IN and B pushed B 56 mV below ground as IN fell, which INV_L1's PMOS had to undo first.
- MN1 then discharges CP as B rises, and D and OUT follow within 1.5 ns.

The keeper plays no part. CP leaves VDDH as soon as B is high enough for MN1, and in the single-slice deck the falling edge took 31.1 ns at VDDH 1.08 V against 31.3 ns at 1.32 V, and 58.6 against 58.9 ns in a slow mismatch sample, although the keeper is stronger at 1.32 V. The row was first named after a fight between MN1 and the keeper, read from a bit that seemed stuck. That bit was only slower than the bench's 80 ns slot.

The split below is read from the waveforms of each bit's falling input, which sets the figure in every sample, on the extracted array after the input-path change (`signoff sim signoff/flusi.toml delay --corner ss_cold --at vdd=1.32 --at vddl=0.45`, nominal and samples 2 and 7, with the nodes saved in scratch copies of the decks). The stages are measured from IN at 50% of VDDL to B at 10% of VDDL (the core's inverter, waiting for IN's tail), from there to B at 50% (INV_L1), from there to CP at half of VDDH (MN1), and from there to OUT at half of VDDH (the D stage and the NOR).

| Falling input | Nominal, bit 3 | Sample 2, bit 1 | Sample 7, bit 5 |
|---|---|---|---|
| IN from 50% to 10% of VDDL (ns) | 11.4 | 26.6 | 37.1 |
| core's inverter (ns) | 13.4 | 23.6 | 28.4 |
| INV_L1 (ns) | 5.1 | 8.7 | 10.8 |
| MN1 (ns) | 9.4 | 12.8 | 13.8 |
| D stage (ns) | 1.5 | 1.6 | 1.5 |
| fall delay (ns) | 29.3 | 46.9 | 54.4 |
| mean of the bit's worst rise and worst fall (ns) | 26.5 | 35.3 | 38.8 |

The rising input of the same bits takes 21 to 25 ns, of which the mirror takes 8 to 15 ns from B at 50% to CP at half of VDDH. The first rising edge after a long low is the slowest, because the mirror must then lift CP across all of C.

The core's inverter alone takes 13 ns of the nominal fall and 24 to 28 ns in the slowest samples. In the single-slice deck (below) the landed slice with its gates and wiring taken off IN still gave 18.6 ns nominal, so even a perfect input stage leaves little room for the spread of the core's own inverter. The load on IN scales the core's part: 5 fF more on IN added 10.8 ns to the mean at this point.

### Attempts

The first four attempts were made before the array was drawn and are kept for the record:

1. First sizing: 47.7 ns nominal (keeper too strong).
2. Design before the mirror cut: 25.0 to 35.0 ns over ten samples on the schematic (`signoff sim signoff/flusi.toml delay`).
3. Larger INV_L1 and MN3: 24.3 ns nominal, 25.2 to 32.3 ns on scratch seeds.
4. C at 2.5 x 2.5 um: 23.1 ns nominal, 23.5 to 29.9 ns on scratch seeds. C stayed at 3 x 3 um then.

On the extracted array the sign-off run of 2026-12-22 gave 31.7 to 39.5 ns in eight of ten samples and no value in two, and 31.1 ns nominal.

The attempts below were made on the input path as a whole. For speed we used a scratch single-slice deck at ss, 0 C, VDDL 0.45 V, VDDH 1.32 V: one slice of the schematic with the extracted wiring of bit 3 added as capacitors, driven by sg13g2_inv_1 and loaded as in the benches, starting from the drifted state and giving two rising and two falling edges in 100 ns slots. It gave 32.1 ns for the landed slice against 31.1 ns from the extracted array. The deck and its scripts were not kept.

5. Sizing of every lever on the path. A coordinate search over INV_L1 (both devices, widths and lengths), MN1, MN3, MP1, the mirror pair, C, MP2 and MN2 found no device that moves the delay by more than 1.5 ns. The best point, INV_L1's PMOS at 0.7/0.3 um, MN3 at 0.2 um and C at 2.5 x 2.5 um, gave 30.0 ns against 32.1 ns. A wider MP4, MP2 and MN3 took off 0.1 ns more for 7.5 fJ more energy at tt, so they stayed as they were. The design took this point.
6. Layout. The wiring of IN came to 1.4 fF, 0.54 fF of it to B. Because IN and B move in opposite directions that coupling counts twice against the core's inverter, and removing it alone took 4.9 ns off in the single-slice deck. INV_L1's PMOS now has its drain on the side away from the IN pad, IN comes down to the right of the B track, and B crosses over row B1 to the shared drain of XMNI and XMN3, so no B wire crosses IN. The coupling fell to 0.18 fF. With the sizes of attempt 5 the extracted array gave 26.5 ns nominal and 27.9 to 38.8 ns over the ten samples (`signoff sim signoff/flusi.toml delay --corner ss_cold --at vdd=1.32 --at vddl=0.45`, 2026-12-22).
7. Topology. Each change below was run in the single-slice deck on the landed sizes (32.1 ns):

| Change | Delay (ns) | Why it did not help |
|---|---|---|
| MN3's source on VSS instead of B | 27.7 | The mirror no longer waits for B, but MN3 leaks into the mirror while IN is low, 21.6 nA more a slice at ff, 85 C, which breaks the standby target |
| MN3 as two stacked devices on VSS | 32.2 to 38.4 | half the current, twice the gate on IN; still 5.6 to 10.8 nA at ff, 85 C |
| MN3's source on a node of its own, pulled low by an NMOS on IN | 32.1 to 39.3 | the extra gate on IN costs more than the mirror gains |
| MN3's source on a second small inverter on IN | 33.2 to 40.5 | as above |
| two VDDL inverters, with the output inverted once more on VDDH | 32.0 to 40.6 | the first inverter's PMOS still waits for the tail of IN |
| a PMOS from VDDL to B gated by CM, to use the bootstrap | no value | CM sits below ground after a falling input, so the PMOS holds B high against the next rising input |

None of the topologies beat the sizing and layout of attempts 5 and 6, so the slice keeps its structure.

The worst sample still gave 38.8 ns, and the core's inverter alone takes up to 28 ns of its falling edge. The CM leak device, added afterwards for the DC solve (Failures met), moved the row to 28.2 to 39.8 ns in the CI run named in the README (commit fb6b15c). We did not save the nodes of that run, so the split above stays the one measured before the device. The row stays in signoff/pending with this analysis.

## Long sequences on the model

These sequences are too long for CI, so they run on the Verilog-A model with the parameters that the model bench fitted at tt. The inputs are held at the static pattern 10110010 (bit 0 first). The model holds its states exactly, so these runs say nothing about leakage drift of CP or CM over such times. The hold rows bound that on the transistors for 1 ms. The model's comparator has a smooth threshold and no noise, so with VDDL parked exactly at a trip it decides once, after about its decision time, and cannot show chatter that noise would cause in the transistors.

Generated by `make long` (scripts/long_runs.py), model at tt.

| Sequence | Figure | Value |
|---|---|---|
| standby of 10 s with VDDL collapsed, then wake | VDDL_OK rise after VDDL at 90% | 281 ns |
| standby of 10 s with VDDL collapsed, then wake | outputs correct after STBY release | 0.44 ns |
| standby of 10 s with VDDL collapsed, then wake | highest output in standby | 0.000 % of VDDH |
| standby of 10 s with VDDL collapsed, then wake | VDDL_OK changes | 2 |
| standby of 10 s with VDDL collapsed, then wake | output changes | 8 |
| VDDL parked 1 s at the rising trip, then 1 s at the falling trip | VDDL_OK change after parking at the rising trip | 0.48 us |
| VDDL parked 1 s at the rising trip, then 1 s at the falling trip | VDDL_OK change after parking at the falling trip | 0.49 us |
| VDDL parked 1 s at the rising trip, then 1 s at the falling trip | VDDL_OK changes | 2 |
| VDDL parked 1 s at the rising trip, then 1 s at the falling trip | output changes | 8 |
| VDDH power-up with VDDL absent for 1 s | highest VDDL_OK | 0.000 % of VDDH |
| VDDH power-up with VDDL absent for 1 s | highest output | 0.000 % of VDDH |
| VDDH power-up with VDDL absent for 1 s | VDDL_OK changes | 0 |

## Bias reference shrink

### Circuit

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

### Area

The estimate follows the kit's PCell outlines. The folded rhigh string costs about 0.75 um2 per um of 0.5 um bar, and both capacitors lie over it. The MOS outlines, (W + 0.36) x (L + 0.68) um, get the spacing factor of the drawn shifter array (3.77).

| Part | Outline (um2) | Estimate (um2) |
|---|---|---|
| rhigh string, 8 x 330 um folded | | 1,980 |
| MOS (mirror, pair, start-up) | 85.8 | 323 |
| XCN 13.2 x 13.2 um and XCS 4.2 x 4.2 um | 191.9 | 0, over the string |
| bias_ref | | about 2,300 |

Before the change the same rule gave about 11,800 um2 for the folded rppd string and 14,600 um2 for the cell. `make area` applies the array's factor to every device, resistor included, and prints 6,038 um2 for the new cell (32,497 um2 before).

### Loop stability

benches/bias_loop.sp holds the stability row bias_loop in the bank's configuration. The bias drives the detector and the clamp, as in the bank. Once the bias has settled, VDDH steps by 20 mV in 50 ns at 80 us and back at 160 us, through 10 Ohm. The figure is read on vbn, the gate of the diode XMN1, whose current it sets exactly; the supply current would carry the direct coupling of the step. For each step it is the largest swing of vbn past its final level, against the side of its first excursion, in % of that excursion, and the worse step counts. The limit is 10%, the overshoot of a second-order loop with a damping ratio of 0.6 (about 60 degrees of phase margin).

The row tells a damped loop from a ringing one. The old circuit without XCN, in a scratch copy, gave 15.79% at tt and 14.02% at ff_hot, and at tt vbn swung back 15% of its 1.87 mV kick, 5 us after it. The new string without XCN gave 4.35% at tt (bars of 375 um, scratch copy).

### Figures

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

### Failures met

- bias_start at ss_cold gave 16.96 us with the 375 um rhigh bars and XCN still at 24 x 24 um (limit 20 us). BIAS_OK was high at about 9 us, and the bias's supply current then crept down to its final value for another 8 us, still 8% above it at 14 us. The loop's slow pole is XCN against the gm of the pair, and the smaller current at ss_cold made it slower still. The stability row showed that the rhigh string needs far less damping, so XCN went to 12 x 12 um, and the same bench gave 11.18 us with the 330 um bars.
- power_on at ss_cold rose from 15.84 to 17.91 us with the 375 um bars. The slow ramp sets it: VREF arrives 11 us after VDDH reaches 90%, and the VREF gate's delay after that grew from about 4.8 to 6.9 us, in step with the lower current. The 330 um bars give 17.18 us and cost 9 nA of standby current at ff_hot.
- The first bias_start deck read the reference current from the bias's own VDDH source. On the 100 us ramp that current carries the charge of VBP and BIAS_OK, about 0.7 nA at 12 mV/us, which is 5% of the smaller rhigh current, so the slow ramp read 10 us, the time until the ramp ended. The bench now reads a unit copy of the mirror (2/2 um PMOS on VBP into a 0 V source), as the detector's tail devices see it.
- The first version of the loop figure read 18% on the old circuit at tt. Its window for the step up ended at the middle of the step down's edge, so the start of the next kick counted as a swing back. The window now ends 1% of its length before the next edge, and the same waveform gives 0.129%.

### Open

- The cell is not drawn. Its design review comes first, and signoff/pending keeps the bias_ref lines until then. bias_start runs on the schematic.
- The current with VDDL absent at ff, 85 C, res wcs has no bench and was not run.
- The decision times at ss_cold grew with the lower current there (wake 0.31 to 0.43 us, decide 0.475 to 0.593 us, clamp 0.937 to 1.056 us) and stay well inside their limits.
- The README's Results tables, the datasheet and the Cell area table of the design notes still give the figures before this change.

## Detector shrink and the DC solve

The figures in this section were run with divider units of 262 um. With the rhigh bias merged, the bank's standby current at ff_hot came to 214.5 nA, over the plan's 200 nA, so the units went to 330 um (1.07 MOhm each at tt). With both changes the standby current at ff_hot is 199.1 nA, the divider lag at ff_hot 0.059 us and the rising trip at ss_cold 0.3565 V (`signoff sim -j 1 --samples 0` of standby, divider_step and detector on a scratch copy of the cells, commit 4b7cc85). The string is then estimated at about 3,720 um2 and the cell at about 4,600 um2.

### The change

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

### Area

Estimated from the kit's PCell outlines as in the design notes (Cell area), with the string folded at 0.75 um2 for each um of 0.5 um bar, including the 0.86 um contact heads and a dummy unit at each end, XCTA and XCTS placed over the string, and every other device at its outline times the spacing factor 3.77 of the drawn shifter array (scratch script on scripts/cell_area.py's reader, commit of this change).

| | Units | Bar with dummies (um) | String (um2) | Other devices (um2) | Estimate (um2) |
|---|---|---|---|---|---|
| before | 36 x 131 um | 5011 | 3758 | 210.5 x 3.77 = 794 | 4552 |
| after | 13 x 262 um | 3943 | 2957 | 233.9 x 3.77 = 882 | 3839 |

`make area`, which multiplies every device outline by the factor and does not fold the string, gives 9810 um2 after the change (12229 um2 before).

### Figures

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

### Failures met

- Thirteen units alone (four above the switched unit, eight below the tap, switch gate on VDDL_OK): the op bench at ss_cold_wcs failed 14 of 28, codes 0x55 and 0xA5 at every load, where 0x00 and 0xFF now passed (`signoff sim crossings/flusi.toml op --corner ss_cold_wcs`, scratch copy of the cell). A copy of the deck for code 0x55 with `set ngdebug` stalled at G = 2.578 nS, and the gshunt sweep of the detector alone put the tap's crossing of the trip between 3 and 2 nS (tap 0.226 V with VDDL_OK low, 0.265 V with it high). Cause: the same fold as before at a higher G. Fewer nodes shift the gamble but do not remove it.
- Equal input pair and VREF through a line of twelve rhigh units (0.5 x 70 um), so that the reference input sags with the tap under the solver's conductance, and a 7/13 ratio for the trip: code 0x55 still failed at every load it reached (scratch copy, run stopped after 22 solves). ngdebug stalled at G = 12.16 nS. We saved every node of the bank at G = 13 and 11 nS and read them. VDDL_OK went from 0 to 1.318 V, the clamp released and the outputs followed, while the tap went from 0.109 to 0.137 V and the reference input from 0.094 to 0.103 V. At 13 nS the tap was already 15 mV above the reference, yet da sat at 0.52 V against db at 0.48 V and o2 at 0.55 V, mid-swing. Cause: the second stage (XMN5 against XMP5) reads a balanced first stage as absent, and with da and db loaded by G that offset grows, so the crossing remains at whatever G the input difference meets it. A reference that sags along with the tap cannot remove it, so that variant was dropped.
- Before the change, the detector alone (gshunt sweep above) read absent down to 1 nS with the tap at 0.2195 V and present at 0.8 nS with the tap at 0.2541 V and the segment shorted, in line with the design notes (DC operating point at the crossings). With the weakly held switch gate, the op bench gave 0 of 28 at ss_cold_wcs in 2 minutes, where the failing runs took 6.7 minutes.

### After the review

- The review of the shrunk bias and detector (design review, case 40) found that the hysteresis gate missed the rising edge of VDDL_OK at tt and ff_hot. Its pull-down was gated from ok_n, which was still near 0.5 V while the output gate switched, so the pull-down drained the charge from XCH. We saved hold, ok_n, VDDL_OK, the tap and seg in the reviewer's decks: at ff_hot hold reached 0.34 V at the edge and 1.22 V only after 29 us, and with 12 mV of ripple just above the rising trip VDDL_OK fell every 10 us. The pull-down and the hold source now switch on ok_b, an inverter of VDDL_OK, and XCH hangs on ok_d, a second inverter. In the same decks hold stands at 1.12 V 10 ns after VDDL_OK rises at ff_hot (0.96 V at ss_cold), seg follows the tap at once, and the ripple case gives one edge at every corner. Row hysteresis_ripple now holds that case.
- The two inverters took the standby current at ff_hot from 199.1 to 200.0 nA, over the plan's 200 nA, so the divider units went from 330 to 340 um: 198.3 nA, and the divider lag at ff_hot 0.063 us (`signoff sim signoff/flusi.toml standby` at ff_hot at commit 60924b5 for 200.0 nA, and `signoff sim -j 1` of standby and divider_step at ff_hot with the 340 um units, committed as 5c551f6).
- divider_step now compares the tap with 8/13 of VDDL.
- The crossings' divider_step, detector, vref_late and supply runs were not repeated after the change. The model, system and pattern benches ran in the CI run that the README names.

## iso_clamp layout

The clamp is drawn as seven gate columns in two rows, with the NMOS devices over VSS and the PMOS devices under VDDH. Each column is a PMOS over an NMOS on one poly gate, with the gate contact on the left of the gap between the rows and the drains joined by a Metal1 strap on the right. Signals cross the gap on two Metal2 tracks. The NAND's stack node (nand_mid) runs in Metal1 between the NMOS row and the VSS rail, under XMN2's drain strip. The well and substrate taps sit at the right end of the rails.

Every device keeps its schematic size. The two estimated 10 fF wire loads on ISO and PRE_N are gone from the schematic, and the layout script is `layout/iso_clamp.py`.

### Results

Every figure below comes from the extracted clamp at commit 0784d39.

| Item | Result | Run |
|---|---|---|
| Area | 63.8 um2 (goal at most 100) | `signoff run -j 1 signoff/iso_clamp.toml` |
| DRC | no violation in the kit's KLayout deck | same run |
| LVS | 14 devices and 6 ports match | same run |
| Wiring capacitance | 6.89 fF, capacitance only | same run |
| Planted fault iso_narrow_pulldown | caught by LVS (XMN5 at 0.6 um against 0.8 um) | same run |
| Verdict | SIGNOFF PASS | same run |

The glitch row runs the supply testbench (the whole bank, VDDL 0 to 0.5 V in 1 us and a 1 us collapse) with the extracted clamp driving the extracted array, and vddl_detector and bias_ref as schematics.

| Corner | Glitch (% of VDDH) | Limit |
|---|---|---|
| tt | 2.40 | 10 |
| ss_cold | 3.21 | 10 |
| ff_hot | 1.87 | 10 |

We also ran the bank configuration at tt with the clamp's layout key set. The supply run was made from the working tree just before it was committed as 8f87249, and the system run at 0784d39:

| Testbench | Figures | Run |
|---|---|---|
| supply | glitch 2.40% of VDDH, wake 0.31 us, collapse 0 us | `signoff sim signoff/flusi.toml supply --corner tt` |
| system | 0 errors | `signoff sim signoff/flusi.toml system --corner tt` |

Both runs simulated the extracted array and clamp, and the schematics of bias_ref, vddl_detector and the kit's standard cells. Before the array was listed in the clamp's configuration, one tt run of that configuration took the array from its schematic and gave a glitch of 2.86%.

### Configuration

- signoff takes a listed cell from its extraction and every other block from the deck's own includes. For that reason, shifter_array is listed in `signoff/iso_clamp.toml` with its layout, so that the clamp drives the drawn array. bias_ref and vddl_detector stay out of the list and reach the deck as schematics through flusi_bank.
- The run prints a note that the supply deck holds 103 kit devices that are in no layout. They belong to the schematic blocks, the standard cells and the testbench's drivers and loads.
- Listing the array also puts it through DRC, LVS and extraction in this configuration. Its DRC took 825 s of the run, alongside the simulations.

### Run time

The whole configuration took 1229 s (20.5 minutes) wall time with `-j 1`. The three corners of the supply testbench ran one after another at about 7 minutes each (1223 s in total), and the DRC of both cells ran alongside them. During the first 3 minutes one more run of ours (the bank's system testbench) shared the machine, as did the other helpers' jobs throughout. The configuration was not timed with `-j 2`.

Single tt runs of the supply testbench took 6 min 50 s (clamp configuration) and 6 min 36 s (bank configuration). The system testbench at tt took 2 min 51 s.

### Design failures

None were met. The first DRC of the layout failed on three layout rules, and we fixed each in the drawing:

- NW.e: the NWell stopped 0.2 um past the well tap, so it was widened.
- Gat.b: a 0.065 um notch formed between the gate contact pads on the upper track and the PMOS gate ends, so the PMOS row was moved up by 0.1 um.
- M1.e: the stack node ran 0.19 um from the VSS rail over more than 1 um, where 0.22 um is required, so both the node and the NMOS row were moved up.

### Layout picture

`doc/iso_clamp.png` was made with `$PYTHON_EXE scripts/layout_png.py build/gds/iso_clamp.gds doc/iso_clamp.png --width 800 --height 400`. The Makefile's layout-png target still draws the array only.

### Planted fault clamp_crowbar

Now that the clamp is simulated from its layout, `tests/faults/clamp_crowbar.patch` changes the layout as well as the schematic. In column 5 the poly is cut between the VDDL_OK contact and XMP6, and XMP6's gate gets its own contact, which drops to the VSS rail on Metal3.

We checked the patch on a patched copy of the tree:

| Item | Result | Run |
|---|---|---|
| DRC | no violation | `signoff run -j 1 signoff/iso_clamp.toml --only drc,lvs` |
| LVS | 14 devices and 6 ports match the patched schematic | same run |
| Model energy at tt | 913 fJ (limit 150), so row model_energy catches the fault | `signoff sim -j 1 signoff/flusi.toml model --corner tt` |
| ok_n and VDDH current at tt | 0.164 V and 54 uA, with VDDL_OK at 1.2 V and STBY low | ngspice operating point of the extracted, patched clamp |

The whole faults check of `signoff/flusi.toml` was not run.

## bias_ref layout

### Floorplan

bias_ref is drawn by layout/bias_ref.py in a cell of 33.2 x 71.0 um (2,357.5 um2, against the 3,000 um2 goal and the 2,300 um2 estimate of the schematic). The source resistor fills the lower 56 um. It is folded into 48 rhigh bars of 0.5 x 55 um at a pitch of 0.68 um, each drawn by the kit's PCell without bends and joined to the next by Metal1 at alternate ends, so both ends of the string (src and VSS) come out at the top edge. XCN (12 x 12 um) and XCS (3 x 3 um) lie over the upper part of the string, and their plates are taken down to Metal2 by via stacks at their corners and beside the MIM.

Above the string are, from bottom to top:

- the VSS rail with four substrate taps,
- the NMOS row: a dummy, the eight series 8/0.13 um devices of XMN2, the eight series 2/0.13 um devices of XMN1 and a dummy, with XMS2 to the right. The devices of a stack share their contact columns, and the stacks are aligned at the top, where one poly bar takes all sixteen gates to the vbn line in Metal1,
- the PMOS row in its own NWell: a dummy, XMP1, XMP2, XMS1 and a dummy, with XMS3 to the right. The three mirror gates share one poly bar under the row, which is the VBP line,
- the VDDH rail with two well taps.

The dummies have every terminal on their own rail (VSS or VDDH), so LVS drops them. vbn reaches XMP2 and XCN on Metal2 and XMS3 on Metal3, and BIAS_OK runs on a Metal2 track between the two rows. The ports are labelled on Metal1 (VBP, VDDH, VSS) and Metal2 (BIAS_OK).

The estimated wire loads Cw_vbp and Cw_vbn are gone from the schematic. Every device keeps its schematic size. The eight 330 um units of the schematic match the 48 bars after LVS merges the series resistors, and the extraction gives 48 rhigh of l = 55 um, 2,640 um in all, as drawn.

### Checks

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

### Wiring capacitance

Magic extracts 398.5 fF of wiring capacitance in all (figure bias_ref.wiring_fF, capacitance only). Of it, 371.4 fF touches the 47 inner nodes of the resistor string: 194.6 fF between those nodes and 175.4 fF from them to VSS. The signal nets carry the totals below, counting every coupling (build/extracted/bias_ref.spice, `signoff extract signoff/bias_ref.toml bias_ref` at commit 95db9bf, same layout):

| Net | Wiring capacitance (fF) | Estimate in the schematic (fF) |
|---|---|---|
| vbn | 10.19 | 2 |
| VBP | 5.19 | 2 |
| BIAS_OK | 4.33 | |
| src | 2.02 | |

vbn and VBP carry five and two and a half times the estimate. The largest parts are vbn to VSS (5.80 fF) and VBP to VDDH (2.56 fF), and vbn couples 0.79 fF to VBP. vbn also carries XCN (12 x 12 um), against which its wiring is small.

### The bank with the extracted bias

signoff/flusi.toml now names build/gds/bias_ref.gds, so the bank's benches simulate bias_ref from its extraction. All runs are at commit fc74b82, after `make layout`, with the extracted shifter array, iso_clamp and bias_ref and the schematic of vddl_detector. The schematic column comes from a copy of the configuration without the bias_ref entry, kept under build/ and not committed, at the same commit.

| Row | Command | Limit | Extracted bias_ref | Schematic bias_ref |
|---|---|---|---|---|
| power_on | `signoff sim -j 1 signoff/flusi.toml power_on --corner ss_cold` | at most 20 us | 17.20 us (9.68 us on the 1 us ramp) | 17.20 us (10.77 us on the 1 us ramp) |
| standby_current | `signoff sim -j 1 signoff/flusi.toml standby --corner ff_hot` | at most 300 nA | 198.86 nA | 199.10 nA |
| bias_loop | `signoff sim -j 1 signoff/flusi.toml bias_loop --corner tt` | at most 10% | 0.00041% | 0.00070% |
| op_converge, op_converge_high_vddh | `signoff sim -j 1 signoff/flusi.toml op --corner ss_cold --samples 0` | 0 failed solves | 0 of 28 at VDDH 1.08 V and 0 of 28 at 1.32 V | the same |
| function_typical, function | `signoff sim -j 1 signoff/flusi.toml system --corner tt` | 0 errors | 0 errors | not run |

The power_on figure comes from the 100 us ramp (17.203 against 17.202 us), where the VREF wait sets it. In bias_loop the 20 mV steps of VDDH kick vbn by +0.850 and -0.846 mV (+0.790 and -0.787 mV with the schematic bias), and vbn swings back by less than 0.001% of that. Standby stays under the plan's 200 nA target at ff_hot. The system bench at tt (power-up, wake, pattern, standby and collapse) ran with the extracted bias only. The whole bank configuration was not run.

### Failures met

- The first DRC run gave eight rule groups. pSD.b: the pSD of neighbouring PMOS PCells lay 0.21 um apart, under the 0.31 um notch rule, so one pSD box now covers the PMOS row. Cnt.g and M1.c: the end contacts of the NMOS gate bar stuck out of a bar that ended at the outer gate edges, so the bar and the vbn line were lengthened by 0.1 um. M1.d: the gate pad of XMS3 and the drain landing of its 0.15 um strip were under 0.09 um2, so the pads grew to 0.32 x 0.3 um and the strip got a longer landing. LU.a: the far end of the PMOS row was more than 20 um from the only well tap, so a second tap was put in the VDDH rail above the small dummy. TM1.b: the TopMetal1 lead of XCN started 30 nm above the end of the PCell's own TopMetal1, so the lead now overlaps it by 0.7 um.
- The next run gave M1.b notches at the Metal1 ties of the dummy gates and of XMS2's gate, whose pads met a strip or a rail with small steps and gaps. The ties now span the whole strip pair or meet the rail at the pad's full width, and DRC is clean.
- LVS first refused the schematic for its ideal elements, Cw_vbp and Cw_vbn. They were removed, as planned once the cell was drawn, and the match passed at once.
- The first whole run failed only on the pending rows bias_ref:spec:* and bias_ref:goals:*, under which nothing failed any more. They were removed.
- The first bank simulations stopped before ngspice with no file build/gds/iso_clamp.gds, because only bias_ref.gds had been built in the worktree. `make layout` built the other two.

## vddl_detector layout

### Floorplan

vddl_detector is drawn by layout/vddl_detector.py in a cell of 92.02 x 54.04 um (4,972.3 um2, against the 5,000 um2 goal; 89.98 x 54.03 um and 4,861.6 um2 as first drawn, see The divider as thirteen bent units below). The divider fills the lower 35 um. Each 340 um unit is one rhigh PCell of ten 0.5 x 32.94 um segments and nine bends at a pitch of 0.68 um, turned so that both its ends are at the top, and the units are joined there by Metal1, so every unit node comes out at the string's top edge. A dummy of two segments at each end has both ends tied together and to VSS, and LVS drops it. (As first drawn, each unit was ten separate bars of 0.5 x 34 um joined at alternate ends, 130 bars in all.) The six MIM capacitors lie over the string in one band: XCTA, XCTS, XCL, XCOK and XCR side by side near its bottom, and XCH above XCTA, close to the hysteresis switch. Each plate is taken down to Metal4 beside or above its MIM.

Above the string are two device rows facing each other across a channel of 27 Metal3 tracks, one for each net:

- the NMOS row, from left to right: the hysteresis switch and the small devices of the hysteresis gate, the floor, the VREF gate's output, the second stage and the output gate, then a dummy, XLA, XLB and a dummy, then XGB, XGA, XLRB, XLRA and XMN9, and XMRS in a well of its own at the end. Each nmos_stack is eight series devices with shared contact columns and one poly bar over the gates,
- the PMOS row in one NWell: the hysteresis gate's devices, then a dummy, XMT, XMA1, XMB, XMA2, XMT2 and a dummy, so the two tap-side units sit around the VREF unit, then the keep-alive devices, XMP5, XMP9, the VREF gate pair (XMRA1, XMRA2, XMRB, XMRA3, XMRA4) and the output gate.

Every terminal of the NMOS row rises to its track in Metal2, and every terminal of the PMOS row, of the string and of the capacitors reaches its track in Metal4, at columns chosen clear of each other. Substrate and well taps sit in the rows, so that no device lies more than 20 um from one. The ports are labelled on their Metal3 tracks.

The load mirror XLA, XLB is placed side by side between dummies, not interdigitated, because the eight series devices of a stack share their diffusion. The estimated wire loads (Cw_*) are gone from the schematic, and every device keeps its schematic size.

### Checks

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

### Wiring capacitance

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

### The bank with the extracted detector

With a [[cell]] entry for vddl_detector in signoff/flusi.toml (commit bb739a1), the bank's benches simulate the detector from its extraction. The runs below use the files of that commit, after `make layout`, with the extracted shifter array, iso_clamp and detector and the schematic of bias_ref, which was not yet drawn on that branch.

| Row | Command | Limit | Extracted detector |
|---|---|---|---|
| detector_rise, detector_fall | `signoff sim -j 1 signoff/flusi.toml detector --corner ss_cold --samples 0` | 0.30 to 0.43 V, at least 1 mV | 0.3585 V, 35.7 mV (fall 0.3229 V) |
| hysteresis_ripple | `signoff sim -j 1 signoff/flusi.toml hysteresis --corner ff_hot` | exactly 1 edge | 1 edge (rise 0.3726 V, park 0.3806 V) |
| divider_lag | `signoff sim -j 1 signoff/flusi.toml divider_step --corner ff_hot` | at most 0.3 us | 0.091 us (decision 0.79 us, clamp 0.90 us) |
| standby_current | `signoff sim -j 1 signoff/flusi.toml standby --corner ff_hot` | at most 300 nA | 198.0 nA |
| op_converge, op_converge_high_vddh | `signoff sim -j 2 signoff/flusi.toml op --corner ss_cold --samples 0` | 0 failed solves | VDDH 1.08 V: 0 of 28 failed. VDDH 1.32 V: 14 of 28 failed (missed) |

At VDDH 1.32 V every case of codes 85 and 165 failed dynamic gmin, true gmin and source stepping and ended in ngspice's transient operating point, which left VDDL_OK at 5 mV with VDDL at 0.45 V (code 85, no load). Codes 0 and 255 converged at every load. The cause was not looked into. A lead to check first: the extraction holds 130 rhigh instances where the schematic holds 13, each with its own contact nodes, so the divider has about ten times as many high-impedance nodes under the solver's gmin conductance (design notes, DC operating point at the crossings). Drawing each unit as one bent bar would give 13 instances again. Because op_converge_high_vddh fails with it, the [[cell]] entry of vddl_detector in signoff/flusi.toml was taken out again in the branch's last commit, and the bank configuration there still simulates the schematic detector. The entry is in commit bb739a1.

The runs used `-j 1` so that two of them could share the two ngspice processes with the sign-off run. Standby was 198.3 nA on the schematic detector with its wire loads (commit 5c551f6). The mismatch rows, the other corners and the whole bank configuration were not run.

### Failures met

- The first DRC run gave four rules. M1.d: the inner contact strips of the narrow stacks and the strips of the 0.15 and 0.3 um devices were under 0.09 um2, so every strip is drawn 0.6 um long. LU.a and LU.b: parts of both rows lay more than 20 um from a tap, so two well taps and two substrate taps were added in the rows. TM1.a: the 2 x 2 um MIM's own TopMetal1 is 1.26 um wide, so the lead of XCR now covers it.
- LVS first refused the schematic for its estimated wire loads, which were removed.
- The first layout gave a rising trip inside the limits at every corner, but the falling trip at the same VDDL (tt 0.3622 V, ss_cold 0.3572 V, `signoff run -j 2 signoff/vddl_detector.toml` at commit 2718b90). A copy of the ss_cold deck that saved the nodes along the path showed VDDL_OK crossing half of VDDH seven times within 0.2 us at 615.4 us. o2 rose slowly through the NAND's threshold (0.55 V), and each rise of VDDL_OK pulled ok_b down, which through 0.9 fF of coupling took o2 25 mV back down (0.554 to 0.528 V). ok_n then rose from 0.46 to 0.67 V and VDDL_OK fell again. The tracks were reordered so that o2 lies between VDDH and VDDL_OK, whose rising edge helps it on, with ok_b and ok_n away from it, and XMN5, XMN10 and XMP10 were turned or moved so that fewer columns of ok_b and VDDL_OK run beside one of o2 or ok_n. o2 to ok_b fell from 0.90 to under 0.3 fF and o2 to VDDL_OK rose from 0.35 to 13.8 fF, while ok_n to VDDL_OK rose from 1.2 to 2.7 fF. The same deck on the new extraction (commit 843e567) then gave one clean crossing, at VDDL 0.3585 V.
- With the extracted detector in the bank, op_converge_high_vddh fails at ss_cold (above). It is open.
- The first DRC run of the bent divider gave Sal.e, Rhi.a, Rhi.d and Rhi.f where two PCells met. The kit's PCell draws its second end with a 0.05 um notch of SalBlock, which came 0.15 um from the next PCell's first contact (0.2 um needed), and the straight dummy bars, whose body starts 0.2 um higher than a bent unit's, left 0.02 um slivers of their heads under the unit's SalBlock. The units now alternate between the two turns that put both ends at the top, so a notched end faces a notched end and a plain end a plain one, the dummies are two-segment PCells with the units' profile, and the right dummy, beside the last unit's notched end, stands one pitch further off. A Metal2 notch (M2.b) under the new seg jog went when each jog was drawn as tall as its via pad.
- bias_start (signoff/bias_ref.toml, extracted bias and detector) gave 21.15 us at ss_cold against 20 us, where the schematic detector had given 10.1 us. A copy of the ss_cold run that saved VBP, BIAS_OK, vbn and the detector's ok_n, o2, tail, da, db, low_n, vref_ok, ref_bias and hold_src (build/ of commit dc7ead4, not committed) showed the reference current within 0.1% of its final 5.52 nA at 12 us. Between 14 and 19 us low_n fell slowly from 1.07 V to 0 V, as vref_ok rose through XMN11's threshold, and VBP followed it down from 0.760 to 0.734 V, so the current rose to 13.4 nA at 18 us and settled only at 22 us. In that window ok_n and o2 held their levels, and tail, da and db moved by under 30 mV. The extraction gave 12.0 fF from VBP to low_n, whose Metal3 tracks lay side by side across the cell. VBP now runs between VDDH and a shield track tied to VDDH, and low_n next to floor_mid and hold_mid, which are held while it falls. The new extraction gives 0.34 fF from VBP to low_n and 36.2 fF from VBP to VDDH; the cell grew to 89.98 x 54.45 um (4,899.4 um2). `signoff sim -j 2 signoff/bias_ref.toml bias_start --corner ss_cold,tt,ff_hot` then gave 17.96, 6.84 and 3.17 us (21.15, 10.36 and 6.39 us before). At ss_cold the last excursion beyond 5% is now a glitch of about 1 ns at 18.8 us, when VDDL_OK rises, down to 4.8 nA; the 100 us ramp gave 10.17 us.

### The divider as thirteen bent units

The bank's DC solve with the extracted detector failed at ss_cold, VDDH 1.32 V, for code 0xA5 (signoff/pending, bank_extracted_detector). In a copy of that op run reduced to the code 0xA5 with no load, the same extraction with its 130 bars merged into the schematic's 13 units of 340 um (the floating capacitors of the removed nodes dropped, which a DC solve does not see) converged in dynamic gmin stepping, while the extraction as drawn fell back to ngspice's transient operating point. The divider was therefore redrawn as 13 bent PCells, one a unit, so that the extraction holds 15 rhigh devices (two of them dummies) and 663.6 fF of wiring capacitance in all, against 132 and 982.5 fF. The same reduced op case on the new extraction still failed, and so did a copy of it with the 13 bent units given the schematic's l = 340 um and no bends, which printed 'singular matrix: check node xdut.xbias.net_2_04_55', a node of bias_ref's extracted 48-bar string, and r3_cmc's warning that a bar of that string saw more than its vmax between terminal and body during the iterations. So the merged run's success does not show that the detector's bar count is the cause, and the solve appears to sit on a knife's edge; the cause is not traced.

The bent divider was kept, as the extraction now has the schematic's structure and runs faster. All with the bent divider, at commit b90051c plus the layout change, 2026-12-23:

| Run | Result | Before (130 bars, shielded VBP) |
|---|---|---|
| `signoff run -j 2 signoff/vddl_detector.toml` | DRC 0, LVS match, detector_rise 0.3632 (tt), 0.3585 (ss_cold), 0.3726 V (ff_hot), falls 0.3299, 0.3229, 0.3408 V, area 4,972.3 um2, SIGNOFF PASS in 84 s | the same trips to 0.1 mV, 4,899.4 um2, SIGNOFF PASS |
| `signoff sim -j 3 signoff/bias_ref.toml bias_start --corner ss_cold,tt,ff_hot` | 17.94, 6.85, 3.18 us in 60 s of wall time | 17.96, 6.84, 3.17 us in 6 min 41 s with `-j 2` on a busier machine |

The kit's model counts each bend as 0.68 um of length, so a unit simulates 1.3% shorter than the schematic's 340 um (335.5 um), at the same divider ratio.
