LUBRO closed loop with bench power stage
* ---------------------------------------------------------------------------
* loop.sp  closed loop, 10 kohm, 18 uA step after cycle 200
* ---------------------------------------------------------------------------

.include ../cells/lubro.spice
.include power_stage.spice

.param vin=0.5

xdut vout vout sw vref en 0 lubro
xstage sw vout en sink_on power_stage vin={vin} isink=18u tsink=165u trelease=25u

vreference vref_source 0 {vref}
rreference vref_source vref 1k

.control
save v(vout) v(sw) v(en) v(sink_on) v(xdut.clk) v(xdut.gate) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
tran 5n 225u
set wr_singlescale
set wr_vecnames
wrdata loop.data v(vout) v(xdut.clk) v(xdut.gate) v(sw) v(en) v(sink_on) v(xdut.vc) v(xstage.oc) v(xstage.coil_in)
.endc
