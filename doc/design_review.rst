Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers got only the
specification and the plan, worked concrete cases through it by hand, and
reported faults they could show. A second review of the same plan added three
cases. Nothing was simulated in either review. The table keeps each failing
case, its severity, the fix taken into the design, and the bench, row or run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Slice leakage at ff, 85 C, VDDH 1.32 V, VDDL 0.5 V, STBY high, inputs
       low and CM drifted to VDDL came to about 16 nA a slice against the
       5 nA first budgeted.
     - high
     - Slice budget rebuilt from the off devices (15 nA a slice, 120 nA for
       eight). Devices that block while the input is low are short or
       stacked. Input drivers sit on their own VDDL source, and the standby
       current is read only after CM has settled.
     - Row standby_current (bench standby at ff_hot). Per-device leakage table
       in the design notes.
   * - 2
     - A 50 nA rhigh divider (about 20 MOhm with 0.5 pF of its own) lags a
       1 us VDDL ramp by about 1.1 us at ss, 0 C, so the outputs are correct
       only 2.3 to 2.5 us after VDDL reaches 90%.
     - high
     - Divider compensated or built from diode-connected devices, with its
       own 0.3 us share of the wake budget.
     - Row wake (bench supply, every corner). Project row divider_lag
       (bench divider_step).
   * - 3
     - The delay split had no line for the input edge. sg13g2_inv_1 at
       0.5 V and ss, 0 C sources about 0.4 uA into 7.5 to 22 fF, and a
       subthreshold INV_L1 adds 4 to 8 ns to the mean.
     - high
     - Input edge line added to the budget. IN carries INV_L1 and MN3 only,
       delay is measured from IN at 50% of VDDL, and the schematic target is
       18 ns including the input edge.
     - Row delay (bench delay, sg13g2_inv_1 on every input).
   * - 4
     - A standby switch gated from A forms a subthreshold stack with MN2 at
       ss, 0 C and VDDL 0.45 V, passing 10 to 27 times less current.
     - medium
     - Standby switch gated from CP, which sits at VDDH whenever the switch
       must conduct.
     - Rows delay and standby_current. Planted fault with the switch gated
       from VDDL (not built yet, listed in signoff/pending).
   * - 5
     - After a long low, CM drifts to VDDL and C loses its bootstrap charge,
       so the mirror alone must lift CP on the next rising edge, adding 27
       to 53 ns to a mirror sized on periodic edges.
     - medium
     - C and the mirror sized for that edge.
     - Row delay: one bit of the delay bench starts from the drifted state
       and its first rising edge counts.
   * - 6
     - On a 1 us collapse from 0.5 V the clamp lands 0.4 to 1 us after VDDL
       reaches 0, while input-high outputs stay high.
     - medium
     - Fast falling decision in the detector. Outputs must be low 0.5 us
       after VDDL reaches 0.
     - Rows function and function_typical (bench system checks the outputs
       0.5 us after VDDL reaches 0). The supply bench prints the collapse
       latency.
   * - 7
     - A power-on figure taken on a 100 us VDDH ramp is negative, or pinned
       at zero when judged against the final level, whatever the start-up
       time.
     - medium
     - The figure is the worse of a 1 us and a 100 us ramp, zero where the
       outputs are already correct. VDDH power-up with VDDL absent is part
       of the system bench.
     - Row power_on. Rows function and function_typical.
   * - 8
     - Trips read on a ramp count divider lag and comparator delay as
       hysteresis, so the falling-trip rows could pass with none.
     - medium
     - Trips measured quasi-statically, the ramp slow enough that lag moves
       each trip by under 2 mV.
     - Rows detector_rise, detector_fall and their mismatch rows (bench
       detector).
   * - 9
     - VDDL_OK is undefined at VDDH power-up until VREF arrives. With VDDL
       and VREF both at 0 V the comparator's offset alone decides, and the
       clamp can release with VDDL absent.
     - high
     - The detector holds VDDL_OK low until VREF is valid, for either sign
       of offset. The system and power_on benches ramp VREF after VDDH.
     - Project row vref_late (bench vref_late, mismatch samples at three
       corners). Rows function and power_on.
   * - 10
     - The slices had no mismatch run. A 40 mV threshold shift in INV_L1's
       NMOS at ss, 0 C triples its delay, and MN1 against the keeper at
       VDDL 0.45 V is a ratioed fight that can leave an output stuck high.
     - medium
     - INV_L1, MN1 and the keeper sized with mismatch in mind.
     - Project rows delay_mismatch (ss_cold, VDDL 0.5 V) and
       delay_keeper_mismatch (ss_cold, VDDL 0.45 V, VDDH 1.32 V).
   * - 11
     - A short power-off with a changed input puts about 1.9 V across MP1.
       C keeps about 1 V through isolation, and when VDDL returns at 1.0 V
       with IN low, CM goes to about -0.9 V under MP1's 1.0 V gate.
     - high
     - C is discharged while PRE_N is low.
     - Project row rewake_stress (bench rewake, collapse and re-wake at
       VDDL 1.0 V with inputs changed from high to low), held to the kit's
       1.65 V gate rating.

Review of the changed plan
--------------------------

The first cut on transistors changed the plan in several places (see
doc/architecture_changes.md). A reviewer who had no part in the design read
only the specification, the plan and that list of changes, and reported the
four cases below by hand calculation. We then ran each case on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The 0.86 pF damping capacitor on the bias loop's NMOS gate is charged
       only by the loop's own excess current, a few nA, so BIAS_OK and
       VDDL_OK would arrive 20 to 40 us after a 1 us VDDH ramp at ss, 0 C.
     - medium
     - None. The start-up device keeps injecting until BIAS_OK is up, so the
       capacitor is not charged by the loop alone. VDDL_OK was high 0.26 us
       (tt) and 0.87 us (ss, 0 C) after VDDH reached 90% in scratch runs of
       the detector with its bias.
     - Row power_on (bench power_on, 1 us and 100 us VDDH ramps, every
       corner).
   * - 13
     - While the bank is clamped with VDDL present and an input high, PRE_N
       shorts the plates, D is held high, and the mirror drives current
       from VDDH through MP4, the plate short and MP1. On the schematic at
       ff, 85 C, VDDL 1.0 V the array drew 99.5 uA from VDDH.
     - high
     - An NMOS gated by PRE_N in series with MN3 and MN4 cuts the mirror
       while PRE_N is low. The array then draws 103 nA from both supplies.
       The delay at ss, 0 C rose from 8.9 to 9.2 ns.
     - Project row clamped_current (bench clamped, ff_hot).
   * - 14
     - With MN3's source on B, the mirror's reference current returns
       through INV_L1's NMOS on the first rising edge after a long low, and
       could cost 0.6 to 2 ns of mean delay at ss, 0 C.
     - medium
     - None. The schematic delay at ss, 0 C, VDDL 0.5 V, VDDH 1.08 V is
       9.2 ns including the drifted bit, well inside the 25 ns limit and the
       18 ns schematic target.
     - Rows delay and delay_mismatch.
   * - 15
     - With VREF late and VDDL partly up (between the floor of 0.03 to
       0.2 V and the trip window), the built-in offset reads VDDL present,
       so the clamp can release below 0.30 V.
     - medium
     - A VREF-present gate in the detector. A second PMOS pair compares
       VREF with VSS at a ratio-set threshold of 45 to 125 mV and holds
       VDDL_OK low through the floor device until VREF is present, and for
       about 4 us more while the comparator settles. Without it VDDL_OK
       reached VDDH with VDDL at 0.25 V at every corner. A 10 us VREF edge
       with VDDL at 0.29 V still let it rise at ss, 0 C in a scratch run
       (design notes).
     - Project row vref_late_partial_vddl (bench vref_late, VDDL parked at
       0.1 and 0.25 V, 10 mismatch samples at three corners).

Review of the first landing
---------------------------

The first landing was reviewed from its cells and benches, the internal nodes
of the delay bench at ss_cold, and a run of ``.ci/run`` on a clean clone with
an empty HOME. The 76 tests passed and every figure of the README's table came
out the same except the pattern row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The pattern bench timed out on a loaded machine, so the pattern row
       gave no value and the verdict was SIGNOFF FAIL. Alone on an idle
       machine it took 23 minutes at tt and 27 at ss_cold, 90% of the
       default 30-minute time-out, before any extracted layout.
     - high
     - Profiled first (design notes, Bench run time). Device evaluation took
       91% of the time and the resistor strings 13%, and the step count set
       it. The pattern and system benches now run at ngspice's default
       tolerances with a 5 ns maximum step. Their error counts stayed at 0
       at every corner, output edges moved by at most 1.6% of their delay,
       and the pattern bench took 189 to 228 s a corner here against 800 s
       at tt before.
     - Rows pattern, function and function_typical in the sign-off run,
       within the default time-out. CI time in the README.
   * - 17
     - The bias reference and the detector each defined an eight-device
       NMOS stack with the same body under two names (bias_nstack,
       detector_nstack), so a change to one could silently miss the other.
     - low
     - One cell, nmos_stack, in its own file, included by both. signoff
       pastes each cell's includes into the run, and ngspice keeps the
       first of the identical copies with a warning. The detector,
       divider_step and vref_late figures came out the same at tt, ss_cold
       and ff_hot before and after, and the standby current at ff_hot read
       171.39 nA in both.
     - Rows detector_rise, detector_fall and their mismatch rows,
       divider_lag, vref_late and standby_current.

Review of the VREF gate
-----------------------

The VREF-present gate (review case 15) changed the detector, so the changed
plan had a review of its own. A reviewer who had no part in the design read
only the specification, the plan and doc/architecture_changes.md, and worked
the cases below by hand. It found the rising and falling trips, the
hysteresis, the gate's threshold against 0 V and 0.2 V, the VREF step cases
of the rows as written, the wake with VREF already present, the collapse,
the standby current (about 271 nA against 300 nA by its budget) and the load
on VREF's 10 kOhm source sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A slowly rising VREF defeats the gate. With VDDL parked at 0.25 V
       the comparator reads VDDL present until VREF passes the tap less the
       built-in offset (about 0.13 V). The gate passes about 4 us after VREF
       crosses its own threshold (45 to 125 mV), so a VREF ramp slower than
       about 9 us (45 mV threshold) lets VDDL_OK rise with VDDL below the
       trip window. A threshold near 0.16 V would be needed to close it,
       which the gate's spread cannot reach.
     - medium
     - None in the circuit. VREF must reach 0.2 V within 1 us of leaving
       0 V, or be present before VDDL leaves 0 V, and the README's ports
       table says so. The scratch runs in the design notes (VREF gate) put
       the edge that still holds at up to 10 us with VDDL at 0.25 V and up
       to 3 us at 0.29 V at ss, 0 C.
     - Project row vref_late_partial_vddl (1 us VREF edge, VDDL parked at
       0.1 and 0.25 V, 10 mismatch samples at three corners). Slower edges
       are outside the stated conditions and are not run in CI.
   * - 19
     - Wake and power-on now wait for VREF. With VREF stepped on as VDDL
       starts its ramp, VDDL_OK waits for the gate's 4 us delay, and the
       outputs are correct about 3.9 us after VDDL reaches 90% at ss, 0 C,
       against 2 us. A VREF that arrives 30 us after VDDH makes power-on
       take about 34 us against 20 us.
     - low
     - None in the circuit. VREF must be present at least 5 us before
       VDDL starts to rise, and start its rise within 11 us of VDDH
       reaching 90% for the power-on time to hold, and the README's ports table says so. The
       power_on figure includes the wait for VREF, which its bench brings up
       1 us after the end of the VDDH ramp.
     - Rows wake (bench supply, VREF present 22 us before VDDL rises) and
       power_on (VREF 1 us after the VDDH ramp, 14.0 to 15.8 us on the
       schematic).

Review of the model
-------------------

The Verilog-A model, its bench and the new catch of the mirror fault changed
the plan's verification, so they had a review of their own. A reviewer who had
no part in the design read only the specification, the plan and
doc/architecture_changes.md (with its sections Model and Rows added by the
project), and worked the cases below by hand. Nothing was simulated in the
review. Where the table quotes a figure, it comes from a run made afterwards,
named in the last column. The reviewer found the fit points around 0.5 V and
the bench's CPU time sound (estimated 4 to 10 minutes a corner).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Row model_edges asks for 10 MHz at VDDL 0.45 V, which the specification
       does not (2 MHz there). By the plan's delay budget the rising delay at
       ss, 0 C, VDDL 0.45 V could be 50 to 90 ns, over the 50 ns half period,
       so the intact design could fail the row.
     - high
     - None needed. The run at ss_cold, VDDL 0.45 V, VDDH 1.08 V gave a rising
       delay of 21.7 ns and a falling one of 34.1 ns, after an input edge of
       13 ns from the core's inverter, so each output follows before its input
       moves again. The row counts an output edge up to the input's next edge.
     - Row model_edges at every corner (0 edges in the CI run of bbd0c72).
       The margin at ss_cold is about 12 ns on the falling edge.
   * - 21
     - The specification asks that one circuit fault move a figure of the
       model. With the mirror reversed the array stops following its inputs,
       the model cannot be fitted, and the row that fails is the bench's count
       of unswitched edges, not a figure of the fitted model.
     - medium
     - None. At ss_cold, VDDL 0.45 V the faulty array switches no output at
       all (delay bench, 60 of 60 edges missing), so no rate would let the
       model be fitted there. The fault fails a row of the model bench by a
       figure (96 edges at ss_cold in the CI run, 16 at tt in an earlier
       run of the faults alone), not by a crash.
     - Fault mirror_reversed (caught by row model_edges in the CI run, and
       aimed at row delay since, where no output crosses at ss_cold on a
       patched copy). The gap was closed later by fault clamp_crowbar, a
       circuit slip in iso_clamp that leaves the array switching, lets the
       fit complete and moves the fitted model's own energy past row
       model_energy.
   * - 22
     - A smooth threshold with state feedback keeps its hysteresis only if the
       hysteresis is several times the threshold's width, and an operating point
       found with VDDL inside the window could settle on the unstable middle
       state with VDDL_OK near VDDH/2.
     - medium
     - None needed. The threshold is 2 mV wide against 37 mV of hysteresis at
       tt. A model run started at VDDL 0.35 V, inside the window, settled at
       VDDL_OK = 0 V (scratch deck, tt card).
     - make long: VDDL parked 1 s at each trip changes VDDL_OK once.
   * - 23
     - The bank stays released between the falling trip (about 0.33 V) and
       0.45 V, below the lowest fit point, where MN1 is about 29 times weaker
       than at 0.45 V while the keeper is not. The transistors may lose a
       falling input there while the model still passes it.
     - medium
     - None in the circuit. VDDL below 0.45 V is outside the operating range,
       and the datasheet says that VDDL_OK high there does not mean the bits
       follow their inputs, and that the model's delay there is an
       extrapolation.
     - Not run. Listed in the datasheet under Not met or not built.
   * - 24
     - The model has no state for CM's drift after a long low, so its first
       edge after a long standby is that of a periodic edge.
     - medium
     - None in the model. In this design the drifted bit is at most 2.2%
       slower than the others (delay bench, bit 3 against the rest, 11.74
       against 11.49 ns at ss_cold, 4.20 against 4.11 ns at tt).
     - Row delay, whose bench starts bit 3 drifted. The datasheet states the
       model's limit.
   * - 25
     - The model's detector was read as having no start-up: with VDDH ramped
       and VREF present, a single decision lag would release VDDL_OK about
       1 us after VDDH, against at least 4 us on the transistors.
     - medium
     - The model has bias and VREF-gate states, but the VREF gate's delay ran
       from t = 0 even with VDDH down. It now starts once the bias is up. With
       VREF present and a 1 us VDDH ramp, the model releases VDDL_OK 4.6 us
       after VDDH starts, where it gave 1.5 us before (scratch deck, tt card).
     - make long (VDDH power-up with VDDL absent, 1 s) and the model bench's
       detector run, which fits the VREF-gate delay.
   * - 26
     - The VDDH coefficient comes from one point at VDDL 0.6 V and is used
       0.24 V away at ff_hot, and the agreement row compares only the mean of
       rise and fall at the corner's own VDDH.
     - medium
     - The bench now also runs the array at the specification's delay
       condition (VDDL 0.5 V, VDDH 1.08 V) and prints the model's error there
       (1.9% at tt, 3.2% at ff_hot in the CI run of bbd0c72). Rise and fall
       keep their own curves, but only the mean is held by a row.
     - model.spec_delay_error_pct, printed at every corner and tabled in the
       datasheet. No row holds it.
   * - 27
     - The model has no standby leakage of the slices, and its energy might
       count the output load twice.
     - medium
     - The load is not counted twice: the fit subtracts what the model's own
       output draws for the load in a first model run. The model draws the
       shared blocks' quiescent current from the bias, detector and clamp run,
       but not the slices' leakage (about 7 nA a slice at ff, 85 C), so
       energy over a long standby is low by that much.
     - model.energy_error_pct at every corner (at most 4.1% in the CI run of
       bbd0c72). The datasheet states the missing leakage.

Review of the input-path revision
---------------------------------

The delay at the bottom of VDDL under mismatch (row delay_floor_mismatch, then
named after the keeper) was missed in the first release, and the plan was
revised for the input path and a DC operating point that always converges. A
reviewer who had no part in the design read the specification, the revised
plan, the landed netlists and the design notes, with the waveform of the
failing sample and mismatch runs of the extracted array at three corners, and
worked the cases by hand from the kit's model and mismatch figures. No
simulation was run in the review. The plan's input-path section was rewritten
after it. The last column names what now covers each case, with figures from
the runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Resizing the slice's VDDL devices alone cannot reach 25 ns. At ss, 0 C,
       VDDL 0.45 V the core's own sg13g2_inv_1 takes 6 to 12 ns of the falling
       input and its mismatch at 2.5 sigma 6 to 12 ns more, so ideal slice
       devices leave about 24 ns for the worst of ten samples.
     - high
     - The whole path was budgeted and worked on: sizing, the load on IN, the
       wiring between IN and B, and six topology variants. The delay split of
       the worst sample went into the pending list.
     - Row delay_floor_mismatch at ss_cold (27.9 to 38.8 ns, unmet and
       pending). The split and the attempts are in the design notes (Delay at
       the bottom of VDDL).
   * - 29
     - Channel length is no lever: the length sweep was run at VDDL 0.45 V,
       ss, 0 C, and the NMOS sits at its peak near 0.5 um, the PMOS at its
       best per gate area near 0.18 um, at most 1.3 times left.
     - high
     - Length was not used for current per gate area. INV_L1's PMOS went from
       0.18 to 0.3 um for its lower threshold at ss, 0 C, which lets B turn
       earlier on the tail of IN; it took 1.5 ns off the mean in the
       single-slice runs.
     - Length sweep in the design notes (make sweeps). Row
       delay_floor_mismatch.
   * - 30
     - More gate area on devices that load IN makes the worst bit slower: the
       core's NMOS gives about 2.9 ns per sigma and 81% of the variance, both
       growing with the load on IN.
     - medium
     - Load on IN budgeted at 5 fF a bit and held by a row. Gate area for
       mismatch went on no device that loads IN.
     - Row in_load at every corner (3.97 fF at ss_cold and 4.73 fF at tt, met;
       6.29 fF at ff_hot with VDDL 1.0 V, unmet and pending). The figure is in
       the port tables of the README and the datasheet.
   * - 31
     - A wider MN1 breaks the current with VDDL absent at ff, 85 C, res wcs:
       103.2 nA now, about 320 nA with four times MN1, against 300 nA.
     - medium
     - MN1 keeps its size. Clamped current and the hold at fs, 85 C were run
       again after the change on the VDDL side.
     - Row clamped_current at ff_hot (98.5 nA). Hold with ten samples at fs,
       85 C in make crossings.
   * - 32
     - A wider INV_L1 NMOS breaks the standby target. Its largest leaker is
       3.8 nA a slice now.
     - low
     - INV_L1's NMOS keeps its size.
     - Row standby_current at ff_hot (176.6 nA).
   * - 33
     - The targets leave no room. The array at 1,272 against 1,300 um2, the
       energy at 102.0 against 102 fJ and the delay at VDDL 0.5 V at 11.86
       against 11.9 ns, so any change on the input path misses a target.
     - low
     - Targets with allowances: array 1,400 um2, energy 110 fJ, delay at VDDL
       0.5 V 13 ns extracted.
     - Array area 1,266.6 um2 (signoff/shifter_array.toml), row energy at tt
       (102.3 fJ), row delay on the array at ss_cold (10.46 ns).

Review of the input-path change
-------------------------------

The sizes, wiring and new devices of the input-path change and of the DC
operating point changed the plan, so they had a review of their own. A
reviewer who had no part in the design read only the specification, the plan
and doc/architecture_changes.md, and worked the cases below by hand and with
ngspice runs of single devices of the kit. It found the CM leak device sound
in every mode but one current path (case 37), the smaller C sound against the
bootstrap and the hold, the longer INV_L1 PMOS leakier by less than the old
one, MN3 free of standby leakage, the bias flag's coupling at power-up
harmless, and fault clamp_crowbar a plausible slip that fails row
model_energy about five times over. It did not check bias_ref's BIAS_OK
threshold, whole-bank runs, the layout or the CPU time. The last column names
what covers each case, with figures from runs made afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Row in_load fails at ff_hot. At ff, 85 C and VDDL 1.0 V the gates on IN
       are in strong inversion: INV_L1's NMOS 1.88 fF, its PMOS 2.45 fF (1.89
       fF for the old 0.8/0.18 um), MN3 1.02 to 1.39 fF and the coupling to
       B 0.36 fF, 5.7 to 6.1 fF before IN's wire to ground.
     - medium
     - None in the circuit. Gating MN3 from an inverter on B, which the
       reviewer proposed to take 1 to 1.4 fF off IN, made the delay at ss,
       0 C, VDDL 0.45 V 1.6 to 4.4 ns slower in the single-slice runs (the
       rising input waits for the extra stage), so it was not taken. The
       limit serves the delay at the bottom of VDDL, where the row is met.
     - Row in_load: 3.97 fF at ss_cold, 4.73 fF at tt, 6.29 fF at ff_hot
       (unmet, listed in signoff/pending). The port tables give all three.
   * - 35
     - The change list quoted 26.5 ns at ss, 0 C, VDDL 0.45 V, VDDH 1.32 V
       without saying that it is the nominal figure and that row
       delay_floor_mismatch stays unmet.
     - medium
     - The change list now gives the nominal figure, the ten samples and the
       row's status.
     - Row delay_floor_mismatch (27.9 to 38.8 ns, unmet, listed with the split
       of its worst bit).
   * - 36
     - Row op_converge was described as failing a solve off the rails only, so
       a solve that converged with the bias starved, VDDL_OK low and every
       output low would pass. The reviewer also found 20 solves a corner thin
       evidence, since the failures before the fix did not follow the input
       capacitance in order.
     - medium
     - The bench already failed such a solve: it checks VDDL_OK high, which
       needs BIAS_OK, and every input and output at the level of its code
       bit. The change list now says so. Loads of 20 and 40 fF were added, so
       each corner has 28 solves.
     - Row op_converge at every corner.
   * - 37
     - The CM leak device was said to carry no static current, but it does
       where something else holds CM low: clamped with VDDL present and an
       input low (0.56 nA a slice at ff, 85 C, VDDL 1.0 V), and in standby
       through the plate short's leakage (at most 0.39 nA a slice).
     - low
     - The change list now says so. With every input low the clamped array
       draws 71.2 nA at ff_hot, against 98.5 nA with every input high, which
       the row already takes (scratch copy of the clamped bench with the
       inputs low, `signoff sim`, ff_hot). Standby went from 176.6 to
       176.8 nA.
     - Rows clamped_current and standby_current at ff_hot.
   * - 38
     - XMS1 (0.5/2 um) is not an exact quarter of the 2/2 um branch device
       because of the narrow-width effect: 0.25 to 0.34 of its current over the
       corners, highest at ff, 85 C, so a starved loop reads "not running"
       with about 27% less margin there. No failure was shown.
     - low
     - None. bias_ref is a schematic, and the ratio only sets how far the
       starved state is from BIAS_OK's threshold.
     - Rows power_on and op_converge at every corner, vref_late with ten
       samples at each corner.
   * - 39
     - The change list named MN3's terminal on B as its source in one row and
       as its drain in another.
     - low
     - Made consistent (MN3's source, XMNI's drain).
     - Text only.

Review of the shrunk bias and detector
--------------------------------------

bias_ref and vddl_detector were shrunk before they were drawn: the bias
resistor became rhigh with a smaller loop capacitor, and the divider became
thirteen units whose hysteresis switch has a gate node of its own. A reviewer
who had no part in the change read only the specification, the plan, the
sections Detector and bias and Rows added by the project of
doc/architecture_changes.md, and the cells, and ran each case on the schematic
(extracted shifter array and iso_clamp) with the project's benches or scratch
decks. It found no fault in the bias: start-up at ss and ff, 0 and 85 C, with
1 us and 100 us VDDH ramps, BIAS_OK up 0.08 to 2.9 us after VDDH at 90% and
the start-up device off afterwards; a restart after VDDH dips to 0, 0.3 and
0.5 V for 20 us; the loop's ringing at every corner (at most 8.1e-4%). The
divider lag (at most 0.059 us), the wake (at most 0.42 us), the trips over 30
samples a corner, the hold node's DC level against the leakage of its
pull-down at ff, 85 C (11 mV under VDDH) and the bank's DC solve at every
corner and at VDDH 1.32 V at ss_cold were sound too. It did not run the sf and
fs crossings, the ripple and VREF-late cases with mismatch, start-up with a
late VREF, VDDH steps over 20 mV, or anything on the layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The hysteresis gate missed the rising edge of VDDL_OK at tt and
       ff, 85 C. Its pull-down was gated from ok_n, which was still near
       0.5 V while the output gate switched VDDL_OK, so the pull-down drained
       the charge that the coupling capacitor put on the gate. At ff, 85 C
       the gate reached 0.34 V at the edge (0.94 V at ss, 0 C) and needed
       about 29 us on the hold source alone, so the switch stayed open. With
       VDDL 8 mV above the rising trip and 12 mV of 100 kHz ripple from 9 us
       after the trip, less than the 29.6 mV hysteresis, VDDL_OK fell every
       10 us, 55 edges in 300 us, and each fall collapsed and re-woke the
       bank through the clamp.
     - high
     - The pull-down and the hold source now switch on ok_b, an inverter of
       VDDL_OK, and the coupling capacitor hangs on ok_d, a second inverter,
       so the pull-down is off before the edge reaches the gate. The gate
       now stands at 1.12 V 10 ns after VDDL_OK rises at ff, 85 C, and the
       same ripple case gives one edge at every corner (scratch copies of
       the reviewer's decks).
     - Row hysteresis_ripple (bench hysteresis, every corner): VDDL_OK edges
       with VDDL parked 8 mV above the corner's own rising trip and the same
       ripple, exactly one. The circuit before the fix gave 3 edges at tt and
       55 at ff_hot on this bench, the fixed one 1 at each corner
       (`signoff sim signoff/flusi.toml hysteresis`). Mismatch is not run on
       this row.
   * - 41
     - The hysteresis was armed while VREF was late: with VREF absent the
       comparator reads VDDL present, ok_n went low and the hold source
       closed the switch although VDDL_OK was held low by the floor gate.
       At ff, 85 C with VDDL parked at 0.355 V, between the two trips,
       VDDL_OK rose about 4 us after VREF arrived, so in that sequence the
       rising trip became the falling trip (about 0.31 V at worst, inside
       the 0.30 to 0.43 V window).
     - low
     - The same change: the gate now follows VDDL_OK itself, not the
       comparator. In the reviewer's deck with the fixed cell VDDL_OK stays
       low.
     - The scratch deck above only. Row vref_late_partial_vddl parks VDDL at
       0.1 and 0.25 V, below the falling trip, so no row holds this case.
   * - 42
     - The bank's standby current at ff, 85 C, VDDL 0.5 V came to 199.1 nA,
       0.9 nA under the plan's 200 nA target, and the hysteresis gate's two
       inverters of case 40 took it to 200.0 nA.
     - low
     - The divider units went from 330 to 340 um, which gives 198.3 nA and a
       divider lag of 0.063 us at ff_hot (limit 0.3 us). Standby was not run
       with mismatch.
     - Row standby_current (300 nA) at every corner, and row divider_lag.
   * - 43
     - With VDDL absent (STBY high, inputs low, ff, 85 C) the bank draws
       133.6 nA from VDDH, against 106.2 nA with VDDL present, and about
       2.7 nA flows back into the VDDL source. A floating power-gated VDDL
       would be lifted by it. The path was not traced.
     - low
     - None yet. 133.6 nA is inside the plan's 200 nA for the current with
       VDDL absent. The return current into VDDL stays open.
     - No row. The reviewer's run of the standby bench with VDDL at 0 V
       (the bench's own figure script refuses that case, so the figure was
       read from its waveform file).
   * - 44
     - power_on at ss_cold rose from 15.84 to 17.2 us against 20 us, because
       the VREF gate's delay grows with the lower bias current of the rhigh
       resistor at ss, 0 C.
     - low
     - None. The bias resistor's length was chosen between this margin and
       the standby current at ff, 85 C (design notes, Bias reference shrink).
     - Row power_on at every corner.

The bank on the drawn detector
------------------------------

A transient run of the whole bank with all four leaves from their extraction,
which no bench of the project makes, showed this case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - With the drawn detector the bank fails the wake row at ss_cold: o2,
       vref_ok and low_n carry their wiring capacitance.
     - high
     - None yet; the bank's rows run on the detector's schematic.
     - No row; signoff/pending, bank_extracted_detector.
