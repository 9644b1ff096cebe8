sparam_straps: whole driver with every strap and return at twice its estimate, 50 ohm ports, 1 to 120 GHz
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

* DOUBLED STRAPS AND RETURNS
alterparam strap_scale = 2
reset

* INDUCTANCE IN EFFECT
* ret_min is taken over the stage returns that are still estimates. The
* output stage's ground is drawn: its emitter sheet and ring strap are printed
* with the other drawn straps.
let ret_in = @l.xdut.xpath.lret_in[inductance]*1e12
let ret_drv = @l.xdut.xpath.lret_drv[inductance]*1e12
let ret_bias = @l.xdut.lret_bias[inductance]*1e12
let ret_out = @l.xdut.xpath.lret_out[inductance]*1e12
let strap_emit = @l.xdut.xpath.lstrap_emit[inductance]*1e12
let strap_coll = @l.xdut.xpath.lstrap_coll[inductance]*1e12
let strap_series = @l.xdut.xpath.lstrap_series[inductance]*1e12
let strap_pad = @l.xdut.xpath.lstrap_pad[inductance]*1e12
let strap_byp_west = @l.xdut.xpath.lstrap_byp_west[inductance]*1e12
let strap_byp_east = @l.xdut.xpath.lstrap_byp_east[inductance]*1e12
let strap_dec = @l.xdut.xpath.lstrap_dec[inductance]*1e12
let strap_esd_dec = @l.xdut.xpath.xnet.lstrap_dec[inductance]*1e12
let strap_tank = @l.xdut.xpath.xnet.lstrap_tank[inductance]*1e12
let cn_plates = @l.xdut.xpath.xnet.lcn[inductance]*1e12
compose returns values $&ret_in $&ret_drv $&ret_bias
let ret_min = vecmin(returns)
echo "ret_in_ph = $&ret_in"
echo "ret_drv_ph = $&ret_drv"
echo "ret_bias_ph = $&ret_bias"
echo "ret_min_ph = $&ret_min"
echo "ret_out_ph = $&ret_out"
echo "strap_emit_ph = $&strap_emit"
echo "strap_coll_ph = $&strap_coll"
echo "strap_series_ph = $&strap_series"
echo "strap_pad_ph = $&strap_pad"
echo "strap_byp_west_ph = $&strap_byp_west"
echo "strap_byp_east_ph = $&strap_byp_east"
echo "strap_dec_ph = $&strap_dec"
echo "strap_esd_dec_ph = $&strap_esd_dec"
echo "strap_tank_ph = $&strap_tank"
echo "cn_plates_ph = $&cn_plates"

sp lin 239 1e9 120e9
wrs2p sparam.s2p
.endc
.end
