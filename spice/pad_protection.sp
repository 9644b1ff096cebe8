* Pad protection, modified LC tank
.subckt pad_protection pad tank vcc vss dec

* D_P, P+ DRAIN IN N-WELL
* The kit card's own junction and bulk resistances set the forward drop and the
* junction's series loss at 60 GHz, so no well resistor estimate is added here.
XDp1 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10  ; sixteen give 139 fF of junction at 1 V reverse, tau/C 1.34 ohm
XDp2 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp3 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp4 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp5 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp6 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp7 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp8 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp9 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp10 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp11 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp12 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp13 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp14 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp15 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10
XDp16 pad vcc vcc vcc sg13_hv_pmos w=60u l=0.4u ng=10

* D_N, N+ DRAIN IN P-SUBSTRATE
XDn1 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10  ; sixteen give 106 fF of junction at 1 V reverse, tau/C 1.35 ohm
XDn2 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn3 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn4 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn5 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn6 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn7 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn8 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn9 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn10 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn11 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn12 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn13 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn14 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn15 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10
XDn16 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=10

* TANK CAPACITORS
* C_N in twelve small plates, because the tank strap alone nearly resonates
* the pad at 60 GHz and leaves no room for the inductance of large plates.
XCn1 pad tank cap_cmim w=18.3u l=18.3u  ; 6 pF, 0.95 pH of plate and feed in all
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
XCc pad vss cap_cmim w=2.6u l=2.6u  ; 10 fF, kept small for the drawn L_N trim

* PAD BIAS
XRtop vcc pad vss rppd w=0.5u l=40u b=0
XRbot pad vss vss rppd w=0.5u l=40u b=0

* VCC DECOUPLING
* Four small plates whose 0.5 pF series-resonates with the pad ground strap
* near 75 GHz. A larger bank leaves D_P's return inductive at 60 GHz and
* adds about 1.7 dB to the network loss.
XCdec1 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
XCdec2 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
XCdec3 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
XCdec4 vcc dec vss cap_rfcmim w=9.1u l=9.1u wfeed=7.9u
.ends pad_protection
