.subckt wiring_plates a b vss
XC1 a b vss cap_rfcmim w=10u l=10u wfeed=5u
XC2 b a vss cap_rfcmim w=10u l=10u wfeed=5u  ; turned: its bottom plate is on a
XC3 a b vss cap_rfcmim w=10u l=10u wfeed=5u
XC4 a b cap_cmim w=10u l=10u
.ends wiring_plates
