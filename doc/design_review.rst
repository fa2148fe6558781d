.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their coverage
.. ---------------------------------------------------------------------------

LUBRO design review
===================

1 Findings
----------

The plan was reviewed before any design work by reviewers who worked concrete cases by hand and
reported only faults they could show. Each finding below was fixed in the plan. The last column
names the bench, row or unit test that covers it, and says so where nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 125 us closed-loop run ends before cycle 200 at slow_cold (148 us) and at 1.5 MHz (158 us),
       so rows 1 and 2 had no window.
     - high
     - The window counts clock edges after release, the loop bench runs 225 us, and fewer than
       200 edges give no figure.
     - Row output_every_corner at slow_cold. Unit tests
       test_window_counts_edges_after_release_at_one_and_a_half_megahertz and
       test_window_refuses_a_run_that_ends_before_cycle_200.
   * - R2
     - fast_hot, 0.35 V: with losses the duty is 0.62, and VC had to reach 0.88 V against an
       amplifier floor of 0.80 V.
     - high
     - V_H near 0.6 V at 27 C and V_S = Vgs + I_S R_S, so the zero-duty level stays near 1.6 V.
     - Row output_every_corner at fast_hot, 0.35 V, where the loop bench prints VC at 1.10 V and
       an idle time of 65 ns. The crossing runs of the loop have not been made yet.
   * - R3
     - 0.35 V with the 180 uA sink needs continuous conduction and has no operating point.
     - high
     - Stability rows cover only the specified cases. The datasheet takes the highest load from
       the model.
     - `make sweep` runs the model over 0.30 to 0.70 V and down from 10 kohm at every corner
       (doc/records/highest_load.csv). At 0.35 V the output holds 4% to 0.44 to 1.08 mA and stays
       discontinuous to 0.32 to 0.44 mA over the corners, so 10 kohm with the sink (0.36 mA) is
       at the edge of continuous conduction there. Datasheet section 9.
   * - R4
     - The AC stability bench put an averaged modulator between IP blocks.
     - medium
     - Phase margin is estimated from the overshoot of cycle means after a load step on the
       transistor loop.
     - Rows loop_phase_margin and load_step_phase_margin. Unit tests in tests/test_margin.py.
       Outside CI, the loop gain by tones on the reference: 65.8 degrees at 25.2 kHz on the
       transistors and 68.3 degrees at 23.9 kHz on the model at tt, 0.5 V (`make records`,
       `make stability`).
   * - R5
     - The oscillator comparator lost its common mode at 105 C on a 1.6 V rail with V_H of 1.01 V.
     - medium
     - V_H near 0.6 V with a PMOS input pair.
     - Row frequency at fast_hot, 1.6 V (2.33 MHz). The oscillator bench at ss, 1.6 V, 105 C,
       run once outside CI, gave 1.59 MHz.
   * - R6
     - Crossover spread 4 to 5 times with R1 in rhigh, about 43 degrees at the ends.
     - medium
     - R1 in rppd like the reference resistor, zero near 3 kHz, C2 pole near 150 kHz.
     - Row loop_phase_margin at fast_hot, 0.35 V, and load_step_phase_margin at slow_cold.
   * - R7
     - One reset pulse could not set both the period error and the maximum duty.
     - medium
     - A 60 ns set blanking in gate_driver limits the duty. The oscillator pulse only discharges
       the ramp.
     - The oscillator bench prints pulse_ns. The driver bench prints duty_max, held by the
       project's row driver_max_duty at every corner.
   * - R8
     - 8.3 mV random plus 3.6 mV systematic offset exceeds 10 mV, and a sigma from 30 samples is
       uncertain by 13%.
     - medium
     - Random budget 7 mV at 3 sigma and systematic 1.5 mV. The offset bench prints both.
     - Row offset_3sigma. One 300-sample run outside CI gave a mean of 0.79 mV and 4.4 mV at
       3 sigma about it.
   * - R9
     - A gm of 25 uS needs a 1.7 uA tail, more than the amplifier had.
     - low
     - 1.7 uA for the amplifier, 12.6 uA in the whole budget.
     - Row quiescent_current.
   * - R10
     - The idle time was stated as 180 ns, but it is 106 ns at fast_hot, 0.35 V.
     - low
     - The corrected duty table, every case discontinuous.
     - The loop bench prints idle_ns, 65 ns at fast_hot, 0.35 V, so the case stays discontinuous
       with less idle time than the corrected table gives.

2 Second review
---------------

A second reading of the plan found two more cases. Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The EN switch pulls up VC alone, so C1 holds about 0.6 V at release. VC then falls below the
       zero-duty level, the duty jumps near 0.85 and the output overshoots by more than 4%.
     - high
     - A second PMOS shorts R1 while EN is low, so C1 charges to the rail with VC.
     - The loop bench prints release_peak_pct, held by the project's row release_overshoot at
       typical.
   * - C2
     - A loop with under 30 degrees rings about a slowly recovering droop and never overshoots its
       final value, so the overshoot relation read 76 degrees.
     - high
     - The cycle means after the step are fitted with a slow exponential plus a damped sinusoid, and
       the damping is taken from the sinusoid alone.
     - Unit test test_ringing_hidden_under_a_slow_recovery_is_found, on a synthetic loop of known
       margin.

3 Review of the first cut
-------------------------

The first cut was read again against its own runs before the core was drawn. Four cases were
found. The crossing runs named in the last column are recorded in the design notes, section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - After release the output dipped to 1.738 V and climbed back along a tail of about 50 us
       from the R1 C1 zero near 3 kHz (tt, 0.35 V: 1.787 V in the window, 1.798 V at the end). The
       -0.71% of output_typical and the 0.57 to 0.71% of load_step_ripple were this tail.
     - medium
     - R1 raised to 735 kohm (six rppd segments) and C1 cut to 37 pF (five plates, against
       fifteen), which puts the zero near 6 kHz. C2 cut to 1 pF keeps its pole well above the
       highest crossover. The loop and load-step benches print late_error_pct, the mean of the
       last 20 cycles, beside the window figure.
     - Rows output_typical, load_step_ripple, loop_phase_margin and load_step_phase_margin at every
       corner. On the schematic the window error fell to 0.15% at most and the ripple to 0.53% at
       most, and the margin estimates stayed at 69 degrees or more.
   * - F2
     - VC sat at 1.52 V at fast_hot, 0.65 V, against a high-gain window that ended at 1.53 V.
     - medium
     - The level shift V_S lowered by about 0.1 V (R_S from 1.12 to 0.56 Mohm), which moves every
       VC down by about 0.14 V. The window is measured by benches/window.sp (gain of 46 dB).
     - The loop bench's vc_window_v against the window bench, at every corner and crossing
       (design notes, section 5).
   * - F3
     - The frequency band had 7% at each end on the schematic, and extraction adds ramp and
       comparator capacitance.
     - low
     - Extraction lowered the band to 1.53 to 2.22 MHz. The R_th segments were shortened from
       296 to 281 um, for 1.61 to 2.32 MHz on the extracted oscillator, 7.1% from each limit.
     - Row frequency of signoff/oscillator.toml and of signoff/lubro.toml, on the extracted
       oscillator at every corner and rail.
   * - F4
     - The idle time was 65 ns at fast_hot, 0.35 V, and a fast cold corner or low passives could
       take the rest of it.
     - medium
     - None needed. The least idle time over the corners and crossings is 31 ns (ff, -40 C, bcs
       passives, 0.35 V), so every specified case stays discontinuous.
     - The loop and load-step benches print idle_ns. Crossing runs of the loop at ff -40 C and tt
       with bcs passives, and of the load step at both.
