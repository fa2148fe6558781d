.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures, their causes and fixes
.. ---------------------------------------------------------------------------

LUBRO design notes
==================

1 Failures and fixes
--------------------

Each failure met while the first cut was built is listed with its cause and the fix that was
kept. Figures are from the schematic at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Cause
     - Fix
   * - pwm_comparator
     - The comparator delay was 43 ns, because the mirror-loaded stage node swings from ground to
       a Vgs over about 27 fF.
     - Near-minimum pair, load and gain devices and a 1.5 uA tail, for 14 to 16 ns.
   * - pwm_comparator
     - A cross-coupled load for hysteresis was slower (48 to 61 ns), because the off-side node
       collapses to ground.
     - The plain mirror load was kept.
   * - pwm_comparator
     - The cell drew 2.52 uA, over its 2.5 uA budget, with a 0.5 uA follower current.
     - The follower runs at 0.25 uA with R_S of 1.12 Mohm, which keeps I_S R_S at 0.28 V.
   * - gate_driver
     - The highest duty was 0.79, because the blanking timer ran 90 ns on a 0.25 uA charge.
     - A full 0.5 uA unit charges a resized timer capacitor, for 64 ns and a duty of 0.84 at tt.
   * - error_amplifier
     - A 10u/10u mirror left the output linear only up to 1.50 V at fast_hot.
     - A 12u/8u mirror, linear to 1.53 V at fast_hot and 1.59 V at tt.
   * - error_amplifier
     - An operating point at the balance point failed every stepping method at slow_cold, and
       ngspice fell back to a transient one with C1 unsettled.
     - The offset bench takes a DC sweep, and decks that need an operating point near balance set
       itl1 higher.
   * - feedback_divider
     - rhigh units came out 4% high, because the model narrows the drawn width.
     - Unit length of 203 um for 300 kohm.
   * - bias_reference
     - The weak-inversion core could be started by the rail ramp alone, so a cut start-up leg
       would go unnoticed.
     - A 150 fF cmim holds each gate line to its own rail.
   * - bias_reference
     - One start-up pull-up drew 0.2 uA, and the kit allows no L above 10 um.
     - Six 0.3u/10u devices in series.
   * - oscillator
     - The comparator kicked the 1.2 Mohm threshold node by about 0.1 V at each reset.
     - A 150 fF cmim on the threshold node.
   * - oscillator
     - The first comparator delay was 31 ns, 6.5% of the period.
     - A 2 uA tail with a 2u/1u pair and 0.5u/0.5u load, for about 16.5 ns.
   * - oscillator bench
     - The operating point of the whole bench failed at slow_cold.
     - The bench ramps the rail from 0 V in 1 us and measures 14 cycles from 4 us.
   * - loop and loadstep benches
     - With the largest step at 20 ns or 2 ns and the kit's default tolerances, ngspice stopped
       with 'timestep too small' at an oscillator reset while the switch was on. It named the
       reference's gate line or the rectifier as the trouble node. The same reset passes with
       a 1 ns step, and it fails in a deck of the reference, oscillator, PWM comparator and driver
       alone, so the power stage is not the cause.
     - The closed-loop benches take a 5 ns largest step, and the configuration sets
       abstol=1e-10 and chgtol=1e-15 beside reltol=1e-4 and Gear integration. A lower gmin made
       the rectifier fail instead, and reltol=1e-3 failed near 40 us.

2 Departures from the plan
--------------------------

The first cut departs from the plan's budgets in the places below. None of them costs a row.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Departure
   * - Level shift V_S
     - V_S is 0.99 V at slow_cold, 0.97 V at tt and 0.95 V at fast_hot, where the plan expected
       1.12 V and 0.85 V. The PTAT rise of I_S R_S cancels most of the fall of the follower's Vgs,
       so the zero-duty level moves with V_H instead (1.46, 1.57 and 1.70 V). VC stays inside the
       amplifier's window at every corner of the loop bench (1.10 to 1.52 V). The follower's body
       is on vss, so the modulator gain is about 0.73/V_H at tt.
   * - error_amplifier current
     - 1.98 uA of its own against 1.7 uA, from a 0.25 uA bias branch beside the 1.75 uA tail. The
       whole controller draws 10.7 uA at tt against the 16 uA row.
   * - bias_reference current
     - 0.52 uA of its own, not 1.1 uA. The core runs 0.24 uA a branch with outputs of twice the
       unit. Its temperature ratios are 0.81 at -40 C and 1.23 at 105 C.
   * - Amplifier window at fast_hot
     - The gain stays above 46 dB up to 1.53 V at fast_hot, 0.07 V above VC at a duty of 0.2 where
       the plan asked for 0.1 V. The loop bench puts VC at 1.52 V there at 0.65 V input, 0.01 V below the end of that window.
   * - Start-up fault
     - With the start-up device's gate tied to its source the startup row fails at tt and
       slow_cold, but at fast_hot the core starts from leakage in 10.6 us and the row still
       passes. The planted fault is not built yet.

3 Run time of the closed-loop benches
-------------------------------------

The loop and load-step decks simulate 225 us and 200 us of the whole controller with the bench
power stage. About 500 time points are taken in each switching cycle, most of them at the clock,
gate and switch-node edges, and each point evaluates 112 PSP transistors. The CPU time of every
long run was read from the process table every 5 s during one whole run of .ci/run on a clean
clone, with eight runs sharing the 8 cores. The whole of .ci/run took 24.7 minutes of wall time.
The loop deck at tt and 0.5 V took 643 s when it was run on its own under /usr/bin/time, while
five other runs shared the machine.

The table lists the CPU time of each long run, one thread each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - loop, 0.35 V
     - 723 s
     - 758 s
     - 773 s
   * - loop, 0.5 V
     - 701 s
     - not run in CI
     - not run in CI
   * - loop, 0.65 V
     - 737 s
     - 984 s
     - 787 s
   * - loadstep, 0.5 V
     - 625 s
     - 778 s
     - 664 s

Every loop run exceeds the 10 minutes that the plan allowed on one thread, and the longest
(slow_cold, 0.65 V) takes 16.4 minutes. The time is spent in the transistor models at the
switching edges, and a larger time step fails to converge at the oscillator reset (section 1).
Merging parallel unit devices into multi-finger devices and a looser truncation tolerance
(trtol=15 cut the power stage's time points by a quarter when it was run alone) are the next
steps. Both need a full rerun of the corners before they are taken.

4 Operating point of the closed-loop benches
--------------------------------------------

ngspice finds no operating point at the start of the loop, load-step, quiescent and driver
benches, whose reference can rest at zero current, and falls back to a transient one, which
signoff notes. The loop and load-step benches start with the rail at 0 V and the pre-charge ramp
starts the reference through its start-up leg. Every figure of these benches is taken after the
reference runs: the closed-loop figures after the release at 25 us, the quiescent current from
10 us and the driver figures from 5 us.

5 Crossing runs
---------------

Each block's shortest bench and the closed loop were run once outside CI at the crossings that
the specification's ranges allow, on the schematic after the F1 and F2 repairs and before the
core was drawn. The corners are in corners/crossings.toml, and `make crossings` repeats the runs
(about 40 minutes on 8 cores). The loop runs at ff and -40 C, 0.65 V, and the load-step runs were
made after the closed-loop decks were changed to start from rest (section 1).

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Crossing
     - MOS
     - Rail
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.6 V
     - 105 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.6 V
     - 105 C
     - bcs
   * - ff_cold
     - ff
     - 2.0 V
     - -40 C
     - bcs
   * - tt_wcs
     - tt
     - 1.8 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 1.8 V
     - 27 C
     - bcs

The closed loop regulates at every crossing. The table gives the loop bench's figures
(`signoff sim corners/crossings.toml loop --corner CROSSING --at vin=0.35,0.65 --schematic`).

.. list-table:: Closed loop at the crossings (schematic)
   :header-rows: 1
   :widths: 14 8 13 13 13 13 13 13

   * - Crossing
     - Input
     - Window error
     - Last 20 cycles
     - VC
     - Least idle
     - Margin estimate
     - Efficiency
   * - ss_hot
     - 0.35 V
     - +0.05%
     - +0.05%
     - 1.22 V
     - 240 ns
     - 76 deg
     - 62.6%
   * - ss_hot
     - 0.65 V
     - +0.07%
     - +0.08%
     - 1.49 V
     - 409 ns
     - 76 deg
     - 67.4%
   * - ff_cold
     - 0.35 V
     - +0.44%
     - -0.02%
     - 0.90 V
     - 31 ns
     - 76 deg
     - 54.5%
   * - ff_cold
     - 0.65 V
     - -0.02%
     - +0.03%
     - 1.14 V
     - 233 ns
     - 76 deg
     - 59.4%
   * - tt_wcs
     - 0.35 V
     - -0.01%
     - +0.02%
     - 1.09 V
     - 232 ns
     - 76 deg
     - 61.1%
   * - tt_wcs
     - 0.65 V
     - +0.01%
     - +0.04%
     - 1.31 V
     - 399 ns
     - 74 deg
     - 64.9%
   * - tt_bcs
     - 0.35 V
     - +0.12%
     - +0.01%
     - 1.01 V
     - 92 ns
     - 76 deg
     - 59.0%
   * - tt_bcs
     - 0.65 V
     - +0.03%
     - +0.06%
     - 1.29 V
     - 239 ns
     - 76 deg
     - 62.4%

The load step at 0.5 V was run at the two crossings that take the most idle time
(`signoff sim corners/crossings.toml loadstep --corner ff_cold,tt_bcs --schematic`). At ff_cold
the droop is 0.46%, the ripple 0.38% and the least idle time 95 ns. At tt_bcs they are 0.55%,
0.46% and 100 ns. The output never left the 2% band, and no ringing was found.

The start-up and driver benches were run at all five crossings
(`signoff sim corners/crossings.toml startup driver --corner ss_hot,ff_hot_low,ff_cold,tt_wcs,tt_bcs
--schematic`). The first full-swing clock edge comes 5.08 to 5.51 us after the rail ramp starts
(tt_wcs slowest), and the highest duty lies between 0.82 (tt_wcs) and 0.89 (ff_hot_low), inside the
0.75 to 0.92 of driver_max_duty. The PWM comparator's delay in the driver bench is 9.6 to 11.2 ns.

The error amplifier's window was measured at every corner and crossing by benches/window.sp
(`signoff sim corners/crossings.toml window --corner CORNER --schematic`, one corner a run), as the
range of VC over which the gain from FB stays above 46 dB on the loop's own 1.8 V rail.

.. list-table:: Amplifier window (schematic)
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Lowest VC
     - Highest VC
     - Peak gain
   * - tt
     - 0.67 V
     - 1.62 V
     - 51.2 dB
   * - slow_cold
     - 0.56 V
     - 1.67 V
     - 52.3 dB
   * - fast_hot
     - 0.80 V
     - 1.56 V
     - 49.5 dB
   * - ss_hot
     - 0.72 V
     - 1.58 V
     - 50.3 dB
   * - ff_cold
     - 0.65 V
     - 1.66 V
     - 51.6 dB
   * - tt_wcs
     - 0.66 V
     - 1.63 V
     - 51.2 dB
   * - tt_bcs
     - 0.67 V
     - 1.62 V
     - 51.1 dB
