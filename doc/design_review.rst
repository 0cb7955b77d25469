Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand on the kit's npn13G2 card, its corner and mismatch libraries and the
sign-off tool's documentation, and reported only faults that they could show. A second reading
of the plan added two cases (S1 and S2). The table keeps each finding, what we changed and what
now covers it. Figures in rows R1 to S2 are from the schematic of the first landing, and the Cn
sweeps there from ``signoff sim`` runs at single corners.
Rows L1 to L7 come from the review of the drawn core; their figures are from the extracted core
unless they say schematic. Rows M1 to M7 come from the review of the low-gain mode and its
logic. Their figures are from ``signoff sim`` runs with the extracted core and the step branches
and networks in schematic. Rows N1 to N8 come from the work on the drawn branches, the flow and
the abstracts, and their figures from the sign-off run or the record that each row names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A bare output network (coil and DC block into 50 ohm) leaves Sdd21 near 25 dB. Isolation
       follows Sdd21 - 33 dB + 20 log(e), so the -30 dB row would tolerate only 6 to 9 percent
       of neutralization error, and the collector swing at -23 dBm would compress the stage.
     - serious
     - A resistive load across the collectors (rppd, 190 ohm) holds Sdd21 near 16 dB at
       typical. The isolation budget is written as Sdd21 - 33 dB + 20 log(e).
     - sparam prints sdd21_db beside sdd12_db at every corner; compression prints
       coll_amp_m23_mv.
   * - R2
     - One Nx=8 device a side gets a single 10 percent area draw, so the differential
       neutralization error has a sigma near 7 percent and isolation_mismatch fails.
     - serious
     - Each side is eight separate Nx=1 instances with no m=, and the replica is one such unit.
     - isolation_mismatch, 20 fixed seeds at typical and slow_cold.
   * - R3
     - With Cn 2 percent above the effective Cbc, K falls below 1 between 42 and 55 GHz, and a
       cap wcs / hbt bcs crossing oscillates.
     - serious
     - Cn sits slightly under the effective Cbc, and the resistive load and the common-mode
       dampers hold K well above 1. With Cn raised to 1.12 times Cbc the schematic gives K of
       3.8 at typical and 2.7 at fast_cold, and 2.3 and 1.5 at 1.2 times, so the margin is
       larger than the hand estimate and no further differential damping was added.
     - stability_k at every corner; the over-neutralized skew corners (S1).
   * - R4
     - The common-mode loop crosses 180 degrees near 20 GHz with gain above 0 dB when a port's
       common mode is left open. Rf cannot damp it, because vbias is decoupled.
     - serious
     - Two cap_cmim from the bases to an rppd return (remneut_feed) and two from the collectors
       (remneut_match_out). Differential mode sees only the capacitors.
     - cmloop over three common-mode terminations at each port, nine cases, every corner.
   * - R5
     - A Tian probe's T is the negative of the return ratio, so a stable loop read against a
       180 degree rule looks unstable.
     - serious
     - The figure is the return ratio RR, positive for negative feedback, oscillation at
       RR = -1. The post counts crossings of every odd multiple of 180 degrees on the unwrapped
       phase. The Cn and Cbc loop closes inside the pair, so a probe at a port of the pair
       splits nothing. The bench therefore takes RR = -y12 y21 / ((y11 + ys)(y22 + yl)) from
       the core's common-mode y-parameters and the networks' admittances.
     - tests/post_loops.test: a loop that never crosses, one that crosses at -6.0 dB, and the
       sign-flipped data giving another answer.
   * - R6
     - Ramping vdd and the reference from zero stalls ngspice in npn13G2 self-heating at cold
       corners, which voids the function rows.
     - serious
     - The function transient starts from the operating point, waits 30 ns, then applies the
       tone, and fails when the pair current is more than 20 percent from eight times iref.
       method=gear and reltol=1e-4 are in the [spice] options. The ramp is make powerup,
       outside CI.
     - function at typical, slow_cold, slow_hot and fast_cold with no "Timestep too small" in
       the logs.
   * - R7
     - A replica fault at the pair's size cannot fail a row at the first-cut gain, and a
       schematic-only Cn fault does not change an extracted netlist.
     - serious
     - The replica fault (eight replica units) aims at gain and the model's gain. The Cn fault
       aims at isolation, and once the pair is drawn it patches the schematic and the layout
       script together.
     - The fault cn_own_base in remneut.toml fails isolation (faults check of ``signoff run``).
       The replica fault comes with the model and stands in signoff/pending.
   * - R8
     - Compression is worst at fast_cold, and slow bias and thermal settling would make each
       power step long.
     - serious
     - Rf (5.2 kohm) and the base capacitance give an estimated bias time constant near
       1 ns, so steps of 10 ns, judged over their second half, are long enough.
     - compression at every corner; CPU time recorded in the closing note of each landing.
   * - R9
     - A centre-tapped coil with R = w0 L / 12 per half has a differential Q of 12 (1 + k).
     - minor
     - R per half is w0 L (1 + k) / 12.
     - tests/coil.test runs benches/coil_q.spice: single Q 12.00, differential Q 12.00,
       common-mode Q 3.00.
   * - R10
     - A signed model gain error of -0.9 dB meets a lone max of 0.5.
     - minor
     - gain_error_db is a magnitude.
     - Comes with the model.
   * - R11
     - The operating-point table gave Vbe 0.68 V at slow_hot.
     - minor
     - The function bench prints vbias and the PMOS drain-source voltage at every corner.
     - function: vds_reference 0.19 V at slow_cold, the smallest.
   * - S1
     - MIM and HBT lots move apart. At cap wcs with hbt bcs Cn/Cbc rises to about 1.12, at cap
       bcs with hbt wcs it falls to about 0.77, and no nominal Cn meets isolation at both
       with 17 dB of gain.
     - serious
     - Held for the plan. With Cn at 0.94 of Cbc the schematic gave -29.3 dB at the
       under-neutralized skew. Cn moved to 14.4 fF (about 0.97 of Cbc) and the load to 190 ohm
       (Sdd21 15.8 dB at typical). The skews now give -31.1 dB under-neutralized and -31.3 dB
       over-neutralized, with K of 1.86 at the latter, so K needed no damping beyond the load.
       The four skew corners are kept in the project's configuration.
     - Rows at the corners skew_under_cold, skew_under_hot, skew_over_cold and skew_over_hot.
   * - S2
     - The assembled core would get no LVS or extraction, only its three leaf cells, so a
       missing vbias strap or a short between cells would pass every row.
     - serious
     - Held for the plan. The core is drawn as one cell, remneut_core, by layout/remneut_core.py.
       remneut.toml gives it a layout key, so every row simulates its extraction, and
       remneut_core.toml judges its DRC, LVS and extraction.
     - DRC, LVS and pex in ``signoff run signoff/remneut_core.toml``, with the planted fault
       cn_layout_size (one Cn drawn at 3.2 um) failing LVS; every row of remneut.toml on the
       extracted core.
   * - L1
     - Isolation with 20 mismatch seeds at the cold lot skews was -29.84 dB (skew_under_cold)
       and -29.58 dB (skew_over_cold), over the limit, because only typical and slow_cold were
       sampled.
     - serious
     - The current per unit rose from 0.625 mA to 0.94 mA and the load fell to 113 ohm, so the
       gain stays near 15 dB while gm rises. On the schematic the two corners gave -31.50 dB and
       -31.57 dB (three attempts in doc/design_notes.rst), and on the extracted core, with Cn
       re-centred, -31.75 dB and -31.60 dB.
     - isolation_mismatch_skew, 20 seeds at skew_under_cold and skew_over_cold, on the
       extracted core.
   * - L2
     - A replica or Cn fault patched in the schematic alone leaves the drawn GDS, and so the
       simulated netlist, unchanged.
     - serious
     - A circuit fault on a drawn device patches its schematic and layout/remneut_core.py
       together (for the pair, cells/draw_schematics.tcl and the typed-out sheet), and its
       build rebuilds the netlists and the GDS.
     - The faults cn_own_base and replica_size in remneut.toml. The replica fault patches
       cells/remneut_mirror.sch and the layout script, and its GDS passes DRC and LVS against
       its own schematic (a ``signoff run --only drc,lvs`` of a patched copy).
   * - L3
     - No model figure can catch a circuit fault, because the model's gain follows the same
       netlist.
     - serious
     - The model bench prints the model's own gain, held to 10 dB at every corner by the row
       model_gain of remneut.toml.
     - The fault replica_size_model, the same patch as replica_size, aimed at model_gain.
   * - L4
     - A step of the reference read at the pair current hides the mirror loop's ring.
     - serious
     - The biasloop bench steps the current into iref by 4 percent with a 50 ps edge and reads
       the overshoot of v(iref). The bias_loop row holds it to 75 percent, which the
       loopprobe bench places at 46 degrees of phase margin. On the extracted core at 0.94 mA
       the loop overshot by 94 percent at fast_cold, so a 41 fF capacitor (Cff) now bypasses Rm.
     - bias_loop at every corner; make loopprobe records the margins.
   * - L5
     - Re-centring Cn to 0.93 of Cbc on the extraction would fail isolation at the
       under-neutralized skew.
     - minor
     - Cn is re-centred on the extracted core to the balance between the two cold skews.
     - isolation and isolation_mismatch_skew at the skew corners, extracted.
   * - L6
     - Extraction stops at the core's ports, so the wires to the undrawn networks carry no
       load.
     - minor
     - spice/remneut.spice keeps 2 fF from each core port to vss, and cmloop the same on its
       common-mode nodes.
     - Every row on the extracted core.

       The first drawn core put 46 fF on each base (doc/design_notes.rst), so the floorplan
       was reworked to 16.2 fF and both networks retuned on the extraction.
   * - L7
     - The model bench reruns compression and function, about 4 CPU minutes a corner.
     - minor
     - The bench runs its four decks one after another on one thread. It took 139 to 163 s of
       one core a corner in ``make iip3``, inside the budget.
     - CPU times are recorded with each landing.
   * - M1
     - With the logic as the kit's PSP flip-flops in ngspice, a mode-change run costs about 18
       CPU minutes a corner, and the low-gain compression sweep and a two-state model bench
       would take CI to 38 to 45 minutes.
     - serious
     - The modechange bench runs the routed gate-level netlist in Icarus through d_cosim, with
       only the kit's sg13g2_buf_4 in transistors. The tone runs only around each change.
       Compression steps are 5 ns long, and the low-gain sweep starts at -20 dBm. The model
       bench is split by state, and its fit takes 2 dB steps.
     - The clean-clone CI run of 2565596 took 1,150 s on 8 cores (the table 613 s, the faults
       419 s), with modechange at 166 to 190 s a corner and each model half at 54 to 76 s.
   * - M2
     - A request and a chirp that arrive in the same period let the state change up to three
       periods into the chirp, which a check against the synchronised chirp cannot see.
     - serious
     - The interface rule in the port table: chirp_active rises at least three clk periods
       before the ramp, and a ramp starts only while ready is high. ready falls as soon as a
       change is pending. The testbench drives both inputs at random phase and checks the state
       against the raw chirp_active, with directed cases of request and chirp in the same period.
     - logic_bench (29,054 checks, 0 failures) and the gain_during_chirp fault (263 failures).
   * - M3
     - The switch's gate edge puts channel charge into both bases at once and raises gm for a
       nanosecond or two at fast_cold, where the common-mode margin is smallest. Every planned
       modechange figure was differential or DC.
     - serious
     - The gate rppd (159 and 128 kohm) with the gate and its own capacitance slows the edge to
       about 10 ns at typical (8 to 16 ns over the corners). modechange records the 10 to 30 GHz
       common-mode content of the bases and collectors from the gate edge to ready's rise.
     - modechange at every corner and modechange_cm_ring: the common-mode ring peaks below
       0.06 uV and is 17.9 dB or more lower when ready rises. The pair current peaks 3.24
       percent high at fast_cold, and ``make cmloop-peak`` at that current gives -7.30 dB at
       worst, 0.07 dB above scale 1.
   * - M4
     - Logic judged by figures that the project prints from the flow, under a configuration
       that says remneut has no logic cell.
     - serious (in part)
     - The logic is judged by the logic command bench, and the locked rows on the flow bench
       read OpenROAD's own figures: flow/run.tcl runs the kit's stock flow with CORNERS = slow
       fast and the 5 percent derate in its SDC, and flow/timing.tcl loads one Liberty corner at
       a time with the routed parasitics. The lock's no_liberty reason names the logic.
     - logic_bench and logic_reset (RTL and routed netlist), logic_routed (0 violations) and the
       four slack rows (setup 1.631 and 1.849 ns, hold 0.241 and 0.073 ns at slow and fast).
   * - M5
     - Yosys write_spice writes cell pins in name order with no supplies, so its netlist does
       not fit the kit's cell netlists.
     - minor
     - No write_spice. The gate-level Verilog runs through d_cosim, and the output cell is the
       kit's own subcircuit, instanced by its pin order.
     - modechange at every corner.
   * - M6
     - At skew_over_cold a 10 dB step only just reaches the -8 dBm P1dB row.
     - minor
     - The step is aimed at 13 dB. On the drawn branches it is 11.84 dB at typical and 13.24 dB
       at skew_over_cold, where the low-gain P1dB is -3.83 dBm.
     - lowgain_step and lowgain_p1db at every corner.
   * - M7
     - vssd and vss are one ideal node in every bench, so the logic's own ground is never
       exercised.
     - minor
     - modechange returns vddd and vssd each through 1 ohm and 1 nH, with 1 pF between them,
       and the controller's inputs arrive on vssd-referred pads.
     - modechange at every corner.
   * - N1
     - ``make`` labelled every row "extracted core" while the networks and the branches were
       schematic, and signoff labels every row of the models configuration "schematic", so a
       reader could not tell which netlist made a figure.
     - minor
     - ``make`` prints what each group of rows simulates: the transistor rows run the extracted
       remneut_core (with the base branch) and remneut_step_port, with the matching networks in
       schematic. The README and the datasheet say the same beside each table.
     - The results tables of the README and the datasheet.
   * - N2
     - The low-gain match held only 1.3 dB at skew_over_cold on schematic branches without
       mismatch.
     - serious
     - Both branches are drawn, the input network was retuned on their extraction, and
       lowgain_match_mismatch and lowgain_isolation_mismatch sample 20 seeds in the low-gain
       state at the four locked corners and the cold skews. The worst low-gain Sdd11 is
       -9.09 dB (skew_over_cold), -9.05 dB with mismatch.
     - lowgain_match, lowgain_match_mismatch and lowgain_isolation_mismatch.
   * - N3
     - The branches cost 0.43 dB of high-gain Sdd21 at slow_hot, and drawing them adds more.
     - serious
     - Drawn, they cost 1.26 dB at slow_hot before retuning. The drawing won back 0.15 dB and
       could give no more (doc/design_notes.rst). Lin 490 pH, 24 um DC blocks and a load rppd
       of 0.63 um bring slow_hot to 11.29 dB.
     - gain at slow_hot on the extracted core and branches.
   * - N4
     - A behavioural source feeds the kit's buffer in modechange with no word of why, and a
       second one could stand between analog blocks.
     - minor
     - The deck's comment gives the reason (the bridge cannot follow the moving vddd and vssd)
       and states that it is the only one at the boundary.
     - Reading benches/modechange.spice.
   * - N5
     - The 5 ns compression steps read the P1dB 0.13 to 0.20 dB high against 40 ns steps, while
       the notes said 0.08 to 0.10 dB.
     - minor
     - ``make compression-record`` runs 40 ns steps in both states, and the note is rewritten
       from its record.
     - The compression record in doc/design_notes.rst.
   * - N6
     - Magic's abstract of the core stopped 0.18 um short of the GDS at the bottom edge, where
       the gate resistor's pSD and EXTBlock reach past all metal and poly, and signoff's lef
       check passed it. A block abutted there would overlap the implant.
     - minor
     - Both layout scripts draw a prBoundary (189/4) over the top cell's box, which Magic takes
       as the cell's size. The core's abstract is 136.2 by 96.21 um, the area that LVS gives.
     - The lef check of remneut_core.toml and remneut_step_port.toml.
   * - N7
     - A no_corners command bench runs once for each corner in ``signoff run``, so the flow
       runs eight times in every sign-off, and two threads a run would oversubscribe the
       cores beside the transistor benches.
     - minor
     - flow/run.tcl gives the stock flow one thread. The flow's inputs build side by side with
       the tests and layouts (``make -j 4 check``), and the CI time is recorded with the
       landing.
     - The clean-clone CI run of 2565596: 1,150 s on 8 cores, the eight flow runs at 52 to
       55 s of CPU each.
   * - N8
     - ``make powerup`` read the pair 30 ns after the ramp, where it was still 2 percent short
       at slow_cold, so the record understated the current that the circuit reaches.
     - minor
     - The power-up deck reads 130 to 140 ns after the ramp, where it matches the function
       bench at typical and slow_cold.
     - ``make powerup`` on the final design (doc/design_notes.rst).
