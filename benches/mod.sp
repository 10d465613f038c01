brisk-coil modulation depth: core with clamp and load at +3 dBm, switch off then on
.include circuits/tankcap.spice
.include circuits/rectifier.spice
.include circuits/modswitch.spice
.include circuits/core.spice
.include circuits/clamp.spice
.include benches/carrier.spice

xcore coil_p coil_n rail 0 mod core
xclamp rail 0 clamp
.include benches/mod_body.spice
.end
