Design review
=============

The findings below came from four readings of the plan against the specification: one before any
circuit was drawn, one after the first landing of the schematics, one of the step that drew the
core, and one of the steps beyond the specification (the whole core drawn, and a low-gain mode).
Each was shown with a worked case, without simulation, except the production test's drift with
gain, which came from runs on the extracted core. The last column names the row, test or recorded
run that covers each one, and says where that coverage is still to come.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A core input of 150 ohm tracks the poly resistor through the constant-gm bias (+28 % at
       ss_hot, -25 % at ff_cold) and reaches 184 to 191 ohm, so S11 with the 2 nH wire misses -8 dB.
     - serious
     - Nominal Z_core of 115 ohm (110 to 120). The bottom plate of C_S faces g1. 40 fF of wiring is
       budgeted at RF_IN.
     - Rows s11_band and s11_bond at every corner on the extracted core. The crossing at ss, -40 C
       and 1.71 V with res and cap low (``make crossings``, in the design notes).
   * - M1 at 8 mA gives about 50 mS, not 70 mS, so the feedback ratio, R_F, R_L and the noise
       estimate were set for a device 30 to 45 % too strong.
     - serious
     - Stage 1 is budgeted at about 50 mS (W about 150 um), C_L/C_gd about 4.75, R_F 500 to 700 ohm.
     - The M1 width sweep against the Q of L_G (``make sweep``, recorded in the design notes), rows
       nf_band and power.
   * - A detector at 10 uA driving 6.5 pF through the mux needs 77 to 124 ns to settle to 1 %, and a
       downward step slews on the bias current and reads 1 to 2.3 dB high.
     - serious
     - 40 uA per detector, mux gates of 300 ohm or less, ATEST discharged to VSS for 2 clocks at each
       tone-off state.
     - Rows settle_out and settle_ref, with the detector bench driving through the mux into 5.5 pF.
       The crossing at ff, -40 C and 1.89 V with res and cap high missed both rows with the first
       detector bias and is now a fifth corner of the configuration.
   * - The inferred-gain budget carried a node term that cancels and missed the edge term of C_T's
       MIM spread, so it summed to 2.05 dB. The wire length and an open RF input move the result
       too.
     - serious
     - Restated budget of about 1.7 dB at 2 nH. The infer bench fixes 2 nH and terminates the RF
       input in 50 ohm. C_T is one square plate.
     - Rows gain_inferred and gain_inferred_mismatch on the extracted core. ``make infer-bond`` at
       1.5 and 2.5 nH at tt and both cap corners, recorded in the design notes.
   * - Normal mode depended on reset, on VDDD and on a finished sequence. An unreset register could
       power up in LNA-off, and a late VDDD held the stages off.
     - serious
     - Every analog control is 0 V for normal mode and decoded on VDDA. TEST_EN low gates every
       control to normal at once and clears the state register. TEST_EN, RST_N and CLK have weak
       pull-downs, and the spare state codes return to NORMAL.
     - Row startup with VDDD 5 us late. The chip bench aborts a test pass in the LNA-off state and
       then measures gain. Row logic_reset: the reset test in Icarus on the RTL and on the flow's
       netlist, with every register unknown at power-up and, without reset, TEST_EN low. Row
       logic_bench: the sequencer's testbench aborts a pass in every state and forces the spare
       codes.
   * - At the 7 dB gain floor the output detector steps by 0.24 to 0.39 mV, below what ngspice's
       default reltol resolves on a 0.5 to 1 V node, and the CPU budget left out several runs.
     - serious
     - The infer bench runs with reltol 1e-5 from the normal-mode operating point and stops after
       its last reading. The CPU table was recounted.
     - The infer bench, and one recorded run at reltol 1e-6 (``make reltol`` on the extracted core),
       which moved gain_error_db by 0.054 dB at tt.
   * - One reading at 50 MHz is too noisy near the gain floor (27 uV rms per reading at 85 C against
       a 0.29 mV step).
     - medium
     - The tester stops CLK while READY is high and averages for 20 us, and switches its tone within
       SETTLE less 150 ns.
     - The detector_noise bench, a .noise estimate at every corner (see the second-round row on
       flicker noise).
   * - With no tone both steps are noise, and their ratio plus K_cal reads 7 dB or more on about
       half of the dies.
     - medium
     - infer.tcl refuses a reference step outside its window and an output step that does not
       clear the LNA-off step by 50 uV. The window is lower than the plan's 5 to 13 mV because the
       followers run in moderate inversion with their bodies on VSS, so the reference steps by 1.3
       to 2.4 mV for the -25 dBm tone on the extracted core (window reset in the third round).
     - The tests of infer.tcl with a missing tone, a tone one state late and a tone stuck on.
   * - The acceptance rows run in a configuration of kind models, which does not extract, so a
       drawn core whose finger straps add 30 % to C_gd (Z_core 115 to 93 ohm) would still pass on
       the schematic. Wires between drawn cells and to the inductors appear in neither view.
     - serious
     - Once the three cells are drawn, lna_core must use their freshly extracted netlists in every
       acceptance row and fail without them. Estimated loads stay on the wires between cells and to
       the inductors.
     - The configuration names the GDS of lna_stage1, lna_stage2 and det_pair, so every acceptance
       row simulates their extracted netlists (Magic's, with parallel fingers merged by
       ``scripts/merge_fingers.tcl``), and a missing or broken layout fails the run. Wire
       loads stay only between cells and to the inductors, from the floorplan in
       ``doc/floorplan.rst``.
   * - A bias repair that copies M1's drain voltage leaves the replica's mirror device or an
       amplifier's input pair in triode at ss_cold and 1.71 V, because M1's drain is only 0.15 to
       0.24 V below VDDA.
     - serious
     - The replica's drain is held about 0.35 V below VDDA (0.23 to 0.44 V over the corners and
       crossings), and half of the replica's feed is a temperature-flat current, which keeps M1
       within -16 to +22 % of typical at the corners and four crossings, and 28 % low at the fifth corner.
     - The bias_op bench at every corner, which prints V_DS less vdsat of every mirror and
       amplifier device, the crossing runs, and the startup row.
   * - The reading noise at the gain floor is flicker noise of the followers and of the vbd and vbn
       sources, which averaging barely removes, about 1 dB of inferred-gain deviation.
     - serious
     - vbd and vbn fed from VDDA through poly resistors instead of the reference's mirrors,
       followers of 40 um, gate resistors of 5 kohm. The sequencer repeats each tone pair 12 times
       (PAIRS of lna_seq), and the tester averages the differences.
     - The detector_noise bench at every corner (a .noise estimate): 0.24 dB at tt and at most
       0.24 dB at any corner for 12 pairs, against 0.96 dB for one pair. The sequencer's testbench
       runs the 12 pairs around the model with its reading noise.
   * - The drawn stage 1 puts 75 to 95 fF more on g1 and costs S11 at ss_hot.
     - medium
     - L_G recentred at 5 nH rather than changing R_F, R_L or C_L.
     - Rows s11_band at ss_hot and s11_bond at 1.5 nH on the extracted core.
   * - The kit's MIM generator clips w and l above 30 um, so C_S, C_F and C_B would draw short and
       fail LVS.
     - medium
     - C_S as four units of 25.4 um, C_F and C_B as four units of 15.4 um, repeated in the xschem
       leaves.
     - LVS of both stages in their own configurations, and the extracted C_S of 5222 fF against
       5233 fF for one 51 um plate.
   * - With the gain lowered by a load at d2 the inferred gain reads high, by 1.19 dB at an S21 of
       4.8 dB (tt) and 2.32 dB at 8.6 dB with C_T's corner term (ss_cold), because det_pair couples
       the test node into the output detector (11.9 fF between the two gate nets).
     - serious
     - det_pair routed in two groups with vss between them, the gates leaving the follower row on
       opposite sides. Every coupling from ref_in, ref_gate and ref_det into an output-detector net
       is under 1 fF. K_cal taken again at tt.
     - The own row gain_inferred_floor (infer_track bench, S21 set to about 8 dB by the mixer load
       in the bench) at every corner, ``make infer-track`` from about 5 to 17 dB at tt and ss_cold,
       and the LNA-off step printed by the infer bench.
   * - infer.tcl refuses a reference step outside 1 to 4 mV, while the corners span 1.33 to 2.35 mV
       at -25 dBm, so a tone 1.4 dB low is refused at ss_hot.
     - medium
     - Window 0.6 to 7.5 mV, from the tone_level bench at the five corners (square law to 7.9 mV)
       and the reading noise. The datasheet states the tone's tolerance.
     - infer.tcl's tests at both ends of the window and just outside it, and the missing, late and
       stuck tone tests.
   * - A gain step after M2 (steering half of M3's current into VDDA) lowers the gain but leaves
       IIP3 near -5.4 dBm against the -2 dBm planned for the low-gain mode, because the largest
       relative swing is at M2's gate, not at d2.
     - serious
     - A measured distortion budget (third-order products at d1, g2 and d2) first, then the step
       ahead of the stage that dominates. The budget put stage 2's own products, made by M2's gate
       swing, at -5.8 dBm input-referred against stage 1's +2.5 dBm, so the step is a switched
       capacitive divider at g2 with a complementary capacitor on d1.
     - The two_tone_budget bench and its record in the design notes, and the row iip3_lo (at least
       -2 dBm in low gain at tt).
   * - A gate and its bypass switched from VSS onto vbc dip vbc by 0.26 V for 0.4 pF at ss_cold and
       put M2 in triode on every gain change.
     - medium
     - A main bypass ten or more times the switched capacitance, or a replica feed for the switched
       gates, transmission gates sized for ss_cold and no undamped gate bypass. The divider built
       switches no gate onto vbc or vb2: its switches go to VSS, and their nodes are held at VSS
       when open, so a gain change puts no DC step on g2.
     - The row gain_settle at every corner, whose bench prints M2's V_DS less vdsat through the
       switching (ss_cold included), and the step, K and S11 rows in both modes.
