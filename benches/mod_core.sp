brisk-coil modulation depth: extracted core alone with its load at +3 dBm, switch off then on
.include circuits/tankcap.spice
.include circuits/rectifier.spice
.include circuits/modswitch.spice
.include circuits/core.spice
.include benches/carrier.spice

xcore coil_p coil_n rail 0 mod core
.include benches/mod_body.spice
.end
