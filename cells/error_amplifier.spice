* ---------------------------------------------------------------------------
* error_amplifier.spice  OTA with type-II compensation
* ---------------------------------------------------------------------------

.subckt error_amplifier vdd vss ibias vref fb en vc

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* 2:1 PMOS, 0.25 uA into the NMOS diode
xmp_bias1  ibias  ibias  vdd   vdd  sg13_hv_pmos w=4u   l=2u  ng=1  as=1.36p ad=1.36p ps=8.68u   pd=8.68u
xmp_bias2  ibias  ibias  vdd   vdd  sg13_hv_pmos w=4u   l=2u  ng=1  as=1.36p ad=1.36p ps=8.68u   pd=8.68u
xmp_bias3  nbias  ibias  vdd   vdd  sg13_hv_pmos w=4u   l=2u  ng=1  as=1.36p ad=1.36p ps=8.68u   pd=8.68u

* 1:7 NMOS, 1.75 uA tail with 0.15 V saturation at slow and cold
xmn_bias   nbias  nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tail1  tail   nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tail2  tail   nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tail3  tail   nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tail4  tail   nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tail5  tail   nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tail6  tail   nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tail7  tail   nbias  vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u

* tail row dummies, at both ends and beside the diode so that it sits at the centre
xmn_tdum1  vss    vss    vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tdum2  vss    vss    vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
xmn_tdum3  vss    vss    vss   vss  sg13_hv_nmos w=2u   l=4u  ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u

* PMOS bias row dummies
xmp_bdum1  vdd    vdd    vdd   vdd  sg13_hv_pmos w=4u   l=2u  ng=1  as=1.36p ad=1.36p ps=8.68u   pd=8.68u
xmp_bdum2  vdd    vdd    vdd   vdd  sg13_hv_pmos w=4u   l=2u  ng=1  as=1.36p ad=1.36p ps=8.68u   pd=8.68u

* ---------------------------------------------------------------------------
* Input pair and mirror
* ---------------------------------------------------------------------------

* FB drives the diode side, so VC rises when FB rises above VREF.
* pair: 300 um2 each for matching, W/L 33 for weak inversion (gm 24 uS)
* Each device is four 25u fingers, two in each cross-quad row, with the
* sources outside and one drain between each finger pair.
xmn_fb     mirror fb     tail  vss  sg13_hv_nmos w=100u l=3u  ng=4  as=34p   ad=19p   ps=202.72u pd=101.52u
xmn_ref    vc     vref   tail  vss  sg13_hv_nmos w=100u l=3u  ng=4  as=34p   ad=19p   ps=202.72u pd=101.52u

* cross-quad row ends, every terminal on vss
xmn_pdum1  vss    vss    vss   vss  sg13_hv_nmos w=25u  l=3u  ng=1  as=8.5p  ad=8.5p  ps=50.68u  pd=50.68u
xmn_pdum2  vss    vss    vss   vss  sg13_hv_nmos w=25u  l=3u  ng=1  as=8.5p  ad=8.5p  ps=50.68u  pd=50.68u
xmn_pdum3  vss    vss    vss   vss  sg13_hv_nmos w=25u  l=3u  ng=1  as=8.5p  ad=8.5p  ps=50.68u  pd=50.68u
xmn_pdum4  vss    vss    vss   vss  sg13_hv_nmos w=25u  l=3u  ng=1  as=8.5p  ad=8.5p  ps=50.68u  pd=50.68u

* mirror: gm 0.31 of the pair's, saturated up to VC = 1.53 V at fast_hot
* Each device is two separate 6u halves in common centroid.
xmp_diode  mirror mirror vdd   vdd  sg13_hv_pmos w=12u  l=8u  ng=2  as=4.08p ad=4.08p ps=25.36u  pd=25.36u
xmp_out    vc     mirror vdd   vdd  sg13_hv_pmos w=12u  l=8u  ng=2  as=4.08p ad=4.08p ps=25.36u  pd=25.36u

* mirror row dummies
xmp_mdum1  vdd    vdd    vdd   vdd  sg13_hv_pmos w=6u   l=8u  ng=1  as=2.04p ad=2.04p ps=12.68u  pd=12.68u
xmp_mdum2  vdd    vdd    vdd   vdd  sg13_hv_pmos w=6u   l=8u  ng=1  as=2.04p ad=2.04p ps=12.68u  pd=12.68u

* ---------------------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------------------

* R1 about 0.72 Mohm in rppd (735 kohm by sheet count), gm R1 = 17 tracking
* the reference resistor
xr1_1      vc     r1_1   vss  rppd w=0.5u l=238u
xr1_2      r1_1   r1_2   vss  rppd w=0.5u l=238u
xr1_3      r1_2   r1_3   vss  rppd w=0.5u l=238u
xr1_4      r1_3   r1_4   vss  rppd w=0.5u l=238u
xr1_5      r1_4   r1_5   vss  rppd w=0.5u l=238u
xr1_6      r1_5   zero   vss  rppd w=0.5u l=238u

* C1 37 pF puts the zero near 6 kHz, so the tail after a release or a
* load step settles with a 27 us time constant. Five of the largest plates.
xc1_1      zero   vss    cap_cmim w=70u l=70u
xc1_2      zero   vss    cap_cmim w=70u l=70u
xc1_3      zero   vss    cap_cmim w=70u l=70u
xc1_4      zero   vss    cap_cmim w=70u l=70u
xc1_5      zero   vss    cap_cmim w=70u l=70u

* C2 1 pF for the 220 kHz pole, with the comparator input beside it
xc2        vc     vss    cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------

* While EN is low, VC is pulled to vdd and R1 is shorted so that C1 charges
* to vdd as well. Otherwise C1 is left near 0.6 V and the release overshoots.
* 1u/0.4u holds VC within 11 mV of vdd against the full tail current.
xmp_pullup vc     en     vdd   vdd  sg13_hv_pmos w=1u   l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u   pd=2.68u
xmp_short  zero   en     vc    vdd  sg13_hv_pmos w=1u   l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u   pd=2.68u

.ends error_amplifier
