* ---------------------------------------------------------------------------
* gate_driver.spice  PWM latch and tapered switch driver
* ---------------------------------------------------------------------------

.subckt gate_driver vdd vdrv vss set clk en gate

* ---------------------------------------------------------------------------
* Blanking timer
* ---------------------------------------------------------------------------

* The timer is an RC from the rail, so the blanking scales with the clock
* period over process and temperature and the highest duty stays near 0.88.
* R_t is half of R_th in the same rppd units, and C_t is cmim like C_r. C_t
* is kept above the resistor's own 50 fF, so that the blanking moves by only
* 5 ns between a 3 ns and a 10 ns clock pulse.
xr_timer1  vdd    timer1 vss          rppd w=0.5u l=257u
xr_timer2  timer1 timer2 vss          rppd w=0.5u l=257u
xr_timer3  timer2 timer3 vss          rppd w=0.5u l=257u
xr_timer4  timer3 timer  vss          rppd w=0.5u l=257u
* 74 fF for about 50 ns at typical
xc_timer   timer  vss    cap_cmim w=7u l=7u
* empties C_t within a 3 ns clock pulse
xmn_clear  timer  clk    vss    vss   sg13_hv_nmos w=2u   l=0.45u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* The timer crosses the threshold near 1.0 V at about 12 mV/ns, so this
* inverter is made long to hold its crowbar current to a small share of the
* driver's current.
xmn_blank  blank  timer  vss    vss   sg13_hv_nmos w=0.5u l=4u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_blank  blank  timer  vdd    vdd   sg13_hv_pmos w=0.5u l=2u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* minimum inverter restores the edge
xmn_armed  armed  blank  vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_armed  armed  blank  vdd    vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------------------
* Reset logic
* ---------------------------------------------------------------------------

* minimum inverter
xmn_enb    enb    en     vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_enb    enb    en     vdd    vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* run is low while clk is high or en is low, PMOS doubled for the stack
xmn_runc   run    clk    vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_rune   run    enb    vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_rune   runp   enb    vdd    vdd   sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_runc   run    clk    runp   vdd   sg13_hv_pmos w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------

* qb = not(run and (set and armed or q)), so a low run always wins
* set path is a stack of three, so those NMOS are doubled
xmn_run    qb     run    hold   vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_set    hold   set    arm    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_arm    arm    armed  vss    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_keep   hold   q      vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* static gate, minimum pull-up
xmp_run    qb     run    vdd    vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_set    split  set    vdd    vdd   sg13_hv_pmos w=0.5u l=0.4u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_arm    split  armed  vdd    vdd   sg13_hv_pmos w=0.5u l=0.4u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_keep   qb     q      split  vdd   sg13_hv_pmos w=0.5u l=0.4u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* feedback inverter, drives the latch only
xmn_q      q      qb     vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_q      q      qb     vdd    vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------------------
* Taper on vdrv
* ---------------------------------------------------------------------------

* stage ratio about 4, PMOS 2.5 times wider to balance the edges
xmn_drv1   drv1   qb     vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_drv1   drv1   qb     vdrv   vdrv  sg13_hv_pmos w=1.2u l=0.4u  as=0.408p ad=0.408p ps=3.08u  pd=3.08u
xmn_drv2   drv2   drv1   vss    vss   sg13_hv_nmos w=1.5u l=0.45u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xmp_drv2   drv2   drv1   vdrv   vdrv  sg13_hv_pmos w=4u   l=0.4u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* last stage gives edges of 2 to 3.5 ns into the 1.8 pF switch gate
xmn_drv3   gate   drv2   vss    vss   sg13_hv_nmos w=6u   l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmp_drv3   gate   drv2   vdrv   vdrv  sg13_hv_pmos w=16u  l=0.4u  ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cw_timer   timer  vss 2f
cw_blank   blank  vss 2f
cw_armed   armed  vss 2f
cw_enb     enb    vss 2f
cw_run     run    vss 2f
cw_runp    runp   vss 1f
cw_qb      qb     vss 3f
cw_hold    hold   vss 1f
cw_arm     arm    vss 1f
cw_split   split  vss 1f
cw_q       q      vss 2f
cw_drv1    drv1   vss 3f
cw_drv2    drv2   vss 5f

.ends gate_driver
