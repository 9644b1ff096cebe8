* Top netlist of the floor-plan estimates, straps and returns only
.param l_ret_in = 5p
.param l_ret_drv = 8p
.param strap_scale = 1
.include straps.sp

.subckt pad_network pad vcc vss
xesd pad tank vcc vss dec pad_protection
Lstrap_dec dec vss {strap_scale*l_strap_esd_dec}
Lstrap_tank tank tank_cn {strap_scale*l_strap_tank}
Lcn tank_cn tank_ln {l_cn}
.ends pad_network

.subckt signal_path dout pad vb_output vb_cascode vcc vss
xout dout coll series trap pad vb_output vb_cascode vcc gnd_out emit byp dec output_stage
Lstrap_emit emit gnd_out {strap_scale*l_strap_emit}
Lstrap_byp byp vss {strap_scale*l_strap_byp}
Lstrap_dec dec vss {strap_scale*l_strap_dec}
Lret_out gnd_out vss {strap_scale*l_ret_out}
Lret_in gnd_in vss {strap_scale*l_ret_in}
Lret_drv gnd_drv vss {strap_scale*l_ret_drv}
xnet pad vcc vss pad_network
.ends signal_path
