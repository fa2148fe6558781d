LUBRO closed loop for the model comparison: settled output with no load step
* ---------------------------------------------------------------------------
* loop.sp  closed loop, 10 kohm, run to cycle 206 after release
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @STAGE@

* The load step is set beyond the end of the run, and the run ends 2 us
* after the 206th clock period that follows the release.
xdut       vout vout sw vref en 0 lubro
xstage     sw vout en sink_on power_stage vin=@VIN@ isink=18u tsink=@TSINK@ trelease=25u

vreference vref_source 0 {vref}
rreference vref_source vref 1k

.control
save v(vout) v(sw) v(en) v(sink_on) v(xdut.clk) v(xdut.gate) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
* The run starts from rest (uic), as the loop bench does.
tran 5n @TSTOP@ uic
set wr_singlescale
set wr_vecnames
wrdata loop.data v(vout) v(xdut.clk) v(xdut.gate) v(sw) v(en) v(sink_on) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
.endc

.end
