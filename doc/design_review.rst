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
       (doc/records/highest_load.csv). At 0.35 V the output holds 4% to 0.41 to 0.68 mA and stays
       discontinuous to 0.32 to 0.38 mA over the corners, so 10 kohm with the sink (0.36 mA) is
       at the edge of continuous conduction there. Row output_full_load (E5). Datasheet
       section 9.
   * - R4
     - The AC stability bench put an averaged modulator between IP blocks.
     - medium
     - Phase margin is estimated from the overshoot of cycle means after a load step on the
       transistor loop.
     - Rows loop_phase_margin and load_step_phase_margin, estimated by a fitted loop since D2.
       Unit tests in tests/test_margin.py.
       Outside CI, the loop gain by tones on the reference: 65.8 degrees at 25.2 kHz on the
       transistors and 68.3 degrees at 23.9 kHz on the model at tt, 0.5 V (`make records`,
       `make stability`).
   * - R5
     - The oscillator comparator lost its common mode at 105 C on a 1.6 V rail with V_H of 1.01 V.
     - medium
     - V_H near 0.6 V with a PMOS input pair.
     - Row frequency at fast_hot, 1.6 V (2.324 MHz on the oscillator of D1). The oscillator bench
       at ss, 1.6 V, 105 C, run outside CI on that oscillator, gave 1.609 MHz.
   * - R6
     - Crossover spread 4 to 5 times with R1 in rhigh, about 43 degrees at the ends.
     - medium
     - R1 in rppd like the reference resistor, zero near 3 kHz, C2 pole near 150 kHz.
     - Row loop_phase_margin at fast_hot, 0.35 V, and load_step_phase_margin at slow_cold.
   * - R7
     - One reset pulse could not set both the period error and the maximum duty.
     - medium
     - A set blanking in gate_driver limits the duty. The oscillator pulse only discharges the
       ramp.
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
     - The sinusoid fit was replaced by the fit of the known loop structure (D2). Unit tests
       test_estimate_is_close_or_low and test_a_40_degree_loop_fails_the_45_degree_rows, on
       synthetic loops of known margin down to 35 degrees.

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

4 Review of the signed-off revision
-----------------------------------

The revision that first passed every configuration was read again as at a tape-out review: its
netlists, benches, waveforms and GDS, and the way a new user meets the project. The sign-off held,
but the cases below would not pass such a review. Each was repaired in the revision that follows
it, and each drawn block that changed was drawn again and passed its configuration again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Oscillator mismatch. With the kit's mismatch on the extracted oscillator at tt (24 seeds)
       the frequency had a sigma of 5.2%, from -10.5% to +11.5%. The comparator's 2u/1u pair and
       0.5u/0.5u load gave about 4% alone and the single 2u/4u mirror units about 1.8%, so about
       8% of parts fell outside 1.5 to 2.5 MHz at slow_cold and at fast_hot on a 1.6 V rail.
     - high
     - Pair 8u/1u and load 0.5u/2u, I_c and I_th as two 2u/8u halves each placed A B diode B A,
       tail and gain pull-up at 2.5 uA, R_th re-centred at 264 um segments on the extracted cell.
       Three attempts are recorded in the design notes, section 8.1.
     - The project's row frequency_mismatch of signoff/oscillator.toml: the frequency at 3 sigma
       about its mean, 30 fixed-seed samples, at slow_cold and fast_hot on a 1.6 V rail, within
       1.5 to 2.5 MHz. The CI run of revision 659a38a gives 1.565 to 2.380 MHz at 3 sigma
       (sigma 1.52% at slow_cold and 0.82% at fast_hot), 4.3% and 4.8% inside the limits.
   * - D2
     - Phase margin read high. 8 of the 10 margin figures of the CI run were the 76.35 degrees that
       means no ringing was found, and on a synthetic loop with the 6 kHz zero the estimate read
       44.2 degrees for a true 37.5 and 59.7 for a true 43.0, so a loop near 40 degrees would have
       passed both 45 degree rows. The unit tests still modelled the 3 kHz zero.
     - high
     - The cycle means after the step are fitted to the closed-loop response of a loop of the known
       structure (integrator, R1 C1 zero, C2 pole, converter pole, a delay of 0 to 1.5 cycles),
       and the lowest margin among the fits near the best, less two standard errors, is the
       figure. A response the fit cannot explain gives no figure.
     - Rows loop_phase_margin and load_step_phase_margin. Unit tests in tests/test_margin.py on
       synthetic loops with the 5.85 kHz zero, crossovers of 10 to 50 kHz and margins of 35 to 70
       degrees, within 0.7 degrees of the truth. Outside CI, tones at tt, slow_cold and
       fast_hot read 0.8 to 3.4 degrees above the estimate (design notes, section 8.2).
   * - D3
     - No substrate ties near the resistor bodies and pairs. The farthest point of a resistor body
       from a tie was 303 um for R1, 275 um for R_th, 210 um for the divider and 197 um for R_S,
       and the amplifier's pair had ptap strips above and below only, while every run takes the
       substrate as ideal vss beside the 600 um switch. Metal4 spines covered parts of matched
       gates, the amplifier's tail diode was 3.4 um off centre, the mirrors had no end dummies,
       the pair's schematic gave ng=10 against four drawn fingers, and no fill exclusion was
       drawn.
     - medium
     - Ptap strips along both long sides of every string, closed ptap rings about the pair and both
       comparator cores, Metal4 kept off matched gates, the tail diode centred, end dummies in
       every matched row, the pair's schematic as drawn, and fill exclusion (NoMetFiller on the
       metals, nofill on GatPoly and Activ clear of the devices).
     - DRC, LVS and the row of each block's configuration, and every row of signoff/lubro.toml on
       the extracted blocks. The farthest point of a resistor body from a tie is now 5.2 to 9.7 um,
       and no Metal4 lies over a matched gate (design notes, section 8.3).
   * - D4
     - The quiescent bench never switched (VC at the rail, FB at VREF) and never checked that the
       controller ran, so a dead reference would have passed row 5.
     - medium
     - The bench counts 20 clock edges in its window and 10 gate edges in a second window in which
       VREF lies 30 mV above FB, and gives no figure without them. It prints the current while
       switching at the highest duty beside the idle current.
     - Row quiescent_current. At tt it gives 11.33 uA with the clock at 1.938 MHz, and 11.39 uA while
       switching at the highest duty.
   * - D5
     - idle_ns covered cycles 150 to 200 only. At fast_hot, 0.35 V, six cycles after the release
       ran continuous with 1.5 ns of idle time and VC at 0.743 V, and the datasheet called every
       specified case discontinuous.
     - medium
     - idle_ns is taken from the release to the end of the run in both closed-loop benches, and
       the datasheet says where the converter runs continuous.
     - Unit tests test_least_idle_time_is_the_shortest_cycle_after_release and
       test_least_idle_time_from_release_in_the_load_step. The least idle time is now 1.3 ns at fast_hot, 0.35 V, against 53 to
       293 ns at the other loop cases, and the datasheet (sections 4 and 9) says so.
   * - D6
     - With a recovery time of 0, the load-step ripple window started at the step, so
       load_step_ripple read the droop (0.43 to 0.52%) and not the ripple after it.
     - medium
     - The ripple window opens after the droop's lowest point, and the droop is taken from the
       mean of the 20 cycles before the step.
     - Row load_step_ripple. Unit tests test_ripple_window_opens_after_the_lowest_point and
       test_droop_is_taken_from_the_settled_mean_before_the_step. The figure is 0.45 to 0.48%. The window after the lowest point still
       holds the cycle means' recovery along the R1 C1 tail, so it bounds the ripple from above
       (design notes, section 8.2).
   * - D7
     - A new user met these faults: `make` stopped on a system Python that refuses pip installs;
       `make plots` rewrote two PNGs without their transistor points; the model accepted an input
       of 2.5 V (3187.95% efficiency), reported a falling rail at 0.2 V as settled and took a flag
       as a frequency; the main job printed one comma-separated line and called rows met on the
       schematic; records carried dirty revisions; the datasheet lacked ratings and pin ranges; and
       `make bench` could not limit its parallel runs.
     - medium
     - `make` builds build/venv and prints each figure with its unit and netlist; plots write
       nothing unless every figure can be drawn; the model refuses parameters and conditions
       outside its checked range and a rail that has not settled; records were made again from a
       committed revision; the datasheet gained the missing sections; JOBS sets the cores.
     - Unit tests in tests/test_model_run.py, tests/test_plots.py and tests/test_summary.py.
       Datasheet sections 3 to 5.
   * - D8
     - CI took 48 minutes of wall time and 242 CPU-minutes on 8 cores, which would not finish on
       2 cores within the 120-minute limit. The planted threshold fault alone cost three long
       transistor loops in the model bench.
     - high
     - The model bench stops after its oscillator deck when the clock lies outside the model's
       checked range, so the threshold fault costs three short decks. The oscillator bench runs
       9 us, the loop's step follows the 205th clock edge and the run stops 60 us later, and the
       load-step record is 15 us shorter. Looser tolerances stopped with 'timestep too small' and
       were not kept.
     - .ci/run prints the CPU time of the whole run. The CI run of revision 659a38a took 244.9 CPU-minutes and 56.2 minutes
       of wall time while sharing the machine with the records, so the aim of 150 CPU-minutes is
       not met. The new mismatch row added about 22 CPU-minutes (design notes, section 3).

5 Review of the modes
---------------------

The plan of burst mode and cold start was reviewed by hand arithmetic and small cycle
calculations of the bench power stage before any of it was built. Each finding was fixed in the
plan. None of the parts is built yet, so nothing covers these cases at this revision, and each
planned part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A duty threshold never entered burst at 0.35 V, because 100 kohm there needs a duty of 0.22
       to 0.29, about what 10 kohm needs at 0.65 V.
     - high
     - Burst mode works on peak current. A pulse timer on vin holds every pulse to at least 2.0
       to 3.0 mA, and a burst comparator sleeps while the PWM level is above V_H.
     - Not built yet. Planned: burst_peak, light_output, light_ripple and light_efficiency.
   * - M2
     - Hand-over at 1.65 V saturated the amplifier's tail and overshot the rail by about 2.8% at
       0.65 V.
     - medium
     - rail_good rises at 1.74 V and falls at 1.5 V.
     - Not built yet. Planned: handover at 0.35 and 0.65 V with release_overshoot after it.
   * - M3
     - An unregulated start-up pump that makes 1.4 V at 0.35 V makes about 2.6 V at 0.65 V,
       past the LV device rating.
     - high
     - The pump regulates vstart to at most 1.45 V, and no LV device may see more than 1.5 V.
     - Not built yet. Planned: pump_start at 0.35 and 0.65 V with the largest LV terminal voltage.
   * - M4
     - The sleep budget left out the rail detector and gave the burst comparator no tail current,
       6.9 to 7.4 uA against a 6.5 uA row.
     - medium
     - Both comparators take 0.25 uA bias lines, and the row is 7.5 uA.
     - Not built yet. Planned: sleep_current at every corner, and the fault burst_inputs_swapped.
   * - M5
     - The new rows would have doubled the CPU time of CI, to about 240 minutes on 2 cores.
     - high
     - Long new rows run at typical in CI and their other corners are records. The model bench
       refuses out-of-range parameters before its long loop.
     - The refusal is built (model bench and model/run.py, tests in tests/test_model_bench.py).
       The rows are not built yet.

6 Review of the repaired revision
---------------------------------

The revision that landed the repairs of section 4 was run again from a clean clone, and its
repaired cells, layout script and benches were read. The margin estimate was tried on loops that
its tests did not use, and the oscillator was extracted again with all its wiring. Four cases would
still have stopped a tape-out review. Each is repaired in the revision that follows it. E5 was
found later, in the closed loop at 0.35 V with the sink.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The oscillator and the PWM comparator drew the kit's metal nofill datatypes, which Magic
       reads as obstructions, so wiring under them was not extracted (stage 0.26 fF instead of
       2.29 fF). With the wiring extracted the comparator delay rose from 17.3 to 21.8 ns at tt,
       the band fell to 1.603 to 2.273 MHz, and the mismatch row's low end to 1.529 MHz at
       3 sigma. DRC and LVS still passed.
     - high
     - One fill-exclusion helper for every block: NoMetFiller on the metals, Activ and GatPoly
       nofill only 1 um or more from devices and resistor bodies. R_th re-centred at 257 um
       segments on the corrected extraction.
     - tests/test_layout.py, which fails on any metal nofill and on Activ or GatPoly nofill near a
       device. A table of extracted net capacitance against the drawn wire for each block (design
       notes, section 9.1). Rows frequency and frequency_mismatch on the corrected extraction.
   * - E2
     - The comparator delay spread with mismatch from 12 to 55 ns at slow_cold and set most of the
       frequency's sigma, so a second draw of 30 samples left 0.5% of room at 3 sigma.
     - medium
     - R_th re-centred so that both ends of the row have the same room (4.3% and 4.5%). The
       delay spread itself was not reduced, and a second draw still leaves 1.4% at slow_cold
       (design notes, section 9.2).
     - Row frequency_mismatch, and the second draw outside CI. Open: a comparator whose offset
       does not enter the period.
   * - E3
     - The margin estimate read high under a slow drift before the step (44 degrees read 48.1 and
       49.1, and 40 degrees at 10 kHz read 45.3, passing the 45 degree rows) and with a
       right-half-plane zero at twice the crossover (40 degrees read 50.3). The typical loop at
       0.5 V was refused, so `make` failed on a fresh clone.
     - high
     - The R1 C1 zero is held to its corner range, and a drift and a right-half-plane zero are
       fitted as separate families. The fit reads through a drift and refuses a right-half-plane
       zero within ten crossovers. Standard errors are capped at the spread of their bounds.
     - Unit tests in tests/test_margin.py for the four cases (each reads low or is refused) and the
       typical loop record, and the project's rows main_output, main_phase_margin and
       main_release_overshoot, which judge in CI the run of the main job. `make` names the loop
       run's folder (build/signoff/main), and tests/test_summary.py checks that the main job's
       summary reads it.
   * - E4
     - The model bench ran its own transistor loop at 0.5 V at each corner, repeating the first
       75 us of the load-step run, and CI took 231.7 CPU-minutes, more than a 2-core machine can
       finish in 120 minutes. Its agreement row compared settled levels only, which the reference,
       the divider and the offset set, so it tested no dynamics.
     - high
     - One load-step command bench runs the parameter decks, the transistor load step and the
       model through the same release and step. It stops before the transistors only for a clock
       outside 1.5 to 2.5 MHz and exits non-zero on a stopped run. itl4=300 lets the extracted
       core at slow_cold run through. Three looser tolerance settings were tried on the long runs;
       two stopped with 'timestep too small' and the third moved the margin by up to 8.8 degrees,
       so none was kept.
     - Rows model_agreement (locked, now read from the load-step bench), model_droop and
       model_step at every corner. The CPU time of the whole CI run is printed at its end and
       recorded in the design notes, section 9.5: 221.3 CPU-minutes at revision 67938b2, so the
       aim of 150 is not met and CI still does not fit a 2-core machine.
   * - E5
     - 0.35 V, 10 kohm and the 180 uA sink at ff, -40 C: the blanking held the duty to 0.829 at
       2.36 MHz, and the output fell 5.56%.
     - high
     - RC blanking timer, ceiling 0.878 to 0.887.
     - Row output_full_load, `make full-load`.
