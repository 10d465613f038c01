* The cells of bench tag
* core, extracted by the project
.subckt core coil_p coil_n rail vss mod
.ends core
