* Reader field and coil for the carrier benches

* Lumped model of the one-turn coil
.subckt coil coil_p coil_n
lcoil coil_p coil_mid 2n
rcoil coil_mid coil_n 0.593
ccoil coil_p coil_n 88f
.ends coil

* The source is matched to the unloaded tank (288 ohm) and set by its available power, so its
* open-circuit peak is sqrt(8 R P).
.subckt carrier coil_p coil_n pin_dbm=3 delay=0
.param vpeak = {sqrt(8*288*1e-3*pwr(10, pin_dbm/10))}
vfield field coil_n sin(0 {vpeak} 1.04g {delay})
rsource field coil_p 288
xcoil coil_p coil_n coil
.ends carrier
