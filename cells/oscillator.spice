* ---------------------------------------------------------------------------
* oscillator.spice  2 MHz ramp oscillator
* ---------------------------------------------------------------------------

.subckt oscillator vdd vss ibias ramp clk

* ---------------------------------------------------------------------------
* Bias and currents
* ---------------------------------------------------------------------------

* 0.5 uA unit, w=2u l=4u
xmp_bias     ibias     ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ramp current I_c and threshold current I_th, one unit each
xmp_charge   ramp      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_thresh   threshold ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Threshold and ramp
* ---------------------------------------------------------------------------

* R_th 1.14 Mohm for V_H of 0.56 V at typical, its length centres the
* frequency of the drawn cell
xr_th1       threshold th1       vss          rppd w=0.5u l=281u
xr_th2       th1       th2       vss          rppd w=0.5u l=281u
xr_th3       th2       th3       vss          rppd w=0.5u l=281u
xr_th4       th3       th4       vss          rppd w=0.5u l=281u
xr_th5       th4       th5       vss          rppd w=0.5u l=281u
xr_th6       th5       th6       vss          rppd w=0.5u l=281u
xr_th7       th6       th7       vss          rppd w=0.5u l=281u
xr_th8       th7       vss       vss          rppd w=0.5u l=281u

* The comparator kicks the threshold node by about 0.1 V at each reset. The
* filter cap holds the kick to a few mV, and it decays well before the next
* crossing (R_th C about 0.2 us).
xc_thresh    threshold vss       cap_cmim w=10u l=10u

* C_r, plus about 30 fF of gates, junctions and routing on the ramp net
xc_ramp      ramp      vss       cap_cmim w=16u l=16u

* discharges C_r in about 2 ns
xmn_reset    ramp      clk       vss    vss   sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

* four units, 2 uA tail
xmp_tail1    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_tail2    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_tail3    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_tail4    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS pair in its own well, small so the stage node stays light
xmp_inramp   mirror    ramp      tail   tail  sg13_hv_pmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_inthresh stage     threshold tail   tail  sg13_hv_pmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
* near-minimum load for the same reason
xmn_mirror   mirror    mirror    vss    vss   sg13_hv_nmos w=0.5u l=0.5u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_load     stage     mirror    vss    vss   sg13_hv_nmos w=0.5u l=0.5u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gain stage, 1 uA pull-up
xmn_gain     gain      stage     vss    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gain1    gain      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_gain2    gain      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------

* taper of two drives the reset switch and the latch reset
xmn_buffer1  clkb1     gain      vss    vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_buffer1  clkb1     gain      vdd    vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_buffer2  clkb2     clkb1     vss    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_buffer2  clkb2     clkb1     vdd    vdd   sg13_hv_pmos w=2u   l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_buffer3  clk       clkb2     vss    vss   sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_buffer3  clk       clkb2     vdd    vdd   sg13_hv_pmos w=4u   l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends oscillator
