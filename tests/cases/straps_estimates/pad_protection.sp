.subckt pad_protection pad tank vcc vss dec
XCn1 pad tank cap_cmim w=18.3u l=18.3u
XCn2 pad tank cap_cmim w=18.3u l=18.3u
XCn3 pad tank cap_cmim w=18.3u l=18.3u
XCn4 pad tank cap_cmim w=18.3u l=18.3u
XCn5 pad tank cap_cmim w=18.3u l=18.3u
XCn6 pad tank cap_cmim w=18.3u l=18.3u
XCn7 pad tank cap_cmim w=18.3u l=18.3u
XCn8 pad tank cap_cmim w=18.3u l=18.3u
XCn9 pad tank cap_cmim w=18.3u l=18.3u
XCn10 pad tank cap_cmim w=18.3u l=18.3u
XCn11 pad tank cap_cmim w=18.3u l=18.3u
XCn12 pad tank cap_cmim w=18.3u l=18.3u
XCc pad vss cap_cmim w=2.6u l=2.6u
XCdec1 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
XCdec2 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
XCdec3 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
XCdec4 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
.ends pad_protection
