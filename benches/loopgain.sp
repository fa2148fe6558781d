LUBRO loop gain from tones on the reference
* ---------------------------------------------------------------------------
* loopgain.sp  closed loop with four tones on VREF
* ---------------------------------------------------------------------------

.include ../cells/lubro.spice
.include power_stage.spice

.param vin=0.5

xdut vout vout sw vref en 0 lubro
xstage sw vout en sink_on power_stage vin={vin} isink=18u tsink=1m trelease=25u

* ---------------------------------------------------------------------------
* Reference with tones
* ---------------------------------------------------------------------------

* 2 mV at 10, 20, 40 and 80 kHz in series with the 1.2 V source. Every tone
* is a whole multiple of 10 kHz, so each 100 us of the record holds whole
* periods of all four.
vreference vref_dc     0           {vref}
vtone_10k  vref_10k    vref_dc     sin(0 2m 10k)
vtone_20k  vref_20k    vref_10k    sin(0 2m 20k)
vtone_40k  vref_40k    vref_20k    sin(0 2m 40k)
vtone_80k  vref_source vref_40k    sin(0 2m 80k)
rreference vref_source vref        1k

.control
save v(vref) v(xdut.fb)
* started from rest as in loop.sp, with the tones running from t = 0
tran 5n 325u uic
set wr_singlescale
set wr_vecnames
wrdata loopgain.data v(vref) v(xdut.fb)
.endc
