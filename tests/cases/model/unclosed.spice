* ---------------------------------------------------------------------------
* unclosed.spice  top level whose subcircuit never ends
* ---------------------------------------------------------------------------

.include oscillator.spice

.subckt lubro vout vdrv sw vref en vss
xosc    vout vss ibias_osc ramp clk  oscillator
cw_ramp ramp vss 15f
