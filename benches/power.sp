power: power-up of VCC and iref, DC power and operating point from the transient
.include ../spice/pa_driver.sp
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE RAMPS
* HBT self-heating stalls a cold start at zero current, so both ramp with real edges.
Vsup vsrc 0 pwl(0 0 50n {vdd})
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n
Iref iref 0 pwl(0 0 20n 0 70n 200u)
Rref iref 0 100k
Cref iref 0 0.1p

* PORTS TERMINATED
Rs rfin_s 0 50
Cblk1 rfin_s rfin 100p
xdut rfin pad iref vcc 0 pa_driver
Cblk2 pad p2 100p
Rload p2 0 50

.control
set num_threads=1
tran 50p 600n 0 50p
let pwr = -v(vsrc)*i(vsup)
meas tran pavg avg pwr from=500n to=600n
let dc_power = pavg*1000
echo "dc_power_mw = $&dc_power"

* DC VCE OF EACH HBT GROUP
let vce_drv = v(xdut.xpath.xdrv.c) - v(xdut.xpath.xdrv.e)
let vce_ce = v(xdut.xpath.xout.mid) - v(xdut.xpath.emit)
let vce_cb = v(xdut.xpath.coll) - v(xdut.xpath.xout.mid)
let vce_ref = v(xdut.xbias.nref)
meas tran vdrv avg vce_drv from=500n to=600n
meas tran vce avg vce_ce from=500n to=600n
meas tran vcb avg vce_cb from=500n to=600n
meas tran vref avg vce_ref from=500n to=600n
echo "drv_vce_v = $&vdrv"
echo "ce_vce_v = $&vce"
echo "cb_vce_v = $&vcb"
echo "ref_vce_v = $&vref"

* DRIVER BASE CURRENT
* Read across the 500 ohm of ballast (four 2 kohm rppd), nominal value.
let ib_drv = (v(xdut.vb_driver) - v(xdut.xpath.b1))/500*1e6
meas tran ibd avg ib_drv from=500n to=600n
echo "drv_base_current_ua = $&ibd"

* REFERENCE HEADROOM
let head = v(vcc) - v(xdut.xbias.nref)
meas tran hr avg head from=500n to=600n
echo "ref_headroom_v = $&hr"

* CASCODE FEED HEADROOM
let feed = v(vcc) - v(xdut.vb_cascode)
meas tran fhr avg feed from=500n to=600n
echo "cascode_feed_headroom_v = $&fhr"

* BRANCH CURRENTS
let itot = -i(vsup)*1000
meas tran idd avg itot from=500n to=600n
echo "idd_ma = $&idd"
.endc
.end
