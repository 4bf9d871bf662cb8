Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that went in.
The figures in these entries come from plain ngspice runs made while designing, at the corner they
name, unless they name a signoff run. The M1 width sweep, which sets the input device, is recorded
first.

M1 width sweep
--------------

``make sweep`` holds stage 1 at 8 mA, sweeps the width of M1 and retunes L_G for each width so that
the core input stays near 115 ohm, for L_G quality factors of 5, 8, 12 and 20. It runs plain ngspice
at tt on the kit's devices with an ideal bias, so it sets the width and is no sign-off figure. The
table is the output of that target on this revision.

.. code-block:: text

    W(um)  gm(mS)  LG(nH) A1@3.1 A1@4.8   NF Q=5  Q=8  Q=12  Q=20  worst Q=8
       60    24.6   26.49   2.68   2.53    4.16  4.10  4.06  4.03   4.19 (tank clamped)
       80    32.9   21.15   5.03   4.44    3.07  3.00  2.96  2.92   3.12
      100    39.7   17.58   5.03   4.23    2.80  2.72  2.67  2.63   2.84
      125    47.0   14.51   4.96   3.94    2.62  2.52  2.46  2.41   2.65
      150    53.3   12.32   4.87   3.66    2.52  2.40  2.33  2.28   2.54
      175    58.7   10.71   4.78   3.40    2.46  2.33  2.25  2.19   2.46
      200    63.5    9.45   4.68   3.18    2.42  2.28  2.19  2.12   2.42
      250    71.5    7.66   4.48   2.80    2.40  2.23  2.12  2.04   2.37
      300    78.0    6.44   4.28   2.50    2.42  2.21  2.10  2.00   2.37

NF is in dB at 4 GHz, and A1 is the stage-1 gain in V/V. For Q of 8 and above the curve has no
minimum below 300 um and only levels off, while at Q = 5 it bottoms out near 250 um. We took 150 um:
it is within 0.19 dB of the best point at Q = 8, and stage 1 keeps a gain of 3.66 at 4.8 GHz against
2.50 at 300 um. That gain matters because M2 already gives 22 % of the noise of the whole chain. In
the full amplifier L_G ends at 6.5 nH rather than the 12.3 nH of the sweep, for the match (see
below).

Sequencer co-simulation
-----------------------

**The sequencer took TEST_EN for its clock.** The first chip deck listed the d_cosim inputs as
``[clk rst_n test_en]`` against a Verilog vector ``pins_in[2:0]`` with the clock in bit 0. d_cosim
maps the first node of a list to the top bit, so the clock drove ``test_en`` and the pass never
started. The instance now lists both vectors top bit first, and the chip bench checks that the pass
reached the LNA-off state.

**A missing or spent co-simulation only warns.** When ngspice cannot load the compiled sequencer, or
starts a second analysis in the same run, d_cosim prints a warning about zero ports and goes on with
its outputs at logic 0. Because 0 V is normal mode on every control, a chip bench would then pass
without the sequencer ever acting. The chip bench now counts its gain only if the test pass drove
``lna_off`` high and the abort brought it back low. The infer bench runs its transient first and the
.sp at 4 GHz second, and it reads the controls back from the operating point so that any state other
than normal mode fails the run.

**Timestep collapse at clock edges.** With the tester clock's 1 ns edges, ngspice stopped with
"timestep too small" on a dac_bridge branch at an arbitrary clock edge (0.28 to 0.99 us into the
run, depending on the print step). Tighter tolerances, slower bridge edges and Gear integration did
not help. A 100 ps limit on the internal step removed it in every case tried, so the chip and infer
benches set it.

**The clock counted twice at fine time steps.** With reltol 1e-5 the infer bench ran every state of
the sequence in half its time, so the READY windows no longer matched the tone and the steps came
out negative. The input adc_bridge had two thresholds (0.4 and 0.6 of VDDD) and reports an unknown
between them. Icarus treats both 0 to x and x to 1 as rising edges, and the fine steps resolved the
band on every clock edge. The bridge now has a single threshold at half of VDDD.

Solver tolerance of the infer bench
-----------------------------------

The output step at the gain floor is a fraction of a millivolt on a 0.2 V node, so the infer bench
runs at reltol 1e-5. ``make reltol REUSE=-reuse`` reran the typical infer deck, as signoff had
written it on commit f872b30, at reltol 1e-6 under signoff's ngspice settings. gain_error_db moved
from 0.0000 dB (the calibration point) to 0.0207 dB, well inside the 0.1 dB allowed for it. The run
at 1e-6 took about 35 minutes of wall time, beside a CI run, against 10 minutes at 1e-5, so it
stays out of CI.

Input network and stage 1
-------------------------

**Top of the band poorly matched.** With L_G at the value that resonates the input capacitance
(12 nH) and a small C_L, Z_core was about 85 - j24 ohm and S11 was -7.8 dB at 4.8 GHz. C_L and G_L
were raised, L_G lowered to 6.5 nH and C_S refitted. L_G barely moves the noise figure of the whole
chain (3.44 dB at 6.5 nH, 3.48 dB at 12.3 nH) while S11 at tt went from -9.2 to -13.2 dB.

**Feedback and load resistors too small for a narrow poly strip.** A 0.35 um res_high_po has about
718 ohm in its heads alone, so R_F (647 ohm) and R_L (158 ohm) are drawn in the 1.41 um and 5.73 um
wide versions of the same device.

**R_L takes DC current.** R_L sits across L_D to carry no bias, but the inductor model's 31 ohm
series resistance leaves about a sixth of M1's current in R_L. The benches read stage currents from
the inductors, so stage 1 reads 6.7 mA while M1 draws 8.0 mA.

Stage 2
-------

**M2 in triode at ss_hot.** With M2 and M3 both 60 um and the cascode gate at 1.25 V, M2 had 0.25 V
across it at tt. At ss_hot the bias then pushed it to 10.5 mA and S21 fell to 5.1 dB. M3 is now
160 um, M2 70 um, and the cascode gate replica is sized at M3's current density, which leaves about
0.45 V across M2 at tt and 0.37 V at ss_cold.

Bias
----

**Start-up stuck with both gate lines shorted.** The first start-up device kicked current from the
PMOS gate line into the NMOS gate line. At ss_cold and 1.71 V this held a state with 0.4 uA in the
reference. The kick device now pulls the PMOS gate line to VSS.

**vb1 settled slowly.** C_S and C_F hang on vb1 through L_G, so the node holds about 18 pF. With
10 kohm in series the worst start-up was 1.29 us at ss_cold. RB1 is now 5 kohm (0.75 us).

**Replicas off by their drain voltage.** The diode-connected M1 replica sat at 0.88 V where M1's
drain is near 1.6 V, so the current ratio was about 91 against a width ratio of 60, and M1 ran from
5.4 mA (ss_cold) to 12.3 mA (ff_cold). MR1's drain is now held near VDDA - 0.35 V by MA, a pfet
whose gate sits one pfet V_GS (MDV) and 0.35 V (RV at the reference current) below VDDA. MA passes
MP1's surplus into RZ, which sets vb1r, so the loop needs no amplifier of its own. M1's drain sits
0.15 to 0.24 V below VDDA, so the V_DS gap fell from 0.7 V to 0.1 to 0.2 V, and MP1 keeps at least
90 mV above vdsat at ss_cold and 1.71 V.

**Replica in another model bin.** With the drain held, the ratio was still 66 at tt and 106 at
ff_cold. MR1 was 2.5 um wide, half of M1's 5 um finger, and the kit's model bins for the two widths
disagree at the fast corner. MR1 is now one full 5 um finger (ratio 30), and the ratio stays within
30.1 to 32.6 over the corners and crossings.

**Reference current rises with temperature.** Even with an exact replica, M1 followed the beta
multiplier, which gives 0.80 of its typical current at -40 C and 1.14 at 85 C, so M1 spread from
-31 % (ss_cold) to +42 % (ff, 85 C, low res). About 60 % of MR1's feed now comes from a second
current, VGS(MQ)/RQ with MQ a low-threshold device in weak inversion, which falls with temperature.
MQ's drain node is held by the follower MF, and MPF/MPFX copy the current into MR1's drain. With a
standard-threshold MQ and MPF the chain did not fit between the rails at ss_cold and 1.71 V (MF
and MPQ in triode), hence the low-threshold devices.

The table is the operating point from ``make crossings`` (bias_op bench, schematic netlists, which
give the same DC point as the extracted ones) on the commit that adds this entry. M1 stays within
-18 to +21 % of typical at the four corners of the specification and at four of the crossings. At
the crossing of fast devices, -40 C, 1.89 V and high-resistance passives it runs 28 % low. There
both currents follow the poly resistance, which no mix of the two removes, and every row is met
there. It is a fifth corner of the configuration for the detector settling (see Crossings).

BIAS_TABLE

**Detector bias noise.** vbd and vbn came from the beta multiplier through pfet mirrors, which
copied its flicker noise into both detectors. They are now fed from VDDA through poly resistors (RPD
about 91 kohm, RPN about 131 kohm), with MD made 16 by 8 um. Their supply rejection is weaker, which
matters little because both detectors share them and the test reads differences.

Detectors and ATEST mux
-----------------------

**Output detector slow at ss_hot (70 ns).** The reference detector's 2 mV step coupled through its
gate capacitance into vbd and lifted it by about 9 uV for some 100 ns, more than 1 % of the output
detector's 0.56 mV step. The gate resistors are now 5 kohm instead of 50 kohm (chosen for the
reading noise below), which ties each gate closer to vbd.

**Steps about a quarter of the plan's.** The followers' bodies are at VSS and they run in moderate
inversion (gm/ID about 19/V), so the reference steps by 1.4 to 2.4 mV for the -25 dBm tone on the
extracted core instead of the 8.8 mV the plan assumed. infer.tcl's window for the reference step is
1 to 4 mV from these figures.

**Mux dead zone.** At ss_cold both devices of a transmission gate are off between about 0.75 and
1.15 V, so VMON must stay at or below 0.65 V. It is 0.48 to 0.67 V today, which puts the ss_hot gate
at about 300 ohm.

Test benches
------------

**Readings lower with the tone than without.** The first infer runs under signoff read every
tone-on level 3 to 5 mV below its tone-off level, while the detector nodes themselves rose by
2.4 mV. READY falls on the clock edge that starts the next state, and its 2 pF pin load makes it
cross half of VDDD a few nanoseconds after the ATEST discharge of the next state has begun. An
average from READY's rise to its fall took in part of that discharge. The bench now averages from
10 ns after READY rises to 20 ns before it falls, as a tester must.

**Plain ngspice and signoff disagree by 2.5 % in the bias.** signoff starts ngspice with
``set ngbehavior=hsa``, and the operating points differ (VMON 0.580 V against 0.595 V at tt, the
detector level 0.227 V against 0.251 V). Every row is judged under signoff's settings, and the
README's table comes from a signoff run.
