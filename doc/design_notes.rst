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
