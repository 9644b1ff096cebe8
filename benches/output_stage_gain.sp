output_stage_gain: cascode alone into 50 ohm with L_out, the series and trap inductors, its straps and plates, 1 to 120 GHz
.include ../spice/pa_driver.sp

* SUPPLY
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n

* BIAS
* The whole driver's bias at tt on the schematic, from the power bench: 0.9052 V
* on vb_output and 1.4885 V on vb_cascode. Each comes through 100 ohm, the
* order of the mirror's output resistance (R_iso/20 on the CE side), so the CE
* source sits 4.7 mV higher for the bases' 47 uA.
Vvb vb_src 0 0.9099
Rvb vb_src vb 100
Vvbc vbc_src 0 1.4885
Rvbc vbc_src vbc 100

* PORTS
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 in 100p
xdut in coll series trap pad_out vb vbc vcc gnd_out emit byp_west byp_east dec output_stage

* STRAPS AND PLATES
* As in the top netlist's signal path, with the pad ground at node 0.
Lstrap_coll coll coll_port {l_strap_coll}
XLout coll_port vcc inductor_q12 l={l_out}
XLseries coll_port series_in inductor_q12 l={l_series}
Lstrap_series series_in series_feed {l_strap_series}
Lcs series_feed series {l_cs}
Lstrap_pad pad_out pad {l_strap_pad}
XLtrap coll_port trap_in inductor_q12 l={l_trap}
Lctrap trap_in trap {l_ctrap}
Lstrap_emit emit 0 {l_strap_emit}
Lret_out gnd_out 0 {l_ret_out}
Lcbyp_west byp_west byp_west_plate {l_cbyp_west}
Lstrap_byp_west byp_west_plate gnd_out {l_strap_byp_west}
Lcbyp_east byp_east byp_east_plate {l_cbyp_east}
Lstrap_byp_east byp_east_plate gnd_out {l_strap_byp_east}
Lcdec dec dec_plate {l_cdec}
Lstrap_dec dec_plate gnd_out {l_strap_dec}
Cblk2 pad p2 100p
Rpad pad 0 10k  ; DC path for the pad, which the pad network gives in the driver
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
sp lin 239 1e9 120e9
wrs2p sparam.s2p
.endc
.end
