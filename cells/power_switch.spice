* ---------------------------------------------------------------------------
* power_switch.spice  boost low-side switch
* ---------------------------------------------------------------------------

.subckt power_switch sw gate vss
* 60 fingers of 10 um give about 4 ohm at typical, 3.3 to 4.9 ohm over the
* corners with the gate driven to the 1.8 V rail.
* Junction areas follow the kit's finger formula, so the ring trough below
* ground forward-biases a drain junction of its real size.
xm1 sw gate vss vss sg13_hv_nmos w=600u l=0.45u ng=60
+ as=117p ad=114p ps=643u pd=623u
.ends power_switch
