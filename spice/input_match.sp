* Input L-section: shunt L at the 50 ohm side, series cap_rfcmim into the
* driver base, which is also the DC block
.include inductor_q12.sp
.subckt input_match rfin base vss
XLsh rfin vss inductor_q12 l=208p     ; with XCser, 50 ohm down to the driver's real part
XCser rfin base vss cap_rfcmim w=18.5u l=18.5u wfeed=17.3u  ; 0.52 pF, near its 65 GHz self-resonance, so -1.7 ohm at 60 GHz
.ends input_match
