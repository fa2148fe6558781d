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

   * - loop bench
     - At ff and -40 C with 0.65 V input ngspice found no operating point with the rail at 0 V, and
       its transient fallback stopped with 'timestep too small' (crossing run).
     - The loop and load-step decks start from rest with uic. Every node at zero is the state that
       the pre-charge ramp starts from, and the same crossing then ran through.
   * - error_amplifier
     - The zero near 3 kHz left a 50 us tail after release and after a load step (review finding
       F1).
     - R1 of 735 kohm and C1 of 37 pF put the zero near 6 kHz, with C2 of 1 pF.
   * - pwm_comparator
     - VC reached 1.52 V at fast_hot, 0.65 V, against a window ending at 1.53 V (F2). With R_S cut
       to 0.70 Mohm VC still reached 1.49 V at ss and 105 C, 0.65 V, 0.09 V below that crossing's
       window top of 1.58 V.
     - R_S of five 220 um segments (0.56 Mohm), which lowers every VC by about 0.19 V against the
       first cut.

   * - loop bench, extracted core
     - At slow_cold, 0.35 V, ngspice stopped at 165.4 us with 'timestep too small', naming the
       start-up leg's sense node (kick) of the extracted reference. The failure is numerical. The
       same deck rerun alone failed at the same instant, and small changes moved it elsewhere or
       cleared it (a 20 fF load on kick passed, a 4 ns largest step failed at the rectifier, a
       1e10 ohm shunt failed at the rectifier at 100 us).
     - The configuration adds rshunt=1e12, a 1e12 ohm shunt from every node to ground (1 pA per
       volt), with which that run passed. The whole configuration was then run again with it.
   * - loop and loadstep benches, corrected extraction
     - In CI on the extracted core with the wiring restored (section 9.6), ngspice stopped with
       'timestep too small' at slow_cold twice: the loop at 0.35 V at 197.7 us in the start-up
       kick node, and the load step at 0.5 V at 131.3 us in the rectifier. The planted
       threshold_resistor_halved then read as failing without the fault too. Both decks, rerun
       alone with itl4=100, stopped at the same instants.
     - The configuration sets itl4=300, the Newton iterations a time point may take before
       ngspice cuts its step (default 10). Both runs then ran through. The loop at tt, 0.5 V run
       with itl4=100 gave every figure of the CI run to the last digit. The whole configuration
       was then run again with itl4=300.
   * - main job (`make`)
     - On a fresh clone with an empty HOME, `make` ran the loop at tt, 0.5 V and then stopped with
       'no such figure list': without --out, signoff sim writes its runs to
       build/signoff/lubro.sim.loop, and the summary read build/signoff/lubro, which only
       `signoff run` writes.
     - The Makefile names the run's folder (build/signoff/main) for both, and
       tests/test_summary.py checks in a dry run of make that the summary reads the folder that
       the run writes.

   * - gate_driver
     - At 0.35 V with 10 kohm and the 180 uA sink, ff at -40 C lost the rail (-5.56%). The highest
       duty was 1 less a fixed blanking time times the clock frequency, so it was lowest (0.829)
       at the fastest clock, and the blanking's share of the period grew as the temperature fell.
     - The blanking timer is an RC of rppd and cmim from the rail, so the blanking scales with
       C_r R_th as the period does, and the highest duty is 0.878 to 0.887 at the seven corners
       of section 10.
   * - loop bench, 0.35 V with the 180 uA sink
     - At tt and -40 C ngspice stopped at 142.0 us with 'timestep too small' in the rectifier,
       where the blanking ended with the rectifier still carrying 1 mA.
     - itl4=1000. The run then went through, as it did with a 1 ns largest step, abstol 1e-11 or
       gmin 1e-11, and the four runs agreed within 0.002% of the output.
   * - margin estimate
     - In the CI run of bc2654a the loop at fast_hot, 0.35 V gave no margin: a converter pole left
       a hair inside its bound carried its whole spread into the crossover and the zero, and the
       standard error read 6.7 degrees.
     - The bounds enter the covariance as information (section 10.4). The record reads 55.7
       degrees and is a test case.

2 Departures from the plan
--------------------------

The first cut departs from the plan's budgets in the places below. None of them costs a row.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Departure
   * - Level shift V_S
     - V_S is 0.88 V at slow_cold, 0.84 V at tt and 0.78 V at fast_hot (driver bench, extracted
       comparator), where the plan expected 1.12 V and 0.85 V. The PTAT rise of I_S R_S cancels
       most of the fall of the follower's Vgs, so the zero-duty level moves with V_H instead. R_S
       was cut twice (F2 and section 1) to keep VC 0.1 V inside the amplifier's window at every
       corner and crossing. The follower's body is on vss, so the modulator gain is about
       0.73/V_H at tt.
   * - error_amplifier current
     - 1.98 uA of its own against 1.7 uA, from a 0.25 uA bias branch beside the 1.75 uA tail. The
       whole controller draws 10.7 uA at tt against the 16 uA row.
   * - bias_reference current
     - 0.52 uA of its own, not 1.1 uA. The core runs 0.24 uA a branch with outputs of twice the
       unit. Its temperature ratios are 0.81 at -40 C and 1.23 at 105 C.
   * - Amplifier window
     - VC lies between 0.93 V (fast_hot, 0.35 V) and 1.40 V (ss and 105 C, 0.65 V) on the extracted
       core, against windows of 0.80 to 1.56 V and 0.72 to 1.58 V there (section 5). The least
       distance to a window end is 0.13 V.
   * - Start-up fault
     - With the start-up device's gate tied to its source (the planted fault startup_leg_cut) the
       start-up rows fail at tt and slow_cold, but at fast_hot the core starts from leakage in
       12.9 us on the extracted reference and the row still passes there. The fault is caught by
       the two other corners.

3 Run time of the closed-loop benches
-------------------------------------

The loop and load-step decks simulate the whole controller with the bench power stage, the five
drawn blocks taken from their extracted netlists (137 transistors and about 400 extracted
capacitors). About 700 time points are taken in each switching cycle at tt, 0.35 V, and about 60%
of them fall in the 40 ns of the clock pulse and the gate edges, where steps of 10 to 100 ps are
taken. Matrix loading, the PSP and r3_cmc device evaluation, takes 85% of the time, the
factorisation 9%.

The loop bench's 18 uA step now follows the 206th clock edge after the release, counted by bench
logic on ideal probes of the clock and EN, and the run stops 60 us after the step. The step no
longer waits for the slowest corner, which shortens the run by about 15% at tt and 23% at
fast_hot. The load-step record ends 85 us after its step instead of 100 us.

The CPU time of every long run was read from the process table every 5 s during the CI run of
revision 659a38a on a clean clone. That run shared the 8 cores with the records of section 8
(about six more long runs), which raises the CPU time of each run by roughly a fifth against a run
alone, so the table is an upper figure.

.. list-table:: CPU time of each long run, extracted core, one thread each
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - tt
     - slow_cold
     - fast_hot
   * - loop, 0.35 V
     - 853 s
     - 867 s
     - 810 s
   * - loop, 0.5 V
     - 844 s
     - not run in CI
     - not run in CI
   * - loop, 0.65 V
     - 849 s
     - 845 s
     - 819 s
   * - loadstep, 0.5 V
     - 776 s
     - 714 s
     - 892 s

The whole .ci/run of that revision took 244.9 CPU-minutes and 56.2 minutes of wall time, which
misses the 150 CPU-minutes aimed at. The planted threshold fault now costs three oscillator decks
of the model bench instead of three long loops, and the oscillator bench runs 9 us instead of
15 us, but the new mismatch row adds 60 oscillator runs (about 22 CPU-minutes) and the ten long
runs and three model-bench loops still take about 170 CPU-minutes between them.

Looser tolerances were tried on the loop at tt, 0.35 V, and at other corners, to find a faster
setting that keeps the figures. The table lists the attempts. Every figure moved by less than
0.001% of the output where the run finished, but each setting looser than reltol 2e-4 stopped
with 'timestep too small' somewhere, naming the rectifier or the reference's start-up node, so
the closed-loop configuration keeps reltol 1e-4 and chgtol 1e-15. reltol 2e-4 finished both of
its runs, but it was tried at two of the thirteen long runs only, it lies next to a setting that
stopped at slow_cold, and its 22% would still leave CI near 190 CPU-minutes.

.. list-table:: Tolerance attempts on the loop bench (extracted core, CPU time against 996 s)
   :header-rows: 1
   :widths: 40 30 30

   * - Setting
     - Runs
     - Result
   * - reltol 2e-4
     - tt 0.35 V, slow_cold 0.35 V
     - both finished, 775 and 656 s
   * - reltol 2e-4, chgtol 1e-14
     - tt 0.35 V
     - stopped at 49 us in the rectifier
   * - reltol 3e-4
     - tt, slow_cold and fast_hot at 0.35 and 0.65 V
     - tt and fast_hot finished (655 to 768 s), both slow_cold runs stopped near 206 and 211 us
   * - reltol 5e-4
     - tt 0.35 V
     - stopped at 167 us in the rectifier, 402 s
   * - reltol 1e-4, trtol 14
     - tt 0.35 V
     - finished, 715 s, not tried at the other corners
   * - reltol 1e-4 with KLU
     - tt 0.35 V
     - finished, 885 s, slower

reltol 3e-4 in the oscillator's own configuration also stopped one of 90 oscillator runs (a tt
sample), so that configuration keeps 1e-4 too.

4 Operating point of the closed-loop benches
--------------------------------------------

The loop and load-step benches start from rest (uic), with every node at 0 V, because no operating
point was found at ff and -40 C with the rail at 0 V (section 1). The pre-charge ramp then starts
the reference through its start-up leg. ngspice finds no operating point at the start of the
quiescent and driver benches, whose reference can rest at zero current, and falls back to a
transient one, which signoff notes. Every figure of these benches is taken after the reference
runs: the closed-loop figures after the release at 25 us, the quiescent current from 10 us and
the driver figures from 5 us.

5 Crossing runs
---------------

Each block's shortest bench and the closed loop were run once outside CI at the crossings that
the specification's ranges allow, on the schematic after the F1 and F2 repairs and before the
core was drawn. This section keeps those runs; section 9.6 gives the same runs on the extracted
core of the present revision. The corners are in corners/crossings.toml, and `make crossings` repeats the runs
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

The margin estimates of this table come from the former estimator, which read 76 degrees for
any response without ringing (section 8.2). These runs were made with R_S at 0.70 Mohm, where VC reached 1.49 V at ss_hot, 0.65 V, 0.09 V below
that crossing's window top. After R_S was cut to 0.56 Mohm and the core was drawn, the same case
was run again on the extracted core (`signoff sim corners/crossings.toml loop --corner ss_hot
--at vin=0.65`): VC 1.40 V, window error +0.04%, least idle 414 ns, margin estimate 76 deg. The
other crossings were not run again after that change. R_S alone moves VC down by about 0.05 V,
which leaves the lowest VC of the table (0.90 V at ff_cold) about 0.2 V above that crossing's
window floor of 0.65 V.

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

6 Layout
--------

layout/draw.py draws the five blocks from the kit's PCells (`make layout`), and each block passes
DRC, LVS and extraction in its own configuration. doc/layouts.py makes the pictures in
doc/figures (`make pictures`). The table gives the size of each block and the transistors of its
extracted netlist against the schematic's. Extraction returns one transistor a finger, and
dummies come back too.

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 22 22 18 38

   * - Block
     - Area
     - Transistors
     - Matching
   * - bias_reference
     - 7,651 um2
     - 33 (27)
     - 1:8 ratio and the eight outputs in one row about the diode, dummies at the ends, PMOS mirror
       interdigitated
   * - oscillator
     - 26,607 um2
     - 29 (29)
     - PMOS units of ibias in one row about the diode, comparator pair in its own well over its load
   * - pwm_comparator
     - 14,614 um2
     - 21 (21)
     - PMOS units of ibias about the diode, NMOS sinks about their diode
   * - error_amplifier
     - 53,139 um2
     - 36 (28)
     - input pair as a cross-quad (rows D A B D and D B A D, each half 50u/3u with two fingers),
       mirror and bias interdigitated, 1:7 tail with its diode in the middle
   * - feedback_divider
     - 4,055 um2
     - none
     - units placed D B A B B A B D, dummies on vss

The failures below were met while drawing.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Cause
     - Fix
   * - bias_reference
     - Each 10u/4u NMOS draws its own ThickGateOx, and at a 5.6 um pitch the gaps were 0.38 um
       against 0.86 um (TGO.e).
     - One ThickGateOx box over the whole NMOS row.
   * - bias_reference bench
     - With the start-up leg cut the bench stopped with an error, and signoff does not count a run
       that errors as a caught fault.
     - A reference that never reaches a fifth of its current is given the whole 60 us run as its
       start-up time, which fails the row.
   * - error_amplifier
     - One Metal5 sheet under the five C1 plates broke the 30 um slit rule (Slt.c.M5).
     - The plates are joined by 10 um Metal5 bridges.
   * - oscillator
     - Long parallel tracks coupled the switching nets into the comparator (10 fF from clk to the
       stage node, 14 fF from the gain node to the ramp). The extracted frequency ran from 1.3 to
       3.7 MHz, and two runs gave no value.
     - A vss track between switching and high-impedance nets in every channel, and each net's
       Metal4 connector placed beside its own terminals.
   * - oscillator
     - Extraction lowered the band to 1.53 to 2.22 MHz (2.1% and 11.4% margin).
     - R_th segments of 281 um against 296 um, for 1.61 to 2.32 MHz (7.1% at each end).
   * - pwm_comparator
     - The first layout gave 40 to 51 ns of delay, because each of the stage, mirror, gain and tail
       nodes carried 15 to 16 fF of routing.
     - A compact comparator core with the pair over its load, 1.5 fF on the stage node and 12 to
       14 ns of delay.
   * - oscillator, pwm_comparator
     - Gate contacts, a single well tap at the end of a 50 um row, a Via1 over a capacitor's via
       array and a 1.64 um TopMetal1 strap broke M1.d, LU.a, V1.b and TM1.a.
     - A Metal1 pad on each gate contact, a tap strip along each row, capacitor stacks that start
       at Metal2, and a 2.2 um strap.

R_th was re-centred for the drawn oscillator. The schematic alone, without wire loads, now runs
fast (1.71 to 2.48 MHz, 0.8% below the upper limit at fast_hot, 1.6 V), so a run with
--schematic no longer stands for the oscillator's band.

The oscillator's reset pulse is 11 to 22 ns on the extracted netlist against 4 to 7 ns on the
schematic, because the gain node rises through a 1 uA pull-up into about 12 fF of routing. It
shortens the longest on-time a little and is covered by the loop rows.

7 Model
-------

The real-number model was built against the model bench's parameters and the transistor runs at
tt, 0.5 V. The failures met on the way are listed with their causes and fixes.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - model loop gain
     - The model's abs(T) was about 2 dB above the transistors' at 10 and 20 kHz with the same
       phase. The level shift was modelled as VC - V_S, but the NMOS follower passes VC with a
       gain of 0.77 to 0.78 because of its body effect, which scales the modulator gain.
     - The driver deck measures V_S at two VC levels, and the model takes
       VC_0 - V_S + g (VC - VC_0). The model now lies within 0.4 dB of the transistors.
   * - model loop gain
     - With five to eight tones a run, the second-order products of the modulator fell on other
       tones (20 - 10 kHz on 10 kHz) and moved abs(T) at 10 kHz by 3 dB.
     - One tone a run across frequency. The four-tone set of the transistor run is kept for the
       like-for-like comparison, where the model shows 0.1 to 0.3 dB from the products.
   * - model loop gain
     - The first windows began at 125 us, while the output still rose on the R1 C1 tail, which
       leaked into the lowest tones.
     - The model's windows start at 300 us.
   * - amplifier deck
     - The tail current taken at 0.1 V of overdrive was 1.54 uA of 1.75 uA at tt, because the
       weak-inversion pair is not fully steered there.
     - The deck steps the input by 0.3 V.
   * - oscillator deck
     - With the threshold resistor halved (the planted fault), the ramp never reached the 0.4 V
       level of the slope measure, and the model bench stopped without printing the frequency.
     - The slope is taken between 20% and 70% of the ramp's peak.
   * - quiescent deck
     - In the first whole CI run the planted threshold_resistor_halved fault was not caught,
       because at slow_cold the model bench's quiescent deck found no operating point with the
       fault in (timestep too small), so one of three runs gave no figure instead of a frequency
       out of range.
     - The deck starts from rest with both rails rising in 1 us, holds EN low until 5 us so that
       C1 reaches the rail as the operating point left it, and takes the window 9 us after EN.
       The supply current moves by 0.2% at most (10.83 against 10.81 uA at tt).
   * - model sweep
     - The first sweep was stopped, because the model's sources changed while it ran and each
       input compiles them anew.
     - The sweep was run again from the start on the final sources.
   * - model efficiency
     - The model gives 1.4 to 1.5 points less efficiency than the transistors, because backward
       Euler at a 1 ns step damps the switch-node charge at each switch edge and in the ring.
     - Kept and stated. The settled output, duty, VC and idle time are not affected (section 10
       of the datasheet).

8 Review repairs
----------------

The repairs of the tape-out review (design review, section 4) are recorded here with the
attempts that led to them.

8.1 Oscillator mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The project's row frequency_mismatch of signoff/oscillator.toml holds mean - 3 sigma and
mean + 3 sigma of 30 fixed-seed samples within 1.5 to 2.5 MHz at slow_cold and fast_hot on a
1.6 V rail. signoff forms both values at each corner and requires all four inside the limits.
Three attempts were made on the extracted oscillator, each with the same row.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Attempt
     - Change
     - Result
   * - 1
     - Pair 8u/1u, load 2u/2u, I_c and I_th as two 2u/8u halves placed A B diode B A, 1.5 uA
       gain pull-up.
     - Sigma 1.42% (slow_cold) and 0.84% (fast_hot), but t_d 23.5 ns and t_p 15.8 ns at tt. The
       band fell to 1.542 to 2.208 MHz, and mean - 3 sigma at slow_cold was 1.476 MHz, so the row
       failed.
   * - 2
     - Load 0.5u/2u, tail 2.5 uA, pull-ups beside the clock buffer, R_th segments of 263 um.
     - Met, 1.575 to 2.402 MHz at 3 sigma. t_d + t_p was 5.42% of the period at tt.
   * - 3
     - Gain pull-up 2.5 uA, R_th segments of 264 um.
     - Met, 1.565 to 2.380 MHz at 3 sigma (sigma 1.52% and 0.82%), 4.3% and 4.8% inside the
       limits. This is the design kept.

Comparator sizes were also tried on the netlist of attempt 1 at tt, with the delay t_d as the
figure: 8u/1u with a 2u/2u load 23.5 ns, 4u/1u or 2u/1u with 2u/2u 22.3 ns, 8u/1u with
0.5u/0.5u 15.8 ns, 8u/1u with 0.5u/2u 18.9 ns. The load's gate capacitance on the mirror node
sets the delay, so the load was lengthened only as far as its mismatch required. A wider first
buffer NMOS saved 0.8 ns.

The kept design has t_d + t_p of 5.21% of the period at tt (17.3 and 9.6 ns), against the plan's
5% and the 5.66% that the first drawn oscillator already had. The share moves by 1.16% across
the corners and rails, within the plan's 2%. The frequency row does not depend on this budget,
which only sets how far the band moves with the comparator, and the band has 9.3% and 7.0% of
margin. V_H is 0.53 V at 27 C, below the plan's 0.6 V, because R_th was shortened to recover the
frequency lost to the slower comparator. At ss and 105 C the oscillator runs at 1.609 to 1.612 MHz
on 1.6 to 2.0 V (`signoff sim corners/crossings.toml oscillator --corner ss_hot`, extracted oscillator), so the
PMOS pair keeps its common mode there (review finding R5).

At each reset the falling ramp drags the comparator tail and, through the pair, the threshold
node down by 27 to 48 mV peak to peak over the corners. The filter capacitor returns about half
of it within 10 ns and the rest returns as the tail follows the ramp, so the ramp meets the same
level in every cycle. The oscillator bench prints it as kick_mv.

The figures of this section were taken on an extraction that missed part of the comparator's
wiring, under the metal nofill boxes of that revision. Section 9.2 gives the figures of the
corrected extraction, on which R_th was re-centred at 257 um segments.

8.2 Phase margin estimate
~~~~~~~~~~~~~~~~~~~~~~~~~

measure/margin.py now fits the cycle means after the step to the closed-loop load-step response
of a loop of the known structure (integrator, the R1 C1 zero, the C2 pole, the converter's pole
and a modulator delay), and takes the margin of the fitted loop. The fit is repeated for delays
of 0 to 1.5 cycles, and among the fits whose residual lies within 1.5 times the best one the
lowest margin less two standard errors is reported. A response that the fit cannot explain to
within 5%, or that gives a standard error above 5 degrees, gives no figure, and the margin row
then fails. On synthetic loops with the design's zero and C2 pole, crossovers of 10 to 50 kHz
and true margins of 35 to 70 degrees (tests/test_margin.py) the estimate lies within 0.7
degrees of the truth, 0.64 degrees high at worst, and noise moves it low.

The estimate was compared with the loop gain from tones on the reference at 0.5 V and 10 kohm on
the extracted core, outside CI (`signoff sim corners/records.toml loopgain --corner CORNER` and
`signoff sim signoff/lubro.toml loop --corner CORNER --at vin=0.5`). These runs were made on the
blocks as they were before the oscillator and layout repairs of this section, and before the
loop bench's step was moved to the 205th clock edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Crossover by tones
     - Margin by tones
     - Estimate
     - Difference
   * - tt
     - 25.22 kHz
     - 65.81 deg
     - 62.42 deg
     - -3.39 deg
   * - slow_cold
     - 32.68 kHz
     - 62.41 deg
     - 61.58 deg
     - -0.83 deg
   * - fast_hot
     - 19.74 kHz
     - 65.04 deg
     - 62.65 deg
     - -2.39 deg

The estimate reads low at each corner, as it must. No tone record exists at 360 uA, where the
load-step bench's fit at slow_cold sits at the longest delay tried (1.5 cycles). Every margin is
above 45 degrees, so the compensation was not changed.

The failures met while the estimator was built are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - margin estimate
     - The damping of a fitted sinusoid, converted by the second-order relation, read high, and
       gave 76.35 degrees whenever no ringing was found.
     - The fit of the known loop structure described above.
   * - margin estimate
     - The transistor output still rises on the R1 C1 tail when the load steps (about 16 uV/us
       at slow_cold). A fit without it left the zero and the C2 pole at their bounds and read
       83.6 degrees.
     - The fit takes any amount of the fitted loop's slowest mode beside the step response.
   * - margin estimate
     - With the delay fixed at one cycle, a loop with a shorter true delay fitted equally well
       and read up to 17 degrees high. A free delay traded against the C2 pole.
     - Fits at each delay from 0 to 1.5 cycles, the lowest margin among those near the best.
   * - margin estimate
     - A free converter pole traded against the zero and the crossover along fits of equal
       residual that read up to 20 degrees high.
     - The converter pole is bounded at 1 kHz, above the 0.4 to 0.8 kHz of the stage.
   * - post.py
     - A refused fit voided every figure of the run.
     - A refused fit leaves only phase_margin_deg out, so its row fails and the others are judged.

The load-step ripple window now opens after the droop's lowest point. The cycle means still
recover from that point along the R1 C1 tail (at fast_hot from 1.7903 V 11 us after the step to
1.7999 V 90 us after it), so load_step_ripple still holds about 0.5% of recovery and bounds the
ripple from above.

8.3 Layout repairs
~~~~~~~~~~~~~~~~~~

Each resistor string now has ptap strips along both long sides, each comparator core and the
amplifier's pair a closed ptap ring, the matched rows end dummies, and the pairs, strings and
MIM capacitors fill exclusion. The farthest point of a resistor body from a tie, measured on the
GDS by a scratch KLayout script with a tie taken as contacted ptap outside NWell, fell from
302.9 to 5.5 um for R1, from 275 to 7.7 um for R_th, from 209.6 to 9.7 um for the divider, from
197 to 5.2 um for R_S and from 6.9 to 3.8 um for the reference's resistor. Metal4 now covers no
matched gate. The amplifier's 1:7 tail has its diode at the centre of an 11-slot row, 0.86 um
from the centroid of its units against 3.43 um before. The pair's schematic gives the four drawn
fingers with their junction areas.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Cause
     - Fix
   * - feedback_divider, oscillator
     - Magic reads Activ nofill (1/23) as an obstruction on the plane that holds poly, so the
       rhigh and rppd bodies and one pair gate vanished from the extracted netlist.
     - Activ and GatPoly nofill kept 1 um clear of diffusion, poly and resistor layers, or left
       out.
   * - error_amplifier
     - Magic reads the metal nofill datatypes as obstructions between the wires and the
       substrate. The extracted wiring fell from 509 to 403 fF while DRC and LVS still passed.
     - Metal fill is kept out by NoMetFiller (160/0), which Magic ignores. The extracted
       capacitance then equals that of the layout without fill exclusion within 0.02 fF.
   * - oscillator, pwm_comparator
     - The corners of the ptap ring left Metal1 notches (M1.b).
     - Metal1 boxes over the ring corners.
   * - oscillator bench
     - With R_th halved the comparator trips at fast_hot with the ramp 90 mV below the threshold,
       and the delay measure voided three runs of the planted fault.
     - The delay is printed only where a crossing is found (may_fail).

The closed loop holds 137 extracted transistors against 130 before, the new ones being the
amplifier's dummies. The oscillator and the PWM comparator come back one device for each of
their 29 and 21 transistors.

The oscillator and the PWM comparator still drew the metal nofill datatypes over their comparator
rings, strings and capacitors at this revision, so part of their wiring was missing from the
extraction. Section 9.1 gives the repair and the figures that moved.

8.4 Benches
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Cause
     - Fix
   * - quiescent
     - The deck found no operating point at slow_cold (timestep too small in the transient
       fallback).
     - The deck starts from rest with both rails rising in 1 us and EN low until 5 us, as the
       model bench's quiescent deck does.
   * - quiescent
     - At the highest duty the PWM comparator's output stays high except at the ramp reset, so
       at slow_cold it had no rising edge to count.
     - The switching window counts gate edges.
   * - loop
     - ngspice drops trtol from 7 to 1 when XSPICE devices are present, which takes many more
       time points at every switching edge.
     - The deck sets xtrtol to 7.

9 Extraction, margin estimate and load-step bench
-------------------------------------------------

The second review of the signed-off core (design review, section 6) found wiring missing from two
extracted blocks, a margin estimate that a drift could lift, and a model bench that repeated the
load-step run. The repairs are recorded here.

9.1 Fill exclusion and the extracted wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator and the PWM comparator marked their comparator rings, strings and MIM capacitors
with the kit's nofill datatype on GatPoly and on Metal1 to TopMetal1. Magic reads those boxes as
obstructions, so the wiring under them was not extracted, while DRC and LVS still passed. Every
block now records its fill-exclusion areas in one helper of layout/draw.py, which draws NoMetFiller
(160/0) over each area once the block is complete, and Activ and GatPoly nofill only where they lie
at least 1 um from Activ, GatPoly, pSD, RES, SalBlock and PolyRes of the finished block. No metal
nofill datatype is drawn. An XOR against the previous GDS is empty for the reference, the amplifier
and the divider, and for the oscillator and the PWM comparator differs only in the fill-exclusion
layers.

tests/test_layout.py draws the five blocks and fails if a block holds any metal nofill datatype, or
an Activ or GatPoly nofill shape within 1 um of a device or a resistor body. Planted GDS files in
the test show that each such shape fails. On the GDS of the previous revision it finds six metal
nofill layers and one GatPoly fault in each of the two blocks.

layout/wire_estimate.py sets the extracted capacitance of each main net beside a hand estimate
from the drawn wire, its area and edge length times the area and fringe capacitance to substrate
of the nominal variant of the kit's Magic extraction rules. Gate poly over diffusion, resistor
bodies and TopMetal1 over a MIM plate are left out. The estimate holds no coupling, so the
extraction must read at or above it, and a ratio well below 1 means lost wire. On the previous
oscillator the script reads stage 0.26 fF against 1.87 fF (0.14) and mirror 1.23 fF against
2.95 fF (0.42). It only catches a net that lost most of its wire, because a net with much coupling
to its neighbours still reads above the substrate-only estimate. The tables below come from
`signoff run signoff/NAME.toml` of each block at this revision (total extracted capacitance, its
part to vss, and the estimate, in fF).

.. list-table:: oscillator
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Extracted
     - To vss
     - Drawn wire
     - Ratio
   * - ramp
     - 29.62
     - 12.28
     - 16.58
     - 1.79
   * - threshold
     - 26.92
     - 14.46
     - 20.56
     - 1.31
   * - stage
     - 2.29
     - 0.86
     - 1.87
     - 1.23
   * - mirror
     - 3.14
     - 1.78
     - 2.95
     - 1.06
   * - tail
     - 27.51
     - 7.63
     - 16.81
     - 1.64
   * - gain
     - 18.24
     - 10.11
     - 15.49
     - 1.18
   * - clk
     - 9.20
     - 6.18
     - 7.25
     - 1.27
   * - ibias
     - 47.73
     - 10.65
     - 32.74
     - 1.46

.. list-table:: pwm_comparator
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Extracted
     - To vss
     - Drawn wire
     - Ratio
   * - ramp
     - 1.24
     - 0.77
     - 1.01
     - 1.22
   * - shift
     - 9.27
     - 7.47
     - 8.16
     - 1.14
   * - stage
     - 1.28
     - 0.68
     - 0.98
     - 1.31
   * - mirror
     - 1.46
     - 1.00
     - 1.28
     - 1.14
   * - tail
     - 11.35
     - 3.98
     - 7.72
     - 1.47
   * - gain
     - 10.40
     - 7.75
     - 8.57
     - 1.21
   * - set
     - 7.19
     - 5.98
     - 5.20
     - 1.38
   * - nbias
     - 14.66
     - 11.82
     - 11.94
     - 1.23
   * - source
     - 17.20
     - 15.74
     - 16.69
     - 1.03
   * - vc
     - 2.14
     - 1.46
     - 0.66
     - 3.22
   * - ibias
     - 21.86
     - 6.53
     - 13.61
     - 1.61

.. list-table:: bias_reference
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Extracted
     - To vss
     - Drawn wire
     - Ratio
   * - ngate
     - 141.40
     - 101.15
     - 70.35
     - 2.01
   * - pgate
     - 37.08
     - 12.54
     - 31.77
     - 1.17
   * - ptat
     - 22.69
     - 10.71
     - 15.75
     - 1.44
   * - kick
     - 5.95
     - 3.09
     - 4.55
     - 1.31
   * - ibias_osc
     - 15.70
     - 4.03
     - 9.01
     - 1.74
   * - ibias_pwm
     - 15.09
     - 3.03
     - 8.32
     - 1.81
   * - ibias_ea
     - 13.53
     - 2.92
     - 7.64
     - 1.77
   * - ibias_drv
     - 12.33
     - 2.47
     - 6.95
     - 1.77

.. list-table:: error_amplifier
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Extracted
     - To vss
     - Drawn wire
     - Ratio
   * - fb
     - 45.54
     - 32.61
     - 9.75
     - 4.67
   * - vref
     - 45.58
     - 32.53
     - 10.21
     - 4.47
   * - tail
     - 44.45
     - 21.59
     - 40.68
     - 1.09
   * - mirror
     - 70.48
     - 7.00
     - 38.85
     - 1.81
   * - vc
     - 62.77
     - 30.34
     - 44.00
     - 1.43
   * - zero
     - 70.60
     - 62.59
     - 14.57
     - 4.85
   * - nbias
     - 38.28
     - 21.99
     - 28.77
     - 1.33
   * - ibias
     - 10.31
     - 1.25
     - 7.38
     - 1.40
   * - en
     - 9.09
     - 1.50
     - 7.89
     - 1.15

The joints of the divider have no schematic name in the extracted netlist and are listed by
Magic's names. net_7_5_n0_43 is the joint at the bottom of the string, the other three are joints
at its top.

.. list-table:: feedback_divider
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Extracted
     - To vss
     - Drawn wire
     - Ratio
   * - fb
     - 1.59
     - 1.29
     - 1.65
     - 0.96
   * - top
     - 0.64
     - 0.45
     - 0.61
     - 1.04
   * - net_10_203
     - 1.53
     - 1.22
     - 1.63
     - 0.94
   * - net_2_5_203
     - 1.45
     - 1.04
     - 1.45
     - 1.00
   * - net_5_203
     - 1.50
     - 0.92
     - 1.46
     - 1.03
   * - net_7_5_n0_43
     - 0.56
     - 0.45
     - 0.66
     - 0.85

No net reads far below its estimate. The ratios of 4.5 to 4.9 on the amplifier's fb, vref and zero
nets and of 2.0 on the reference's ngate were not traced. They are most likely metal over the
large gates, which Magic counts against the gate poly, and over the MIM plates, both left out of
the estimate.

9.2 Oscillator on the corrected extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its wiring extracted the oscillator's comparator is slower (t_d 21.8 ns against 17.3 ns at
tt, 29.4 ns against 23.1 ns at slow_cold), and the band moved down to 1.603 to 2.273 MHz at 1.6 V.
R_th was re-centred by scaling the ramp part of the period so that both 3-sigma ends of the
mismatch row have the same room. Room is (mean - 3 sigma) / 1.5 MHz - 1 at slow_cold and
1 - (mean + 3 sigma) / 2.5 MHz at fast_hot, both at 1.6 V. The further draw was made outside CI by
`signoff sim signoff/oscillator.toml oscillator --corner slow_cold,fast_hot --at vdd=1.6 --seed 2`.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Attempt
     - Change
     - Result
   * - 0
     - R_th segments of 264 um, wiring extracted
     - 1.603, 1.895 and 2.273 MHz at slow_cold, tt and fast_hot on 1.6 V.
   * - 1
     - R_th segments of 257 um, the row's samples
     - slow_cold: mean 1.6412 MHz, sigma 1.55%, mean - 3 sigma 1.5652 MHz, 4.35% of room.
       fast_hot: mean 2.3287 MHz, sigma 0.83%, mean + 3 sigma 2.3868 MHz, 4.53% of room. Kept.
   * - 1
     - The same design, a second draw (seed 2)
     - slow_cold: mean 1.6341 MHz, sigma 2.30%, mean - 3 sigma 1.5214 MHz, 1.4% of room.
       fast_hot: mean 2.3231 MHz, sigma 1.29%, mean + 3 sigma 2.4131 MHz, 3.5% of room.

The aim of 3% of room at both ends is met on the row's samples and missed at slow_cold on the
second draw, where no length of R_th can meet it, because its low end needs the frequency raised
by 1.55% and its high end allows 0.49% at most. The spread comes from the comparator's delay,
which runs from 6.4 to 48.4 ns over the second draw at slow_cold (sigma 10.6 ns, 1.7% of the
period) and from 12.1 to 54.7 ns over the row's samples (sigma 8.6 ns). Against a ramp slope of
about 0.8 mV/ns that matches a comparator offset of 7 to 8 mV, which points at the input pair and
its mirror load. A comparator whose inputs are swapped every cycle, a larger pair or a
pre-amplifier was not tried, because each needs R_th re-centred and two mismatch draws of about
45 CPU-minutes each. The mismatch row itself is met with 4.3% and 4.5% of room.

The figures of the kept design, extracted, from `signoff run signoff/oscillator.toml` and
`signoff/pwm_comparator.toml` at this revision, are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - frequency at 1.6 V
     - 1.6423 MHz
     - 1.9428 MHz
     - 2.3298 MHz
   * - frequency at 1.8 V
     - 1.6417 MHz
     - 1.9414 MHz
     - 2.3264 MHz
   * - frequency at 2.0 V
     - 1.6427 MHz
     - 1.9405 MHz
     - 2.3231 MHz
   * - comparator delay t_d (1.6 V at the ends, 1.8 V at tt)
     - 29.37 ns
     - 21.78 ns
     - 16.26 ns
   * - PWM comparator delay
     - 14.72 ns
     - 13.76 ns
     - 12.96 ns

At tt and 1.8 V the reset pulse t_p is 10.17 ns, so t_d + t_p is 6.20% of the 515.1 ns period
against the plan's 5%, V_H is 0.513 V and the oscillator draws 3.87 uA besides its bias line
(3.99 uA at 2.0 V), within its 4.0 uA budget. The threshold kick is 28.7 to 48.8 mV peak to peak
over the nine corner points.

The oscillator bench now pauses at every clock crossing after 4 us (ngspice `stop when` and
`resume`) and ends with the sixth pulse, instead of running to 9 us. A clock that never starts
still ends at 12 us. Side by side on the same decks, one run took 41.0 s of CPU against 55.2 s at
tt, 36.4 s against 40.1 s at slow_cold and 37.2 s against 53.4 s at fast_hot, and the frequency
moved by less than 1e-6 of itself.

9.3 Margin estimate against a drift and a right-half-plane zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate of section 8.2 read high in two cases outside its structure. A slow drift before the
step, which is not the loop's own slowest mode, was absorbed by moving the R1 C1 zero from
5.85 kHz to about 2.7 kHz, and a right-half-plane zero within about eight times the crossover was
taken as a shorter delay. The fit now keeps the same loop structure with these changes:

- The R1 C1 zero is bounded below at 4.5 kHz, and a closest fit that ends on that bound is refused.
- A drift with its own time constant (0.25 ms to 1 s) and a right-half-plane zero (2 kHz to 20 MHz)
  are fitted as two further families. Each takes over from the plain fits only where it halves
  the residual. With a drift the loop is read through the drift. A right-half-plane zero below
  ten times the fitted crossover is refused, and one further out is read with its lag counted.
- Delays of 2, 2.5 and 3 cycles are tried besides 0 to 1.5 cycles, because without them a loop with
  a 3-cycle delay was taken for a right-half-plane zero and refused.
- The standard error of each parameter is capped at that of an even spread over its bounds, and
  every fit's standard error counts for at least 0.35 degrees.

The floor of the zero follows from the corners. R1 is rppd and C1 cmim, so R1 C1 spreads from
0.801 to 1.226 times its design value over the resistor and capacitor corners and -40 to 105 C,
which puts the zero between 4.77 and 7.31 kHz. A fit with an ideal integrator reads the zero 1 to
3% low where the amplifier's output resistance makes the integrator a pole at 150 to 500 Hz (54 dB
down to the specification's least 46 dB of gain), and the fit scatters by about 3%, so the floor is
4.5 kHz. The model bench's parameters give 6.04, 5.08 and 7.32 kHz at tt, slow_cold and fast_hot.
The C2 pole is not range-checked, because the fitted pole lumps every lag above crossover and no
case met moves it up, and the converter pole keeps its upper bound of 1 kHz.

The cases below are synthetic loops of tests/closed_loop.py with the design zero and converter
pole, a 0.52 us cycle and a 1 mV droop. Each is a test in tests/test_margin.py, where the drift and
right-half-plane cases must read at most the true margin or be refused. The drift of 16 uV/us is
the slope at slow_cold when the load steps.

.. list-table::
   :header-rows: 1
   :widths: 46 14 20 20

   * - Case
     - True
     - Before
     - Now
   * - 44 deg at 25 kHz, straight drift of 16 uV/us
     - 44.00
     - 48.11
     - 43.30
   * - 44 deg at 25 kHz, drift of 1 ms and 16 uV/us
     - 44.00
     - 47.51
     - 43.30
   * - 40 deg at 10 kHz, drift of 1 ms and 16 uV/us
     - 40.00
     - 45.28
     - 39.32
   * - 40 deg at 25 kHz, right-half-plane zero at 50 kHz
     - 40.00
     - 50.33
     - refused
   * - 40 deg at 10 kHz, right-half-plane zero at 80 kHz
     - 40.00
     - 42.24
     - refused
   * - 40 deg at 25 kHz, right-half-plane zero at 200 kHz
     - 40.00
     - 40.12
     - 39.97
   * - 45 deg at 25 kHz, delay of 3 cycles
     - 45.00
     - not run
     - 44.30
   * - 45 deg at 10 kHz, integrator pole at 260 Hz
     - 46.49
     - 46.09
     - 45.39
   * - design loop at 25.2 kHz
     - 66.47
     - not run
     - 65.77
   * - grid of 10 to 50 kHz and 35 to 70 deg
     -
     - 0 to +0.05
     - -0.54 to -0.94

At tt, 0.5 V the loop record of `signoff sim signoff/lubro.toml loop --corner tt --at vin=0.5` was
refused before (65.5 degrees, standard error 5.1), because the converter pole's free covariance
swung the standard error between 0.08 and 5.4 degrees from one delay to the next, and `make` then
failed. The estimate now reads 62.49 degrees on that record, against 65.61 degrees at 27.08 kHz
from tones at typical (doc/records/loop_gain_transistors.csv). Its cycle means after the step are
the test case tests/cases/margin/loop_tt_0.5.csv, and the records of the loop at slow_cold and
fast_hot and of the load step at tt and slow_cold are kept beside it. The estimate takes 5 to 20 CPU-seconds a
record, against 2 to 6 before.

The boost's right-half-plane zero exists only in continuous conduction, where it lies at
(1 - D)^2 R / (2 pi L). The loop at fast_hot, 0.35 V runs continuous for about six cycles after the
release with the duty at 0.6 to 0.85. With L = 22 uH and R the 10 kohm load in parallel with the
controller's 17 uA (9.14 kohm), the zero lies at 10.6 MHz for D = 0.6, 2.6 MHz for D = 0.8 and
1.5 MHz at the blanking limit of 0.85, more than 100 times above the 10 to 14 kHz crossover there,
and costs at most 0.5 degrees at crossover. In discontinuous conduction the coil returns to zero
current every cycle and carries no state, so the zero lies far above the switching frequency. The
refusal of a right-half-plane zero within ten crossovers therefore never meets a specified case.

The failures met while the estimate was changed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Cause
     - Fix
   * - zero bound
     - Bounding the zero at 4.5 kHz without a drift term made the drift cases read higher (51.0
       and 50.6 degrees), with the zero held at the bound.
     - A drift family, and a refusal when the closest fit's zero ends on the floor.
   * - drift family
     - With a drift in every fit, 10 uV of noise on a 1 mV droop was refused (standard error
       8.1 degrees).
     - The drift family stands in only where it halves the residual.
   * - start grid
     - A falling drift left the six-crossover grid on a zero of 10 kHz, 5.2 degrees low.
     - Twelve crossovers and three refined starts.
   * - right-half-plane zero
     - A plain fit could not take the zero's lag beyond the 1.5-cycle delays and read 10 degrees
       high with the converter pole at its floor.
     - A right-half-plane family, refused within ten crossovers.
   * - long delays
     - A true 3-cycle delay was refused as a right-half-plane zero at 4 to 6 crossovers.
     - Delays of 2, 2.5 and 3 cycles.
   * - standard error
     - The converter pole's free covariance refused the typical loop.
     - Standard errors capped at an even spread over the bounds.
   * - noiseless loops
     - The fitted margin read up to 0.56 degrees high with a delay between the tried ones.
     - A floor of 0.35 degrees on every standard error.
   * - held parameters
     - On the loop record at fast_hot, 0.35 V the converter pole stopped within 0.01% of its
       1 kHz bound without being marked as held, so its free covariance counted and the estimate
       read 49.48 degrees, although every fit from 0 to 3 cycles of delay gave 57.1 to 59.4 degrees
       with a standard error of 0.11 degrees once the pole was taken as held.
     - A parameter within 1e-4 (in the log of its frequency) of a bound counts as held. The record
       now reads 56.35 degrees and is a test case beside the others.

9.4 Load-step bench with the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench ran its own transistor loop at 0.5 V at each corner, which repeated the first 75 us
of the load-step run at the same input and corner. The load-step bench is now one command bench,
measure/loadstep_bench.py. At each corner it runs the oscillator parameter deck alone and prints
model_frequency_mhz. A clock outside 1.5 to 2.5 MHz ends the bench there with a note and exit 0,
so the planted fault threshold_resistor_halved fails model_frequency on its value after one
parameter deck (3.66 MHz at tt, 84 CPU-seconds). Otherwise the transistor load step runs from the
deck template benches/loadstep.sp beside the other five parameter decks, two ngspice processes at a
time. Every log is scanned for the fault lines of ngspice ('timestep too small' among them) and
any hit ends the bench with exit 1, because a stopped run still writes a partial record. The
transistor figures are those of the former deck bench, by the same code. The model then runs
through the same release and step with the parameters just measured. A parameter outside the
model's checked range leaves out only the model's figures. The release, step and stop times are
held once, in the bench, and passed to the deck and to the model.

The figures of the bench are given in the next table. Every model figure carries a model_ name.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - model_frequency_mhz
     - clock the model takes, from the oscillator deck (row model_frequency)
   * - droop_pct, recovery_us, ripple_pct, phase_margin_deg
     - transistor figures of rows 6 and the load-step margin, as before
   * - window_v, model_window_v
     - mean output of the transistors and of the model over their own 40 whole cycles before the
       step
   * - model_error_pct
     - 100 (model_window_v / window_v - 1), row model_agreement
   * - model_droop_pct, model_droop_error_pct
     - the model's droop, and its departure from the transistors' droop in % (row model_droop,
       within 20%)
   * - model_step_error_pct
     - largest difference of the model's cycle means from the transistors' over the 60 us after the
       step, in % of 1.8 V (row model_step, at most 0.2%)

The window before the step lies on the release's R1 C1 tail (the cycle mean still rises 170 uV/us
at tt), so model_agreement compares the model on that tail. The efficiency row stays on the loop
bench's cycles 150 to 200, because the store still takes about 30 uW before the step. The
transistor figures of the new bench at tt equal those of the former deck bench on the same
netlists to the last printed digit (droop 0.432389%, ripple 0.445405%, margin 60.7657 degrees).
`make agreement` runs the bench at the three corners and tabulates them with model/compare.py.


9.5 Run time
~~~~~~~~~~~~

.. list-table:: Tolerance attempts on the ten long runs
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Result
   * - trtol 14, xtrtol 14 in the loop deck
     - The loop at tt, 0.35 V stopped at 42.8 us with 'timestep too small' in the rectifier. The
       other runs were stopped once that had happened.
   * - reltol 2e-4
     - The load step at slow_cold stopped at 128.8 us with 'timestep too small' at the reference's
       start-up node (kick). The other runs were stopped once that had happened.
   * - reltol 2e-4, trtol 14, xtrtol 14 in the loop deck, with itl4=300
     - All ten ran through, in 598 to 875 s of CPU each against 806 to 979 s for the load steps
       of the CI run. The loops' output figures moved by at most 0.0073% of 1.8 V, but the margin moved
       by 8.8 degrees at tt, 0.35 V (53.17 against 61.97), 2.1 and 1.6 degrees at 0.65 V at
       slow_cold and fast_hot, and the estimate refused the loop record at fast_hot, 0.35 V. The
       load step at tt ended nearly continuous (1.0 ns of idle against 161 ns), its late error
       moved by 0.033% of 1.8 V, and model_step read 0.2045% against its 0.2% row.

The first two settings were tried, each as a scratch configuration outside signoff/ (build/trial),
on the extracted core of the revision before the fill-exclusion repair, and the third on this
revision after the configuration set itl4=300 (`signoff sim` of each long case into its own run
folder, against the CI run of the same revision). A setting was to be kept
only if all ten long runs finished and every figure moved by less than 0.01% of 1.8 V and
1 degree of margin. None met that, so the configuration keeps reltol 1e-4, trtol 7 and chgtol
1e-15.

The CI run of revision 67938b2 on a clean clone (`.ci/run`, 329 tests, every configuration SIGNOFF
PASS) took 221.3 CPU-minutes and 74.1 minutes of wall time, while other runs shared the 8 cores, so
the aim of 150 CPU-minutes is not met. The spec check of signoff/lubro.toml took 3563 s of wall
time in it, and its three load-step runs took 893, 806 and 979 s of CPU at tt, slow_cold and
fast_hot (the bench's own cpu lines). The ten long runs remain the bulk of the CI time.

An earlier release was judged on the load-step record at slow_cold and the loop record at tt
(the corners with the slowest and the fastest bias). The clock period is within 0.01% of its
final value and VC within 0.1 mV of the rail 12 us after the start at slow_cold (9.7 us at tt), and
the pre-charged output sits at 1.7498 V from 5.4 us. The 25 us before the release hold only 6.3%
of the time points of the load-step run, because neither the switch nor the rectifier moves, so a
release at 15 us would save about 2.5% of each long run. It was not made, because it would change
the sequence of every closed-loop bench, the model and the documents for less than 4 CPU-minutes.

Where a long run spends its time was read from the loop record at ss_hot, 0.35 V of section 9.6.
The loop deck runs `tran 5n 280u uic`, so ngspice's largest step is 5 ns. The record holds 210,396
accepted time points over 212 us, about 516 a clock cycle. 14.3% of them are at the 5 ns cap and
span 71% of the time, and 47.5% are shorter than 100 ps. The short steps crowd at the clock edge,
where the gate turns off and the switch node rises (0 to 20 ns after the clock, about 170 points
a cycle), at the gate-on edge (about 105 a cycle) and at the rectifier's turn-off about 70 ns
later. A larger cap could save at most about 10% of the points. The extracted reference and
amplifier carry 33 and 36 devices against 27 and 28 in their schematics (the end dummies), and
the extracted oscillator (29) and PWM comparator (21) as many as their schematics, so the
extraction adds little to each time point.

9.6 Crossing runs on the corrected extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing runs of section 5 were made on the schematic before the repairs. They were run again
on the extracted core of this revision, with the fill exclusion on 160/0 only and R_th re-centred
(`make crossings`, which runs `signoff sim corners/crossings.toml loop --corner
ss_hot,ff_cold,tt_wcs,tt_bcs --at vin=0.35,0.65` and the start-up and driver benches at all five
crossings). The loop records' figures were formed by measure/post.py from the records these runs
wrote. The runs of this section were made before the configuration set itl4=300 (section 1), and were not
repeated with it. The least idle time is given twice: from the release to the end of the run, as the loop
bench prints it, and over the 40 cycles before the step, once the loop has settled.

.. list-table:: Closed loop at the crossings (extracted core)
   :header-rows: 1
   :widths: 10 7 10 10 10 8 10 10 13 10

   * - Crossing
     - Input
     - Window error
     - Last 20 cycles
     - Release peak
     - VC
     - Least idle, from release
     - Least idle, settled
     - Margin estimate
     - Efficiency
   * - ss_hot
     - 0.35 V
     - +0.001%
     - +0.018%
     - +0.053%
     - 1.09 V
     - 135 ns
     - 238 ns
     - 62.95 deg
     - 61.7%
   * - ss_hot
     - 0.65 V
     - +0.013%
     - +0.034%
     - +0.070%
     - 1.33 V
     - 243 ns
     - 405 ns
     - 62.32 deg
     - 66.6%
   * - ff_cold
     - 0.35 V
     - +0.402%
     - +0.418%
     - +0.501%
     - 0.82 V
     - 11.7 ns
     - 74 ns
     - 49.75 deg
     - 52.0%
   * - ff_cold
     - 0.65 V
     - -0.056%
     - -0.025%
     - +0.004%
     - 1.04 V
     - 146 ns
     - 238 ns
     - 60.43 deg
     - 58.8%
   * - tt_wcs
     - 0.35 V
     - -0.054%
     - -0.024%
     - +0.014%
     - 0.99 V
     - 109 ns
     - 230 ns
     - 62.64 deg
     - 60.3%
   * - tt_wcs
     - 0.65 V
     - -0.041%
     - -0.010%
     - +0.028%
     - 1.19 V
     - 300 ns
     - 396 ns
     - 59.30 deg
     - 64.2%
   * - tt_bcs
     - 0.35 V
     - +0.054%
     - +0.068%
     - +0.092%
     - 0.92 V
     - 0.7 ns
     - 103 ns
     - 57.49 deg
     - 58.1%
   * - tt_bcs
     - 0.65 V
     - -0.004%
     - +0.018%
     - +0.045%
     - 1.17 V
     - 164 ns
     - 245 ns
     - 61.66 deg
     - 61.7%

The loop regulates within 0.42% at every crossing and is discontinuous once settled, with at least
74 ns of idle time a cycle. Two crossings come near continuous conduction while the duty slews up
after the release: tt_bcs, 0.35 V for one cycle about 15 us after it (0.7 ns of idle), and
ff_cold, 0.35 V from 15 to 61 us after it (11.7 to 14.7 ns), where the duty stays at its
blanking limit. At ff_cold, 0.35 V the output reaches 1.8 V only about 61 us after the release,
rises to +0.48% about 75 us after it and falls back to within 0.04% of 1.8 V by 108 us. The window
of cycles 150 to 200 and the load step at 87 us after the release both lie on that recovery, so
the window error (+0.40%) and the late error (+0.42%) are figures of the recovery, not of the
settled level, which is -0.04% at 125 to 145 us. Every figure stays inside the 4% of
output_every_corner, the one row that the crossings would be judged by.

The start-up and driver benches at the five crossings give the first full-swing clock edge 5.05
to 5.48 us after the rail ramp starts (ff_hot_low slowest), the highest duty 0.824 (tt_wcs) to
0.888 (ff_hot_low), inside the 0.75 to 0.92 of driver_max_duty, and the PWM comparator's delay in
the driver bench 12.0 to 15.5 ns (ss_hot slowest).

Tones on the reference (`signoff sim corners/records.toml loopgain --corner fast_hot,ff_cold --at
vin=0.35`, then measure/loopgain.py on each record) measured the loop gain at the two crossings and
corners where the estimate was in question.

.. list-table:: Estimate against tones at 0.35 V
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Tones
     - Estimate, this revision
     - Estimate, before the repairs
   * - fast_hot
     - 58.48 deg at 14.25 kHz
     - 56.53 deg
     - 49.0 deg (tones 57.95 deg at 13.9 kHz)
   * - ff_cold
     - 58.45 deg at 18.19 kHz
     - 49.75 deg
     - refused (48.8 deg, standard error 32.6)

Both estimates read low against the tones, as a bound should. At ff_cold, 0.35 V the step comes
while the output still falls back from its +0.48% peak, at 275 uV/us over the ten cycles before
the step, 17 times the 16 uV/us of the drift cases of section 9.3: over the 60 us that the fit
reads, the fall is about 16 mV against a droop of about 1 mV. The fit before the repairs had no
term for a drift and could not explain the record, so its standard error grew to 32.6 degrees
and it refused. The drift family of section 9.3 takes the fall as a drift with its own time
constant and reads the loop through it. Its figure of 49.75 degrees lies 8.7 degrees below the
tones. Why it reads that far low was not traced further.

The crossings were run again on revision 5d2924a, with the RC blanking timer, itl4=1000 and the
margin estimate of section 10.4 (`make crossings`, extracted core). The table gives the loop's
figures; the least idle time is taken from the release to the end of the run.

.. list-table:: Closed loop at the crossings, revision 5d2924a (extracted core)
   :header-rows: 1
   :widths: 12 8 12 12 12 8 12 14 10

   * - Crossing
     - Input
     - Window error
     - Last 20 cycles
     - Release peak
     - VC
     - Least idle, from release
     - Margin estimate
     - Efficiency
   * - ss_hot
     - 0.35 V
     - +0.001%
     - +0.018%
     - +0.053%
     - 1.09 V
     - 135 ns
     - 62.64 deg
     - 61.8%
   * - ss_hot
     - 0.65 V
     - +0.013%
     - +0.034%
     - +0.070%
     - 1.33 V
     - 243 ns
     - 61.83 deg
     - 66.7%
   * - ff_cold
     - 0.35 V
     - -0.035%
     - -0.003%
     - +0.020%
     - 0.83 V
     - 0.5 ns
     - 59.82 deg
     - 55.3%
   * - ff_cold
     - 0.65 V
     - -0.056%
     - -0.025%
     - +0.004%
     - 1.04 V
     - 146 ns
     - 60.59 deg
     - 58.9%
   * - tt_wcs
     - 0.35 V
     - -0.054%
     - -0.024%
     - +0.014%
     - 0.99 V
     - 109 ns
     - 63.85 deg
     - 60.3%
   * - tt_wcs
     - 0.65 V
     - -0.041%
     - -0.010%
     - +0.028%
     - 1.19 V
     - 299 ns
     - 59.45 deg
     - 64.3%
   * - tt_bcs
     - 0.35 V
     - +0.038%
     - +0.061%
     - +0.083%
     - 0.92 V
     - 0.4 ns
     - 57.98 deg
     - 57.7%
   * - tt_bcs
     - 0.65 V
     - -0.004%
     - +0.018%
     - +0.045%
     - 1.17 V
     - 165 ns
     - 62.00 deg
     - 61.7%

The loop regulates within 0.06% at every crossing. At ff_cold, 0.35 V the duty no longer stays at
its ceiling after the release, so the output recovers before the window and the late error is
-0.003% against +0.42% before. The margin estimate there reads 59.82 degrees, 2.1 degrees below
the 61.90 degrees at 18.83 kHz that tones on the reference give on this revision (`signoff sim
corners/records.toml loopgain --corner ff_cold --at vin=0.35`, measure/loopgain.py as its post
script). On the revision before the repair the tones gave 58.45 degrees and the estimate 49.75. The start-up and driver benches at the five crossings give the first full-swing clock
edge 5.06 to 5.49 us after the rail ramp starts (ff_hot_low slowest), the highest duty 0.847
(ss_hot) to 0.887 (ff_cold), inside the 0.75 to 0.92 of driver_max_duty, and the PWM comparator's
delay in the driver bench 12.0 to 15.5 ns (ss_hot slowest).

10 Duty ceiling at the fastest clock
------------------------------------

10.1 The failing case
~~~~~~~~~~~~~~~~~~~~~

The specification asks for row 1 at every corner with the 10 kohm load and the 180 uA sink, and
it does not leave out 0.35 V with the sink on. The loop bench takes the sink as the parameter
isink, on from the start, and signoff/full_load.toml holds the case at ff and -40 C with bcs
passives as the row output_full_load. On the revision before the repair the row failed, the same
case ran with the duty at its ceiling at tt and -40 C, and it held at the other corners
(`signoff sim corners/full_load.toml loop --corner CORNER`, extracted core). The drift is the difference of the last and first ten cycle
means of the window.

.. list-table:: 0.35 V with the 180 uA sink, before the repair
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - Window error
     - Drift
     - Mean duty
     - VC
     - Note
   * - ff_cold
     - -5.557%
     - -0.289%
     - 0.829
     - 0.479 V
     - duty at the ceiling
   * - tt_cold
     - -2.944%
     - +0.338%
     - 0.829
     - 0.473 V
     - duty at the ceiling
   * - slow_cold
     - +0.463%
     - +0.902%
     - 0.811
     - 0.733 V
     -
   * - tt
     - -0.197%
     - +0.189%
     - 0.816
     - 0.776 V
     -
   * - fast_hot
     - -0.287%
     - -0.094%
     - 0.798
     - 0.774 V
     -

VC below the ramp floor means that the loop had run out of duty. The highest duty was 1 less the
sum of the clock pulse, the blanking and the driver's delays, times the clock frequency. The
blanking came from a 0.5 uA unit of the PTAT reference into a 17 fF cmim against an inverter's
threshold, so it went as C V_trip R / V_T, while the period goes as C_r R_th. Its share of the
period therefore grew as the temperature fell, from about 0.10 at 105 C to 0.15 at -40 C, and the
ceiling was lowest at ff and -40 C, where the clock is fastest. The bench benches/ceiling.sp runs the
reference, oscillator, PWM comparator, driver and switch on a 1.8 V rail with VC at 0.3 V and
measures the highest duty with the oscillator's own clock (`signoff sim corners/full_load.toml
ceiling --corner CORNER --at vdd=1.8`, extracted core, on the revision before the repair and on
this one).

.. list-table:: Highest duty with the oscillator's own clock, 1.8 V rail
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Period
     - Clock pulse
     - Blanking, before
     - Ceiling, before
     - Blanking, now
     - Ceiling, now
   * - tt
     - 515 ns
     - 10.2 ns
     - 63.0 ns
     - 0.859
     - 50.6 ns
     - 0.883
   * - tt_cold
     - 512 ns
     - 11.4 ns
     - 76.8 ns
     - 0.828
     - 50.8 ns
     - 0.879
   * - tt_hot
     - 520 ns
     - 9.2 ns
     - 52.6 ns
     - 0.882
     - 50.9 ns
     - 0.885
   * - slow_cold
     - 609 ns
     - 13.4 ns
     - 90.5 ns
     - 0.830
     - 60.1 ns
     - 0.880
   * - ss_hot
     - 619 ns
     - 10.6 ns
     - 61.3 ns
     - 0.885
     - 59.6 ns
     - 0.887
   * - ff_cold
     - 424 ns
     - 9.7 ns
     - 64.4 ns
     - 0.826
     - 42.5 ns
     - 0.878
   * - fast_hot
     - 430 ns
     - 8.0 ns
     - 44.6 ns
     - 0.879
     - 42.9 ns
     - 0.882

10.2 Repair
~~~~~~~~~~~

The timer now charges from the rail through an rppd resistor into a cmim capacitor and is
emptied by the clock, so the blanking goes as R_t C_t and keeps a fixed share of the period over
process and temperature, as the table shows. The driver takes no bias current any more, and the
reference's fourth output is left spare.

The resistor's own capacitance is large against a small timer capacitor. Eight units of 257 um
(R_th's unit) with a 45 fF capacitor gave 47 ns with a 4.5 ns clock pulse, but the clock pulse
also drains the resistor's distributed charge, and the blanking ran from 42 to 62 ns for pulses
of 3 to 10 ns. With four units and 74 fF it runs from 45.5 to 50.6 ns over the same pulses
(gate driver alone, ideal clock through 1 kohm, tt), and the clear switch is 2 um wide so that
it empties the capacitor within a 3 ns pulse. The extracted oscillator's pulse is 8 to 13 ns
over the corners, near the driver bench's 10 ns.

10.3 The case after the repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make full-load` on revision 5d2924a (extracted core) gives the table below. The peak to peak is
that of the cycle means over cycles 150 to 200, and the highest coil current at turn-on shows
where a cycle starts in continuous conduction.

.. list-table:: 0.35 V with the 180 uA sink, after the repair
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Corner
     - Window error
     - Drift
     - Peak to peak
     - Mean duty
     - VC
     - Coil current at turn-on
   * - tt
     - -0.234%
     - +0.220%
     - 0.26%
     - 0.820
     - 0.774 V
     - 0.08 mA
   * - tt_cold
     - -0.259%
     - +0.212%
     - 0.26%
     - 0.843
     - 0.750 V
     - 0.04 mA
   * - tt_hot
     - -0.228%
     - +0.167%
     - 0.21%
     - 0.798
     - 0.800 V
     - 0.08 mA
   * - slow_cold
     - -0.094%
     - +0.097%
     - 0.12%
     - 0.755
     - 0.854 V
     - 0.05 mA
   * - ss_hot
     - -0.099%
     - +0.101%
     - 0.13%
     - 0.732
     - 0.895 V
     - 0.06 mA
   * - ff_cold
     - -0.226%
     - +0.358%
     - 0.51%
     - 0.808
     - 0.736 V
     - 3.93 mA
   * - fast_hot
     - -0.274%
     - -0.096%
     - 0.39%
     - 0.791
     - 0.778 V
     - 4.43 mA

Every corner holds the row with VC 0.26 V or more above the 0.48 V where ff_cold sat before the
repair. At tt and ss the cycle means rise on the release's tail across the window and the
converter sits at the edge of continuous conduction. With ff transistors the output does not
settle to one level. The duty creeps up through discontinuous conduction while the output sags
(0.75 to 0.85 at ff_cold), then the converter runs continuous at its ceiling for about five
cycles, the coil current builds up to 9 mA, the output rises 0.5% and VC backs off, and the
cycle repeats every 22 to 26 cycles. The same cycle was in the loop at fast_hot before the repair
(0.877 at its ceiling, 0.36% peak to peak), and the model at fast_hot shows it as well
(`python3 model/run.py` with the fast_hot parameters, 0.35 V, the sink on from the start).

The cause is the compensation, which is made for discontinuous conduction. There the converter's
gain from the duty to the output is about 2 V with a pole near 0.7 kHz at this load, which puts
the crossover near 17 kHz. In continuous conduction the gain is about 14 V, and the coil, seen
as L / (1 - D)^2 (about 1 mH at D near 0.85), adds a second pole. With the harvester's 5 ohm and
the switch the two poles lie near 4 and 66 kHz, so the crossover would move above 200 kHz, past
the C2 pole. These figures are estimates by hand from the averaged converter, not simulated. The loop therefore holds no continuous operating point, and the
converter steps between the two modes. Holding the case in continuous conduction would take
another compensation or current-mode control, neither of which this repair makes. The row's mean
holds within 0.3%, and the swing stays under the 1% of cycle-mean ripple that row 6 allows after
a step. signoff/pending lists the swing.

The loop bench's margin estimate after the 18 uA step at cycle 206 reads 63.6 degrees at tt,
54.1 at tt_hot, 62.9 at slow_cold and 63.0 at ss_hot. At tt_cold it refuses the record, because
the fit puts the R1 C1 zero on its floor, and at ff_cold and fast_hot the loop model leaves 9.7%
and 12.1% of the response unexplained, as the cycle above is no small-signal response. None of
these is a row.

10.4 Margin estimate at fast_hot, 0.35 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run with the repaired driver (revision bc2654a) failed loop_phase_margin at
fast_hot, 0.35 V: the estimate refused the record as undecided (58.4 degrees, standard error 6.7
degrees). The cycle means after the step differ from those of the revision before by at most 10 uV,
where the estimate read 56.6 degrees. On the new record the drift family halved the residual, and
two of its fits left the converter pole 0.0002 and 0.0017 in log above its 10 Hz bound, outside
the 1e-4 that counts as held. The pole was then undetermined and correlated to 0.999 with the
crossover and the zero. Its own standard error was capped at the even spread over its range, but
the crossover's and the zero's errors still carried its whole spread, so the margin's standard
error read 7 to 8.5 degrees.

Each bound now adds an even spread over its range to the fit's information before the covariance
is inverted, so a poorly determined parameter's spread is limited in every parameter it trades
with. The refused record reads 55.7 degrees and is kept as a test case, which fails with the old
cap. The other transistor records in tests/cases/margin read as before to 0.001 degree, and every
test of tests/test_margin.py passes. The grid of synthetic loops (10 to 50 kHz, 35 to 70 degrees)
now reads 0.64 to 0.70 degrees low. In the CI run of revision 5d2924a the loop records at tt read
62.0 degrees at 0.35 V (60.3 before) and 61.6 at 0.5 V (61.7), and the others as before.

10.5 CI time
~~~~~~~~~~~~

The CI run of revision 5d2924a on a clean clone (`.ci/run`, 330 tests, every configuration
SIGNOFF PASS) took 246.4 CPU-minutes and 70.5 minutes of wall time, while records ran beside it on
other cores. The configuration signoff/full_load.toml adds one loop run of about 15 CPU-minutes
(909 s of wall time in the first run). The aim of 150 CPU-minutes is not met.
