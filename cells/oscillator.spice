* ---------------------------------------------------------------------------
* oscillator.spice  2 MHz ramp oscillator
* ---------------------------------------------------------------------------

.subckt oscillator vdd vss ibias ramp clk

* ---------------------------------------------------------------------------
* Bias and currents
* ---------------------------------------------------------------------------

* 0.5 uA unit, w=2u l=4u
xmp_bias     ibias     ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ramp current I_c and threshold current I_th, each two 2u/8u halves placed
* A B diode B A. Four times the unit's area halves their mismatch.
xmp_charge1  ramp      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_charge2  ramp      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_thresh1  threshold ibias     vdd    vdd   sg13_hv_pmos w=2u   l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_thresh2  threshold ibias     vdd    vdd   sg13_hv_pmos w=2u   l=8u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* end dummies of the mirror row
xmp_dummy1   vdd       vdd       vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_dummy2   vdd       vdd       vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Threshold and ramp
* ---------------------------------------------------------------------------

* R_th 1.04 Mohm for V_H of 0.51 V at typical, its length centres the
* frequency of the drawn cell
xr_th1       threshold th1       vss          rppd w=0.5u l=257u
xr_th2       th1       th2       vss          rppd w=0.5u l=257u
xr_th3       th2       th3       vss          rppd w=0.5u l=257u
xr_th4       th3       th4       vss          rppd w=0.5u l=257u
xr_th5       th4       th5       vss          rppd w=0.5u l=257u
xr_th6       th5       th6       vss          rppd w=0.5u l=257u
xr_th7       th6       th7       vss          rppd w=0.5u l=257u
xr_th8       th7       vss       vss          rppd w=0.5u l=257u

* At each reset the falling ramp drags the tail, and through the pair the
* threshold node, down by 27 to 48 mV peak to peak over the corners. The cap
* returns about half within 10 ns, and the rest comes back as the tail rises
* with the ramp, so the ramp meets the same level in every cycle. The length
* of R_th centres the frequency with that level included.
xc_thresh    threshold vss       cap_cmim w=10u l=10u

* C_r, plus about 30 fF of gates, junctions and routing on the ramp net
xc_ramp      ramp      vss       cap_cmim w=16u l=16u

* discharges C_r in about 2 ns
xmn_reset    ramp      clk       vss    vss   sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

* five units, 2.5 uA tail
xmp_tail1    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_tail2    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_tail3    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_tail4    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_tail5    tail      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS pair in its own well. Its offset adds to V_H, so the pair is wide
* (8u/1u, near weak inversion) and the load long and narrow (0.5u/2u), whose
* offset then enters divided by the pair's higher gm. A wide load slowed the
* mirror node by 5 ns.
xmp_inramp   mirror    ramp      tail   tail  sg13_hv_pmos w=8u   l=1u    as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_inthresh stage     threshold tail   tail  sg13_hv_pmos w=8u   l=1u    as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn_mirror   mirror    mirror    vss    vss   sg13_hv_nmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_load     stage     mirror    vss    vss   sg13_hv_nmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Gain stage with a 2.5 uA pull-up. It flows only while gain is low, about 5%
* of the period, and its rise on gain sets how soon the clock pulse ends.
xmn_gain     gain      stage     vss    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gain1    gain      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_gain2    gain      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_gain3    gain      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_gain4    gain      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_gain5    gain      ibias     vdd    vdd   sg13_hv_pmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------

* Taper of two drives the reset switch and the latch reset. The first NMOS
* is as wide as its PMOS, so the pulse ends early on the slow rise of gain.
xmn_buffer1  clkb1     gain      vss    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_buffer1  clkb1     gain      vdd    vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_buffer2  clkb2     clkb1     vss    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_buffer2  clkb2     clkb1     vdd    vdd   sg13_hv_pmos w=2u   l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_buffer3  clk       clkb2     vss    vss   sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_buffer3  clk       clkb2     vdd    vdd   sg13_hv_pmos w=4u   l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends oscillator
