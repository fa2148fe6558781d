* ---------------------------------------------------------------------------
* top.spice  top level with blocks around it
* ---------------------------------------------------------------------------

.include bias_reference.spice
.include oscillator.spice

.subckt oscillator vdd vss ibias ramp clk
r1 vdd ramp 1k
.ends oscillator

.SUBCKT lubro vout vdrv sw vref en vss
xosc    vout vss ibias_osc ramp clk  oscillator
cw_ramp ramp vss 15f
.ends lubro

.subckt spare a b
r1 a b 1k
.ends spare
