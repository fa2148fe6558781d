offset bench: error amplifier and feedback divider, DC sweep of the divider top
* ---------------------------------------------------------------------------
* offset.sp  input offset and gain of the error amplifier
* ---------------------------------------------------------------------------
.include ../cells/bias_reference.spice
.include ../cells/pwm_comparator.spice
.include ../cells/error_amplifier.spice
.include ../cells/feedback_divider.spice

* supply and bias
* The oscillator and driver outputs of the reference sink straight from vdd.
vdd   vdd 0 {vdd}
xbias vdd 0 vdd ibias_pwm ibias_ea vdd bias_reference

* reference and enable through their source resistance
vrefs vref_source 0 {vref}
rref  vref_source vref 1k
vens  en_source 0 {vdd}
ren   en_source en 1k

* divider top, swept
vtop  top 0 1.8

* device under test
xdiv  top fb 0 feedback_divider
xea   vdd 0 ibias_ea vref fb en vc error_amplifier

* next stage
* The ramp is held at mid-range so that the comparator input stage sits at a
* normal operating point while it loads VC.
vramp ramp_source 0 0.3
rramp ramp_source ramp 1k
xpwm  vdd 0 ibias_pwm ramp vc set pwm_comparator
cset  set 0 5f

.control
save top fb vc vref vdd xea.mirror
dc vtop 1.74 1.86 50u

* balance point
* Balance is taken where VC crosses vdd - 0.5 V, which is 1.3 V on the 1.8 V
* rail where the closed loop sits. Tying the level to the rail keeps the
* mirror output at the same drain voltage on every bench supply.
let vc_target = v(vdd) - 0.5
meas dc vc_balance find vc_target at=1.8
meas dc top_balance find v(top) when v(vc)=vc_balance
meas dc vref_balance find v(vref) when v(vc)=vc_balance
meas dc mirror_balance find v(xea.mirror) when v(vc)=vc_balance

* gain from fb to vc
* The gain is taken over a 40 mV chord of VC, because deriv() spikes where
* the sweep drops a point.
let vc_upper = vc_balance + 0.02
let vc_lower = vc_balance - 0.02
meas dc fb_upper find v(fb) when v(vc)=vc_upper
meas dc fb_lower find v(fb) when v(vc)=vc_lower
let gain_balance = 0.04/(fb_upper - fb_lower)

* figures
* The systematic part is the input step that moves VC from the mirror diode
* voltage, where the amplifier is symmetric, to the balance level. It holds
* with or without mismatch, so one run gives both figures.
let input_offset_mv      = (2/3*top_balance - vref_balance)*1000
let systematic_offset_mv = (vc_balance - mirror_balance)/gain_balance*1000
let gain_db              = 20*log10(gain_balance)
print input_offset_mv systematic_offset_mv gain_db
.endc
.end
