* Output stage: cascode of 20 CE and 20 CB unit npn13G2 with the series
* output cap. L_out from coll to VCC, the series inductor from coll to
* series and the trap inductor from coll to trap are in the top netlist, with
* the drawn straps and every plate group's plate and feed inductance.
.subckt output_stage in coll series trap pad vb vbc vcc vss emit byp_west byp_east dec

* COMMON EMITTER
XQce1 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u  ; 30 mA in 20 units, 1.5 mA each
XQce2 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce3 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce4 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce5 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce6 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce7 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce8 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce9 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce10 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce11 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce12 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce13 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce14 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce15 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce16 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce17 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce18 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce19 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u
XQce20 mid in emit vss npn13G2 Nx=1 le=0.9u we=0.07u

* BASE BALLAST
XRb1 vb in vss rppd w=0.5u l=3.6u b=0  ; 2 kohm a unit as at the reference
XRb2 vb in vss rppd w=0.5u l=3.6u b=0
XRb3 vb in vss rppd w=0.5u l=3.6u b=0
XRb4 vb in vss rppd w=0.5u l=3.6u b=0
XRb5 vb in vss rppd w=0.5u l=3.6u b=0
XRb6 vb in vss rppd w=0.5u l=3.6u b=0
XRb7 vb in vss rppd w=0.5u l=3.6u b=0
XRb8 vb in vss rppd w=0.5u l=3.6u b=0
XRb9 vb in vss rppd w=0.5u l=3.6u b=0
XRb10 vb in vss rppd w=0.5u l=3.6u b=0
XRb11 vb in vss rppd w=0.5u l=3.6u b=0
XRb12 vb in vss rppd w=0.5u l=3.6u b=0
XRb13 vb in vss rppd w=0.5u l=3.6u b=0
XRb14 vb in vss rppd w=0.5u l=3.6u b=0
XRb15 vb in vss rppd w=0.5u l=3.6u b=0
XRb16 vb in vss rppd w=0.5u l=3.6u b=0
XRb17 vb in vss rppd w=0.5u l=3.6u b=0
XRb18 vb in vss rppd w=0.5u l=3.6u b=0
XRb19 vb in vss rppd w=0.5u l=3.6u b=0
XRb20 vb in vss rppd w=0.5u l=3.6u b=0

* COMMON BASE
* The drawing adds a dummy at each end of every row, all terminals on vss,
* which LVS drops as shorted. They stay out of this netlist, because every
* added device moves the fixed-seed mismatch draw of the bias mirror.
XQcb1 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb2 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb3 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb4 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb5 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb6 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb7 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb8 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb9 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb10 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb11 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb12 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb13 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb14 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb15 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb16 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb17 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb18 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb19 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XQcb20 coll cbb mid vss npn13G2 Nx=1 le=0.9u we=0.07u

* CB BASE FEED AND BYPASS
* Three small plates at each end of the CB base band, so that the bypass stays
* capacitive at 60 GHz with its plate and feed inductance.
XRcbb vbc cbb vss rppd w=4u l=0.5u b=0  ; 50 ohm, isolates the bypass from the stack
XCbyp1 cbb byp_west cap_cmim w=16.3u l=16.3u  ; 2.4 pF in six
XCbyp2 cbb byp_west cap_cmim w=16.3u l=16.3u
XCbyp3 cbb byp_west cap_cmim w=16.3u l=16.3u
XCbyp4 cbb byp_east cap_cmim w=16.3u l=16.3u
XCbyp5 cbb byp_east cap_cmim w=16.3u l=16.3u
XCbyp6 cbb byp_east cap_cmim w=16.3u l=16.3u

* OUTPUT
* L_out, the series inductor and the pad's capacitance form the output pi.
* XCs is a DC block whose reactance the series inductor takes up.
XCs series pad cap_cmim w=13u l=13u  ; 0.26 pF

* COLLECTOR DAMPING AND TRAP
* The cascode's output conductance is negative above about 55 GHz (-8 to
* -11 mS at 60 GHz), and XRcoll across L_out cancels it to hold K. It
* carries no DC.
XRcoll coll vcc vss rppd w=6u l=2.2u b=0  ; 107 ohm
XCtrap trap vss cap_cmim w=4u l=4u  ; 25 fF, with the trap inductor a short at 120 GHz

* VCC DECOUPLING
* The plates sit near their own series resonance at 60 GHz, and the rppd in
* their return damps the parallel resonance near 40 GHz between this bank and
* the pad decoupling, which took K below 1 at every corner.
XCdec1 vcc dec_damp cap_cmim w=21.2u l=21.2u  ; 5.4 pF in eight at L_out supply end
XCdec2 vcc dec_damp cap_cmim w=21.2u l=21.2u
XCdec3 vcc dec_damp cap_cmim w=21.2u l=21.2u
XCdec4 vcc dec_damp cap_cmim w=21.2u l=21.2u
XCdec5 vcc dec_damp cap_cmim w=21.2u l=21.2u
XCdec6 vcc dec_damp cap_cmim w=21.2u l=21.2u
XCdec7 vcc dec_damp cap_cmim w=21.2u l=21.2u
XCdec8 vcc dec_damp cap_cmim w=21.2u l=21.2u
XRdamp dec_damp dec vss rppd w=34u l=0.5u b=0  ; 5.9 ohm, drawn as eight of w=4.25u, one under each plate, which LVS merges
.ends output_stage
