hbm: human-body-model discharges into the pad of the whole driver, PD and NS, at 0.25, 0.5, 1 and 2 kV
.include ../spice/pa_driver.sp
* reltol 1e-3 gives the same peaks as 1e-4 to within 0.1 mV on the extracted
* block at tt, in a third of the time.
.options method=gear reltol=1e-3
.param hbm_kv = 2

* PD, PAD POSITIVE TO GROUNDED VCC
Chbm_pd src_pd 0 100p ic={1000*hbm_kv}
Rhbm_pd src_pd rise_pd 1.5k
Lhbm_pd rise_pd sense_pd 1.36u        ; 2 ns rise into a short
Vsense_pd sense_pd pad_pd 0
xpd rfin_pd pad_pd iref_pd vcc_pd vss_pd pa_driver
Rwire_pd vcc_pd 0 0.2
Rfloat_pd vss_pd 0 10meg
Rin_pd rfin_pd 0 10meg
Rref_pd iref_pd 0 10meg

* NS, PAD NEGATIVE TO GROUNDED VSS
Chbm_ns src_ns 0 100p ic={-1000*hbm_kv}
Rhbm_ns src_ns rise_ns 1.5k
Lhbm_ns rise_ns sense_ns 1.36u
Vsense_ns sense_ns pad_ns 0
xns rfin_ns pad_ns iref_ns vcc_ns vss_ns pa_driver
Rwire_ns vss_ns 0 0.2
Rfloat_ns vcc_ns 0 10meg
Rin_ns rfin_ns 0 10meg
Rref_ns iref_ns 0 10meg

.control
set num_threads=1

* The diode currents are read from the rail sense sources of pad_network,
* outside the drawn block: in PD, D_P carries the current out of the block's
* vcc port, and in NS, D_N carries it in at the vss port. Each also carries
* the few fF of C_C, the divider and the wiring, which is small beside a
* diode's discharge current.
save pad_pd pad_ns vcc_pd vss_pd vcc_ns vss_ns vsense_pd#branch vsense_ns#branch
save v.xpd.xpath.xnet.vrail_vcc#branch v.xpd.xpath.xnet.vrail_vss#branch
save v.xns.xpath.xnet.vrail_vcc#branch v.xns.xpath.xnet.vrail_vss#branch
save xpd.xpath.xnet.tank xns.xpath.xnet.tank
save xpd.xpath.coll xns.xpath.coll xpd.xpath.xout.mid xns.xpath.xout.mid

* LOWER LEVELS
* The peaks come within the 2 ns rise and the first nanoseconds of the decay,
* so each lower level runs a 6 ns window. The pad records of the claimed level
* and of 2 kV are kept for the datasheet's discharge curves.
alterparam hbm_kv = 0.25
reset
tran 40p 6n uic
wrdata hbm_pd_0p25kv.dat v(pad_pd)
wrdata hbm_ns_0p25kv.dat v(pad_ns)
let peak = vecmax(v(pad_pd))
echo "pd_peak_v_0p25kv = $&peak"
let peak = -vecmin(v(pad_ns))
echo "ns_peak_v_0p25kv = $&peak"
let stress = vecmax(abs(v(pad_pd) - v(vcc_pd)))
echo "pd_dp_vgd_v_0p25kv = $&stress"
let stress = vecmax(abs(v(pad_pd) - v(vss_pd)))
echo "pd_dn_vgd_v_0p25kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vcc_ns)))
echo "ns_dp_vgd_v_0p25kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vss_ns)))
echo "ns_dn_vgd_v_0p25kv = $&stress"

alterparam hbm_kv = 0.5
reset
tran 40p 6n uic
let peak = vecmax(v(pad_pd))
echo "pd_peak_v_0p5kv = $&peak"
let peak = -vecmin(v(pad_ns))
echo "ns_peak_v_0p5kv = $&peak"
let stress = vecmax(abs(v(pad_pd) - v(vcc_pd)))
echo "pd_dp_vgd_v_0p5kv = $&stress"
let stress = vecmax(abs(v(pad_pd) - v(vss_pd)))
echo "pd_dn_vgd_v_0p5kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vcc_ns)))
echo "ns_dp_vgd_v_0p5kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vss_ns)))
echo "ns_dn_vgd_v_0p5kv = $&stress"

alterparam hbm_kv = 1
reset
tran 40p 6n uic
let peak = vecmax(v(pad_pd))
echo "pd_peak_v_1kv = $&peak"
let peak = -vecmin(v(pad_ns))
echo "ns_peak_v_1kv = $&peak"
let stress = vecmax(abs(v(pad_pd) - v(vcc_pd)))
echo "pd_dp_vgd_v_1kv = $&stress"
let stress = vecmax(abs(v(pad_pd) - v(vss_pd)))
echo "pd_dn_vgd_v_1kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vcc_ns)))
echo "ns_dp_vgd_v_1kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vss_ns)))
echo "ns_dn_vgd_v_1kv = $&stress"

* 2 KV
alterparam hbm_kv = 2
reset
tran 50p 12n uic
linearize
wrdata hbm_pd_2kv.dat v(pad_pd)
wrdata hbm_ns_2kv.dat v(pad_ns)

* PEAK PAD VOLTAGE
let pd_peak = vecmax(v(pad_pd))
let ns_peak = -vecmin(v(pad_ns))
echo "pd_peak_v = $&pd_peak"
echo "ns_peak_v = $&ns_peak"

* PAD LINE FIT ABOVE HALF THE PEAK CURRENT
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

* DIODE CURRENT PER UM OF DRAIN WIDTH
* Total drain width of each diode, from spice/pad_protection.sp
let width_dp = 184    $ two rows of 46 fingers of 2 um
let width_dn = 176    $ four rows of 22 fingers of 2 um
let peak = vecmax(abs(v.xpd.xpath.xnet.vrail_vcc#branch))
let density = 1e3*peak/width_dp
echo "pd_dp_ma_per_um = $&density"
let peak = vecmax(abs(v.xpd.xpath.xnet.vrail_vss#branch))
let density = 1e3*peak/width_dn
echo "pd_dn_ma_per_um = $&density"
let peak = vecmax(abs(v.xns.xpath.xnet.vrail_vcc#branch))
let density = 1e3*peak/width_dp
echo "ns_dp_ma_per_um = $&density"
let peak = vecmax(abs(v.xns.xpath.xnet.vrail_vss#branch))
let density = 1e3*peak/width_dn
echo "ns_dn_ma_per_um = $&density"

* GATE TO DRAIN OF THE PROTECTION MOS
* D_P's gate is on VCC and D_N's on VSS. The kit's process specification rates
* the thick gate oxide at 3.3 V (VGS maximum at 27 C) for sg13_hv_pmos from
* l = 0.5 um and sg13_hv_nmos from l = 0.6 um, and the hv model cards hold
* VGD_MAX = 3.0 V for their SOA check. Neither states a pulse rating, and none
* is stated for the shorter gates of D_P (0.4 um) and D_N (0.45 um).
let stress = vecmax(abs(v(pad_pd) - v(vcc_pd)))
echo "pd_dp_vgd_v = $&stress"
let stress = vecmax(abs(v(pad_pd) - v(vss_pd)))
echo "pd_dn_vgd_v = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vcc_ns)))
echo "ns_dp_vgd_v = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vss_ns)))
echo "ns_dn_vgd_v = $&stress"
echo "pd_peak_v_2kv = $&pd_peak"
echo "ns_peak_v_2kv = $&ns_peak"
let stress = vecmax(abs(v(pad_pd) - v(vcc_pd)))
echo "pd_dp_vgd_v_2kv = $&stress"
let stress = vecmax(abs(v(pad_pd) - v(vss_pd)))
echo "pd_dn_vgd_v_2kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vcc_ns)))
echo "ns_dp_vgd_v_2kv = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(vss_ns)))
echo "ns_dn_vgd_v_2kv = $&stress"

* C_N AND C_SERIES
* Both are MIM plates, whose breakdown the process specification gives as
* 15 V minimum (BVMIM).
let stress = vecmax(abs(v(pad_pd) - v(xpd.xpath.xnet.tank)))
echo "pd_cn_v = $&stress"
let stress = vecmax(abs(v(pad_ns) - v(xns.xpath.xnet.tank)))
echo "ns_cn_v = $&stress"
let stress = vecmax(abs(v(xpd.xpath.coll) - v(pad_pd)))
echo "pd_cs_v = $&stress"
let stress = vecmax(abs(v(xns.xpath.coll) - v(pad_ns)))
echo "ns_cs_v = $&stress"

* CASCODE COLLECTOR
let swing = vecmin(v(xpd.xpath.coll))
echo "pd_coll_min_v = $&swing"
let swing = vecmax(v(xpd.xpath.coll))
echo "pd_coll_max_v = $&swing"
let swing = vecmax(v(xpd.xpath.coll) - v(xpd.xpath.xout.mid))
echo "pd_cb_vce_v = $&swing"
let swing = vecmin(v(xpd.xpath.coll) - v(xpd.xpath.xout.mid))
echo "pd_cb_vce_min_v = $&swing"
let swing = vecmin(v(xns.xpath.coll))
echo "ns_coll_min_v = $&swing"
let swing = vecmax(v(xns.xpath.coll))
echo "ns_coll_max_v = $&swing"
let swing = vecmax(v(xns.xpath.coll) - v(xns.xpath.xout.mid))
echo "ns_cb_vce_v = $&swing"
let swing = vecmin(v(xns.xpath.coll) - v(xns.xpath.xout.mid))
echo "ns_cb_vce_min_v = $&swing"
.endc
.end
