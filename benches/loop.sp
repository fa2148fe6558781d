LUBRO closed loop with bench power stage
* ---------------------------------------------------------------------------
* loop.sp  closed loop, 10 kohm and sink, 18 uA step after cycle 200
* ---------------------------------------------------------------------------

.include ../cells/lubro.spice
.include power_stage.spice

.param vin=0.5
.param isink=0

* isink is the switched sink, on from the start where it is set
xdut vout vout sw vref en 0 lubro
xstage sw vout en sink_unused power_stage vin={vin} isink={isink} tsink=1n trelease=25u

vreference vref_source 0 {vref}
rreference vref_source vref 1k

* ---------------------------------------------------------------------------
* Load step after cycle 206
* ---------------------------------------------------------------------------

* The step follows the 206th clock edge after the release at every corner,
* so the run is no longer than the window and the 60 us after the step
* need. The counter and the timer are bench logic on ideal probes.
aprobe    [xdut.clk en] [clock_digital enable_digital] probe
.model probe adc_bridge(in_low=0.6 in_high=1.2)
agate     [clock_digital enable_digital] counted gate
.model gate d_and
acount    counted step_digital count
.model count d_fdiv(div_factor=1000 high_cycles=500 i_count=795)
astep     [step_digital] [sink_on] step
.model step dac_bridge(out_low=0 out_high=1 t_rise=100n t_fall=100n)
rstep     sink_on 0 1meg
gsink     vout 0 sink_on 0 18u

* 60 us after the step the timer passes 1 V and the run stops
gtimer    0 timer sink_on 0 1u
ctimer    timer 0 60p
rtimer    timer 0 1e12

.control
save v(vout) v(sw) v(en) v(sink_on) v(timer) v(xdut.clk) v(xdut.gate) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
* The run starts from rest (uic). With the rail at 0 V no operating point
* was found at ff and -40 C, and every node at zero is the state that the
* pre-charge ramp starts from anyway.
* ngspice drops trtol from 7 to 1 when it meets XSPICE devices, which would
* take many more time points at every switching edge. xtrtol keeps it.
set xtrtol=7
stop when v(timer) > 1
tran 5n 280u uic
set wr_singlescale
set wr_vecnames
wrdata loop.data v(vout) v(xdut.clk) v(xdut.gate) v(sw) v(en) v(sink_on) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
.endc
