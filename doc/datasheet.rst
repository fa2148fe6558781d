.. ---------------------------------------------------------------------------
.. datasheet.rst  LUBRO boost controller datasheet
.. ---------------------------------------------------------------------------

LUBRO boost controller for thermoelectric harvesters
====================================================

1 Description
-------------

LUBRO is a voltage-mode PWM controller for a discontinuous-conduction boost converter on IHP
SG13G2. It holds a 1.8 V storage rail from a thermoelectric harvester of 0.35 to 0.65 V
open-circuit voltage, switches at 2 MHz and draws 11.2 uA at typical. An error amplifier compares
the divided rail with a 1.2 V reference and moves the level that the oscillator's ramp is compared
against, so the switch on-time follows the input, the load and the silicon. Every device is
sg13_hv, every block runs from the output rail, and nothing is trimmed.

The coil, rectifier, storage capacitor, harvester and load are external. Their values in this
datasheet are those of the bench (section 9). A pre-charge of the rail to 1.75 V stands in for
cold start, which LUBRO does not contain.

A real-number SystemVerilog model of the controller and the bench power stage (section 10) takes
its parameters from block simulations at each corner and matches the transistors' settled output
within 0.01%.

2 Block diagram
---------------

The leading edge of each switch pulse is set when the ramp rises past VC less the level shift
V_S, and the clock ends the pulse, so the duty is D = 1 - (VC - V_S) / V_H. The gate driver blanks
the set input after each clock until an RC of rppd and cmim, charged from the rail, crosses an
inverter's threshold. The blanking then keeps its share of the period over process and
temperature, as the period goes with C_r R_th, and the duty is bounded at 0.878 to 0.887 over tt,
ss and ff at -40 and 105 C (section 4).

::

    harvester --5R--+--L 22uH--+-- SW --|>|--+-- VOUT 1.8 V, 100 nF, 10 kohm + 180 uA step
                                |              |
                       power_switch      feedback_divider (rhigh, 2/3)
                                |              | FB
                           gate_driver   error_amplifier <-- VREF 1.2 V, EN
                        (latch, taper)         | VC
                             ^    ^            v
                        clk  |    +--set-- pwm_comparator <-- ramp
                             +--------------------------- oscillator
                        bias_reference --> ibias_osc, _pwm, _ea

The blocks are listed in the next table with their supply-current budgets at typical on the 1.8 V
rail. The whole controller measures 11.21 uA against the 12.6 uA that the budgets add up to.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Block
     - Function
     - Budget
   * - bias_reference
     - Beta multiplier with an rppd resistor and a start-up leg, three 0.5 uA outputs in use and
       one spare
     - 3.1 uA
   * - oscillator
     - cmim ramp from a mirrored current, NMOS reset, PMOS-input comparator against V_H = I R_th
     - 4.0 uA
   * - pwm_comparator
     - PMOS-input comparator of the ramp against VC shifted down by an NMOS follower
     - 2.5 uA
   * - error_amplifier
     - Five-transistor OTA with R1 C1 C2 to ground, EN switch that holds VC at the rail
     - 1.7 uA
   * - feedback_divider
     - rhigh string of 1.8 Mohm, ratio 2/3, common centroid with dummies
     - 1.0 uA
   * - gate_driver
     - Latch set by the comparator and reset by the clock, RC set blanking, tapered driver on vdrv
     - 0.3 uA
   * - power_switch
     - sg13_hv_nmos, 600 um by 0.45 um in 60 fingers, 3.3 to 4.9 ohm
     - none

3 Pins
------

The top cell lubro has six pins.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - vout
     - supply
     - Output rail and controller supply. The feedback divider's top is on this pin.
   * - vdrv
     - supply
     - Supply of the driver taper. Tie to vout. It is separate so that gate charge can be measured.
   * - sw
     - power
     - Drain of the power switch, to the coil and the rectifier's anode
   * - vref
     - analog in
     - 1.2 V reference, drawn through 1 kohm on the bench. It enters the error amplifier only.
   * - en
     - digital in
     - High enables switching. Low holds the switch off and VC and C1 at the rail.
   * - vss
     - ground
     - Ground of every block and the switch source

The next table gives the voltage range of each pin in operation. The rail is the regulated
output, so every signal pin is referred to vout.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Pin
     - Range
     - Condition
   * - vout
     - 1.6 to 2.0 V
     - Range over which the blocks are specified alone. In the loop it is regulated to 1.8 V.
   * - vdrv
     - equal to vout
     - The driver taper has no level shifter, so vdrv must not differ from vout by more than a
       few tens of millivolts.
   * - sw
     - -0.3 V to vout + 0.4 V
     - The switch node swings from the switch's on-drop to one rectifier drop above the rail, and
       rings about the input to about -0.25 V after the rectifier stops.
   * - vref
     - 1.2 V
     - Sets the output at 1.5 times VREF. It drives the gate of one 100 um by 3 um input device
       (about 1 pF) and draws no DC current. An error of VREF moves the output by the same
       share, and noise on VREF below the crossover near 25 kHz passes to the output multiplied
       by 1.5. The output accuracy in section 5 takes VREF as exact.
   * - en
     - 0 V or vout
     - A CMOS input with no pull resistor, so it must be driven and never left open. Low is
       below 0.5 V and high is above vout - 0.4 V. At tt on a 1.8 V rail the driver's latch is
       released at 0.86 V and the amplifier's pull-up lets go of VC at 1.05 V, so an EN edge
       slower than a clock period can start the driver before VC has left the rail, which gives
       zero duty and is harmless (benches/enable.sp, schematic, `signoff sim corners/records.toml
       enable --corner tt --schematic`). The DC sweep of that bench found no operating point at
       slow_cold, and at fast_hot VC did not leave the rail by 50 mV with VREF 20 mV high, so
       those two corners give no threshold. A low EN holds the switch off within the driver's
       delay (about 3 ns), pulls VC to vout and charges C1 to it. A rising EN starts switching
       at the next clock whose ramp crosses the PWM level.

Absolute maximum ratings follow from the kit's device ratings (SG13G2 Process Specification,
sections 2.4, 2.5 and 2.12). LUBRO contains no ESD protection, so every pin must be protected at
the level above it. Stresses beyond these can damage the devices. Operation is specified only
under the conditions of section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Rating
     - Value
     - Source
   * - vout and vdrv to vss
     - 3.3 V
     - Largest gate voltage of the sg13_hv devices, for L of at least 0.45 um (NMOS) and 0.4 um
       (PMOS)
   * - sw to vss
     - 5.3 V
     - Least drain breakdown of the sg13_hv NMOS (BVDSS, 10 by 0.45 um)
   * - vref, en to vss
     - -0.3 V to vout + 0.3 V
     - Junctions of the input devices and the EN switches stay off
   * - Voltage across a cmim capacitor
     - 15 V
     - Least MIM breakdown
   * - Junction temperature
     - -40 to 105 C
     - Range of the corners that were simulated

4 Operating conditions
----------------------

Every figure in this datasheet holds over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Harvester open-circuit voltage (V)
     - 0.35
     - 0.5
     - 0.65
   * - Harvester source resistance (ohm)
     -
     - 5
     -
   * - Output rail, regulated (V)
     -
     - 1.8
     -
   * - Block supply while tested alone (V)
     - 1.6
     - 1.8
     - 2.0
   * - Junction temperature (C)
     - -40
     - 27
     - 105
   * - Load (the specified cases)
     - 10 kohm
     -
     - 10 kohm and 180 uA

The corners are tt at 27 C and 1.8 V, slow_cold (ss, wcs passives, -40 C, 1.6 V) and fast_hot
(ff, bcs passives, 105 C, 2.0 V). The closed loop regulates its own rail, so its corners differ in
process and temperature only.

The heaviest specified case is 0.35 V with 10 kohm and the 180 uA sink. The row
output_full_load holds it in CI at ff and -40 C with bcs passives, the corner with the fastest
clock and the largest rectifier drop (signoff/full_load.toml), and `make full-load` runs it at
tt, ss and ff at -40 and 105 C and at tt (extracted core, the sink on from the start, revision
5d2924a). The table gives the mean output error over cycles 150 to 200 after the release, the
spread of the cycle means over that window, the mean duty and VC, and the highest duty with the
oscillator's own clock at the same corner (ceiling bench, 1.8 V rail).

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 14 14 22

   * - Corner
     - Output error
     - Cycle means, peak to peak
     - Mean duty
     - VC
     - Highest duty
   * - tt
     - -0.234%
     - 0.26%
     - 0.820
     - 0.774 V
     - 0.883
   * - tt, -40 C
     - -0.259%
     - 0.26%
     - 0.843
     - 0.750 V
     - 0.879
   * - tt, 105 C
     - -0.228%
     - 0.21%
     - 0.798
     - 0.800 V
     - 0.885
   * - slow_cold
     - -0.094%
     - 0.12%
     - 0.755
     - 0.854 V
     - 0.880
   * - ss, 105 C
     - -0.099%
     - 0.13%
     - 0.732
     - 0.895 V
     - 0.887
   * - ff, -40 C
     - -0.226%
     - 0.51%
     - 0.808
     - 0.736 V
     - 0.877
   * - fast_hot
     - -0.274%
     - 0.39%
     - 0.791
     - 0.778 V
     - 0.882

At tt and ss the cycle means still rise on the release's tail across the window and the
converter stays at the edge of continuous conduction. With ff transistors it does not settle
to one level. The duty creeps up in discontinuous conduction while the output sags, then runs
continuous for about five cycles at its ceiling, the coil current builds up to 9 mA and the
output recovers, and the cycle repeats every 22 to 26 cycles. The cycle means swing 0.51% peak
to peak at -40 C and 0.39% at 105 C, against the 1% that row 6 allows after a load step. The
loop is compensated for discontinuous conduction, and in continuous conduction its gain from
the duty to the output is several times higher, so it does not hold a continuous operating
point. The real-number model shows the same cycle at fast_hot (`python3 model/run.py` with the
fast_hot parameters, `--sink-ua 180 --sink-us 0`). signoff/pending lists the swing as not met.

Outside these conditions the controller behaves as follows.

Low or collapsed rail
   The controller runs from the rail it regulates. With the rail below 1.8 V, FB lies below VREF,
   the amplifier pulls VC down and the converter switches at its highest duty (about 0.88) until
   the rail recovers. The clock and the driver still run with the rail held at 1.2 V (1.83 MHz at
   tt, quiescent bench at vdd 1.2 V), and at 1.0 V the clock stops (`signoff sim
   signoff/lubro.toml quiescent --corner tt --at vdd=1.0,1.2,1.4`, extracted core). A rail that
   collapses below the lowest working level therefore stays down, because LUBRO has no cold
   start of its own. The bench pre-charge to 1.75 V stands in for it.

Input above 0.65 V
   The duty falls with the input and the loop still regulates. The model's sweep holds the output
   at 10 kohm within 0.1% up to 0.70 V at every corner (doc/records/sweep_CORNER.csv). Above
   that nothing was simulated. The switch node rises to one rectifier drop above the rail
   whatever the input, so the input only sets the peak coil current, which grows with it.

Continuous conduction
   At 10 kohm the loop settles discontinuous. At fast_hot and 0.35 V the first cycles after the
   release run continuous while VC slews down (idle_ns of the loop bench, taken from the release
   to the end of the run). 10 kohm with the 180 uA sink at 0.35 V runs at the edge of continuous
   conduction at every corner, as given above.

5 Electrical characteristics
----------------------------

The table gives the least, typical (tt) and greatest figure of each row of the specification
over the corners and inputs of that row. Every figure comes from `signoff run
signoff/lubro.toml` or, where the block is named, from `signoff run signoff/NAME.toml`, in the
CI run of revision 5d2924a, whose circuits, layout, benches and measurement code are those of this
revision. The five
core blocks are simulated from their extracted layouts and the gate driver and power switch from
their schematics ("extracted core"). Offset rows use 30 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 13 24

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Run and source
   * - Output error, every corner, 0.35 and 0.65 V (%)
     - -0.050
     - -0.006
     - +0.015
     - within 4
     - loop, extracted core
   * - Output error, typical, 0.35 and 0.65 V (%)
     - -0.025
     -
     - -0.006
     - within 2
     - loop at tt, extracted core
   * - Output error, typical, 0.5 V (%)
     -
     - -0.030
     -
     - within 2
     - loop at tt, 0.5 V, extracted core (main_output)
   * - Amplifier offset and divider mismatch, 3 sigma (mV)
     -
     - 6.30
     -
     - at most 10
     - offset, extracted amplifier and divider
   * - Amplifier offset alone, 3 sigma (mV)
     -
     - 4.84
     -
     - at most 10
     - error_amplifier configuration, extracted
   * - Divider ratio error, 3 sigma (mV at the input)
     -
     - 3.10
     -
     - at most 10
     - feedback_divider configuration, extracted
   * - Oscillator frequency, every rail 1.6 to 2.0 V (MHz)
     - 1.639
     - 1.938
     - 2.326
     - 1.5 to 2.5
     - oscillator, extracted core
   * - Start-up, first full-swing clock after a 5 us ramp (us)
     - 5.14
     - 5.37
     - 5.96
     - at most 20
     - startup, extracted core
   * - Controller current, divider included, gate charge excluded (uA)
     - 8.12
     - 11.21
     - 15.65
     - at most 16 at tt
     - quiescent at tt; slow_cold and fast_hot from the load-step bench's quiescent deck on a
       1.8 V rail, extracted core
   * - Load-step droop, 180 to 360 uA at 0.5 V (%)
     - 0.33
     - 0.42
     - 0.55
     - under 3
     - loadstep, extracted core
   * - Load-step recovery into 2% (us)
     - 0
     - 0
     - 0
     - at most 50
     - loadstep, extracted core
   * - Cycle-mean ripple after the droop's lowest point (%)
     - 0.44
     - 0.44
     - 0.47
     - under 1
     - loadstep, extracted core
   * - Phase margin, step estimate, 0.35 and 0.65 V (deg)
     - 55.4
     - 60.9 to 62.0
     - 63.5
     - at least 45
     - loop, extracted core
   * - Phase margin, step estimate, 360 uA (deg)
     - 55.3
     - 60.0
     - 61.3
     - at least 45
     - loadstep, extracted core
   * - Model against transistors, mean output over the 40 cycles before the step at 0.5 V (%)
     - -0.0006
     - +0.0004
     - +0.0044
     - within 1
     - loadstep, model and extracted core
   * - Efficiency at 0.5 V into 10 kohm (%), stretch row
     -
     - 61.6
     -
     - at least 60
     - loop at tt, extracted core; the store's gain over the window, about 9 uW or 1.6 points, is
       not counted

The phase margins are estimates. The cycle means after the load step are fitted to the response
of a loop of the known structure, with a slow drift and a right-half-plane zero as further
families, and the margin of the fitted loop is reported, taken low where several fits explain the
record. At tt, 0.5 V the estimate reads 61.6 degrees against 65.6 degrees from tones on the
reference, and at 0.35 V 55.7 degrees at fast_hot against 58.5 degrees from tones (section 8).
Both tone figures were taken on earlier revisions and were not repeated on this one. At fast_hot,
0.35 V the cycle means after the step differ from those of the revision the tones were taken on by
at most 10 uV (design notes, section 10).

The project adds the rows below for faults found in the design review.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 13 24

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Run and source
   * - Release overshoot above 1.8 V at tt (%)
     - 0.035
     -
     - 0.036
     - at most 2
     - loop at tt, extracted core
   * - Output error, 0.35 V, 10 kohm and the 180 uA sink, ff and -40 C with bcs passives (%)
     - -0.226
     -
     -
     - within 4
     - loop, signoff/full_load.toml, extracted core (output_full_load)
   * - Highest duty, VC below the ramp floor, 2 MHz bench clock
     - 0.842
     - 0.869
     - 0.885
     - 0.75 to 0.92
     - driver, extracted comparator, schematic driver
   * - Frequency taken by the model, 1.8 V rail (MHz)
     - 1.639
     - 1.938
     - 2.322
     - 1.5 to 2.5
     - loadstep, extracted oscillator
   * - Model droop against the transistors' droop at the 360 uA step (%)
     - -9.9
     - -5.9
     - -4.2
     - within 20
     - loadstep, model and extracted core
   * - Model cycle means over the 60 us after the step, against the transistors' (% of 1.8 V)
     - 0.023
     - 0.028
     - 0.040
     - at most 0.2
     - loadstep, model and extracted core
   * - Phase margin of the main job's run, step estimate at tt, 0.5 V (deg)
     -
     - 61.6
     -
     - at least 45
     - loop at tt, 0.5 V, extracted core (main_phase_margin)

Each drawn block has its own configuration with zero DRC errors, an LVS match and one row on the
extracted netlist, given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Block
     - Row
     - Limit
     - Figure
     - Area (um2)
   * - bias_reference
     - start-up of the reference current (us)
     - at most 20
     - 5.51 to 6.49
     - 7,953
   * - oscillator
     - frequency (MHz)
     - 1.5 to 2.5
     - 1.642 to 2.330, and 1.565 to 2.387 at 3 sigma of 30 samples
     - 28,245
   * - pwm_comparator
     - delay into the gate driver (ns)
     - at most 20
     - 12.96 to 14.72
     - 16,642
   * - error_amplifier
     - input offset, 3 sigma (mV)
     - at most 10
     - 4.84
     - 58,903
   * - feedback_divider
     - ratio error at the input, 3 sigma (mV)
     - at most 10
     - 3.10
     - 4,833

6 Typical performance curves
----------------------------

Every curve is made by doc/plots.py (`make plots`) from the records in doc/records and the run
folders named in each caption. Transistor curves are from the extracted core at tt unless the
caption says otherwise.

.. figure:: figures/startup_release.png

   Output and VC from the pre-charge through the release at 25 us, 0.5 V input, 10 kohm. Transistors
   from the loop bench at tt in the CI run of revision 5d2924a, model from model/lubro.sv with the
   tt parameters of the load-step bench in the same run.

.. figure:: figures/load_step.png

   Cycle-mean output at the 180 to 360 uA load step, 0.5 V input. Transistors from the loadstep
   bench at tt in the CI run of revision 5d2924a (`signoff run signoff/lubro.toml`), model with
   the same step.

.. figure:: figures/output_input.png

   Settled output error against input at 10 kohm. Model at each corner from `make sweep`
   (doc/records/sweep_CORNER.csv), transistor points from the loop bench at tt and from the 0.45 V
   record (`make records`).

.. figure:: figures/efficiency_input.png

   Efficiency against input at 10 kohm, from the same runs as the figure above.

These two figures were not remade at this revision. The sweep marks the 0.30 V run at fast_hot
as not settled, and doc/plots.py refuses a sweep with a failed 10 kohm run, so both still show the
sweeps and transistor points of an earlier revision. The sweep records in doc/records are of this
revision.

.. figure:: figures/highest_load.png

   Highest load current that keeps the output within 4% against input, model, `make sweep`
   (doc/records/highest_load.csv).

.. figure:: figures/loop_gain.png

   Loop gain at tt, 0.5 V, 10 kohm, from tones on the reference. Model from `make stability`
   (doc/records/loop_gain_model.csv), transistors from `make records`
   (doc/records/loop_gain_transistors.csv).

.. figure:: figures/frequency_temperature.png

   Oscillator frequency against temperature on a 1.8 V rail, extracted oscillator with its real
   loads, from `signoff sim corners/temperature.toml oscillator` (doc/records/frequency_temperature.csv).

7 Efficiency and losses
-----------------------

The loss breakdown below is taken from the transistor loop at tt, 0.5 V and 10 kohm over cycles
150 to 200 after release (benches/losses.sp, `make records`, doc/records/losses_transistors.csv).
The model's breakdown at the same point is given beside it (load-step bench parameters at tt).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - Transistors (uW)
     - Share of source
     - Model (uW)
   * - Power from the open-circuit harvester
     - 525.0
     - 100%
     - 537.5
   * - Harvester resistance, 5 ohm
     - 15.0
     - 2.9%
     - 15.6
   * - Coil resistance, 0.5 ohm
     - 1.5
     - 0.3%
     - 1.6
   * - Core loss, 5.53 kohm
     - 69.2
     - 13.2%
     - 69.7
   * - Rectifier
     - 65.6
     - 12.5%
     - 65.4
   * - Switch, conduction and turn-on charge
     - 11.4
     - 2.2%
     - 10.4
   * - Gate charge and driver
     - 7.7
     - 1.5%
     - 8.3
   * - Controller and divider
     - 21.6
     - 4.1%
     - 20.4
   * - Rise of the stored energy
     - 9.1
     - 1.7%
     - 8.8
   * - Switch node, not assigned
     - 0.0
     - 0.0%
     - 13.4
   * - Load, 10 kohm
     - 323.8
     - 61.7%
     - 323.9

The efficiency is 61.7% on transistors and 60.2% on the model. The model loses 13 uW that the
transistors do not, because its backward-Euler step damps the switch-node charge at every switch
edge and in the ring after the rectifier stops. The core loss is as large as the rectifier loss,
because the 5.53 kohm across the coil sees about 1.3 V while the rectifier conducts. The
controller draws 12.0 uA from the rail in the loop against 11.3 uA in the quiescent bench. The
difference was not analysed further.

8 Loop stability
----------------

The loop gain was measured at tt, 0.5 V and 10 kohm by adding small tones to the reference. The
reference enters where the feedback does, so fb over vref is T / (1 + T). The transistor run
(benches/loopgain.sp) carries four 2 mV tones and is analysed over 125 to 325 us. The model was
run with one 1 mV tone a run from 1 to 140 kHz, and once with the transistor run's four tones.
The table compares the two at those four tones.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Tone
     - Transistors abs(T) (dB)
     - Transistors phase (deg)
     - Model abs(T) (dB)
     - Model phase (deg)
   * - 10 kHz
     - 9.93
     - -120.0
     - 9.73
     - -121.8
   * - 20 kHz
     - 2.94
     - -113.8
     - 2.90
     - -111.9
   * - 40 kHz
     - -3.79
     - -115.2
     - -3.53
     - -110.5
   * - 80 kHz
     - -11.09
     - -134.5
     - -10.59
     - -123.7

The transistors cross over at 27.1 kHz with a phase margin of 65.6 degrees. The model's
single-tone sweep crosses over at 26.1 kHz with 68.5 degrees. The transistors show 5 and 11
degrees more lag than the model at 40 and 80 kHz. The model has no pole in the amplifier besides
C2 and none in the comparator, so these are the first places to look. With several
tones, second-order products of the modulator fall on other tones. On the model this moves abs(T)
by 0.1 to 0.3 dB near 10 kHz for the four-tone set, which is why the model's sweep uses one tone a
run. Below crossover the loop has the amplifier's integrator, the converter's pole (about
320 Hz by the averaged model of the design plan) and the R1 C1 zero near 6 kHz, and the C2 pole near
190 kHz adds lag above it.

The tone bench was also run at slow_cold and fast_hot, before the oscillator and layout repairs of
this revision. It gave 32.7 kHz with 62.4 degrees and 19.7 kHz with 65.0 degrees, and the step
estimate of the loop bench at 0.5 V read 0.8 and 2.4 degrees lower (design notes, section 8.2).

9 Application information
-------------------------

Coil
   The design assumes 22 uH with 0.5 ohm and a Q of 20 at 2 MHz (5.53 kohm of parallel core loss).
   A lower core loss raises the efficiency directly, since it is the largest loss. A smaller
   inductance raises the peak current and the rectifier loss, and at 0.35 V shortens the idle time
   toward continuous conduction, where the loop was not designed to run.

Rectifier
   The bench Schottky has 0.3 V at 1 mA at 27 C and a series resistance of 1 ohm. The rectifier
   loss scales with its forward drop at the coil's peak current, about 4.3 mA at 0.5 V and
   10 kohm (model). A junction capacitance above a few pF adds switch-node charge that the
   switch dumps at every turn-on.

Storage capacitor
   100 nF sets the converter's pole and the load-step droop (0.62% at most for 180 uA). Above
   the pole the loop gain scales with 1/C, so a larger capacitor lowers the droop and the
   crossover in proportion. The margin then falls toward the R1 C1 zero. Read from the model's
   phase curve, 200 nF would cross over near 12 kHz with about 62 degrees and 50 nF near 48 kHz
   with about 66 degrees. These two cases were estimated, not simulated.

Harvester and input
   At 10 kohm the specified inputs run discontinuous once the loop has settled, and the first
   cycles after the release can run continuous (section 4). 10 kohm with the 180 uA sink draws
   0.36 mA and runs at the edge of continuous conduction at 0.35 V, where ff transistors make the
   loop step between the two modes (section 4). Heavier loads are given by the model's sweep in
   the table below, at tt. Beyond the heaviest discontinuous load the loop, which is compensated
   for discontinuous conduction, can break into the same cycle, and such loads are not
   recommended.

The next table gives the heaviest load at tt that holds the output within 4% and the heaviest
that also stays discontinuous, from doc/records/highest_load.csv (`make sweep`, model).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Input (V)
     - Holds 4% (kohm)
     - Holds 4% (mA)
     - Discontinuous (kohm)
     - Discontinuous (mA)
   * - 0.30
     - 3.90
     - 0.46
     - 6.8
     - 0.26
   * - 0.35
     - 4.36
     - 0.41
     - 5.6
     - 0.32
   * - 0.40
     - 2.90
     - 0.62
     - 3.9
     - 0.46
   * - 0.45
     - 2.63
     - 0.68
     - 3.3
     - 0.54
   * - 0.50
     - 1.89
     - 0.95
     - 2.7
     - 0.67
   * - 0.55
     - 1.64
     - 1.10
     - 2.2
     - 0.82
   * - 0.60
     - 1.45
     - 1.24
     - 1.8
     - 1.00
   * - 0.65
     - 1.20
     - 1.50
     - 1.5
     - 1.20
   * - 0.70
     - 1.04
     - 1.72
     - 1.5
     - 1.20

Over the corners the heaviest load that holds 4% at 0.35 V lies between 0.41 mA (tt) and 0.68 mA
(fast_hot), and the heaviest discontinuous load between 4.7 kohm (slow_cold) and 5.6 kohm (tt,
fast_hot). A load holds only where the mean over cycles 150 to 200 lies within 4% and the first
and last ten cycle means of that window agree within 0.2%, so a load that breaks into a limit
cycle or is still drifting does not hold. fast_hot holds 0.37 mA at 0.40 V against 0.68 mA at
0.35 V, because the next heavier load at 0.40 V drifts 0.21% across the window. At 0.30 V, below the specified range, 10 kohm does not settle at fast_hot (+0.28%
across the window). The load steps of the sweep are the E12 values, so the discontinuous column is
resolved to one E12 step.

Enable and start-up
   EN low holds the switch off and VC and C1 at the rail, so the release starts at zero duty
   and the first cycles pull VC down without overshoot (0.07% at most at tt). The clock runs
   within 6.5 us of a 5 us rail ramp at every corner, before the release.

10 Real-number model
--------------------

model/lubro.sv holds the controller (oscillator, PWM comparator, gate driver with blanking, error
amplifier, divider and supply current) and the bench's boost stage, and model/bench.sv runs it in
Icarus Verilog with its parameters on the command line. Each block is written as its equations.

- The ramp rises at its slope S from each clock's end and the clock pulses for t_p when it
  reaches V_H = S (1/f - t_p).
- The PWM comparator sets t_d after the ramp passes VC_0 - V_S + g (VC - VC_0), where g is the
  follower's gain.
- The latch is reset by the clock, takes set only after the blanking time, and the switch follows
  it after the driver's delays.
- The amplifier gives i = I_max tanh(gm (fb - vref - V_os) / I_max) - (VC - V_bal) / R_out into
  C2 and R1 C1.
- The stage integrates the coil current and the switch node by backward Euler with a Newton step
  on the Schottky's junction voltage, at every 1 ns tick and at every switch edge.

The parameters are measured at each corner by the load-step bench (the decks in benches/model,
driven by measure/loadstep_bench.py) on the same extracted netlists that the transistor runs use,
on a 1.8 V rail. The next table gives them, from the CI run of revision 5d2924a
(build/signoff/lubro/spec/loadstep/CORNER_vin_0.5/parameters.json).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - frequency_mhz
     - 1.938
     - 1.639
     - 2.322
   * - ramp_slope_v_per_us
     - 1.053
     - 0.710
     - 1.567
   * - clock_pulse_ns
     - 10.2
     - 13.5
     - 8.0
   * - pwm_delay_ns
     - 13.8
     - 14.5
     - 12.9
   * - level_shift_v (at VC 1.28 V)
     - 0.835
     - 0.884
     - 0.779
   * - level_shift_gain
     - 0.784
     - 0.771
     - 0.785
   * - blanking_ns
     - 51.4
     - 59.9
     - 44.5
   * - gate_on_delay_ns, gate_off_delay_ns
     - 2.1, 3.0
     - 2.0, 3.1
     - 2.2, 3.1
   * - gate_charge_pc
     - 2.39
     - 2.26
     - 2.55
   * - switch_ohms
     - 4.03
     - 3.35
     - 4.90
   * - amplifier_gm_us
     - 23.6
     - 21.4
     - 26.1
   * - amplifier_rout_mohm (gain)
     - 21.3 (54.0 dB)
     - 24.4 (54.4 dB)
     - 17.8 (53.4 dB)
   * - amplifier_offset_mv (systematic, at VC 1.3 V)
     - 0.72
     - 0.85
     - 0.59
   * - amplifier_current_ua
     - 1.75
     - 1.25
     - 2.43
   * - r1_kohm, c1_pf, c2_pf
     - 712, 37.0, 1.18
     - 772, 40.6, 1.28
     - 653, 33.3, 1.08
   * - divider_ratio
     - 0.66666
     - 0.66666
     - 0.66666
   * - supply_current_ua
     - 11.21
     - 8.12
     - 15.65

The model runs through the same release and load step as the transistors. The next table compares
the mean output over the 40 cycles before the step (on the tail of the release), the droop, and
the cycle means over the 60 us after the step (`python3 model/compare.py` on the CI run's
load-step folders, doc/records/model_agreement.csv).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Mean before the step, transistors and model (V)
     - Droop, transistors and model (%)
     - Droop error (%)
     - Cycle means after the step, greatest difference (% of 1.8 V)
   * - tt
     - 1.79684, 1.79685
     - 0.424, 0.399
     - -5.9
     - 0.028
   * - slow_cold
     - 1.79320, 1.79328
     - 0.329, 0.296
     - -9.9
     - 0.040
   * - fast_hot
     - 1.79962, 1.79961
     - 0.550, 0.527
     - -4.2
     - 0.023

At 0.45 V, an input that no CI row uses, the transistor loop settles at 1.79955 V and the model at
1.79963 V (doc/records/model_045.csv). One model run of 130 us takes about 7 s.

To run the model, measure the parameters first and then call the runner:

.. code-block:: sh

   make agreement                                # parameters at every corner
   python3 model/run.py --parameters build/signoff/agreement/spec/loadstep/tt_vin_0.5/parameters.json \
       --vin 0.5 --rload 10e3 --out build/model_run

The runner prints the settled output, efficiency, duty, VC, least idle time and every loss over
cycles 150 to 200 after release, and writes one line a clock cycle to cycles.csv. `--sink-ua`
and `--sink-us` add the switched sink. The model covers the discontinuous and continuous modes
of the stage, but its amplifier has no output-swing limit other than the rails, and its switch has
no edge time.

11 Layout
---------

The five core blocks are drawn in KLayout from the kit's PCells by layout/draw.py (`make layout`),
and the pictures are made by doc/layouts.py (`make pictures`) from that GDS. The input pair and the
divider are in common centroid with dummies. The areas are given in section 5.

.. figure:: figures/layout_bias_reference.png

   bias_reference, drawn, 7,953 um2

.. figure:: figures/layout_oscillator.png

   oscillator, drawn, 28,997 um2

.. figure:: figures/layout_pwm_comparator.png

   pwm_comparator, drawn, 16,642 um2

.. figure:: figures/layout_error_amplifier.png

   error_amplifier, drawn, 58,903 um2

.. figure:: figures/layout_feedback_divider.png

   feedback_divider, drawn, 4,833 um2

12 Records
----------

The records in doc/records are generated by the commands below and carry the command, corner,
revision and source in their first lines.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Record
     - Command
     - Source
   * - sweep_CORNER.csv, highest_load.csv
     - `make sweep`
     - model
   * - loop_gain_model.csv
     - `make stability`
     - model
   * - loop_gain_transistors.csv, losses_transistors.csv, loop_045_transistors.csv
     - `make records`
     - transistors, extracted core
   * - model_agreement.csv
     - `python3 model/compare.py`
     - model and transistors
   * - model_045.csv
     - `python3 model/check_input.py`
     - model and transistors
   * - frequency_temperature.csv
     - `python3 doc/temperature_record.py`
     - transistors, extracted oscillator
