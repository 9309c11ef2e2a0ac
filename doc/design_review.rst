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
