* Clamp current against a held rail
xsense rail 0 gate clamp_sense
xshunt gate rail 0 clamp_shunt
vrail rail 0 0

.control
set num_threads=1
dc vrail 0 1.8 0.001
let clamp_current = -i(vrail)
wrdata clamp_points.txt clamp_current
.endc
