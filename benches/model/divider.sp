Divider bench for the model: ratio of the drawn divider with its amplifier input as the load
* ---------------------------------------------------------------------------
* divider.sp  feedback divider ratio
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rail=1.8

* rail at the divider top, through the output's source impedance
vtop  top_source 0 {rail}
rtop  top_source top 1

xdiv  top fb 0 feedback_divider

* load: the amplifier's input gate and its routing
cload fb 0 50f

.control
op
let divider_ratio = v(fb)/v(top)
print divider_ratio
.endc

.end
