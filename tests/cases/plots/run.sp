* run at ss, 1.8 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.8
.param vref=1.2
.include cells.spice
.param vdd=1.8
.end
