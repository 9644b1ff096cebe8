* top netlist that has lost its output stage include
.include input_match.sp
.include driver_stage.sp
.include bias_mirror.sp
.include pad_protection.sp
.include straps.sp
.subckt pa_driver rfin pad iref vcc vss
.ends pa_driver
