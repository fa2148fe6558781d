Divider bench: ratio error of the drawn divider referred to the amplifier input
* ---------------------------------------------------------------------------
* divider.sp  feedback divider ratio with its amplifier input as the load
* ---------------------------------------------------------------------------

.include ../cells/feedback_divider.spice

* rail at the divider top, through the output's source impedance
vtop  top_source 0 1.8
rtop  top_source top 1

xdiv  top fb 0 feedback_divider

* load: the amplifier's input gate and its routing
cload fb 0 50f

.control
op
let input_error_mv = (v(fb) - 2/3*v(top))*1000
print input_error_mv
.endc
.end
