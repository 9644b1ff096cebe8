* Pad protection, modified LC tank
.subckt pad_protection pad tank vcc vss dec

* D_P, P+ DRAIN IN N-WELL
* The kit card's own junction and bulk resistances set the forward drop and the
* junction's series loss at 60 GHz, so no well resistor estimate is added here.
* One multi-finger device a drawn row, two rows facing each drain axis. The
* size is the least that keeps a 0.25 kV discharge within 3.0 V at the pad
* (extracted block), and the network then loses 2.24 dB at slow_hot.
XDp1 pad vcc vcc vcc sg13_hv_pmos w=92u l=0.4u ng=46  ; 2 um fingers
XDp2 pad vcc vcc vcc sg13_hv_pmos w=92u l=0.4u ng=46

* D_N, N+ DRAIN IN P-SUBSTRATE
XDn1 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=22 ; 2 um fingers, half the devices of 1 um for the same loss
XDn2 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=22
XDn3 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=22
XDn4 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=22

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
XCc pad vss cap_cmim w=2.6u l=2.6u  ; 10 fF, trims the tank to the drawn L_N, about 0.2 pH of L_N a fF

* PAD BIAS
XRtop vcc pad vss rppd w=0.5u l=40u b=0
XRbot pad vss vss rppd w=0.5u l=40u b=0

* VCC DECOUPLING
* One plate of 0.5 pF, whose 11.4 pH of plate and feed (l_cesd_dec in the top
* netlist) series-resonates near 62 GHz. Four 9.1 um plates of the same
* capacitance carry only 2.4 pH, resonate near 130 GHz and take the
* doubled-strap K to 0.32 at fast_cold.
XCdec vcc dec cap_cmim w=18.3u l=18.3u
.ends pad_protection
