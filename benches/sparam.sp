sparam: whole driver, 50 ohm ports, 1 to 120 GHz
.include ../spice/pa_driver.sp

* SUPPLY
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n

* REFERENCE
Iref iref 0 200u
Rref iref 0 100k
Cref iref 0 0.1p

* PORTS
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 rfin 100p
xdut rfin pad iref vcc 0 pa_driver
Cblk2 pad p2 100p
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
sp lin 239 1e9 120e9
wrs2p sparam.s2p
.endc
.end
