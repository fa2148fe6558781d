* oscillator, extracted by Magic
.subckt oscillator a b
.ends
