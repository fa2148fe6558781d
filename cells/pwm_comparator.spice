* ---------------------------------------------------------------------------
* pwm_comparator.spice  ramp comparator with shifted control level
* ---------------------------------------------------------------------------

.subckt pwm_comparator vdd vss ibias ramp vc set

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* 0.5 uA unit, w=2u l=4u
xmp_bias   ibias  ibias  vdd    vdd   sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* quarter unit, 0.125 uA
xmp_nref   nbias  ibias  vdd    vdd   sg13_hv_pmos w=1u   l=8u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_nref   nbias  nbias  vss    vss   sg13_hv_nmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* end dummies of the two mirror rows
xmn_dummy1 vss    vss    vss    vss   sg13_hv_nmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_dummy2 vss    vss    vss    vss   sg13_hv_nmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_dummy1 vdd    vdd    vdd    vdd   sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_dummy2 vdd    vdd    vdd    vdd   sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---------------------------------------------------------------------------
* Level shift
* ---------------------------------------------------------------------------

* V_S = Vgs + I_S R_S, about 0.70 V plus 0.14 V at typical, which keeps VC
* 0.1 V below the top of the amplifier window at ss and 105 C, 0.65 V
xmn_follow vdd    vc     source vss   sg13_hv_nmos w=10u  l=1u   as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xr_shift1  source rs1    vss          rppd w=0.5u l=220u
xr_shift2  rs1    rs2    vss          rppd w=0.5u l=220u
xr_shift3  rs2    rs3    vss          rppd w=0.5u l=220u
xr_shift4  rs3    rs4    vss          rppd w=0.5u l=220u
xr_shift5  rs4    shift  vss          rppd w=0.5u l=220u
* two NMOS units, I_S 0.25 uA through R_S 0.56 Mohm
xmn_sink1  shift  nbias  vss    vss   sg13_hv_nmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_sink2  shift  nbias  vss    vss   sg13_hv_nmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------

* three units, 1.5 uA tail
xmp_tail1  tail   ibias  vdd    vdd   sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_tail2  tail   ibias  vdd    vdd   sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_tail3  tail   ibias  vdd    vdd   sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* The pair and its load are kept near minimum size because the delay goes
* with the square root of the stage node capacitance. Their offset only moves
* V_S, which the loop absorbs.
xmp_ramp   mirror ramp   tail   tail  sg13_hv_pmos w=1u   l=0.4u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_level  stage  shift  tail   tail  sg13_hv_pmos w=1u   l=0.4u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_mirror mirror mirror vss    vss   sg13_hv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u  pd=1.48u
xmn_load   stage  mirror vss    vss   sg13_hv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u  pd=1.48u

* ---------------------------------------------------------------------------
* Gain stage and output
* ---------------------------------------------------------------------------

* load copy against one unit, so it trips just ahead of balance
xmn_gain   gain   stage  vss    vss   sg13_hv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u  pd=1.48u
xmp_gain   gain   ibias  vdd    vdd   sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmn_out    set    gain   vss    vss   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p  ps=2.68u  pd=2.68u
xmp_out    set    gain   vdd    vdd   sg13_hv_pmos w=2u   l=0.4u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends pwm_comparator
