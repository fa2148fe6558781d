* power_switch
.subckt power_switch a b
.ends
