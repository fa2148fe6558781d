LUBRO load step from 180 to 360 uA
* ---------------------------------------------------------------------------
* loadstep.sp  closed loop with the load step, template of its bench
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @STAGE@

* The bench fills in the release, step and stop times, which the model's
* run takes from the same place.
xdut       vout vout sw vref en 0 lubro
xstage     sw vout en sink_on power_stage vin=@VIN@ isink=180u tsink=@TSTEP@ trelease=@TRELEASE@

vreference vref_source 0 {vref}
rreference vref_source vref 1k

.control
save v(vout) v(sw) v(en) v(sink_on) v(xdut.clk) v(xdut.gate) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
* The run starts from rest (uic). With the rail at 0 V no operating point
* was found at ff and -40 C, and every node at zero is the state that the
* pre-charge ramp starts from anyway.
tran 5n @TSTOP@ uic
set wr_singlescale
set wr_vecnames
wrdata loadstep.data v(vout) v(xdut.clk) v(xdut.gate) v(sw) v(en) v(sink_on) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
.endc

.end
