.subckt output_stage in coll series trap pad vb vbc vcc vss emit byp dec
XCbyp1 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCbyp2 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCbyp3 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCbyp4 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCbyp5 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCbyp6 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCbyp7 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCbyp8 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCs1 series pad vss cap_rfcmim w=18.3u l=18.3u wfeed=17u
XCs2 series pad vss cap_rfcmim w=18.3u l=18.3u wfeed=17u
XCs3 series pad vss cap_rfcmim w=18.3u l=18.3u wfeed=17u
XCs4 series pad vss cap_rfcmim w=18.3u l=18.3u wfeed=17u
XCs5 series pad vss cap_rfcmim w=18.3u l=18.3u wfeed=17u
XCs6 series pad vss cap_rfcmim w=18.3u l=18.3u wfeed=17u
XCpad pad vss vss cap_rfcmim w=3.5u l=3.5u wfeed=2.3u
XCtrap trap vss vss cap_rfcmim w=4u l=4u wfeed=2.8u
XCdec1 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
XCdec2 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
XCdec3 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
XCdec4 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
XCdec5 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
XCdec6 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
XCdec7 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
XCdec8 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u wfeed=20u
.ends output_stage
