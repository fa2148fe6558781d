* error_amplifier, extracted by Magic
.subckt error_amplifier a b
.ends
