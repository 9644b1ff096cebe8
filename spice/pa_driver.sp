* 60 GHz PA driver, top netlist: leaves, off-core inductors, straps, returns, pad and wire estimates
.include input_match.sp
.include driver_stage.sp
.include output_stage.sp
.include bias_mirror.sp
.include pad_protection.sp

.param l_n = 27p    ; L_N, with the tank strap and C_N's plates, for the least worst-corner network loss on the extracted pad protection
.param l_out = 42p  ; with the series inductor and the pad's capacitance, S22 centred at 60 GHz over the corners
.param l_series = 40p ; series arm of the output pi
.param l_trap = 60p   ; with XCtrap, the collector's short at the second harmonic

* STRAP AND RETURN INDUCTANCE
* straps.sp is written by layout/straps.py from the drawn output stage and pad
* protection (make straps). A strap is straight segments in series, each
* Grover's partial self-inductance of a bar of length len, width wid and the
* drawn layer's thickness thk, in metres and henry:
*   2e-7*len*(ln(2*len/(wid + thk)) + 0.5 + 0.2235*(wid + thk)/len)
* with thk from the kit's stack (TopMetal2 3 um, TopMetal1 2 um, Metal2 to
* Metal5 0.49 um, Metal1 0.42 um). The formula leaves out the ground under
* the strap, so it reads high, but on straps shorter than about twice their
* width it reads up to 7% low against the exact value for a thin tape. Below
* a fifth of the width it reads far high, so such a segment is drawn and
* recorded as identical strips side by side, taken as one strip's L over
* their count.
* Mutual inductance between segments is left out, which reads low for
* segments in line, and n identical straps in parallel are taken as L/n,
* which reads low by their mutual inductance. strap_scale doubles every strap
* and return in the sparam_straps and supply_step testbenches to cover the
* low side.
*
* The cap_cmim plates of each drawn group (l_cn and every other l_c param)
* of side l, w on feeds of width wfeed get the kit's cap_rfcmim formulas
* (capacitors_mod.lib), in pH with lengths in um:
*   lplate = 0.353158*l + 0.485684*l/w
*   lfeed = 6.03468 + 0.0814268*w - 0.821243*ln(wfeed)/ln(1.55)
* and the group's param is its plates' lplate + 2*lfeed in parallel. Like
* the kit's own cap_rfcmim plates, it is not doubled with the straps.
.param strap_scale = 1
.include straps.sp

* The input match, the driver and the bias are not drawn, so their returns
* are estimates. Each stage reaches the pad ground through its own ground plane.
.param l_ret_in = 5p
.param l_ret_drv = 8p
.param l_ret_bias = 10p

* Pad protection with its straps, plate inductances, L_N and the pad. The
* block's supplies reach the rails through sense sources, which carry the
* diodes' discharge currents to the hbm testbench.
.subckt pad_network pad vcc vss
xesd pad tank vcc_esd vss_esd dec pad_protection
* The diode rails' sense sources carry 0 V and only name each diode's
* current for the hbm testbench, since the extracted block renumbers its
* devices.
Vrail_vcc vcc vcc_esd 0
Vrail_vss vss vss_esd 0
Lcesd_dec dec dec_plate {l_cesd_dec}       ; pad decoupling plates and feeds
Lstrap_dec dec_plate vss {strap_scale*l_strap_esd_dec}
Lstrap_tank tank tank_cn {strap_scale*l_strap_tank}
Lcn tank_cn tank_ln {l_cn}                 ; C_N's plate and feed, in the tank branch
XLn tank_ln vss inductor_q12 l={l_n}       ; tunes D_P, D_N, C_C and the pad
Cpad pad vss 30f                           ; bond pad
.ends pad_network

* Signal path from the input port to the pad, bias nodes as ports.
.subckt signal_path rfin pad vb_driver vb_output vb_cascode vcc vss

* SIGNAL PATH
* Each drawn segment between the cascode and an off-core inductor or the pad
* is a strap, and each plate group's plate and feed inductance sits at the
* port where the group lands.
xin rfin b1 gnd_in input_match
xdrv b1 dout vb_driver vcc gnd_drv driver_stage
xout dout coll series trap pad_out vb_output vb_cascode vcc gnd_out emit byp_west byp_east dec output_stage
Lstrap_coll coll coll_port {strap_scale*l_strap_coll}
XLout coll_port vcc inductor_q12 l={l_out}
XLseries coll_port series_in inductor_q12 l={l_series}
Lstrap_series series_in series_feed {strap_scale*l_strap_series}
Lcs series_feed series {l_cs}                  ; XCs's plate and feed
Lstrap_pad pad_out pad {strap_scale*l_strap_pad}
XLtrap coll_port trap_in inductor_q12 l={l_trap}
Lctrap trap_in trap {l_ctrap}                  ; XCtrap's plate and feed

* OUTPUT STAGE GROUND
* The CE emitter sheet and the block's ground (plane, ring, plate bottoms to
* substrate, Magic's substrate node) are separate nets in the drawing and meet
* only at the pad ground, each on its own strap. The wiring's capacitance to
* the plane thus returns through the ring's edge strip, not through the CE's
* emitter sheet. The bypass and the decoupling return to the block ground
* beside their ports.
Lstrap_emit emit vss {strap_scale*l_strap_emit}
Lret_out gnd_out vss {strap_scale*l_ret_out}
Lcbyp_west byp_west byp_west_plate {l_cbyp_west}
Lstrap_byp_west byp_west_plate gnd_out {strap_scale*l_strap_byp_west}
Lcbyp_east byp_east byp_east_plate {l_cbyp_east}
Lstrap_byp_east byp_east_plate gnd_out {strap_scale*l_strap_byp_east}
Lcdec dec dec_plate {l_cdec}
Lstrap_dec dec_plate gnd_out {strap_scale*l_strap_dec}

* STAGE RETURNS
Lret_in gnd_in vss {strap_scale*l_ret_in}
Lret_drv gnd_drv vss {strap_scale*l_ret_drv}

* PAD PROTECTION
xnet pad vcc vss pad_network

* WIRE ESTIMATES
Cw_b1 b1 gnd_in 5f
Cw_dout dout gnd_drv 10f
.ends signal_path

.subckt pa_driver rfin pad iref vcc vss
xpath rfin pad vb_driver vb_output vb_cascode vcc vss signal_path

* BIAS
xbias iref vb_driver vb_output vb_cascode vcc gnd_bias bias_mirror
Lret_bias gnd_bias vss {strap_scale*l_ret_bias}

* WIRE ESTIMATES
Cw_vbd vb_driver gnd_bias 5f
Cw_vbo vb_output gnd_bias 10f
Cw_vbc vb_cascode gnd_bias 10f
.ends pa_driver
