.subckt output_stage in coll series trap pad vb vbc vcc vss emit byp dec
XCbyp1 cbb byp vss cap_rfcmim w=16.3u l=16.3u wfeed=15.1u
XCdec1 vcc dec_damp vss cap_rfcmim w=21.2u l=21.2u
+ wfeed=20u
XCs1 series pad cap_cmim w=20u l=10u
XCs2 pad series cap_cmim w=10u l=20u  ; turned, still between series and pad
XCpad pad vss cap_cmim w=3.5u l=3.5u
.ends output_stage
