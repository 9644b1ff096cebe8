hbm: 2 kV human-body-model discharge into the pad, PD and NS
.include ../spice/pa_driver.sp

* PD, PAD POSITIVE TO GROUNDED VCC
Chbm_pd src_pd 0 100p ic=2000
Rhbm_pd src_pd rise_pd 1.5k
Lhbm_pd rise_pd sense_pd 1.36u        ; 2 ns rise into a short
Vsense_pd sense_pd pad_pd 0
xnet_pd pad_pd vcc_pd vss_pd pad_network
Rwire_pd vcc_pd 0 0.2
Rfloat_pd vss_pd 0 10meg

* NS, PAD NEGATIVE TO GROUNDED VSS
Chbm_ns src_ns 0 100p ic=-2000
Rhbm_ns src_ns rise_ns 1.5k
Lhbm_ns rise_ns sense_ns 1.36u
Vsense_ns sense_ns pad_ns 0
xnet_ns pad_ns vcc_ns vss_ns pad_network
Rwire_ns vss_ns 0 0.2
Rfloat_ns vcc_ns 0 10meg

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20p 60n uic
linearize

* PEAK PAD VOLTAGE
let pd_peak = vecmax(v(pad_pd))
let ns_peak = -vecmin(v(pad_ns))
echo "pd_peak_v = $&pd_peak"
echo "ns_peak_v = $&ns_peak"

* DIODE LINE FIT ABOVE HALF THE PEAK CURRENT
let current = i(vsense_pd)
let drop = v(pad_pd) - v(vcc_pd)
let upper = current gt 0.5*vecmax(current)
let share = mean(upper)
let mean_i = mean(upper*current)/share
let mean_v = mean(upper*drop)/share
let slope = (mean(upper*current*drop)/share - mean_i*mean_v)/(mean(upper*current*current)/share - mean_i*mean_i)
let knee = mean_v - slope*mean_i
let peak_i = vecmax(current)
echo "pd_peak_a = $&peak_i"
echo "pd_knee_v = $&knee"
echo "pd_ron_ohm = $&slope"

let current = -i(vsense_ns)
let drop = v(vss_ns) - v(pad_ns)
let upper = current gt 0.5*vecmax(current)
let share = mean(upper)
let mean_i = mean(upper*current)/share
let mean_v = mean(upper*drop)/share
let slope = (mean(upper*current*drop)/share - mean_i*mean_v)/(mean(upper*current*current)/share - mean_i*mean_i)
let knee = mean_v - slope*mean_i
let peak_i = vecmax(current)
echo "ns_peak_a = $&peak_i"
echo "ns_knee_v = $&knee"
echo "ns_ron_ohm = $&slope"
.endc
.end
