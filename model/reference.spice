* Transistor reference of the model: core, clamp, reset and oscillator at the carrier, mod from the model
xfield coil_p coil_n carrier pin_dbm=3
bmod mod_source 0 v = v(rail)*v(pattern)
rmod mod_source mod 1k
.options klu
