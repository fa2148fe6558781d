# LUBRO

LUBRO is a voltage-mode PWM boost controller, designed at transistor level on IHP SG13G2. It holds a
1.8 V storage rail within 4% from a 0.35 to 0.65 V thermoelectric harvester through a
discontinuous-conduction boost at 2 MHz, and the controller draws at most 16 uA. An error amplifier
compares the divided rail with a 1.2 V reference and moves the level that a ramp is compared
against, so the switch on-time follows the input, the load and the silicon. Every device is
sg13_hv and every block runs from the output rail. The coil, rectifier, harvester, storage
capacitor and load are bench models in `benches/power_stage.spice`.

## 1 Block diagram

```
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
```

## 2 Results

The table gives the worst figure of each row of the specification over its corners and inputs.
The five core blocks (reference, oscillator, PWM comparator, error amplifier and divider) are
drawn, and every row below runs on their extracted netlists, with the gate driver and power switch
as schematics. The figures come from `signoff run signoff/lubro.toml` in the CI run of revision
5d2924a on a clean clone, whose circuits, layout, benches and measurement code are those of this
revision.

| row | limit | worst figure | at | bench | netlist | status |
|---|---|---|---|---|---|---|
| output_every_corner | within 4% | -0.050% | slow_cold, 0.35 V | loop | extracted core | met |
| output_typical | within 2% | -0.025% | tt, 0.65 V | loop | extracted core | met |
| offset_3sigma | at most 10 mV | 6.30 mV | tt, 30 samples | offset | extracted amplifier and divider | met |
| frequency | 1.5 to 2.5 MHz | 1.639 to 2.326 MHz | slow_cold 1.8 V, fast_hot 1.6 V | oscillator | extracted core | met |
| startup | at most 20 us | 5.96 us | slow_cold | startup | extracted core | met |
| quiescent_current | at most 16 uA | 11.21 uA | tt | quiescent | extracted core | met |
| load_step_droop | under 3% | 0.55% | fast_hot | loadstep | extracted core | met |
| load_step_recovery | at most 50 us | 0 us (never left 2%) | every corner | loadstep | extracted core | met |
| load_step_ripple | under 1% | 0.47% | slow_cold | loadstep | extracted core | met |
| loop_phase_margin | at least 45 deg | 55.4 deg (estimate) | slow_cold, 0.65 V | loop | extracted core | met |
| load_step_phase_margin | at least 45 deg | 55.3 deg (estimate) | slow_cold | loadstep | extracted core | met |
| model_agreement | within 1% | +0.004% | slow_cold, 0.5 V | loadstep | model and extracted core | met |
| efficiency (stretch) | at least 60% | 61.6% | tt, 0.5 V | loop | extracted core | met |

Over cycles 150 to 200 at tt the cycle mean of the output still rises about 50 uV/us, so the
100 nF store takes about 9 uW (50 uV/us x 100 nF x 1.8 V) that the efficiency figure does not count,
about 1.6 points.

The phase margins are estimates. The cycle means after the load step are fitted to the response
of a loop of the known structure (integrator, R1 C1 zero, C2 pole, converter pole and a delay of
up to 3 cycles), with a slow drift and a right-half-plane zero as further families, and the lowest
margin among the fits near the best, less two standard errors, is reported. A fitted R1 C1 zero
below its corner range, and a right-half-plane zero within ten crossovers, are refused, and a
refused record fails the row. Each parameter's bounds enter the fit's covariance as an even
spread over its range, so a poorly determined converter pole does not swamp the standard error.
On synthetic loops with crossovers from 10 to 50 kHz and 35 to 70 degrees the estimate reads 0.64
to 0.70 degrees low, and it reads through the drift cases of the design review. On the
transistors it reads 61.6 degrees at tt, 0.5 V against 65.6 degrees from tones on the reference
and 55.7 degrees at fast_hot, 0.35 V against 58.5 degrees, both tone figures from earlier
revisions, and 59.8 degrees at ff, -40 C, 0.35 V against 61.9 degrees from tones on this revision
(design notes, sections 9.3, 9.6 and 10.4).

The load-step ripple window opens after the droop's lowest point, and still holds the recovery of
the cycle means from it along the R1 C1 tail, so load_step_ripple bounds the ripple from above.

The project's own rows hold cases of the design review.

| row | limit | worst figure | at | bench | netlist |
|---|---|---|---|---|---|
| output_full_load | within 4% | -0.226% | ff, -40 C, bcs passives, 0.35 V, 10 kohm and the 180 uA sink | loop (signoff/full_load.toml) | extracted core |
| release_overshoot | at most 2% above 1.8 V | +0.036% | tt, 0.35 V | loop | extracted core |
| main_output | within 2% | -0.030% | tt, 0.5 V | loop | extracted core |
| main_phase_margin | at least 45 deg | 61.6 deg (estimate) | tt, 0.5 V | loop | extracted core |
| main_release_overshoot | at most 2% above 1.8 V | +0.029% | tt, 0.5 V | loop | extracted core |
| driver_max_duty | 0.75 to 0.92 | 0.84 to 0.88 | slow_cold, fast_hot | driver | extracted comparator, schematic driver |
| model_frequency | 1.5 to 2.5 MHz | 1.639 to 2.322 MHz | slow_cold, fast_hot | loadstep | extracted oscillator, taken by the model |
| model_droop | within 20% of the transistors' droop | -9.9% | slow_cold, 0.5 V | loadstep | model and extracted core |
| model_step | within 0.2% of the transistors' cycle means | 0.040% | slow_cold, 0.5 V | loadstep | model and extracted core |
| frequency_mismatch (oscillator) | 1.5 to 2.5 MHz at 3 sigma | 1.565 to 2.387 MHz | slow_cold 1.6 V, fast_hot 1.6 V, 30 samples | oscillator | extracted oscillator |

The heaviest specified case, 0.35 V with 10 kohm and the 180 uA sink, is judged in CI at ff and
-40 C with bcs passives, the corner with the fastest clock, by signoff/full_load.toml. The gate
driver's blanking is an RC of rppd and cmim, so the highest duty keeps its share of the period and
lies between 0.878 and 0.887 at tt, ss and ff at -40 and 105 C (ceiling bench, `make full-load`).
`make full-load` also runs the case at those corners and at tt: the mean output error lies
between -0.09% and -0.27% at all seven. With ff transistors the loop steps between discontinuous
and continuous conduction every 22 to 26 cycles, and the cycle means swing 0.51% peak to peak at
-40 C and 0.39% at 105 C, because the compensation is made for discontinuous conduction
(datasheet, section 4). That swing stands on the pending list.

The load-step bench measures the real-number model's parameters on the blocks of each corner,
runs the transistor load step at 0.5 V and runs the model through the same release and step. It
compares the mean output over the 40 cycles before the step (model_agreement), the droop
(model_droop) and the cycle means over the 60 us after the step (model_step). The window before
the step lies on the tail of the release, so the model is compared on that tail, not on a settled
level. A clock outside 1.5 to 2.5 MHz stops the bench before the transistor run, and a corner whose
other parameters lie outside the model's checked range gets no model figures. The planted fault
threshold_resistor_halved doubles the frequency, which fails model_frequency on the oscillator
deck alone.

Each drawn block also has a configuration of its own, which requires zero DRC errors, an LVS
match and its row on the extracted netlist at every corner. The figures come from `signoff run
signoff/NAME.toml` in the same CI run.

| block | row | limit | figure | area |
|---|---|---|---|---|
| bias_reference | startup.current_time_us | at most 20 us | 5.51 to 6.49 us | 7,953 um2 |
| oscillator | oscillator.frequency_mhz | 1.5 to 2.5 MHz | 1.642 to 2.330 MHz | 28,245 um2 |
| oscillator | frequency_mismatch, 3 sigma of 30 samples | 1.5 to 2.5 MHz | 1.565 to 2.387 MHz | |
| pwm_comparator | pwm.delay_ns | at most 20 ns | 12.96 to 14.72 ns | 16,642 um2 |
| error_amplifier | offset.input_offset_mv | at most 10 mV (3 sigma) | 4.84 mV | 58,903 um2 |
| feedback_divider | divider.input_error_mv | at most 10 mV (3 sigma) | 3.10 mV | 4,833 um2 |

Every resistor string has ptap ties along both long sides, the amplifier's pair and both
comparator cores a closed ptap ring, every matched row end dummies, and the pairs, strings and MIM
capacitors fill exclusion (design notes, section 8.3).

The pictures below are made by `make pictures` (doc/layouts.py) from the GDS that `make layout`
draws.

| block | layout |
|---|---|
| bias_reference | ![bias_reference](doc/figures/layout_bias_reference.png) |
| oscillator | ![oscillator](doc/figures/layout_oscillator.png) |
| pwm_comparator | ![pwm_comparator](doc/figures/layout_pwm_comparator.png) |
| error_amplifier | ![error_amplifier](doc/figures/layout_error_amplifier.png) |
| feedback_divider | ![feedback_divider](doc/figures/layout_feedback_divider.png) |

The closed loop was also run outside CI at the crossings of the specification's ranges (ss at
105 C, ff at -40 C, tt with wcs and with bcs passives) on the extracted core, with `make crossings`.
On revision 5d2924a it regulates within 0.06% at every crossing, and the margin estimate reads
57.98 to 63.85 degrees. At 0.35 V with bcs passives (tt and ff, -40 C) a few cycles after the
release run continuous (0.4 and 0.5 ns of least idle time). The design notes (sections 5 and 9.6)
give every figure and its command.

The datasheet, doc/datasheet.rst, gives every row with its least, typical and greatest figure, the
typical curves, the loss breakdown, the loop gain and the model. Its main curves are below, made by
`make plots` (doc/plots.py). The first two come from the loop and loadstep benches at tt on the
extracted core in the CI run of revision 5d2924a, with the model overlaid, the last two from the
model's sweeps (`make sweep`) and tones on the reference (`make stability`, `make records`). The
efficiency curve was not remade at this revision and shows an earlier one (datasheet,
section 6).

| | |
|---|---|
| ![start-up and release](doc/figures/startup_release.png) | ![load step](doc/figures/load_step.png) |
| ![efficiency against input](doc/figures/efficiency_input.png) | ![loop gain](doc/figures/loop_gain.png) |

## 3 Use

Two commands do everything on a fresh machine with the PDK and the tools below.

| command | what it does |
|---|---|
| `make` | builds its own Python environment in `build/venv`, draws the core, then runs the main job: the closed loop at typical with 0.5 V input (runs in `build/signoff/main`). It judges the rows that CI judges from that run, and prints each figure with its unit and the netlist of each block (about 15 minutes, one core) |
| `make test` | runs the unit tests of the measurement code, draws the core (`make layout`), then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=oscillator CORNER=slow_cold` runs one bench at one corner while designing.
`JOBS=N` limits every signoff call of the Makefile to N cores (default: all).
`make crossings` repeats the crossing runs outside CI, `make full-load` runs the loop at 0.35 V
with the 180 uA sink and the highest duty with the oscillator's own clock at tt, ss and ff at -40
and 105 C and at tt, and `make pictures` redraws the layout pictures in `doc/figures` with
`doc/layouts.py`.

The model and the records are made outside CI by the targets below. Each record in `doc/records`
names the command, corner and revision that made it.

| command | what it does |
|---|---|
| `make agreement` | the load-step bench at tt, slow_cold and fast_hot, which measures the model's parameters on the blocks of each corner, runs the transistor load step and the model through the same release and step, and tabulates them with `model/compare.py` (runs in `build/signoff/agreement`, about 95 CPU-minutes) |
| `make sweep MODEL_RUNS=build/signoff/agreement` | the model over the input from 0.30 to 0.70 V and the load from 10 kohm down to the highest that holds 4%, at every corner (about 10 minutes) |
| `make stability MODEL_RUNS=build/signoff/agreement` | the model's loop gain at typical from tones on the reference |
| `make records` | the transistor loop gain, loss breakdown and 0.45 V loop at typical on the extracted core (about 20 minutes) |
| `make plots` | the datasheet's curves from the records and the last runs |

Without `MODEL_RUNS` the sweeps take the parameters that the last `make test` measured, in
`build/signoff/lubro/spec/loadstep/CORNER_vin_0.5/parameters.json`.
`python3 model/run.py --parameters FILE --vin 0.5 --out DIR` runs the model once.

The project needs these tools on the machine:

| tool | use |
|---|---|
| signoff | the project's sign-off command. It runs every bench at every corner and judges each figure against the specification. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list |
| ngspice 45 with OSDI | every simulation |
| KLayout with the kit's PCells | drawing the core (`layout/draw.py`) |
| Magic and Netgen | extraction and LVS inside signoff |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models |
| Icarus Verilog (iverilog, vvp) with SystemVerilog real ports | the real-number model |
| Python 3 with venv | the measurement scripts, their tests and the plots. The Makefile installs NumPy, SciPy, Matplotlib and pytest (`requirements.txt`) into `build/venv` |

## 4 Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `lubro.spice` that only wires them |
| `benches/` | ngspice testbenches and the bench power stage |
| `measure/` | cycle means, windows and the phase-margin estimate of the closed-loop benches, the load-step command bench, loop gain by tones and the loss breakdown |
| `model/` | the real-number SystemVerilog model (`lubro.sv`), its testbench, its runner and its sweeps |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `layout/` | `draw.py`, the KLayout script that draws the five core blocks into `build/gds` |
| `signoff/` | one configuration for the whole controller, one for the case at 0.35 V with the sink at ff and -40 C, one for each drawn block, the cells and simulator options that the first two share (`parts/controller.toml`), the locked limits, and the pending list |
| `corners/` | the crossing corners and the record and temperature runs, outside CI |
| `doc/` | the datasheet, the design review, the design notes, the records and the figures with their scripts |

## 5 Open items

`signoff/pending` lists every row that is not met and every part that is not built yet, each with
its reason. CI prints it at the end of every run.
At this revision every row of the specification is met. The list holds the parts of burst mode,
the integrated cold start and the rest of the layout, which are planned and not built yet, the
swing of the cycle means at 0.35 V with the sink and ff transistors, and the CI time: the whole
.ci/run of revision 5d2924a took 246.4 CPU-minutes, more than a 2-core machine finishes within
CI's 120 minutes (design notes, section 10.5).
