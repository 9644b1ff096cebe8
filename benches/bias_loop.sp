bias_loop: beta-helper loop gain through a Tian probe at the reference collectors
.include ../spice/pa_driver.sp
.options method=gear reltol=1e-4

* SUPPLY
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n

* REFERENCE SOURCE
Iref iref 0 200u
Rref iref 0 100k
Cref iref 0 0.1p

* BIAS, LOOP OPENED AT THE REFERENCE COLLECTORS
* bias_mirror joins these two halves directly. Vprobe also carries the DC
* current of the two reference units.
xfeed iref nref biso vb_driver vb_output vb_cascode vcc gnd_bias bias_feed
xref coll biso gnd_bias bias_reference
Lret_bias gnd_bias 0 {l_ret_bias}
Vprobe nref coll dc 0 ac 1
Iprobe 0 nref dc 0 ac 0

* LOADS
Rin_s rfin_s 0 50
Cblk1 rfin_s rfin 100p
xpath rfin pad vb_driver vb_output vb_cascode vcc 0 signal_path
Cblk2 pad p2 100p
Rload p2 0 50

.control
set num_threads=1
save nref coll vcc vprobe#branch

* OPERATING POINT
op
let iunit = i(vprobe)*1000/2
let head = v(vcc) - v(nref)
echo "iref_unit_ma = $&iunit"
echo "ref_headroom_v = $&head"

* DC LOOP GAIN FROM OPERATING POINTS
* ngspice stamps the HBT self-heating into .ac with the wrong sign, which flips
* the loop gain below about 30 MHz, so the DC gain is taken from three
* operating points with the same Tian combination.
set base_run = $curplot
let va0 = v(nref)
let vb0 = v(coll)
let ip0 = i(vprobe)
alter vprobe dc = 20m
op
set voltage_step = $curplot
let dva = v(nref) - {$base_run}.va0
let dvb = v(coll) - {$base_run}.vb0
alter vprobe dc = 0
alter iprobe dc = 20u
op
let dip = i(vprobe) - {$base_run}.ip0
alter iprobe dc = 0
let tv_dc = -{$voltage_step}.dvb/{$voltage_step}.dva
let ti_dc = dip/(20u - dip)
let loop_dc = (tv_dc*ti_dc - 1)/(tv_dc + ti_dc + 2)
let dc_gain = db(loop_dc)
echo "loop_dc_gain_db = $&dc_gain"

* VOLTAGE AND CURRENT INJECTION
ac dec 40 10k 100G
set voltage_run = $curplot
let tv = -v(coll)/v(nref)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 100G
let ti = i(vprobe)/(1 - i(vprobe))
let tv = {$voltage_run}.tv

* TIAN COMBINATION
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*ph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
let pm = 180 + phase_ugf
echo "loop_ugf_hz = $&ugf"
echo "phase_margin_deg = $&pm"
.endc
.end
