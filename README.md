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
                     bias_reference --> ibias_osc, _pwm, _ea, _drv
```

## 2 Results

The table gives the worst figure of each row of the specification over its corners and inputs.
Every figure comes from the schematic (transistors with estimated wire loads, no extracted layout).
They come from `make test` (`signoff run signoff/lubro.toml`), run by `.ci/run` on a clean clone of
this revision, and agree with the `signoff sim` runs of each bench made while designing.

| row | limit | worst figure | at | bench | status |
|---|---|---|---|---|---|
| output_every_corner | within 4% | -0.83% | fast_hot, 0.35 V | loop | met (schematic) |
| output_typical | within 2% | -0.71% | tt, 0.35 V | loop | met |
| offset_3sigma | at most 10 mV | 5.52 mV | tt, 30 samples | offset | met |
| frequency | 1.5 to 2.5 MHz | 1.61 to 2.33 MHz | slow_cold 1.6 V, fast_hot 1.6 V | oscillator | met (schematic) |
| startup | at most 20 us | 6.04 us | slow_cold | startup | met |
| quiescent_current | at most 16 uA | 10.66 uA | tt | quiescent | met |
| load_step_droop | under 3% | 0.75% | fast_hot | loadstep | met |
| load_step_recovery | at most 50 us | 0 us (never left 2%) | every corner | loadstep | met |
| load_step_ripple | under 1% | 0.71% | slow_cold | loadstep | met |
| loop_phase_margin | at least 45 deg | 71.2 deg (estimate) | slow_cold, 0.65 V | loop | met |
| load_step_phase_margin | at least 45 deg | 71.9 deg (estimate) | slow_cold | loadstep | met |
| model_agreement | within 1% | no figure | | model | open: the model is not built |
| efficiency (stretch) | at least 60% | 57.9% | tt, 0.5 V | loop | missed |

The phase margins are estimates from the cycle-mean output after a load step on the transistor
loop, taken from the damping of a fitted sinusoid by the second-order relation. A response with no
ringing reads 76.3 degrees. The output and frequency rows ask for the extracted core, which is not
drawn yet, so they stand on the schematic alone.

The project's own rows hold the cases of the design review.

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| release_overshoot | at most 2% above 1.8 V | -0.02% | tt, 0.65 V | loop |
| driver_max_duty | 0.75 to 0.92 | 0.80 to 0.87 | slow_cold, fast_hot | driver |

## 3 Use

Two commands do everything on a fresh machine with the PDK and the tools below.

| command | what it does |
|---|---|
| `make` | installs the Python packages it needs, then runs the main job: the closed loop at typical with 0.5 V input, printing the output error, efficiency and ripple |
| `make test` | runs the unit tests of the measurement code, then `signoff run signoff/lubro.toml` over every corner |

`make bench BENCH=oscillator CORNER=slow_cold` runs one bench at one corner while designing.

The project needs these tools on the machine:

| tool | use |
|---|---|
| signoff | the project's sign-off command. It runs every bench at every corner and judges each figure against the specification. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models |
| Python 3 with NumPy, SciPy and pytest | the measurement scripts and their tests (`requirements.txt`) |

## 4 Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top cell `lubro.spice` that only wires them |
| `benches/` | ngspice testbenches and the bench power stage |
| `measure/` | cycle means, windows and the phase-margin estimate of the closed-loop benches |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

## 5 Open items

`signoff/pending` lists every row that is not met and every part that is not built yet, each with
its reason. CI prints it at the end of every run.
