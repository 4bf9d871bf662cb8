dobra-lna datasheet
===================

dobra-lna is a low-noise amplifier macro for the lower UWB band (3.1 to 4.8 GHz) in SKY130. It
takes the antenna signal through the package's bond wire and pad, gives about 15 dB of gain with a
noise figure near 3.5 dB at typical, and drives the 50 ohm input of the receiver's mixer. For
production test it reports its own gain as DC readings on one analog test pin, so a tester needs
only a 4 GHz tone, a DC voltmeter and a 50 MHz clock.

The first stage is a shunt-feedback common-source amplifier behind a resistive-capacitive input
network, after "A fully integrated low cost packaged CMOS low noise amplifier for the UWB radio"
(Medi and Namgoong). Its feedback resistor and input device are sized so that G_F/C_gd = G_L/C_L,
which keeps the core input resistive and the match nearly independent of the bond wire. A tuned
cascode second stage lifts the top of the band. A beta-multiplier bias with its own start-up feeds
both stages.

A receiver that faces a strong transmitter nearby can drop the gain by 5.3 to 6.4 dB with one pin,
GAIN_LO. The step is made ahead of the second stage's input device, where most of the distortion is
made, so the low-gain mode also raises IIP3 by 5.6 dB at typical, at the cost of about 1.4 dB of
noise figure. The production test reads both gains in one pass.

Block diagram
-------------

.. code-block:: text

              tester --50 ohm-- TEST_IN (tnode) ---> reference detector ---+
                                   |                                        |
                               C_T 100 fF        VMON (lna_bias) ---> atest_mux ---> ATEST
                                   |
     source --50 ohm-- bond wire - RF_IN (pad 300 fF)
                                   |
                                  C_S
                                   |
                vb1 -- L_G ------- g1 -- M1 -- d1 -- C_C -- g2 -- M2/M3 -- d2 -- C_O --+--> RF_OUT
                                   |           |            |              |            |
                                   +-- R_F, C_F+     C_SW to VSS          L_2           +--> output detector
                                               |     in low gain
                                     L_D, R_L, C_D to VSS in high gain

     lna_bias  beta-multiplier reference with start-up, vb1, vb2, vbc, detector bias, vmon
     lna_seq   test sequencer on VDDD (CLK, RST_N, TEST_EN, GAIN_LO in; TONE_REQ, READY, STATE out)

The three inductors (L_G 5 nH, L_D 10 nH, L_2 2.5 nH, Q of 8 at 4 GHz) sit outside the drawn core.
All five cells are drawn and placed in one top cell, lna_top, 301.9 by 243.9 um, whose pins
carry the inductors' ends, the RF ports, the test pins, the controls and the VDDA and VSS rails
(see Floorplan of the core).

.. image:: img/lna_top.png
.. image:: img/lna_stage1.png
.. image:: img/lna_stage2.png
.. image:: img/det_pair.png

Ports
-----

==========  =========  ======  =============================================================================
Port        Direction  Domain  Function
==========  =========  ======  =============================================================================
RF_IN       in         VDDA    RF input, after the pad
RF_OUT      out        VDDA    to the mixer input, AC coupled
TEST_IN     in         VDDA    the test node, driven by the tester's tone through 50 ohm, with 300 fF of pad
ATEST       out        VDDA    analog test pin, at most 5 pF of tester load
CLK         in         VDDD    tester clock, at most 50 MHz, weak pull-down
RST_N       in         VDDD    asynchronous assert, synchronous release, weak pull-down
TEST_EN     in         VDDD    starts a test pass, low forces normal mode at once, weak pull-down
GAIN_LO     in         VDDD    1 selects low gain outside a test pass, weak pull-down (0 = high gain)
TONE_REQ    out        VDDD    asks the tester for its tone
READY       out        VDDD    ATEST has settled and may be sampled
STATE[2:0]  out        VDDD    the current test state, for the tester's log
VDDA        supply             analog supply
VDDD        supply             supply of the sequencer and its pin buffers
VSS         supply             ground
==========  =========  ======  =============================================================================

Operating conditions
--------------------

==================================  ===========================================================================================
Condition                           Range
==================================  ===========================================================================================
VDDA, VDDD                          1.71 to 1.89 V, in any order
Temperature                         -40 to 85 C
Source                              50 ohm through a 1.5 to 2.5 nH bond wire and a 300 fF pad
Load                                50 ohm in parallel with 150 fF (mixer input)
Test tone                           -25 dBm (-28.4 to -20 dBm) at 4 GHz from 50 ohm into TEST_IN, with 300 fF of pad at the pin
Tester clock                        at most 50 MHz
ATEST load                          at most 5 pF
==================================  ===========================================================================================

The corners simulated are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C),
ff_cold (1.89 V, -40 C) and ff_cold_high (1.89 V, -40 C). ss corners take the resistors and MIM
capacitors at their high corner, ff_cold at the low one, and ff_cold_high at the high one.

Results
-------

The table is the specification table of the sign-off run named in its first line. Transistor rows
simulate one flat extraction of the whole core, the top cell lna_top with the five cells inside it
(capacitance only, with each transistor's parallel fingers merged into one instance, which is the
same circuit). signoff writes "met on the schematic" on the rows whose benches also use the kit's
pin buffers, which come from the kit's SPICE netlist, and "met" on the others. The last column gives
the view that produced each figure. The last two rows are the project's own.

.. results begin

From ``signoff run signoff/dobra_lna.toml`` (signoff 1.6c) on commit b452731, 2026-12-25 03:45 UTC, verdict PASS. Generated by ``make results`` (scripts/results.tcl).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
     - From
   * - Whole-macro transient gain at 4 GHz, typical
     - at least 7
     - 16.544
     - dB
     - tt
     - met on the schematic
     - extracted core
   * - Whole-macro transient gain at 4 GHz
     - at least 7
     - 15.342
     - dB
     - ss_hot
     - met on the schematic
     - extracted core
   * - \|S21\|, 3.1 to 4.8 GHz
     - at least 7
     - 14.174
     - dB
     - ss_hot
     - met
     - extracted core
   * - \|S11\|, 3.1 to 4.8 GHz, 2 nH bond wire
     - at most -8
     - -8.9157
     - dB
     - ff_cold
     - met
     - extracted core
   * - \|S11\|, 3.1 to 4.8 GHz, 1.5 and 2.5 nH bond wire
     - at most -6
     - -6.3891
     - dB
     - ff_cold lbond=2.5e-09
     - met
     - extracted core
   * - Noise figure, 3.1 to 4.8 GHz, source at 290 K
     - at most 6
     - 4.2971
     - dB
     - ss_hot
     - met
     - extracted core
   * - Rollett K, 0.1 to 20 GHz
     - at least 1
     - 18.153
     - n/a
     - tt
     - met
     - extracted core
   * - \|S12\|, 3.1 to 4.8 GHz
     - at most -30
     - -61.857
     - dB
     - ss_hot
     - met
     - extracted core
   * - Inferred gain against S21 at 4 GHz, -25 dBm tone
     - at most 2
     - 1.1796
     - dB
     - ff_cold
     - met on the schematic
     - extracted core
   * - Inferred gain against S21 at 4 GHz, with mismatch
     - at most 2
     - 0.0347
     - dB
     - tt sample 5
     - met on the schematic
     - extracted core
   * - Output detector settling
     - at most 100
     - 60.165
     - ns
     - ss_hot
     - met on the schematic
     - extracted core
   * - Reference detector settling
     - at most 100
     - 65.785
     - ns
     - ss_hot
     - met on the schematic
     - extracted core
   * - Supply power, normal mode, detectors off
     - at most 30
     - 23.917
     - mW
     - tt
     - met on the schematic
     - extracted core
   * - Bias start-up after a supply ramp, VDDD on time or late
     - at most 2
     - 0.76
     - us
     - ff_cold_high tramp=1e-07 vddd_delay=5e-06
     - met on the schematic
     - extracted core
   * - Model S21 at 4 GHz against the transistors
     - at most 0.5
     - 0.006
     - dB
     - ff_cold_high
     - met
     - model against extracted core
   * - Noise figure, 3.1 to 4.8 GHz, typical
     - at most 4.5
     - 3.5152
     - dB
     - tt
     - met (stretch)
     - extracted core
   * - IIP3 at 4 GHz, two-tone, typical
     - at least -8
     - -6.7405
     - dBm
     - tt
     - met (stretch)
     - extracted core
   * - Sequencer self-checking bench around the model, failures
     - at most 0
     - 0
     - n/a
     - tt
     - met
     - RTL and model, Icarus
   * - Sequencer outputs unknown after reset
     - at most 0
     - 0
     - n/a
     - tt
     - met
     - RTL and model, Icarus
   * - Sequencer setup slack, slow and fast corners, 5% derate
     - at least 0
     - 5.1373
     - ns
     - tt
     - met
     - gate netlist, OpenROAD
   * - Sequencer hold slack, slow and fast corners, 5% derate
     - at least 0
     - 0.0919
     - ns
     - tt
     - met
     - gate netlist, OpenROAD
   * - Sequencer routing violations
     - at most 0
     - 0
     - n/a
     - tt
     - met
     - gate netlist, OpenROAD
   * - Inferred gain against S21 at 4 GHz, S21 lowered to about 8 dB
     - at most 2
     - 1.4223
     - dB
     - ff_cold_high
     - met on the schematic
     - extracted core
   * - Supply power, normal mode, detectors off, every corner
     - at most 30
     - 27.103
     - mW
     - ff_cold
     - met on the schematic (stretch)
     - extracted core
   * - \|S21\|, 3.1 to 4.8 GHz, low gain
     - at least 0
     - 8.7836
     - dB
     - ss_hot gain_lo=1
     - met
     - extracted core
   * - Gain step at 4 GHz, GAIN_LO low to high
     - at least 5, at most 7
     - 5.3025
     - dB
     - ss_hot
     - met
     - extracted core
   * - \|S11\|, 3.1 to 4.8 GHz, 2 nH bond wire, low gain
     - at most -8
     - -8.6037
     - dB
     - ss_hot gain_lo=1
     - met
     - extracted core
   * - \|S11\|, 3.1 to 4.8 GHz, 1.5 and 2.5 nH bond wire, low gain
     - at most -6
     - -7.1792
     - dB
     - ss_hot gain_lo=1 lbond=2.5e-09
     - met
     - extracted core
   * - Rollett K, 0.1 to 20 GHz, low gain
     - at least 1
     - 24.574
     - n/a
     - ss_hot gain_lo=1
     - met
     - extracted core
   * - Noise figure, 3.1 to 4.8 GHz, source at 290 K, low gain
     - at most 6
     - 5.8318
     - dB
     - ss_hot gain_lo=1
     - met
     - extracted core
   * - Gain settled within 0.5 dB after GAIN_LO changes
     - at most 100
     - 2
     - ns
     - tt
     - met on the schematic
     - extracted core
   * - IIP3 at 4 GHz, two-tone, low gain, typical
     - at least -2
     - -1.1631
     - dBm
     - tt gain_lo=1
     - met
     - extracted core
   * - Model S21 at 4 GHz against the transistors, low gain
     - at most 0.5
     - 0.289
     - dB
     - ff_cold_high
     - met
     - model against extracted core
   * - Inferred low gain against S21 at 4 GHz, -25 dBm tone
     - at most 2
     - 1.3952
     - dB
     - ss_cold
     - met on the schematic
     - extracted core
   * - Bias start-up after a supply ramp, low gain
     - at most 2
     - 0.75756
     - us
     - ff_cold_high gain_lo=1
     - met on the schematic
     - extracted core

.. results end

Low-gain mode
-------------

GAIN_LO high switches C_SW (0.9 pF) from M2's gate to VSS, and g2 falls against C_C and M2's
gate. In high gain C_D (0.19 pF) is switched onto d1 instead, where it stands for part of the load
that the divider puts on d1 through C_C in low gain. C_D is smaller than that load, so d1 also
falls in low gain, by 1.5 to 2.7 dB at 4 GHz over the corners, and about 40 % of the step is taken
in stage 1. A complement that holds d1 still needs a wider switch and more C_SW for the same step,
and it left the low-gain noise figure at ss_hot near 6.7 dB. The input match therefore moves by
up to 2 dB between the modes, inside the specification's limits in both. Both switch nodes are held
at VSS through 20 kohm when their switch is off, so a gain change puts no DC step on g2 and the
gain settles within a few nanoseconds. The stage currents and the supply power are the same in
both modes.

Outside a test pass the sequencer passes the pin straight to the core, without a clock. During a
pass it holds high gain except in the OUTLO state (see Production gain test), and TEST_EN low hands
the gain back to the pin at once. The pin has a weak pull-down, so an open pin gives high gain.

The table gives both modes at each corner, in the sign-off run of the results table. IIP3 in low
gain is a row of its own at tt (iip3_lo in the results table).

.. mode begin

From ``signoff run signoff/dobra_lna.toml`` (signoff 1.6c) on commit b452731, 2026-12-25 03:45 UTC, verdict PASS. Generated by ``make results`` (scripts/results.tcl).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold_high
   * - \|S21\| in band, high gain (dB)
     - 15.33
     - 14.17
     - 15.07
     - 16.64
     - 16.78
   * - \|S21\| in band, low gain (dB)
     - 9.3
     - 8.784
     - 9.076
     - 10.76
     - 10.6
   * - Step at 4 GHz (dB)
     - 5.713
     - 5.303
     - 6.042
     - 5.766
     - 6.353
   * - \|S11\|, 2 nH, high gain (dB)
     - -11
     - -10.64
     - -10.93
     - -8.916
     - -10.13
   * - \|S11\|, 2 nH, low gain (dB)
     - -10.41
     - -8.604
     - -9.276
     - -10.81
     - -10.64
   * - \|S11\|, 1.5 and 2.5 nH, low gain (dB)
     - -8.205
     - -7.179
     - -7.631
     - -7.683
     - -8.051
   * - NF in band, high gain (dB)
     - 3.515
     - 4.297
     - 2.956
     - 2.617
     - 2.451
   * - NF in band, low gain (dB)
     - 4.894
     - 5.832
     - 4.385
     - 3.521
     - 3.563
   * - Rollett K, low gain
     - 27.68
     - 24.57
     - 30.52
     - 38.61
     - 37.24
   * - Gain settling after GAIN_LO (ns)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Inferred low gain against S21 (dB)
     - 0.0224
     - 1.142
     - 1.395
     - 1.029
     - 1.146
   * - Model low-gain S21 error (dB)
     - 0.0339
     - 0.1468
     - 0.0139
     - 0.0457
     - 0.289

.. mode end

Real-number model
-----------------

model/dobra_lna.sv holds ``dobra_lna_model``, the macro with its sequencer, and
``dobra_lna_core_model``, the analog part with the internal controls as inputs. The RF path is a
sampled waveform at 5 ps, because the mixer behind it needs the carrier. Each stage is four poles,
four zeros and a gain, fitted over 1 to 10 GHz. The RF_IN admittance is a fifth-order ratio, so the
model follows the bond wire. Noise is a seeded white source at the input, set from the noise figure
at 4 GHz, and compression is a memoryless third-order term with its clip, set from IIP3. The test
path runs in envelope form at 1 ns: the tone's amplitude through C_T, the detectors' square law and
settling, the multiplexer, the ATEST discharge and LNA-off, with the detectors' reading noise.

Low gain has a set of its own, fitted in the same way with the divider at g2 switched in: both
stages, the input admittance, the noise figure and IIP3. The model runs one chain for each gain on
every sample, and GAIN_LO moves the output from one chain to the other with a time constant of
0.7 ns, so the gain is within 0.5 dB of its new value 2 ns after the change, as in the
transistors' gain_settle bench. Since both chains keep running, a change of gain starts no filter
transient. The output detector sees the tone through the selected gain at 4 GHz, so its reading in
low gain follows from the RF path with nothing fitted for it. An open or unknown gain_lo input
counts as high gain, as the pin does with its pull-down.

================================  =========  ============================================================
Port                              Direction  Function
================================  =========  ============================================================
``dobra_lna_model.gain_lo``       in         the GAIN_LO pin (1 = low gain) after test_en, to the
                                             sequencer's gain_lo_pin
``dobra_lna_core_model.gain_lo``  in         the sequencer's gain_lo, after tnode_free
================================  =========  ============================================================

==========================  ====================================================  ===============================
Parameters                  Meaning                                               Taken from
==========================  ====================================================  ===============================
s1_*, s2_*                  stage transfers v(d1)/v(rf_in) and v(rf_out)/v(d1)    .ac of model_stages
yin_*                       RF_IN admittance with the pad                         .ac of model_stages
nf_db                       noise figure at 4 GHz, source at 290 K                .noise of model_stages
iip3_dbm                    input-referred IIP3 at 4 GHz                          model_two_tone, -30 dBm tones
lo_*                        the five above in low gain                            the same decks, gain_lo at VDDD
c_test, off_gain            effective C_T, LNA-off gain                           model_detectors
tnode_gain, clamp_gain      the test node's share of the tone                     model_detectors
ref_*, out_*, vmon_level    detector levels, square-law gains and settling        model_detectors
gain_tau_ns                 time constant of a gain change (0.7 ns)               fixed
det_flicker_1k, det_white   detector reading noise                                detector_noise at tt, fixed
==========================  ====================================================  ===============================

A stage fit may put a spare pole in the right half-plane, far above 10 GHz. The fit then mirrors it
to the left, which keeps its magnitude, and fits the zeros again to take up its phase (the bench
prints how many poles it mirrored). The defaults in the file are typical values for a run that
sets none. They are the model bench's fit at tt on the extracted core in the sign-off run of commit
b9b2c16, written into the file by ``make model-defaults`` (scripts/model_defaults.tcl).

``scripts/model.tcl`` is the model bench. At each corner it simulates the blocks of the extracted
core in both gains, fits the parameters, runs the model in Icarus on a 4 GHz tone in each gain,
and compares the model's S21 with the whole core's .sp at 4 GHz from the same run. It prints
s21_error_db (row model_s21 in the results table) and s21_lo_error_db for low gain, the model's
gain step at 4 GHz (step_db) beside the transistors' (core_step_db), and the model's settling
after a change of gain (settle_ns). The records below come from ``make model-records``, which
takes the parameters that the model bench wrote at each corner.


From ``make model-records`` on commit 3fa00fa (model parameters from the extracted core at each
corner, 2 nH wire). Gain is the small-signal S21 at 4 GHz, P1dB is the input power at which the
model's gain has fallen by 1 dB, and the last three columns are the inferred gain less S21 with the
committed K_cal, at the three wires.

.. code-block:: text

    corner        gain    P1dB       G_inf - S21 at 1.5 nH  2.0 nH  2.5 nH
    tt            16.60   -16.4 dBm  -1.19                  -0.11   +0.98
    ss_hot        15.51   -16.5 dBm  -0.06                  +1.02   +2.10
    ss_cold       16.32   -19.4 dBm  -0.07                  +1.01   +2.09
    ff_cold       18.26   -15.6 dBm  -2.36                  -1.28   -0.20
    ff_cold_high  18.00   -19.2 dBm  -0.08                  +1.00   +2.08

The model's inferred gain at 2 nH follows the transistor infer bench's corner terms (for example
+1.01 dB at ss_cold, where the infer bench of the results table's run read +1.15 dB). The same
run gives S21 at 1, 3, 4, 6 and 10 GHz of -12.7, 15.0, 16.6, 11.5 and -5.4 dB at tt.

The model's noise figure is fitted at 4 GHz only. Away from 4 GHz it follows the input network
alone: at tt it reads 3.75 dB at 3.5 GHz and 2.96 dB at 4.5 GHz, where the transistors' .noise gives
about 3.3 and 3.2 dB. Use the noise figure curve for the band.

The low-gain mode's table comes from the same ``make model-records`` run on commit 3fa00fa, with the
model bench on the extracted core at each corner (2 nH wire). S21 and the step are the model's at
4 GHz, with the transistors' step from the same run, and the error is the model's low-gain S21
against the transistors'. NF and IIP3 are the block figures that the model takes (.noise at 4 GHz
and the bench's own -30 dBm two-tone run), and P1dB is the model's.

.. code-block:: text

    corner        S21 high  S21 low  step   transistors  error     NF low   IIP3 low    P1dB low
    tt            16.60     10.93    5.68   5.71         0.034 dB  4.50 dB  -0.68 dBm   -10.4 dBm
    ss_hot        15.52     10.36    5.16   5.30         0.147     5.34     +0.02       -9.7
    ss_cold       16.33     10.30    6.03   6.04         0.014     3.93     -3.40       -13.2
    ff_cold       18.26     12.54    5.72   5.77         0.046     3.27     -1.64       -11.4
    ff_cold_high  18.00     11.37    6.64   6.35         0.289     3.19     -5.06       -14.8

The low-gain stage 1 is what the model fits worst, because d1 moves between the modes (see
Low-gain mode), and at ff_cold_high its fit error gives the table's largest error. In low gain the
band record gives S21 at 1, 3, 4, 6 and 10 GHz of -17.5, 8.7, 10.9, 6.4 and -9.4 dB at tt. Its noise
figure away from 4 GHz follows the input network, as in high gain.

Limits of the design
--------------------

Every row of the specification is met in the run of the results table. What follows is what a
user of the macro must still allow for.

- The inferred gain carries the bond wire's term (+-1.08 dB over 1.5 to 2.5 nH), which the tester
  must correct as above, and C_T's spread (about +-1.2 dB at the capacitor corners), which it
  cannot. With a 2.5 nH wire and no correction, the inferred gain at ss_cold is 2.23 dB above S21,
  past the 2 dB that the specification holds at 2 nH.
- The reading-noise figures are estimates from .noise, because ngspice's transient devices are
  silent. The 0.24 dB at the gain floor assumes the tester's 20 us averages and all 12 pairs.
- Stage 1's current follows the poly resistors. With the drawn bias it runs from 24 % under
  typical (ff_cold_high) to 8 % over (ff_cold) at the five corners, and every row is met there.
- A tester must give at least one CLK edge with TEST_EN low between passes, or the next pass
  resumes where the last one stopped.
- The inductors are lumped models outside the drawn core, and the wiring from the core's pins to
  them is estimated (4 to 6 fF a pin).
- Low gain costs noise figure, because the divider lowers the signal ahead of M2's own noise. At
  ss_hot the low-gain NF comes within about 0.2 dB of the 6 dB limit, and the step is smallest
  there (about 5.3 dB) for that reason.
- The divider's complement C_D is as small as the high-gain S11 with a 2.5 nH wire at ff_cold
  allows, and that S11 is within about 0.4 dB of its -6 dB limit.
- Near the gain floor the inferred low gain reads high by up to about 1 dB, because the feed-through
  seen in the LNA-off step adds to the small OUTLO step.

Layout
------

lna_stage1, lna_stage2, det_pair, lna_bias and atest_mux are drawn by short Magic scripts
(``layout/*.tcl``) with the kit's device generators, and the top cell lna_top places them and draws the
wires and the VDDA and VSS rails between them (about 302 by 244 um). Each cell and the top cell has
its own sign-off configuration with zero DRC errors, an LVS match and one row of its own, and the
top cell's LEF abstract (written by ``make build``) is checked against its layout. The pictures
under the block diagram are drawn from their GDS by ``make layout-png``.

Curves
------

The curves are drawn by ``make plots RUN=...`` (scripts/plots.tcl) from the run folders of the
sign-off run above, at its five corners.

.. image:: img/s21.png
.. image:: img/s11.png
.. image:: img/nf.png
.. image:: img/startup.png
.. image:: img/infer.png

Production gain test
--------------------

In normal mode every internal control sits at 0 V, so a missing VDDD, an open TEST_EN or a power-up
without reset leaves the amplifier on, the test node clamped and ATEST isolated. A rising TEST_EN
starts one pass of the sequencer. The RF input stays terminated in 50 ohm through the bond wire, as
on the load board, while the tester drives its tone into TEST_IN through 50 ohm. The tone couples
into RF_IN through C_T (100 fF). The reference detector reads the test node and the output detector
reads RF_OUT, and the multiplexer puts one of them on ATEST at a time.

=========  =====  =======  =======  =================  ==========  ========  ==========================
State      STATE  lna_off  gain_lo  ATEST              tnode_free  TONE_REQ  repeats
=========  =====  =======  =======  =================  ==========  ========  ==========================
NORMAL     0      0        GAIN_LO  open               0           0
BIAS_MON   1      0        0        bias monitor VMON  1           0         once
REF        2      0        0        reference          1           0, 1      12 tone-off/tone-on pairs
OUT        3      0        0        output             1           0, 1      12 pairs
OUTLO      5      0        1        output             1           0, 1      12 pairs
OFF        4      1        0        output             1           0, 1      12 pairs
=========  =====  =======  =======  =================  ==========  ========  ==========================

Each reading waits SETTLE = 16 clocks, then raises READY for 4 clocks. Every tone-off reading first
discharges ATEST to VSS for 2 clocks, so the detector settles upward, where its follower's current
grows. The tester must switch its tone within SETTLE less 150 ns of TONE_REQ changing (170 ns at
50 MHz). READY falls on the clock edge that starts the next reading, so the tester samples ATEST
inside the READY window and clear of its falling edge. It may stop CLK while READY is high and
average ATEST for as long as it likes. The outputs and the state hold while the clock is stopped.
The states run in the order of the table, so OUTLO comes between OUT and OFF. During a pass the
sequencer holds high gain except in OUTLO, whatever GAIN_LO does. After OFF it returns to NORMAL,
where GAIN_LO sets the gain again, and waits there until TEST_EN goes low.

TEST_EN low gates every control output to normal mode at once, without a clock. The state register
returns to NORMAL on the next CLK edge, so a tester must give at least one clock edge with TEST_EN
low before it starts another pass. TEST_EN low also hands the gain back to GAIN_LO at once. The
spare state codes 6 and 7 go to NORMAL on the next clock.

**Averaging time.** The reading noise is that of the difference of a tone-off and a tone-on average,
dominated by the followers' flicker noise. With 20 us averages and the 12 pairs of each state, the
standard deviation of the inferred gain at the 7 dB gain floor is 0.24 dB at tt and at most 0.24 dB
at any corner (an estimate from .noise, detector_noise bench on commit 940811f, see the design
notes). A single pair would give 0.96 dB. One pass then takes 2036 clocks and 97 averages of 20 us,
about 1.98 ms at 50 MHz.

**Inferred gain.** With each dV the mean over the pairs of the tone-on minus tone-off reading,

.. code-block:: text

    G_inf = 10 log10(dV_out / dV_ref) + K_cal,    K_cal = 20.2991 dB

K_cal is taken at tt on the extraction of the whole core (``make calibrate``, scripts/infer_cal.tcl,
see the design notes, "Whole core drawn").
The low gain comes from the OUTLO pairs with the same reference step and the same K_cal, because
the same detectors read it:

.. code-block:: text

    G_inf,lo = 10 log10(dV_outlo / dV_ref) + K_cal,    step = G_inf - G_inf,lo

``tclsh scripts/infer.tcl READINGS`` computes G_inf from the tester's readings, given as
``name = value`` lines in the order taken: ref_off and ref_on for each pair, then out_off and
out_on, then outlo_off and outlo_on, then lnaoff_off and lnaoff_on. It refuses a reference step
outside 0.6 to 7.5 mV, an output step that does not clear the LNA-off step by 50 uV, an odd count
or a missing pair, so a missing, late or stuck tone fails the part instead of passing it. The low
gain is taken whenever the high-gain reading of the same pass is valid and the OUTLO step is
positive. At the 7 dB floor with a 7 dB step the OUTLO step is only 15 to 29 uV, so asking it to
clear the LNA-off step by a margin would refuse good dies. A dead low-gain path shows instead as a
step far outside 5 to 7 dB, which the tester fails. Near the floor the low-gain figure reads high
by up to about 1 dB, because the feed-through that the LNA-off step shows adds to the small OUTLO
step.

**Tracking.** The test reads a low die about as accurately as a healthy one. With the gain brought
down to about 8 dB by the mixer load in the bench, the inferred gain lies within 1.42 dB of S21 at
every corner (row gain_inferred_floor in the results table, run of commit b452731), most of it C_T's
corner term. From 17 to 5 dB of S21 the error moved by 0.26 dB at tt and 0.42 dB at ss_cold (``make
infer-track`` on commit 2171c65, with lna_bias and atest_mux then still schematics, see the design
notes).

**Tone level.** The tone may lie anywhere in the range given under Operating conditions, which is
3.4 dB under and 5.0 dB over -25 dBm. Over that range the ratio of the two steps moves by at most
0.1 dB at every corner, so the inferred gain does not depend on the tone's exact level and K_cal
holds. At -25 dBm the reference steps by 1.33 mV (ss_hot) to 2.35 mV (ff_cold_high), and the range
is where the slowest and the fastest corner stay inside infer.tcl's window. The lower end is set by
the reading noise of the reference step and the upper end by the detectors leaving square law. The
steps and the range above hold for 300 fF of pad at TEST_IN. With less capacitance at the pin the
tone there is larger, and so is the reference step, so the upper end of the range falls: with
TEST_IN bare, driven by the tester's 50 ohm alone, a -20 dBm tone takes the reference step at
ff_cold_high above the window and a good die is refused. The pin's load scales both steps alike and
does not move the inferred gain. A weaker tone costs reach at the floor. A die at 7 dB clears the 50
uV floor rule only with a reference step of about 1.1 mV or more, so at ss_hot a tone more than 0.9
dB under -25 dBm makes such a die read as no gain (a fail, never a pass), and the reading noise at
the floor grows in proportion as the tone falls.

**Bond wire.** G_inf/S21 = jwC_T(50 ohm + jwL_bond)/2, so the tester reads S21 through the bond
wire that the board presents. K_cal is taken with 2 nH. For another wire, add
``20 log10(|50 + jw 2 nH| / |50 + jwL_bond|)`` at 4 GHz to G_inf: +1.08 dB at 1.5 nH and -1.08 dB at
2.5 nH. The AC bench agrees with this closed form to 0.02 dB at all five corners, and one infer
transient at 2.5 nH and ss_cold confirms it to 0.09 dB (see the design notes). C_T's own spread of
about +-1.2 dB at the capacitor corners is the largest term of the method's error and is not
corrected.
