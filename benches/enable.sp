LUBRO enable input thresholds
* ---------------------------------------------------------------------------
* enable.sp  EN levels that start the driver and release VC
* ---------------------------------------------------------------------------

.include ../cells/lubro.spice

vsupply vdd 0 {vdd}
xdut vdd vdd sw vref en 0 lubro
vinput input 0 0.5
rinput input sw 1k

* VREF 20 mV above FB, so an enabled amplifier pulls VC away from the rail
vreference vref_source 0 {vref+0.02}
rreference vref_source vref 1k
venable en 0 0

.dc venable 0 {vdd} 5m

.control
save v(vdd) v(xdut.vc) v(xdut.xdrv.enb)
run
meas dc rail avg v(vdd)
let level = rail/2
let released = rail - 0.05
meas dc en_driver_v when v(xdut.xdrv.enb)=$&level fall=1
meas dc en_amplifier_v when v(xdut.vc)=$&released fall=1
print en_driver_v en_amplifier_v
.endc

.end
