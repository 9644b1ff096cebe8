supply_step: 0.2 V VCC step with every strap and return doubled, ringing at the load before and after
.include ../spice/pa_driver.sp

* SUPPLY STEP
* The transient starts from the operating point, so the bias has settled
* before VCC falls by 0.2 V with a 20 ps edge at 0.3 ns.
Vsup vsrc 0 pwl(0 {vdd} 0.3n {vdd} 0.32n {vdd - 0.2})
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n

* REFERENCE
Iref iref 0 200u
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

* DOUBLED STRAPS AND RETURNS
alterparam strap_scale = 2
reset
let ret_in = @l.xdut.xpath.lret_in[inductance]*1e12
let ret_drv = @l.xdut.xpath.lret_drv[inductance]*1e12
let ret_bias = @l.xdut.lret_bias[inductance]*1e12
compose returns values $&ret_in $&ret_drv $&ret_bias
let ret_min = vecmin(returns)
echo "ret_min_ph = $&ret_min"

* STEP RESPONSE
option noinit
save v(p2) vsup#branch
tran 0.2p 4n 0 0.5p
let vload_mv = v(p2)*1000
let idd = -i(vsup)*1000

* SETTLED BIAS BEFORE THE STEP
meas tran idd_pre_ma avg idd from=0.1n to=0.3n
meas tran quiet_pp_mv pp vload_mv from=0.1n to=0.3n

* RINGING JUST AFTER THE STEP AND 3 NS LATER
meas tran early_pp_mv pp vload_mv from=0.3n to=0.8n
meas tran late_pp_mv pp vload_mv from=3.5n to=4n
let ring_ratio = late_pp_mv/early_pp_mv
echo "ring_ratio = $&ring_ratio"
.endc
.end
