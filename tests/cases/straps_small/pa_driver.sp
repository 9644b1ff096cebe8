* Top netlist of the small strap case
.include output_stage.sp
.include pad_protection.sp
.param l_ret_in = 5p
.include straps.sp

.subckt pa_driver rfin pad vcc vss
xout rfin coll series trap pad vb vbc vcc gnd_out emit byp dec output_stage
Lstrap_emit emit gnd_out {l_strap_emit}
Lstrap_byp byp vss {l_strap_byp}
Lstrap_dec dec vss {l_strap_dec}
Lret_out gnd_out vss {l_ret_out}
Lret_in rfin vss {l_ret_in}
Lcs series series_cs {l_cs}
xesd pad tank vcc vss esd_dec pad_protection
Lstrap_esd_dec esd_dec vss {l_strap_esd_dec} ; pad decoupling
Lstrap_tank tank tank_cn {l_strap_tank}
Lcn tank_cn vss {l_cn}
.ends pa_driver
