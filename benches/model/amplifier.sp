Error amplifier bench for the model: offset, transconductance, output admittance and tail current
* ---------------------------------------------------------------------------
* amplifier.sp  error amplifier parameters on a 1.8 V rail
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rail=1.8

* ---------------------------------------------------------------------------
* Supply, bias, reference and enable
* ---------------------------------------------------------------------------

* The oscillator and driver outputs of the reference sink straight from vdd.
vdd       vdd 0 {rail}
xbias     vdd 0 vdd ibias_pwm ibias_ea vdd bias_reference

vrefs     vref_source 0 {vref}
rref      vref_source vref 1k
vens      en_source 0 {rail}
ren       en_source en 1k

* ---------------------------------------------------------------------------
* Feedback input and VC hold
* ---------------------------------------------------------------------------

* FB is the reference level plus a step, so the sweep and the AC source act
* on the difference directly.
vbase     fb_base 0 {vref}
vstep     fb fb_base dc 0 ac 1

* The hold source sits behind 1e12 ohm while VC is free for the sweep, and
* behind 1 mohm once the balance is found.
rhold     vc vc_hold 1e12
vhold     vc_hold 0 dc {rail-0.5} ac 0

* ---------------------------------------------------------------------------
* Device under test and next stage
* ---------------------------------------------------------------------------

xea       vdd 0 ibias_ea vref fb en vc error_amplifier

* The ramp is held at mid-range so that the comparator input stage sits at a
* normal operating point while it loads VC.
vramp     ramp_source 0 0.3
rramp     ramp_source ramp 1k
xpwm      vdd 0 ibias_pwm ramp vc set pwm_comparator
cset      set 0 5f

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
save v(vdd) v(vc) v(fb) v(vref) i(vhold)

* balance, where VC crosses the rail minus 0.5 V
dc vstep -30m 30m 20u
let level = v(vdd)[0] - 0.5
meas dc fb_balance find v(fb) when v(vc)=$&level
meas dc vref_balance find v(vref) when v(vc)=$&level
let step = fb_balance - vref_balance
let amplifier_offset_mv = step*1000
let amplifier_balance_v = level
print amplifier_offset_mv amplifier_balance_v

* transconductance, VC held at the balance level
alter rhold = 1m
alter vstep dc = $&step
ac lin 1 100 100
let amplifier_gm_us = real(i(vhold))*1e6
print amplifier_gm_us

* output admittance, the AC moved onto the hold source
alter vstep ac = 0
alter vhold ac = 1
ac dec 1 1 1meg
let admittance = -i(vhold)
let conductance = real(admittance)
let capacitance = imag(admittance)/(2*pi*real(frequency))
let amplifier_rout_mohm = 1/conductance[0]/1e6
let r1_kohm = 1/(conductance[6] - conductance[0])/1e3
let c2_pf = capacitance[6]/1p
let c1_pf = capacitance[1]/1p - c2_pf
print amplifier_rout_mohm r1_kohm c2_pf c1_pf

* tail current, the whole of it steered to VC
* The pair is in weak inversion, so 0.1 V still leaves 12% of the tail on
* the other side. 0.3 V steers all but a fraction of a percent.
alter vstep dc = 0.3
op
let amplifier_current_ua = i(vhold)*1e6
print amplifier_current_ua
.endc

.end
