Quiescent bench for the model: controller supply current on a 1.8 V rail
* ---------------------------------------------------------------------------
* quiescent.sp  controller current with the taper on its own rail
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@

.param rail=1.8

* controller rail and driver rail from separate sources, so gate charge stays out
* Both rails rise from 0 V in 1 us and the run starts from rest (uic). With
* the threshold resistor halved, no operating point was found at slow_cold.
* EN stays low for 4 us more, so that C1 is charged to the rail as an
* operating point would leave it, and the window starts 9 us after EN.
vsupply    vdd 0 pwl(0 0 1u {rail})
vdriver    vdrv 0 pwl(0 0 1u {rail})

xdut       vdd vdrv sw vref en 0 lubro

* switch drain held near the harvester level through the coil's place
vinput     input 0 0.5
rinput     input sw 1k

vreference vref_source 0 {vref}
rreference vref_source vref 1k
venable    en_source 0 pwl(0 0 5u 0 5.01u {rail})
renable    en_source en 1k

.tran 2n 29u uic
.meas tran supply_current_ua avg par('-i(vsupply)*1e6') from=14u to=29u
.meas tran driver_current_ua avg par('-i(vdriver)*1e6') from=14u to=29u

.end
