Window bench: control range over which the error amplifier keeps its gain
* ---------------------------------------------------------------------------
* window.sp  output window of the error amplifier at 46 dB
* ---------------------------------------------------------------------------
.include ../cells/bias_reference.spice
.include ../cells/pwm_comparator.spice
.include ../cells/error_amplifier.spice
.include ../cells/feedback_divider.spice

* supply and bias as in the offset bench, the loop's own 1.8 V rail
vdd   vdd 0 1.8
xbias vdd 0 vdd ibias_pwm ibias_ea vdd bias_reference

vrefs vref_source 0 {vref}
rref  vref_source vref 1k
vens  en_source 0 1.8
ren   en_source en 1k

vtop  top 0 1.8
xdiv  top fb 0 feedback_divider
xea   vdd 0 ibias_ea vref fb en vc error_amplifier

vramp ramp_source 0 0.3
rramp ramp_source ramp 1k
xpwm  vdd 0 ibias_pwm ramp vc set pwm_comparator
cset  set 0 5f

.control
save fb vc
dc vtop 1.70 1.90 100u

* Gain is taken as the chord over 2 mV of the divider top on each side, so
* that a dropped sweep point does not read as a spike.
let n = length(vc)
let gain = vc*0
let k = 20
while k < n - 20
  let gain[k] = (vc[k+20] - vc[k-20])/(fb[k+20] - fb[k-20])
  let k = k + 1
end
let level = 200
meas dc window_low_v find v(vc) when gain=level rise=1
meas dc window_high_v find v(vc) when gain=level fall=last
let peak_gain_db = 20*log10(vecmax(gain))
print window_low_v window_high_v peak_gain_db
.endc
.end
