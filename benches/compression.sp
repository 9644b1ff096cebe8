compression: whole driver, 60 GHz transient, input stepped in 1 dB through compression
.include ../spice/pa_driver.sp
.options method=gear reltol=1e-4

* SUPPLY
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n

* REFERENCE
Iref iref 0 200u
Rref iref 0 100k
Cref iref 0 0.1p

* SOURCE AND LOAD
* The source amplitude is set per level below; 50 ohm source, 50 ohm load.
Vs s1 0 dc 0 sin(0 1m 60e9)
Rs s1 p1 50
Cblk1 p1 rfin 100p
xdut rfin pad iref vcc 0 pa_driver
Cblk2 pad p2 100p
Rload p2 0 50

.control
set num_threads=1
echo "* index, available input power in dBm" > compression_levels.txt
set index = 0
foreach pin -30 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10
  let amp = sqrt(8*50*1e-3*10^($pin/10))
  alter vs sin = [ 0 $&amp 60e9 ]
  tran 0.25p 1.2n 0 0.25p
  if $index < 10
    set tag = "0$index"
  else
    set tag = "$index"
  end
  wrdata compression_{$tag}.dat v(p2)
  echo "$tag $pin" >> compression_levels.txt
  let next = $index + 1
  set index = "$&next"
end

* STRESS AT THE LAST, MOST COMPRESSED LEVEL
let vce_cb = v(xdut.xpath.coll) - v(xdut.xpath.xout.mid)
let vce_ce = v(xdut.xpath.xout.mid) - v(xdut.xpath.emit)
let vce_drv = v(xdut.xpath.xdrv.c) - v(xdut.xpath.xdrv.e)
let vcb_cb = v(xdut.xpath.coll) - v(xdut.xpath.xout.cbb)
meas tran cbpk max vce_cb from=0.9n to=1.2n
meas tran cemin min vce_ce from=0.9n to=1.2n
meas tran cepk max vce_ce from=0.9n to=1.2n
meas tran drvpk max vce_drv from=0.9n to=1.2n
meas tran cbvcb min vcb_cb from=0.9n to=1.2n
echo "cb_vce_peak_v = $&cbpk"
echo "ce_vce_min_v = $&cemin"
echo "ce_vce_peak_v = $&cepk"
echo "drv_vce_peak_v = $&drvpk"
echo "cb_vcb_min_v = $&cbvcb"
.endc
.end
