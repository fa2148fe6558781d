* ---------------------------------------------------------------------------
* bias_reference.spice  PTAT beta-multiplier current reference
* ---------------------------------------------------------------------------

.subckt bias_reference vdd vss ibias_osc ibias_pwm ibias_ea ibias_drv

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

* unit 10u/4u, weak inversion at 0.25 uA
xmn_diode  ngate  ngate  vss    vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ratio 8 sets n Vt ln 8 across the resistor
xmn_ratio1 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ratio2 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ratio3 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ratio4 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ratio5 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ratio6 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ratio7 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ratio8 pgate  ngate  ptat   vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 270 kohm, 64 mV at 0.24 uA
xr_ptat1   ptat   ptat1  vss          rppd w=0.5u l=170u
xr_ptat2   ptat1  ptat2  vss          rppd w=0.5u l=170u
xr_ptat3   ptat2  vss    vss          rppd w=0.5u l=170u

* long PMOS mirror keeps the rail out of the current
xmp_mirror ngate  pgate  vdd    vdd   sg13_hv_pmos w=2u  l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_diode  pgate  pgate  vdd    vdd   sg13_hv_pmos w=2u  l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The gate lines are held to their own rails so that a rising supply cannot
* couple the core out of its zero-current state. Only the start-up leg
* starts it.
xc_pgate   pgate  vdd    cap_cmim w=10u l=10u
xc_ngate   ngate  vss    cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Start-up leg
* ---------------------------------------------------------------------------

* six 0.3u/10u in series, about 30 nA once the core runs
xmp_pull1  pull1  ngate  vdd    vdd   sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_pull2  pull2  ngate  pull1  vdd   sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_pull3  pull3  ngate  pull2  vdd   sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_pull4  pull4  ngate  pull3  vdd   sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_pull5  pull5  ngate  pull4  vdd   sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_pull6  kick   ngate  pull5  vdd   sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* one unit sinks ten times the pull-up, so kick sits near vss when running
xmn_sense  kick   ngate  vss    vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up device, pulls the PMOS gate line into the NMOS diode while off
xmn_start  pgate  kick   ngate  vss   sg13_hv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

* two units each, 0.5 uA
xmn_osc1   ibias_osc ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_osc2   ibias_osc ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_pwm1   ibias_pwm ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_pwm2   ibias_pwm ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ea1    ibias_ea  ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_ea2    ibias_ea  ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_drv1   ibias_drv ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn_drv2   ibias_drv ngate vss  vss   sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends bias_reference
