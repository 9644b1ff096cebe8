* Bias mirror: MOS pre-mirror, reference units with beta helper, CB base stack

* Pre-mirror, beta helper, base feeds and CB stack.
.subckt bias_feed iref nref biso vb_driver vb_output vb_cascode vcc vss

* PRE-MIRROR INPUT
XMin1 iref iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4  ; about 105 uA each, 0.15 V overdrive
XMin2 iref iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4

* REFERENCE FEED
* 42 units of 38 um against two of 40 um make about 1.43 mA for each of the
* three reference units from the 200 uA and the source's 100 kohm leak. The
* 5% below the 1.5 mA of the plan keeps the mean plus three sigma of the DC
* power about 3 mW under 90 mW by the spread model of the bias reference.
XMref1 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4  ; 5% narrower than the pre-mirror input
XMref2 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref3 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref4 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref5 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref6 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref7 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref8 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref9 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref10 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref11 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref12 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref13 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref14 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref15 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref16 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref17 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref18 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref19 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref20 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref21 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref22 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref23 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref24 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref25 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref26 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref27 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref28 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref29 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref30 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref31 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref32 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref33 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref34 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref35 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref36 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref37 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref38 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref39 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref40 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref41 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4
XMref42 nref iref vcc vcc sg13_lv_pmos w=38u l=1u ng=4

* DOMINANT POLE
XCref1 nref vss cap_cmim w=58u l=58u  ; 30 pF in six, against the gm of three reference units
XCref2 nref vss cap_cmim w=58u l=58u
XCref3 nref vss cap_cmim w=58u l=58u
XCref4 nref vss cap_cmim w=58u l=58u
XCref5 nref vss cap_cmim w=58u l=58u
XCref6 nref vss cap_cmim w=58u l=58u

* BETA HELPER
* The helper's drain is fed from the CB stack, not from VCC, so the thin-oxide
* device stays below 1.6 V to its grounded bulk at every corner and while the
* bias is off or starting. The stack feed carries its current.
XRd vb_cascode helper_drain vss rppd w=1u l=1u b=0          ; 330 ohm, decouples the helper from the CB base
XMh helper_drain nref vh vss sg13_lv_nmos w=320u l=0.5u ng=32  ; wide for a low Vgs, which keeps nref low
XRbleed vh vss vss rppd w=0.5u l=18u b=0                    ; 9.5 kohm, 0.1 mA keeps the helper pole high
XRiso1 vh biso vss rppd w=0.5u l=3.6u b=0           ; R_iso/3 for three reference units
XRiso2 vh biso vss rppd w=0.5u l=3.6u b=0
XRiso3 vh biso vss rppd w=0.5u l=3.6u b=0

* DRIVER FEED
XRisod1 vh vb_driver vss rppd w=0.5u l=3.6u b=0  ; R_iso/4 in four units
XRisod2 vh vb_driver vss rppd w=0.5u l=3.6u b=0
XRisod3 vh vb_driver vss rppd w=0.5u l=3.6u b=0
XRisod4 vh vb_driver vss rppd w=0.5u l=3.6u b=0
XCfd vb_driver vss cap_cmim w=26u l=26u          ; 1 pF filter

* OUTPUT FEED
XRisoo1 vh vb_output vss rppd w=0.5u l=3.6u b=0  ; R_iso/20 in twenty units
XRisoo2 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo3 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo4 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo5 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo6 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo7 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo8 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo9 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo10 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo11 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo12 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo13 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo14 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo15 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo16 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo17 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo18 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo19 vh vb_output vss rppd w=0.5u l=3.6u b=0
XRisoo20 vh vb_output vss rppd w=0.5u l=3.6u b=0
XCfo vb_output vss cap_cmim w=13u l=13u          ; 0.25 pF, more would cost loop phase

* CB STACK FEED
XMcb1 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4  ; 0.83 mA in eight units, the helper included
XMcb2 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4
XMcb3 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4
XMcb4 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4
XMcb5 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4
XMcb6 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4
XMcb7 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4
XMcb8 vb_cascode iref vcc vcc sg13_lv_pmos w=40u l=1u ng=4

* CB STACK
* A Vbe multiplier whose ratio rises with temperature and falls at the wcs
* resistor corner. rsil above the base (+3100 ppm/K) and rhigh below it
* (-2300 ppm/K, and 25% against rppd's 10% over the corners) hold the stack
* at 1.46 to 1.54 V over the corners, where a plain rppd divider gave 1.41 to
* 1.59 V. The stack's low end keeps the CB's collector-base junction reverse
* biased at slow_cold, and its high end keeps the CE out of its knee at
* slow_hot, both at the strongest drive. The diode in the collector takes one
* Vbe, so neither unit sees more than 0.9 V.
XQdio vb_cascode vb_cascode cmul vss npn13G2 Nx=1 le=0.9u we=0.07u
XQmul cmul bmul vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XRmul1 vb_cascode mul1 vss rppd w=0.5u l=8.6u b=0  ; 4.5 kohm
XRmul2 mul1 bmul vss rsil w=0.5u l=700u b=0       ; 9.4 kohm at 27 C
XRmul3 bmul mul3 vss rppd w=0.5u l=8.6u b=0       ; 9 kohm of rppd and 10 kohm of rhigh below
XRmul4 mul3 mul4 vss rppd w=0.5u l=8.6u b=0
XRmul5 mul4 vss vss rhigh w=0.5u l=3u b=0
.ends bias_feed

* Reference units, the other half of the helper loop. The bias_loop bench opens
* the loop at their collectors.
.subckt bias_reference nref biso vss

* REFERENCE UNITS
* Three units at the RF units' density. The kit draws a 10% sigma of area for
* each npn13G2 instance whatever its Nx, so only more instances average the
* reference's draw, and each one costs another 1.5 mA.
XQref1 nref bref1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u  ; 1.5 mA each, the RF units' density
XQref2 nref bref2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQref3 nref bref3 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XRbref1 biso bref1 vss rppd w=0.5u l=3.6u b=0             ; 2 kohm ballast as in the RF units
XRbref2 biso bref2 vss rppd w=0.5u l=3.6u b=0
XRbref3 biso bref3 vss rppd w=0.5u l=3.6u b=0
.ends bias_reference

.subckt bias_mirror iref vb_driver vb_output vb_cascode vcc vss
xfeed iref nref biso vb_driver vb_output vb_cascode vcc vss bias_feed
xref nref biso vss bias_reference
.ends bias_mirror
