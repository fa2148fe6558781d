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
