Design review of the plan
=========================

The plan was reviewed before any cell was drawn. Each finding below gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it. A row whose test is not built yet says so, and the item it guards stands in signoff/pending until it is.

.. list-table:: Findings R1 to R9
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - EFOUT followers driven straight from DLYP4 run at Vce 1.74 to 2.13 V, reverse their base current and heat by about 50 K.
     - high
     - EFOUT is an ECL buffer (npn pair on rppd loads, then followers), each follower split into two Nx = 2 devices placed apart.
     - Bench headroom_efout (row headroom_efout). Not built yet, because EFOUT is not drawn; pending row uvtau:spec:headroom_efout.
   * - R2
     - A single DLYP4 PMOS load sized for code 15 saturates at code 0, so a 1 % replica error moves the swing by 4 to 8 %.
     - high
     - The load is split into a base of 4 unit segments and binary segments switched with the tail DAC bits, each in triode with Vsg of at least 1.9 V.
     - Bench dlyp4_replica (row dlyp4_replica_offset). DLYP4 and RBIAS are drawn, but the bench is not finished; pending row uvtau:spec:dlyp4_replica_offset.
   * - R3
     - A RING4 code step from 15 to 0 leaves VBP at its old value and the ring stops, and a step from 0 to 15 saturates the switches.
     - high
     - The segmented load of R2, so tail and load change together and VBP does not move.
     - Bench ring4_step (row ring4_code_step). Not built yet; pending row uvtau:spec:ring4_code_step.
   * - R4
     - Every ECL switch passes Vce = 1.6 V on each edge, about 1.72 V at the input crossing, which a DC bench hides.
     - high
     - Settled states keep Vce at or below 1.6 V, and transitions are bounded at 2.0 V with base current above -1 % of Ic.
     - Bench headroom_dlye_x1 (row headroom_dlye_x1): DC at both input states, a power-up ramp and the input edges in steps of at most 0.2 ps, on three chained stages fed by a fourth, at -40, 27 and 125 C and at 3.0 and 3.3 V at both corners. The signoff run of commit dd061da finds no breach, and its largest transient Vce is 1.981 V (ss, 3.3 V, -40 C). RING24 is built, but no headroom bench runs on it yet; pending row review:headroom_ring24.
   * - R5
     - A DLYC_VL output high at VDD forward-biases the next conducting collector junction by 0.40 V.
     - medium
     - DLYC_VL outputs are stated CML levels with a 0.30 V swing, and the conducting-npn rule is Vbc at or below 0.4 V.
     - Bench headroom_dlyc_vl (row headroom_dlyc_vl). Not built yet, because DLYC_VL is not drawn; pending row uvtau:spec:headroom_dlyc_vl.
   * - R6
     - EFOUT draws 8.3 mA into one collector, so a rail segment carries 2.5 times its rating, and OUT and OUTN carry 3.4 mA on thin wires.
     - high
     - A row cell draws at most 2 mA from each rail per 10 um of width, Metal4 straps at most 10 um apart, EFOUT brings its own Metal4 supply pins, OUT and OUTN routed 2 um wide.
     - The rail share is fixed in uvtau/template.py and tested by tests/test_template.py::test_rail_share_sets_least_width, and tests/test_template.py::test_dlye_x1_is_wide_enough_for_its_rail_current holds DLYE_X1 (3.0 mA) to at least 15 um. UVBLK lays its Metal4 straps 9.6 um apart for each supply (block/uvblk.tcl), and signoff's routed check passes its DRC and LVS. The current benches em_ring4 and em_uvblk are not built yet; pending rows uvtau:spec:em_ring4 and uvtau:spec:em_uvblk.
   * - R7
     - At VDD = 3.6 V the VBN clamp, each DAC switch and a PMOS load at power-up see 3.6 V across the gate.
     - high
     - The supply range is 3.0 to 3.3 V, every hv MOS is drawn at or above the rated length (0.6 um NMOS, 0.5 um PMOS), and no gate may see more than 3.3 V.
     - The device layer refuses shorter hv MOS (tests/test_build.py::test_hv_mos_below_the_rated_length_is_refused), and signoff's lvs compares every drawn length with the schematic. Bench headroom_itail_pd (row headroom_itail_pd) judges every hv MOS gate with PD low and high, on PD edges and through a power-up ramp with PD low and high, and headroom_dlye_x1 through its own power-up. It found ITAIL_PD's first NMOS switch at 3.38 to 3.43 V after each falling PD edge, and the switch is now an hv PMOS on PD.
   * - R8
     - The first plan swept to -55 C, outside the HBT model's -40 to 125 C, and a DLYP4 switch at code 15 heats 22 K above 125 C.
     - medium
     - The guaranteed range is -40 to 125 C, junction rise is bounded at 20 K, and lifetime at 125 C is not claimed.
     - The headroom benches headroom_dlye_x1 and headroom_itail_pd at -40, 27 and 125 C, judging each npn's thermal node against 20 K. The benches of the cells not drawn yet stand in signoff/pending.
   * - R9
     - A 7 x 7 grid with 16 codes at two corners needs 18 minutes for DLYP4 alone against 15 minutes for all characterisation.
     - medium
     - 5 x 5 grids, every point of one cell and corner in one ngspice process, and CI printing the wall time of each step.
     - .ci/run prints the wall time of each step, make lib among them, and the characteriser runs every grid point of one cell and corner in one ngspice process with one thread. DLYP4 is not characterised yet, so its share is not measured.

Second review
-------------

A second reading of the plan raised four cases. Each was run on the shortest deck that shows it, where the part exists, and the figures below come from ``make review`` (benches/review/run.sh) on schematic decks with the kit's models. Cases whose cell is not drawn yet are written here as rules for that cell, and each stands in signoff/pending as a project row until its cell and test exist.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - finding
     - rule and state
   * - 1
     - RBIAS regulates the swing to its reference drop, 5 x 80 uA across 1 kohm of rppd, and a fixed IREF makes that drop follow the rppd corner.
     - Holds. 400 uA in 1 kohm of rppd drops 0.388 V at tt, 27 C and 0.429 V at res wcs, 125 C, 10.7 % apart, against the 5 % rows on the absolute 0.40 V swing.
     - RBIAS must take its reference from a current that tracks rppd (a fixed voltage across an rppd resistor matched to RBIAS's own), and every bench feeds IREF that way. Covered by swing_dlyp4 at both corners, whose IREF is 0.40 V across the bench corner's rppd.
   * - 2
     - A DLYP4 code step moves up to 120 load gates from VDD to VBP, and the charge kicks VBP while RBIAS is only asked to settle in 200 ns.
     - Not simulated; DLYP4 and RBIAS are not drawn yet.
     - RBIAS states the largest number of DLYP4 cells it biases (8), and with that load the swing is back within 5 % 5 ns after a code step from 0 to 15, with its phase margin checked at the same load. Covered by dlyp4_step with 8 DLYP4; the phase-margin bench rbias_loop is not finished (pending row uvtau:spec:rbias_phase_margin). The step row misses and stands in signoff/pending (uvtau:spec:dlyp4_step_swing): VBP moves little, but the step kicks VBN.
   * - 3
     - A CML output (high at VDD) driving an ECL input puts the conducting switch at Vbc = 0.40 V, with no margin to the 0.4 V rule.
     - Holds. The DLYE_X1 pair driven at VDD and VDD - 0.30 V shows Vbc = 0.399 V at tt, 3.3 V, 27 C and 0.439 V at ss, 3.0 V, 125 C.
     - The inputs of DLYE_X1, and of every ECL stage, are driven only by an emitter-follower output; a DLYC_VL output reaches an ECL input only through a follower level shift, and each headroom bench runs with every permitted driver. DLYC_VL is not drawn yet; row review:cml_drives_ecl.
   * - 4
     - No row checks EFOUT's swing into 50 ohm or TERM50's resistance, so a clipping output or a wrong termination passes every row.
     - Not simulated; EFOUT and TERM50 are not drawn yet.
     - EFOUT's swing bench drives the extracted TERM50 and fails below a stated loaded swing at any corner, and TERM50 has a stated resistance tolerance checked from its extracted netlist. Row review:efout_term50_loaded.

Review of the second-review fixes
---------------------------------

The fixes of the second review changed the plan, and one more reading of the changed plan, run on schematic decks with the kit's models, raised the four cases below. Each is now a rule of its cell, covered by the bench named in the last column.

.. list-table:: Cases of the review of the fixes
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - high
     - A DLYP4 load unit made of a PMOS segment and a series switch alone has no size that holds Vsg of at least 1.9 V at tt, -40 C and still carries 80 uA at 0.40 V at ss, 125 C, 3.0 V with VBP above 0.15 V.
     - A unit is an rppd resistor carrying part of the drop, an hv PMOS trim on VBP and a small series hv PMOS switch. Its incremental resistance stays within 1.5 times its large-signal value from -40 to 125 C, with VBP at least 0.3 V at ss.
     - Bench dlyp4_replica (row dlyp4_replica_offset), which is not finished; pending row uvtau:spec:dlyp4_replica_offset. A load unit is a 0.5 by 3.5 um rppd carrying about 40 % of the drop, an 8 um trim and a 5 um switch, both at 0.5 um. In schematic runs of one unit it held VBP between 0.71 V (ss, 125 C, 3.0 V) and 1.78 V (tt, -40 C, 3.3 V) with the ratio at most 1.26.
   * - T2
     - high
     - On a code step the switches' channel charge and the different turn-on points of the tail and load switches push the conducting npn to Vbc 0.46 to 0.71 V and collapse the swing for about a nanosecond.
     - Small switches, and both switches of a bit driven inside DLYP4 from one edge slowed to at least 1 ns, so that a load group turns on before its tail branch and off after it.
     - Bench dlyp4_step (the project's rows dlyp4_step_swing and dlyp4_step_headroom): 8 DLYP4 on one RBIAS stepped together from code 0 to 15 and back. The transient headroom rules are judged through both steps, the worst Vbc of a step is printed, and the fastest XB edge must be at least 1 ns. Both rows miss and stand in signoff/pending: each step kicks the shared VBN, and at 3.3 V the bit drivers' gates pass 3.3 V by tens of millivolts on the D edges. RING4's ring4_step is not built yet (row ring4_code_step).
   * - T3
     - medium
     - RBIAS's reference mirror sees 2.6 to 2.9 V on its drain against 1.2 to 1.3 V on the diode, so the reference drop moves by 3.7 % across corners.
     - The reference mirror sees the replica tail's drain voltage, through an npn in series whose base is the replica's base.
     - Bench swing_dlyp4 (row swing_dlyp4) at both corners, with IREF made from the bench's rppd. The replica-offset bench dlyp4_replica is not finished.
   * - T4
     - medium
     - EFOUT with a 0.40 V buffer swing gives 0.296 to 0.312 V into 50 ohm legs, missing 0.30 V at -40 C.
     - The buffer swings 0.50 V, and the loaded row runs at -40 C too.
     - Bench swing_efout into the extracted TERM50 (row swing_efout). Not built yet, because EFOUT and TERM50 are not drawn; pending rows uvtau:spec:swing_efout and review:efout_term50_loaded.

Review of the follower and tail resistors
-----------------------------------------

A delay line of the extracted DLYE_X1 as first drawn showed that its timing view misled every user of a line, and a reading of the first fix, on schematic decks with real hv NMOS tails, raised three more cases. The table gives each case with the fix now drawn and the run that covers it.

.. list-table:: Cases of the review of the follower and tail resistors
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - V0
     - high
     - Under aligned complementary ramps, the waveform of the first Liberty files, the extracted stage gave 2.4 ps rising and 8.0 ps falling, while in a line each stage took 6.4 and 6.2 ps, so an OpenSTA path through 6 stages read 14.5 and 53.6 ps against about 38 ps, and RING24 missed its row by 11.9 %.
     - A series rppd between each follower and its tail (500 ohm) and between the pair and its tail (250 ohm), and tables taken from a DLYE_X1 driver stage, each arc timed from its falling input.
     - Bench line_dlye_x1 (the project's row line_dlye_x1_error) and bench ring24 (row ring24_delay), in the signoff run of commit dd061da: six stages take 33.7 ps falling in the line at tt against 35.5 ps by OpenSTA (5.4 %), the row's worst is 5.7 % at tt and 8.1 % at ss, and RING24 meets its row by 7.5 % at tt and 8.4 % at ss.
   * - V1
     - high
     - The follower resistor alone left the single stage 30 % fast on the rising edge against a line, because aligned ramps cross at mid-level and dip the common emitter.
     - The pair's tail also reaches the common emitter through an rppd, and the arcs are characterised with a DLYE_X1 driver stage, the waveform that every ECL input sees in use. signoff's arcs check, which re-simulates with aligned straight ramps, still holds within its 5 % or 2 ps.
     - Bench line_dlye_x1 at tt and ss on every path, and signoff's arcs check, in the signoff run of commit dd061da: every path within 5.7 % at tt and 8.1 % at ss, and the arcs check's largest difference 1.69 ps (ss, A to Y falling, a 12.0 ps falling input).
   * - V2
     - high
     - With 50 fF on every output, Y led YN by about 8 ps, and a line row with only the next input as load would never see it.
     - The line row also runs with max_capacitance on every output, and max_capacitance is the largest load at which both that row and signoff's arcs check hold. A stronger follower for long wires is a drive variant.
     - Bench line_dlye_x1, its second line with 30 fF (max_capacitance) on every output, in the signoff run of commit dd061da: within 5.7 % at tt and 6.1 % at ss. Trial characterisations at 40 and 50 fF missed the arcs check at ss on the cell with Nx = 1 followers (commit f134920).
   * - V3
     - medium
     - A resistor 1 um wide carries 1.52 mA per um in DLYP4's followers, over the rppd rating of 1.2 mA/um, and its head holds one row of 3 contacts at 0.33 to 0.51 mA each against 0.3 mA.
     - Width at least I / 1.2 mA/um and at least I / 0.3 mA square contacts at each end, drawn by devices.series_rppd from the current; DLYE_X1's resistors are 1.4 um wide with four contacts and six vias at each end.
     - tests/test_series_rppd.py (a current just past each contact step, the density bound, the resistance against ngspice on the kit's model) and signoff's LVS of DLYE_X1. The current rows em_ring4 and em_uvblk are not built yet and stand in signoff/pending. DLYP4 keeps its followers without resistors until it is redrawn.

Findings after the first release
--------------------------------

Cases found in the drawn cells by a later bench, each with its fix and the bench that covers it.

.. list-table:: Cases found after the first release
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - low
     - At -40 C a switch taking over the current reached Vce 2.010 V, hidden by 10 ps steps.
     - Nx = 2 followers and 412 ohm loads, edges in 0.2 ps steps.
     - Bench headroom_dlye_x1, as in R4.
