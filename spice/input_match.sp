* Input L-section: shunt L at the 50 ohm side, series cap_cmim into the
* driver base, which is also the DC block
.include inductor_q12.sp
.subckt input_match rfin base vss
XLsh rfin vss inductor_q12 l=198p     ; with XCser, 50 ohm down to the driver's real part
XCser rfin base vss cap_rfcmim w=16.2u l=16.2u wfeed=15u  ; 396 fF, cancels the rest of the base reactance
.ends input_match
