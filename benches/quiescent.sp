LUBRO controller supply current
* ---------------------------------------------------------------------------
* quiescent.sp  controller current, idle and switching, taper on its own rail
* ---------------------------------------------------------------------------

.include ../cells/lubro.spice

* Controller rail and driver rail from separate sources, so gate charge stays
* out. Both rise from 0 V in 1 us and the run starts from rest, because no
* operating point was found at slow_cold.
vsupply vdd 0 pwl(0 0 1u {vdd})
vdriver vdrv 0 pwl(0 0 1u {vdd})

xdut vdd vdrv sw vref en 0 lubro

* switch drain held near the harvester level through the coil's place
vinput input 0 0.5
rinput input sw 1k

* With FB at or above VREF the amplifier holds VC near the rail and the PWM
* comparator never trips. At 29 us VREF rises 30 mV above FB, so VC falls and
* the controller switches at its highest duty for the second window.
vreference vref_source 0 pwl(0 {vref} 29u {vref} 29.1u {vdd*2/3+0.03})
rreference vref_source vref 1k
venable en_source 0 pwl(0 0 5u 0 5.01u {vdd})
renable en_source en 1k

.control
save v(vdd) v(xdut.clk) v(xdut.gate) i(vsupply) i(vdriver)
tran 2n 44u uic
meas tran rail avg v(vdd) from=14u to=29u
let level = rail/2

* idle window, with the clock running
meas tran supply_idle avg i(vsupply) from=14u to=29u
meas tran driver_idle avg i(vdriver) from=14u to=29u
meas tran clock_first when v(xdut.clk)=$&level rise=1 from=14u to=29u
meas tran clock_last when v(xdut.clk)=$&level rise=21 from=14u to=29u

* switching window
meas tran supply_switching avg i(vsupply) from=36u to=44u
meas tran gate_first when v(xdut.gate)=$&level rise=1 from=36u to=44u
meas tran gate_last when v(xdut.gate)=$&level rise=11 from=36u to=44u

* A controller whose clock stops, or that never switches, has no figure.
let clock_mhz = 20/(clock_last - clock_first)/1e6
let switching_mhz = 10/(gate_last - gate_first)/1e6
let supply_current_ua = -supply_idle*1e6
let driver_current_ua = -driver_idle*1e6
let switching_current_ua = -supply_switching*1e6
print supply_current_ua driver_current_ua switching_current_ua clock_mhz switching_mhz
.endc

.end
