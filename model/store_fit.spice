* Storage capacitance: the core's rail charged by a known current, no carrier
rcoil coil_p coil_n 0.593
xcore coil_p coil_n rail 0 0 core
icharge 0 rail dc 50u

.control
set num_threads=1
save rail
tran 10n 5u 0 10n uic
wrdata store_points.txt v(rail)
.endc
