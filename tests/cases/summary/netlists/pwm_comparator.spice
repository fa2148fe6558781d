* pwm_comparator, extracted by Magic
.subckt pwm_comparator a b
.ends
