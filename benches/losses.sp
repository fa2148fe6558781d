LUBRO power losses at 0.5 V input
* ---------------------------------------------------------------------------
* losses.sp  closed loop with metered controller, driver and switch
* ---------------------------------------------------------------------------

.include ../cells/lubro.spice
.include power_stage.spice

.param vin=0.5

* ---------------------------------------------------------------------------
* Controller and stage
* ---------------------------------------------------------------------------

* The controller rail, the driver rail and the switch drain each reach the
* controller through a 0 V meter. The controller rail is also the divider top.
vmeter_controller vout vout_controller 0
vmeter_driver     vout vout_driver     0
vmeter_switch     sw   sw_switch       0

xdut   vout_controller vout_driver sw_switch vref en 0 lubro
xstage sw vout en sink_on power_stage vin={vin} isink=18u tsink=1m trelease=25u

vreference vref_source 0 {vref}
rreference vref_source vref 1k

.control
save v(vout) v(sw) v(en) v(xdut.clk) v(xstage.oc) v(xstage.coil_in) v(xstage.coil_mid)
+ i(vmeter_controller) i(vmeter_driver) i(vmeter_switch)
+ i(v.xstage.vharvest) i(l.xstage.lcoil) @r.xstage.rcore[i] @c.xstage.cstore[i]
* Cycle 200 after the release ends near 128.9 us at typical, and the run
* stops 1.1 us later to keep the record short.
tran 5n 130u uic
set wr_singlescale
set wr_vecnames
wrdata losses.data v(vout) v(sw) v(en) v(xdut.clk) v(xstage.oc) v(xstage.coil_in) v(xstage.coil_mid)
+ i(vmeter_controller) i(vmeter_driver) i(vmeter_switch)
+ i(v.xstage.vharvest) i(l.xstage.lcoil) @r.xstage.rcore[i] @c.xstage.cstore[i]
.endc
