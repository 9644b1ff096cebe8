Design review
=============

The plan was reviewed before design work started, and a second review of the
plan followed while the first circuits were drawn up. The table keeps every
fault that held, the fix that went into the design, and the row, testbench or
pending entry that covers it. Rows named here are rows of
``signoff/pa_driver.toml``, figures are ``BENCH.NAME``, and pending entries are
lines of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - L_out and D_P return their 60 GHz current through VCC, and with no
       on-chip decoupling 10 to 50 pH in the supply return moved S22 from
       -12 dB to as far as -1 dB
     - high
     - four 1 pF cap_cmim at L_out's supply end in ``output_stage``, more at
       D_P's well tie in ``pad_protection``, and every testbench feeds VCC
       through 0.2 ohm and 0.5 nH
     - rows ``output_match`` and ``gain`` at every corner
   * - DR2
     - 22 mA from a 200 uA reference is a ratio of 110, which equal ballast
       drops cannot reach and unequal drops make run away over temperature
     - high
     - MOS pre-mirror scales iref so that the reference unit runs at the RF
       units' density, and the ratios become emitter counts of 1:4 and 1:20
     - ``power`` testbench (``idd_ma``, ``dc_power_mw``), rows ``dc_power``,
       ``dc_power_mismatch``, ``gain_mismatch``
   * - DR3
     - fT falls by about a quarter from tt to slow_hot, which takes S21 at
       slow_hot below 10 dB with the planned 60 GHz gain line
     - high
     - at least 17 dB at tt and 11.5 dB at slow_hot on the schematic, leaving
       1.5 dB for extraction
     - row ``gain`` at every corner
   * - DR4
     - with the CB base a fixed fraction of VCC the output CE sits at 0.57 to
       0.65 V at slow_cold, so OP1dB and S22 could not both be met
     - high
     - 30 mA in 20 units for each of CE and CB, CB base from a Vbe-tracking
       stack, C_series of 3 pF. The planned 30 ohm collector load is about
       14 ohm with the present lossy pad network
     - rows ``compression`` and ``output_match`` at every corner, and
       ``compression.ce_vce_min_v`` printed at each corner
   * - DR5
     - the beta-helper loop crosses over at 13 GHz at fast_cold with only the
       reference source's capacitance, for 5 to 27 degrees of phase margin
     - high
     - cap_cmim as the dominant pole at the reference node (20 pF for the
       two reference units) and a 0.1 mA rppd bleed on the helper
     - row ``bias_loop`` at every corner
   * - DR6
     - a driver DC Vce of 1.6 V at 85 C and bcs reverses its base current and
       the bias runs away
     - high
     - driver DC Vce at most 1.3 V at 2.1 V, set by its collector drop
       resistor, base ballast of 500 ohm, and the fast_hot corner
     - rows ``dc_vce_driver``, ``driver_base_current``, ``cb_peak_vce`` at
       every corner
   * - DR7
     - the kit's junction knee of 0.91 V puts the HBM peak above 3.0 V, and
       the model's linear extension above IMAX lets narrow repeated
       instances pass with less capacitance than a real diode of that
       resistance
     - high
     - on-resistance tau/C of at most 1.37 ohm, so D_P at least 135 fF and
       D_N at least 105 fF of junction, and the instance count set from tau/C
     - rows ``hbm_pd`` and ``hbm_ns``, with ``hbm.pd_knee_v``,
       ``hbm.pd_ron_ohm``, ``hbm.ns_knee_v`` and ``hbm.ns_ron_ohm`` printed
   * - DR8
     - the network line of 1.5 dB is the Q = 12 floor with an infinite C_N,
       and 1 to 2 pF of C_N gives 2.2 to 2.5 dB at the corners
     - medium
     - C_N of 3 pF, network budgeted at 2.2 dB at every corner, tuning
       centred over the corner spread
     - rows ``network_loss`` and ``network_loss_typical``
   * - DR9
     - the network testbench without the pad read low and the driver then
       lost 2.5 dB at slow
     - medium
     - the network testbench carries the 30 fF pad estimate, and L_N is tuned
       with it
     - ``network`` testbench, row ``network_loss``
   * - DR10
     - two Vbe at the reference node leave 0.24 V for the source at 1.9 V and
       slow_cold, which an ideal bench source hides
     - medium
     - the bench sinks iref through the pre-mirror's input, and the power
       testbench prints the reference headroom
     - row ``reference_headroom`` at every corner

Second review
-------------

The second review read the plan and the specification without simulation. We
ran the shortest case for each finding on the kit and kept the ones that held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR1
     - the network loss budget counts only the inductor, although a junction
       with series resistance tau/C adds a shunt conductance of
       (2 pi f)^2 C tau at 60 GHz
     - high
     - held for the budget. The kit's hv MOS cards already put a junction and
       bulk resistance network in series with the drain junction, so the
       simulation does show the loss, and far more of it than tau predicts
       (7.5 dB at tt). No well or substrate resistor was added, because it
       would count the same resistance twice
     - row ``network_loss``, on the pending list with its figure
   * - SR2
     - extraction loses the strap inductance. 10 pH at the cascode-base
       bypass took K min from 17 to 10.5, 20 pH took it below 1 near
       120 GHz, and 5 pH at ``tank`` moved S22 from -19 to -6 dB (sparam
       testbench with stand-in bias and pad network, schematic)
     - high
     - the drawn core brings its bypass, decoupling, emitter-ground and tank
       terminals out as ports, joined in the top netlist through strap
       inductances estimated from the drawn lengths in every extracted run
     - pending entries ``output_stage_layout`` and
       ``pad_protection_layout``
   * - SR3
     - the HBM sizing counted gate overlap as conducting junction
     - high
     - held, and the overlap is larger than the case supposed (161 fF on
       D_P and 173 fF on D_N beside 139 fF and 106 fF of junction at 1 V
       reverse, ``sizing/diode_cj.py`` at tt). The diodes are sized by their
       junction alone, and the overlap is counted in the tuned total
     - rows ``hbm_pd`` and ``hbm_ns``, and the table of ``sizing/diode_cj.py``
   * - SR4
     - a bipolar beta helper stacks two Vbe at the reference node, 1.80 V at
       ss and -20 C, which leaves 0.10 V below a 1.9 V supply
     - high
     - low-threshold sg13_lv_nmos source follower with its rppd bleed
     - row ``reference_headroom`` (0.48 V at slow_cold) and row ``bias_loop``

Found in the first cut
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC1
     - the pad diodes of the plan's size, as drain junctions of sg13_hv MOS,
       give 7.3 to 7.7 dB of network loss and 7.1 V and 6.9 V HBM peaks,
       because the model's junction network sets their resistance. Scaling
       both diodes from a quarter to three times that size traded 2.3 dB and
       12 V against 14 dB and 3.4 V. A sweep of length, fingers and finger
       width found no drain diode whose forward resistance times capacitance
       is below 796 fs, four times the ESD diodes' figure, so no size meets
       both rows
     - high
     - none within the specification's choice of diode. The plan's diode
       type needs a decision at the specification level
     - rows ``network_loss``, ``hbm_pd``, ``hbm_ns``, ``output_match`` and
       ``compression``, all on the pending list with their figures
   * - FC2
     - one reference unit carries its own emitter-area mismatch into every
       mirrored current, and the 30-sample run reached 91.0 mW
     - medium
     - two reference units in parallel, with 20 pF at the reference node
     - row ``dc_power_mismatch``

Review of the first cut
-----------------------

A review of the first cut's netlists and runs found that several of its
60 GHz figures rested on parts of the simulation that no chip has. Figures
below are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - ``cap_cmim`` is an ideal capacitor. The kit's ``cap_rfcmim`` gives a
       45 um plate 24 to 33 pH of plate and feed inductance, and with it in
       every RF-path cap S21 at slow_hot fell to 7.6 to 9.0 dB and K reached
       -2.7
     - high
     - every RF-path cap that the specification does not name is a
       ``cap_rfcmim`` of small plates on wide feeds; C_N is twelve small
       ``cap_cmim`` plates whose plate and feed inductance (the kit's
       formulas, ``l_cn``) sits in the tank branch; every match retuned
     - rows ``gain``, ``gain_typical``, ``gain_mismatch``, ``stability_k``,
       ``stability_delta`` at every corner
   * - CR2
     - the ground was ideal. 10 pH between the output stage and the ports'
       ground took K below 1 at tt and fast_cold, and 10 pH in the driver's
       return gave K of -6.6 at fast_cold
     - high
     - each stage reaches the pad ground through its return inductance, and
       the straps of the drawn core are ports joined through ``.param``
       inductances from a bar formula. L_out's decoupling returns to the CE
       emitter bar through 5.9 ohm of rppd, and the cascode-base bypass to
       the pad ground (``doc/notes/strap-inductance.md``)
     - rows ``stability_k_straps``, ``stability_delta_straps`` and
       ``straps_return_floor`` (every strap and return doubled, at least
       10 pH a stage) at every corner, and ``supply_step_ringing`` at
       fast_cold
   * - CR3
     - 2.25 Vbe of cascode-base stack is about 2.05 V at -20 C, above a 1.9 V
       supply, so its feed was in triode and the CB's collector-base junction
       went 0.4 to 0.8 V forward under drive
     - high
     - a Vbe multiplier of 1.75 with a diode in its collector
     - rows ``cascode_feed_headroom`` (at least 0.2 V) and
       ``cb_reverse_bias`` (least collector-base voltage at the strongest
       drive, at least 0 V) at every corner
   * - CR4
     - the thin-oxide beta helper saw 1.9 to 2.1 V from drain to bulk against
       the kit's 1.6 V, and the kit's SOA check was off
     - high
     - the helper's drain is fed from the cascode-base stack through 330 ohm,
       so it stays below 1.6 V while biased, starting or unbiased; every
       testbench was run once with the kit's SOA check on
       (``doc/notes/soa-check.md``), and the feed PMOS's standby case is on
       the pending list
     - rows ``reference_headroom`` and ``bias_loop`` at every corner
   * - CR5
     - every sparam run and most power runs printed "The temperature
       limiting function received NaN", and bias_loop runs printed rppd
       vmax warnings; the strap note quoted a case that the circuit did not
       give
     - medium
     - the NaN and vmax come from the plain Newton start of the first
       operating point, which ngspice abandons for gmin stepping. Starting
       with gmin stepping (``noopiter``) removed them and moved no figure,
       but lost one mismatch sample's operating point, so the testbenches
       keep the plain start and the note records why the figures stand. The
       strap note was rewritten
     - ``doc/notes/operating-point-nan.md``,
       ``doc/notes/strap-inductance.md``
   * - CR6
     - the kit's sg13_hv cards put a junction and bulk network
       (``rjundo = 5000*l/w``) in series with the drain junction, so the
       planned pad diodes lost 6.6 to 7.1 dB at 60 GHz, and a 3.0 V HBM peak
       needs more than 1.1 pF of them
     - high
     - the two-finger geometries with the least 60 GHz loss per fF, at the
       largest size and split within 2.2 dB at every corner (D_P 51 and D_N
       105 units, 154 fF, L_N 35 pH); the discharge rows are recorded as out
       of reach with three attempts, and the loss against HBM peak is
       plotted (``doc/diode_tradeoff.png``, ``doc/notes/pad-diode-resize.md``)
     - rows ``network_loss`` at every corner; ``hbm_pd`` and ``hbm_ns``
       printed as out of reach
   * - CR7
     - S21 peaked 4.5 to 6 GHz below 60 GHz, and once the pad stopped
       absorbing power K fell to 0.37 at fast_cold and S22 stayed at -6 dB
     - high
     - L_out's decoupling returns to the pad ground, 107 ohm across L_out
       cancels the cascode's negative output conductance, the output match
       is a pi with a second-harmonic trap, and 85 ohm across the input's
       shunt inductor spends gain on K
       (``doc/notes/output-match-retune.md``)
     - rows ``gain`` (12.9 dB or more at slow_hot), ``output_match``,
       ``stability_k`` and ``stability_k_straps`` at every corner
   * - CR8
     - the HBM testbench held the protection alone, so the stress of a
       discharge on C_series, the cascode collector and the protection MOS
       gates was never seen
     - high
     - the hbm testbench carries the whole driver on the pad in both modes
       and prints the diode current per um, the protection MOS gate-to-drain
       voltage, the voltage across C_N and C_series and the collector's
       excursion, beside the kit's oxide and MIM ratings
     - figures of the ``hbm`` testbench (not rows)
   * - CR9
     - with the lossy pad gone, the cascode's peak Vce reached 2.21 V at tt
       and 2.53 V at fast_cold, and the CB's collector-base junction went
       0.13 V forward at slow_cold
     - high
     - a collector load of about 14 ohm through the output pi, and a
       cascode-base stack of rsil and rhigh that rises with temperature and
       falls at the wcs resistor corner
       (``doc/notes/cascode-reverse-bias.md``); the compression sweep goes on
       past -10 dBm until the gain has fallen 1 dB, and
       ``make compression-long`` reads its two strongest levels over a
       window five times longer
     - rows ``compression``, ``cb_peak_vce`` and ``cb_reverse_bias`` at
       every corner
   * - CR10
     - the 30-sample DC power had a mean plus three sigma of 91.7 mW, almost
       all from the two reference units' area draw
     - medium
     - three reference units, since the kit draws the area sigma for each
       instance whatever its size (``doc/notes/bias-reference-mismatch.md``)
     - row ``dc_power_3sigma``

Review of the drawn core
------------------------

A review of the first drawings of the output stage and the pad protection
found that neither met its own row once extracted, and that the driver's K
fell below 1 with the drawn output stage. The failing cases are from the
extracted first drawings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LR1
     - ``coll`` and ``series`` lay about 163 um apart, with a pad spine of
       34 to 81 pH and a collector riser of about 19 pH that no simulation
       held, and 52 fF from pad to vss where 15 fF was estimated
     - high
     - one row of 20 CE and 20 CB units in a 181 by 125 um cell, the series
       cap as one cap_cmim plate beside the collector bar with the pad
       terminal beside it, the decoupling at L_out's cold end; the collector
       riser, series feed and pad segments are straps (``l_strap_coll``,
       ``l_strap_series``, ``l_strap_pad``) in the top netlist
     - row ``output_gain`` of ``signoff/output_stage.toml`` and rows
       ``output_match``, ``gain`` at every corner on the extracted block;
       ``doc/notes/output-stage-floor-plan.md``
   * - LR2
     - no ground plane, the north CE half's 15 mA on a 2 um Metal3 link,
       and about 0.6 pF of wiring to ``vss`` behind the CE's own return
       (K -0.85 at tt)
     - high
     - a Metal1 and Metal2 plane stitched by via fences to a TopMetal2 ring
       that meets the pad ground on three edges (``l_ret_out``, 0.07 pH).
       The CE emitter sheet is a net of its own that lands on the pad ground
       through a neck (``l_strap_emit``), so the wiring's capacitance never
       sits in the CE's degeneration. Every ground link is checked against
       the current table
     - rows ``stability_k``, ``stability_delta``, ``stability_k_straps``,
       ``stability_delta_straps`` and ``supply_step_ringing``;
       ``doc/notes/output-stage-ground-edge.md``
   * - LR3
     - cap_rfcmim holds its bottom plate's capacitance and Magic extracts
       the same Metal5 again, about 77 fF on the pad in the first drawing
     - medium
     - every RF cap of a drawn block is a ``cap_cmim``, and each plate
       group's plate and feed inductance (the kit's cap_rfcmim formulas,
       from the drawn feeds) sits in the top netlist at the group's port.
       Magic then gives the bottom plate once
     - ``doc/notes/mim-plates.md`` (plate capacitance net by net),
       ``python3 -m layout.wiring``, ``tests/test_straps.py``
   * - LR4
     - the drawn pad protection had 94 fF to vss and 55 fF to vcc on the
       pad (5.54 to 6.06 dB of network loss), and a self-made contact rule
       pinned the diode size
     - high
     - D_P and D_N as two and four multi-finger rows whose shared drains are
       bridged on Metal1 and land on the pad once through a Metal2 trunk
       (62 fF on the pad); L_N 27 pH; the discharge rule taken from the
       cuts per amp of the kit's 2 kV diode cells at the claimed level
     - row ``network_loss_block`` of ``signoff/pad_protection.toml`` and
       row ``network_loss`` at every corner on the extracted block;
       ``doc/notes/pad-drain-wiring.md``; pending
       ``pad_drain_trunk_straps``
   * - LR5
     - ``l_strap_emit`` came from a bar 0.05 times as long as wide, taken as
       two halves that were not drawn, and ``l_ret_out`` from ring strips
       that the CE current does not cross
     - medium
     - each strap follows its current in the drawing; a segment shorter
       than a fifth of its width must be recorded as strips side by side,
       and ``layout/straps.py`` fails otherwise; ``spice/straps.sp`` is
       generated from the drawings and tied to the top netlist
     - ``tests/test_straps.py``, ``tests/test_strap_drift.py``
   * - LR6
     - the planted slip removed all 105 D_N drain vias, and no script
       checked its cut counts
     - low
     - both layout scripts stop when a discharge path or an emitter or
       collector stack has fewer cuts than its rule (``layout/rules.py``);
       the planted slip is one D_N drain bridge without its Via1
     - ``tests/test_layout_cuts.py``; fault ``dn_drain_via_missing`` of
       ``signoff/pad_protection.toml``, caught by LVS
   * - LR7
     - a 2 kV discharge put 11.4 V across the protection MOS gates and no
       lower level was claimed
     - high
     - the hbm testbench runs on the extracted pad protection, reads the
       diode currents from rail sense sources and prints the pad and
       gate-to-drain peaks at 0.25, 0.5, 1 and 2 kV; 0.25 kV is the level
       claimed, the highest within the 3.0 V of the kit's hv SOA cards
     - ``hbm`` testbench; rows ``hbm_pd`` and ``hbm_ns`` (out of reach);
       README, Pad protection

Found after release
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - AR1
     - with VCC on and no reference current, the documents named only the
       feed PMOS, yet the driver and output CB units stand at full VCC
       collector to emitter
     - low
     - named in the datasheet's limiting values
     - pending ``soa_standby``
