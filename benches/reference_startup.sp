Reference start-up bench: output currents settle after a 5 us rail ramp
* ---------------------------------------------------------------------------
* reference_startup.sp  bias reference start-up into its mirror loads
* ---------------------------------------------------------------------------

.include ../cells/bias_reference.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

vsupply    supply      0          pwl(0 0 5u {vdd})
rsupply    supply      vdd        2

xbias      vdd 0 ibias_osc ibias_pwm ibias_ea ibias_drv  bias_reference

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* input diodes of the oscillator, comparator and gate driver
vmeter_osc load_osc    ibias_osc  0
xmp_osc    load_osc    load_osc   vdd  vdd  sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeter_pwm load_pwm    ibias_pwm  0
xmp_pwm    load_pwm    load_pwm   vdd  vdd  sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeter_drv load_drv    ibias_drv  0
xmp_drv    load_drv    load_drv   vdd  vdd  sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input diode of the error amplifier, two devices in parallel
vmeter_ea  load_ea     ibias_ea   0
xmp_ea1    load_ea     load_ea    vdd  vdd  sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_ea2    load_ea     load_ea    vdd  vdd  sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
save i(vmeter_osc) i(vmeter_pwm) i(vmeter_ea) i(vmeter_drv)
tran 5n 60u 0 20n

* settled value of each output, taken over the last 5 us
meas tran final_osc avg i(vmeter_osc) from=55u to=60u
meas tran final_pwm avg i(vmeter_pwm) from=55u to=60u
meas tran final_ea  avg i(vmeter_ea)  from=55u to=60u
meas tran final_drv avg i(vmeter_drv) from=55u to=60u

* last time each output lay outside 10% of its settled value
let late_osc = vecmax(time * (abs(i(vmeter_osc) - final_osc) gt 0.1*abs(final_osc)))
let late_pwm = vecmax(time * (abs(i(vmeter_pwm) - final_pwm) gt 0.1*abs(final_pwm)))
let late_ea  = vecmax(time * (abs(i(vmeter_ea)  - final_ea)  gt 0.1*abs(final_ea)))
let late_drv = vecmax(time * (abs(i(vmeter_drv) - final_drv) gt 0.1*abs(final_drv)))
let latest = late_osc
if late_pwm > latest
  let latest = late_pwm
end
if late_ea > latest
  let latest = late_ea
end
if late_drv > latest
  let latest = late_drv
end

* A core that never started settles at leakage level, and the band around
* that is met from the first step. Such a run is given the whole 60 us as its
* figure, which fails the row, because the outputs never reached a running
* current. Every output must carry at least a fifth of its 0.5 uA to count
* as started.
let weakest = final_osc
if final_pwm < weakest
  let weakest = final_pwm
end
if final_ea < weakest
  let weakest = final_ea
end
if final_drv < weakest
  let weakest = final_drv
end
let final_osc_ua = final_osc*1e6
let final_pwm_ua = final_pwm*1e6
let final_ea_ua  = final_ea*1e6
let final_drv_ua = final_drv*1e6
print final_osc_ua final_pwm_ua final_ea_ua final_drv_ua
if weakest < 0.1u
  echo "the reference did not start within the run, so the figure is the run length"
  let current_time_us = 60
  print current_time_us
else
  if latest > 0
    let current_time_us = latest*1e6
    print current_time_us
  else
    echo "error: no output was ever outside its band, so the start was not seen"
    quit 1
  end
end
.endc

.end
