* gate_driver
.subckt gate_driver a b
.ends
