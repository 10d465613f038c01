* Shunt current against a held rail
* The sense part is in the load fit, which runs the tag's top level, so only the shunt's drain current
* is taken here.
xsense rail 0 gate clamp_sense
xshunt gate shunt_rail 0 clamp_shunt
vrail rail 0 0
vshunt rail shunt_rail 0

.control
set num_threads=1
dc vrail 0 1.8 0.001
let clamp_current = i(vshunt)
wrdata clamp_points.txt clamp_current
.endc
