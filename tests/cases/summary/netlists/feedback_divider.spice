* feedback_divider, extracted by Magic
.subckt feedback_divider a b
.ends
