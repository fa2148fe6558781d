* ---------------------------------------------------------------------------
* feedback_divider.spice  rhigh 2/3 divider of the output rail
* ---------------------------------------------------------------------------

.subckt feedback_divider top fb vss

* ---------------------------------------------------------------------------
* Units
* ---------------------------------------------------------------------------

* Eight equal 300 kohm units of 203 um2 each, for 0.34% unit sigma.
* Listed in placement order D B A B B A B D. The dummies have every
* terminal on vss.
xr_dummy1  vss    vss    vss  rhigh w=1u l=203u
xr_low1    fb     low1   vss  rhigh w=1u l=203u
xr_high1   top    high1  vss  rhigh w=1u l=203u
xr_low2    low1   low2   vss  rhigh w=1u l=203u
xr_low3    low2   low3   vss  rhigh w=1u l=203u
xr_high2   high1  fb     vss  rhigh w=1u l=203u
xr_low4    low3   vss    vss  rhigh w=1u l=203u
xr_dummy2  vss    vss    vss  rhigh w=1u l=203u

.ends feedback_divider
