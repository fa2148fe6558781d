* bias_reference, extracted by Magic
.subckt bias_reference a b
.ends
