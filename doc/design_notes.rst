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
runs at reltol 1e-5, with KLU and xtrtol 7 (ngspice otherwise cuts trtol to 1 beside the XSPICE
devices). ``make reltol`` on commit 02eef39, with the three drawn cells extracted, ran the typical
infer bench under signoff and then the same deck at reltol 1e-6 under signoff's ngspice settings.
gain_error_db moved from 0.0000 dB (the calibration point) to 0.0539 dB, inside the 0.1 dB allowed
for it. The same check on the schematic deck of commit f872b30, before xtrtol was set, moved it by
0.0207 dB. The run at 1e-6 takes about half an hour of wall time against 11 minutes at 1e-5, so it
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
give the same DC point as the extracted ones) on commit 31fd846. M1 stays within
-16 to +22 % of typical at the four corners of the specification and at four of the crossings. At
the crossing of fast devices, -40 C, 1.89 V and high-resistance passives it runs 28 % low. There
both currents follow the poly resistance, which no mix of the two removes, and every row is met
there. It is a fifth corner of the configuration for the detector settling (see Crossings).

.. code-block:: text

    V_DS-vdsat mV             tt        ss_hot       ss_cold       ff_cold   ss_cold_low    ff_hot_low  tt_vdda_high  tt_vddd_high  ff_cold_high
    M1 (mA)                7.90          7.45          6.62          8.15          9.44          9.62          7.99          7.79          5.69
    xbias.xmna               602           575           668           639           679           549           603           602           628
    xbias.xmnb               434           376           319           496           260           356           522           347           548
    xbias.xmr1              1287          1111          1333          1511          1276          1086          1365          1211          1562
    xbias.xmnv               237           154           177           339            99           129           314           162           412
    xbias.xmr2               231           242           186           200           204           263           238           224           182
    xbias.xmr3               456           411           596           532           594           349           450           463           537
    xbias.xmc                795           798           855           791           879           745           797           793           770
    xbias.xmd                544           506           616           595           622           481           546           543           589
    xbias.xmn                591           554           664           641           672           526           594           589           633
    xs1.xm1                 1441          1322          1405          1593          1317          1286          1530          1353          1665
    xs2.xm2                  242           238           178           239           200           284           252           231           216
    xs2.xm3                 1194          1031          1238          1379          1161           987          1273          1116          1446
    xbias.xmpa               839           723           778           963           715           709           926           752          1019
    xbias.xmpb               991           906          1109          1090          1117           888           991           990          1082
    xbias.xmp1               181           212           113           138           117           222           193           167           128
    xbias.xma                448           261           441           713           344           302           527           371           791
    xbias.xmdv               916           819          1055          1031          1064           795           917           915          1022
    xbias.xmpq               443           353           277           524           209           405           531           354           586
    xbias.xmp2               618           471           557           775           468           490           705           532           848
    xbias.xmpc               284            88           307           522           191            98           363           207           622
    xbias.xmpm              1039           846          1125          1271          1033           792          1119           960          1350
    xbias.xmq               1111          1077          1250          1166          1285           997          1111          1112          1133
    xbias.xmf                596           528           284           641           226           696           685           506           697
    xbias.xmpf               439           409           666           492           674           236           440           439           484
    xbias.xmpfx              203           250           126           139           140           253           216           189           124

**Detector bias noise.** vbd and vbn came from the beta multiplier through pfet mirrors, which
copied its flicker noise into both detectors. They are now fed from VDDA through poly resistors (RPD
about 98 kohm, RPN about 141 kohm), with MD made 16 by 8 um. Their supply rejection is weaker, which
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

**CI past 30 minutes.** With the model, the sequencer's benches and their faults added, the CI
run of commit 29db0a4 took 2783 s on 8 cores (beside a model record run for its first 20 minutes).
The spec group took 2146 s and the faults 593 s. Eleven infer runs of 800 to 1050 s set the length,
and signoff started them behind the chip runs, so the last three began only at 976 s. Two cuts were
tried and dropped: a 25 ps step limit in the detector bench saved nothing (427 s a run against about
430 s), because the 4 GHz tone sets the step, and a 5 MHz idle clock in the startup bench saved only
a quarter of its time and moved the start-up figure at ff_cold_high with a 10 us ramp from 0.34 to
1.11 us, so the bench keeps 50 MHz. Listing the longest benches first in the configuration did not help
either: in the CI run of commit c3b7abf signoff still started the chip and sp runs first, and the
last three infer runs again began behind the first wave, at 783 to 859 s. The start-up fault was moved to the chip bench's function row (five runs, -61 to -64 dB of gain
with the fault, every corner missed) rather than the startup row's twenty, but the faults group of
that run still took 643 s. The whole run of commit c3b7abf took 2868 s on 8 cores with nothing else
running (spec 2169 s), 18 minutes over the 30 aimed for.

**The cause was the extracted netlist.** Magic writes each finger of a device as a transistor of
its own, so M1, the clamp, M2, M3 and the detector followers and dummies came to 148 BSIM4
instances in the three drawn cells, against 26 devices in their schematics, and the infer deck
evaluated 292 transistors (90 of them in the kit buffers) at each of its 1.1 million Newton
iterations. Its typical run on commit 2eb32a7, rerun in plain ngspice with signoff's init file and
``rusage``, took 631 s, 455 s of it in matrix load; 395 271 time points, 28 % of them rejected,
and a steady 4.8 ps step while a 4 GHz tone is on. ``scripts/merge_fingers.tcl`` now merges the
fingers that sit on the same four nets with the same model and sizes (drain and source taken in
name order) into one instance with m = N and mult = N, and the configuration simulates the three
cells from these netlists (each cell's ``extracted`` key, built by ``make build`` from
``signoff extract``). The 148 instances become 26. The merged circuit is the same: with no
resistance extracted the fingers share their nets, and one finger with m = 30 and mult = 30 gave
the drain current and the 4 GHz admittance of 30 separate fingers to ten digits, where one nf = 30
device did not (its admittance's real part 9 % off) and was not used. Only mismatch is drawn
differently: a group takes one draw, which the kit's models scale by 1/sqrt(l w mult), where each
finger took its own, the same spread for the device. On the same typical decks the merged netlist gave the same infer readings
to 0.1 uV and gain error (0.0000 dB) with matrix load down to 280 s, the same chip gain
(16.265 dB) in 100 s rather than 167 s, and the same detector settling (45.985 and 41.795 ns) in
259 s rather than 413 s.

Tried on the typical infer deck and dropped, each for moving the figure (wall times taken beside
other runs): reltol 1e-4 (283 s, but gain_error_db 0.25 dB), trtol 20 (449 s, 0.088 dB), device
bypass (matrix load 19 % lower, but the LNA-off step moved by 31 uV and gain_error_db by 0.029 dB),
and Gear integration (31 % longer on a 1.3 us run). A 50 ps step limit in the detector deck on the merged netlist saved 17 % (216 s) and
moved settle_ref_ns by 0.01 ns; it was not taken, as the merge alone was enough. A run of the
faults group alone on commit 2eb32a7 started the three faults together, each with two workers, so
the group lasts about as long as its longest fault (the start-up fault's five chip runs, 386 s).

``.ci/run`` on a fresh clone of commit 32ba3e6 with an empty HOME took 1209 s on 8 cores: the
dobra_lna spec group 955 s (infer runs of 376 to 410 s), its faults 215 s, every configuration
SIGNOFF PASS. Against the run of commit c3b7abf the figures moved by numerical noise only: the
largest are gain_inferred at ff_cold (1.2777 to 1.2752 dB), K at ss_hot (10.875 to 10.856; the sp
deck runs at the default reltol of 1e-3, where another iteration path may stop elsewhere), settling (0.03 ns) and start-up
(1.0111 to 1.0103 us); the mismatch row's worst sample went from 0.0203 to 0.0283 dB with its
new draws.

Crossings
---------

``make crossings`` runs sp, noise, detector and chip once at the crossings of the specification's
ranges, using the configuration with the drawn cells' extracted netlists. The figures below are from
that target on commit 31fd846.

.. code-block:: text

    crossing       process temp VDDA  VDDD  passives  S21 min  S11 2nH  S11 bond  K min  NF max  settle ref/out  chip gain
    ss_cold_low    ss      -40  1.71  1.71  low       15.04    -13.11   -10.48    11.1   3.02    36.5 / 32.7     16.82
    ff_hot_low     ff       85  1.71  1.71  low       12.77    -12.98    -9.55    20.1   4.29    49.9 / 40.5     14.54
    ff_cold_high   ff      -40  1.89  1.89  high      16.28    -12.72    -9.81    17.7   2.49    36.8 / 35.4     17.06
    tt_vdda_high   tt       27  1.89  1.71  typical   15.27    -12.11   -10.44    12.0   3.49    42.6 / 38.9     16.44
    tt_vddd_high   tt       27  1.71  1.89  typical   14.92    -11.94   -10.37    12.5   3.57    49.9 / 45.6     16.08

Figures are in dB, ns and the plain K. Every row is met at every crossing.

**Detectors too slow at ff_cold_high.** The first run of this target, on the schematics with the
detector bias still mirrored from the beta multiplier, gave 168 and 201 ns of settling at ff, -40 C,
1.89 V with high-resistance passives. There the reference runs 38 % below typical, and the
detector tails followed it. With vbd and vbn fed from VDDA through resistors (see Bias), the same
crossing settles in 37 and 35 ns. The case is kept as a fifth corner, ff_cold_high, of the
sign-off configuration.

Detector reading noise
----------------------

The tester reads each detector as the difference of a tone-off and a tone-on average of 20 us,
about 20.4 us apart. Because the transients are noiseless, the detector_noise bench takes the .noise
density of ATEST with each detector selected and integrates it through
``|2 sin(pi f dt) sinc(pi f T)|^2`` from 1 Hz (scripts/reading_noise.tcl). Every figure here is an
estimate from .noise. The inferred-gain deviation is taken at the 7 dB gain floor, with the output
step scaled down from the step at the corner's own gain. Figures from
``signoff sim signoff/dobra_lna.toml detector_noise`` on commit 3356693 with the extracted cells:

.. code-block:: text

    corner         noise per reading  ref step  out step  out step at 7 dB  sigma of G_inf at 7 dB
    tt             17.6 uV            1.64 mV   0.67 mV   0.080 mV          0.96 dB
    ss_hot         18.8 uV            1.37 mV   0.52 mV   0.087 mV          0.93 dB
    ss_cold        16.1 uV            2.00 mV   0.96 mV   0.127 mV          0.55 dB
    ff_cold        15.7 uV            2.07 mV   1.00 mV   0.076 mV          0.90 dB
    ff_cold_high   16.3 uV            2.39 mV   1.60 mV   0.149 mV          0.47 dB

**Reference flicker noise in both detectors.** With the first-cut bias the same estimate gave about
111 uV per reading and 4.9 dB at the floor, far above the 23 uV the review expected, because vbd and
vbn copied the beta multiplier's flicker noise through pfet mirrors. The resistor-fed bias, 40 um
followers and 5 kohm gate resistors (a 50 kohm gate resistor alone added about 6 uV) brought it to
the figures above. What is left is mostly the followers' own flicker noise and the vbn diode's.
A larger follower gate divides the tone against the 200 fF coupling capacitor: at 40 by 0.5 um the
step roughly halves and the deviation rises to about 1.5 dB. Sizing alone therefore stops near
1 dB against the 0.25 dB aimed for.

**Repeated tone pairs.** The sequencer now repeats each tone-off and tone-on pair PAIRS = 12 times,
and the tester averages the 12 differences. reading_noise.tcl weights the density by the N
interleaved windows. ``signoff sim signoff/dobra_lna.toml detector_noise`` at the five corners on
commit 940811f gave, as estimates from .noise:

.. code-block:: text

    corner         sigma of G_inf at 7 dB, 1 pair  12 pairs
    tt             0.955 dB                        0.240 dB
    ss_hot         0.935 dB                        0.235 dB
    ss_cold        0.551 dB                        0.138 dB
    ff_cold        0.904 dB                        0.226 dB
    ff_cold_high   0.474 dB                        0.119 dB

Eleven pairs would leave 0.251 dB at tt. A pass then takes 1532 clocks and 73 averages of 20 us,
about 1.49 ms at 50 MHz, against 143 us with one pair. The transistor infer and chip benches
co-simulate lna_seq_cosim, which keeps one pair, because their transients carry no device noise and
twelve equal pairs would only lengthen a run of about 11 minutes.

**TEST_EN without a clock.** TEST_EN low gates every control output to normal mode at once, but the
state register returns to NORMAL only on the next clock edge. A tester that drops and raises
TEST_EN again without a clock in between resumes the pass where it stopped, so the tester must give
at least one CLK edge with TEST_EN low between passes (the sequencer's testbench gives three). The
datasheet states this.

Inferred gain and the bond wire
-------------------------------

With the tone injected through C_T and the reference on the test node, G_inf/S21 =
jwC_T(50 ohm + jwL_bond)/2. The infer_bond bench takes ``20 log |V(rf_out)/V(tnode)|`` less S21 at
4 GHz from an AC run in the output-detector state, at the given wire and at the bench's 2 nH, and
compares the difference with ``20 log10(|50 + jwL_bond| / |50 + jw 2 nH|)``. ``make infer-bond``
(``signoff sim ... infer_bond``) on commit 02eef39, with the three drawn cells extracted, gave, in
dB:

.. code-block:: text

    corner        wire    simulated  closed form  path less S21 at 2 nH
    tt            1.5 nH  -1.091     -1.078       -20.34
    tt            2.5 nH  +1.091     +1.081
    ss_hot        1.5 nH  -1.099     -1.078       -19.19
    ss_hot        2.5 nH  +1.098     +1.081
    ss_cold       1.5 nH  -1.099     -1.078       -19.20
    ss_cold       2.5 nH  +1.097     +1.081
    ff_cold       1.5 nH  -1.084     -1.078       -21.55
    ff_cold       2.5 nH  +1.086     +1.081
    ff_cold_high  1.5 nH  -1.095     -1.078       -19.20
    ff_cold_high  2.5 nH  +1.094     +1.081

The last column is the simulated path at the given wire less its bond term. The closed form holds
to 0.02 dB at every corner, so the wire term is a method limit that the datasheet states (about
+-1.08 dB over 1.5 to 2.5 nH) rather than an error of the circuit. The schematic run of the same
bench, on the tree that became commit 8eaa524, agreed with these figures to 0.01 dB in the bond
term.

The confirming infer transient at 2.5 nH and ss_cold (the second half of ``make infer-bond``), on
commit 02eef39 with the extracted cells, gave gain_error_db = 2.232 dB (G_inf 18.143 dB against
S21 15.911 dB). At 2 nH the same corner gives 1.224 dB in the CI run of commit 780735b, so the wire
moved the error by 1.008 dB, against 1.097 dB from the AC run. The 0.09 dB between them is the
transient readings' own error at a larger output step. With a 2.5 nH wire the bench misses the
2 dB bar of the inferred gain at ss_cold, which is the method limit above on top of C_T's spread,
not a fault of the circuit. The specification's gain_inferred row is held with the bench's 2 nH
wire, and the datasheet gives the correction for other wires.

The terms of the inferred-gain error per corner follow. C_T's term is the path less S21 at 2 nH
against tt from the table above. The node term cancels by construction. The detector term is what
is left of the gain error after C_T's term. infer.tcl prints the size of the error (CI run of
commit 780735b on the extracted core), and the table gives it the sign of C_T's term, which is
an assumption that holds while the rest stays below C_T's term.

.. code-block:: text

    corner        gain error  C_T term  detectors and the rest
    tt            0.000       0         0 (calibration point)
    ss_hot        +1.197      +1.15     +0.05
    ss_cold       +1.224      +1.14     +0.08
    ff_cold       -1.278      -1.21     -0.07
    ff_cold_high  +1.001      +1.14     -0.14

Drawn core
----------

**MIM units.** The kit's MIM generator clips w and l above 30 um with only a message on stderr.
C_S is four units of 25.4 um (5222 fF against 5233 fF for one 51 um plate), C_F and C_B four units
of 15.4 um (1934 and 1938 fF against 1941 and 1942 fF), and the xschem leaves repeat the units.

**Stage 2 unstable once drawn.** With the first drawn lna_stage2 the amplifier's K fell to -6.9 at
tt and -9.6 at ss_hot, with ``|S22|`` above 1 from 13.8 GHz. The generator's full-length metal strips on
M3's interleaved drains and sources put 32 fF across M3, and a common-gate device with drain-source
capacitance shows a negative conductance at its drain that grows with frequency. M3's metal now
covers only the outer 40 % of each finger, drains at the top and sources at the bottom, which took
the coupling to 13.8 fF. Layout alone still left K at -0.1 at ss_hot, so RCB, a 96 ohm poly
resistor in series with C_B, damps the cascode gate above the band at about 0.1 dB of in-band gain.
K is now 10.9 or more at every corner. The schematic had hidden this: the kit's model gives each
instance a fixed body resistance, so a 32-finger device drawn as one instance gets far more drain
junction loss than the extracted netlist with one instance a finger.

**Match recentred with L_G.** Drawing stage 1 added 73 fF of wiring on g1 and took S11 at ss_hot
with 2 nH from -9.9 to -8.41 dB (2.5 nH at ss_hot: -7.16 dB). Sweeping L_G on the extracted core
gave, for S11 worst over the band at ss_hot with 2 nH and the worst of the 1.5 and 2.5 nH cases over
the four corners: 6.5 nH -8.41 / -7.16 dB, 5.5 nH -9.84 / -7.86 dB, 5.0 nH -9.92 / -8.15 dB,
4.7 nH -9.40 / -8.33 dB. L_G is 5.0 nH. R_F, R_L and C_L are unchanged.

**M1's C_gd grew by 13 %.** The extracted C_gd of M1 is 84.5 fF against 74.7 fF on the schematic
at tt, 5.8 fF of it wiring between g1 and d1, mostly the generator's met1 strips beside the gate
fingers. The match and gain rows still hold with margin, so the strips were left.

**MIM plates counted twice in the extraction.** Magic's extraction adds about 0.1 fF/um2 of
metal 3 to metal 4 capacitance under each MIM plate on top of the kit's MIM model, about +5 % on
C_S, C_F and C_T. The MIM top plate sits between those two metals, so this is probably counted
twice. Every extracted figure carries it, and K_cal, taken at tt on the extracted core, absorbs it
for the inferred gain.

Sequencer logic
---------------

**Reset test.** ``signoff sim signoff/dobra_lna.toml seq_reset`` runs lna_seq in Icarus twice, on
the RTL and on the stock flow's synthesised netlist with the kit's cell models. In the first case
every register starts unknown, reset is asserted before the first clock and one full pass follows.
In the second, RST_N stays high and TEST_EN stays low for 32 clocks. Every output is read on every
clock, and an x or z on any bit counts. Scratch copies of lna_seq.sv with one output undriven, or
with the state register left out of the reset, gave 20036 and 200054 unknowns. A copy that left
``done`` out of the reset stopped the RTL pass from starting at all, which the script reports as a
failure with no figure. Leaving ``tone`` or ``count`` out of the reset is not caught, and need not
be, because NORMAL clears both before any output uses them.

**Unknown tone bit in the netlist.** After a power-up without reset, the synthesised netlist keeps
``tone`` unknown for the whole of a later pass in a four-state simulation. Its next state while
TEST_EN is low is NOT(tone OR NOT tone), which is 0 on silicon but stays x in Icarus. The RTL clears
it through the case default on the first clock. The reset test therefore judges the no-reset case
only while TEST_EN is low, which is the case the specification asks for. A gate-level bench that
starts a pass without a reset will see the x.

**Stock flow.** scripts/flow.tcl runs OpenROAD-flow-scripts on lna_seq for sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, which bracket VDDD and the temperature
range, the tester's 50 MHz clock, a 5 % derate on cells and nets, and input and output budgets of
6 ns. The worst setup path runs from TEST_EN to READY at the slow corner, and the worst hold path is
the reset synchroniser at the fast corner. The flow takes about 80 s on two cores.

Real-number model
-----------------

model/dobra_lna.sv runs the RF path as a sampled waveform at 5 ps and the test path as an envelope
at 1 ns. The model bench (scripts/model.tcl) fits each stage over 1 to 10 GHz as four poles, four
zeros and a gain, and the RF_IN admittance as a fifth-order ratio, so the model gives S21 at any
bond wire. The noise figure, IIP3 and the test path come from block runs at the same corner. The
whole core's S21 at 4 GHz is simulated in a separate deck and only compared against, never fitted.

**Test path offset.** The first model bench (commit 7fee7b0 on the model branch) left the model
0.68 dB off its own gain in the sequencer's testbench. The bench now fits an effective C_T from the
test-mode coupling rather than taking the drawn 100 fF: 106 fF at tt, 92 fF at the low cap corner
and 121 fF at the high one. The tt figure is about 6 % above the drawn plate, close to the extra
capacitance under the plate noted under Drawn core. A residual of about 0.14 dB remains at tt,
because the model's output step is 0.650 mV against the transistors' 0.669 mV in the infer bench.
The sequencer's testbench allows 0.2 dB between the model's inferred and own gain, and its run with
model commit 75cc9fd met it with 0.174 dB.

**Noise.** The model's RF noise is a white source at the pin, set from the noise figure at 4 GHz,
so away from 4 GHz its noise figure follows only the input network. The detector reading noise is a
flicker and white source sized from the detector_noise densities at tt, and is not refitted per
corner.

**The detector_noise bench's two densities.** The densities of ATEST with the output and with the
reference detector selected agree to about 12 digits at low frequency. The two followers are matched
and share vbd and vbn, whose flicker noise dominates, so this is expected. The columns part above
about 1 MHz, where the reference follower sees the test node's 50 ohm and the output follower sees
RF_OUT, which shows that the second analysis did see the changed selection.

**Records.** ``make model-records`` on commit b22364f gave P1dB of -15.4 to -19.1 dBm over the five
corners and the model's inferred gain against S21 at 1.5, 2 and 2.5 nH. Both tables are in the
datasheet under Real-number model. The model's noise figure off 4 GHz wanders by a few tenths of a
dB from one 0.5 GHz step to the next, because the white source at the pin does not follow the
input network's noise match. The datasheet says so and points to the transistors' curve.

Drawn bias
----------

lna_bias is drawn by ``layout/lna_bias.tcl`` in 167 by 118.6 um. The seven pfet mirrors on vp
(MPA, MPB, MP1, MP2, MPC, MPM, MPQ) are one generated row of 74 fingers of 4 by 1 um: a dummy at
each end and 36 units of two fingers around one drain strip, mirrored about the centre, with MPB
beside MP1's odd unit. MPF and MPFX form a second row of the same kind (MPF at six units placed
symmetrically), shifted by one strip so that its drain stubs pass down over the first row's
sources. Both rows share one well, with the taps and the vdda bar between them. Below them a
band of metal3 buses carries every net that joins parts, and the device row underneath holds the
nfets, the resistor strips and the small pfets, each reaching its bus on a metal2 stub. MR1 is one
5 by 0.15 um finger, generated as M1's fingers are, with its gate contacted at the top as M1's odd
fingers are. MQ has a dummy finger at each end. The vb1 bypass (six plates) fills the top left,
vb2's two plates and CD sit to its right, and a substrate ring on vss runs round the cell.

The ports face the RF row on the top edge, except lna_off:

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - x (um)
   * - vss
     - metal3, rail down the left side
     - top
     - 0 to 3
   * - vb1
     - metal4, CB1's top-plate bar
     - top
     - 8 to 10
   * - vb2
     - metal4, CB2's top-plate bar
     - top
     - 108 to 110
   * - vbc
     - metal3
     - top
     - 129.25 to 130.75
   * - vbd
     - metal4, CD's top-plate bar
     - top
     - 140 to 142
   * - vbn
     - metal3
     - top
     - 150.75 to 152.25
   * - vmon
     - metal3
     - top
     - 155.25 to 156.75
   * - vdda
     - metal3, rail down the right side
     - top
     - 164 to 167
   * - lna_off
     - metal3
     - bottom
     - 68.75 to 70.25

Every wire load left in ``spice/lna_core.spice`` runs between cells, so none was removed when the
bias was drawn.

**Long resistors as strips.** Each strip of res_high_po_0p35 brings its own heads, which the kit's
model counts as about 0.97 um of body each. RPN, RPD, RZ and RV are therefore series strips of one
length each, a little shorter in sum than the single strip they replace, and the schematic repeats
the strips:

.. code-block:: text

    resistor  was       strips  strip length  resistance at tt, before and after
    RPN       141 um    7       19.31 um      141.25 / 141.23 kohm
    RPD       98 um     5       18.82 um      98.47 / 98.44 kohm
    RZ        95 um     5       18.22 um      95.48 / 95.46 kohm
    RV        39 um     2       19.01 um      39.77 / 39.75 kohm

The resistances are the voltage across each chain over its current at the operating point of the
runs below. The bias_op bench at tt on the schematics
(``signoff sim CONFIG bias_op --corner tt --schematic --samples 0`` with CONFIG the sign-off
configuration plus the bias_op bench, as ``scripts/crossings.tcl`` writes it), on commit df02baa
with ``xschem/lna_bias.sch`` of commit 0f13894 (one strip each) and as committed (strips), gave:

.. code-block:: text

                     one strip   strips
    i_m1_ma          7.8979      7.8974
    i_m2_ma          4.8447      4.8447
    i_ref_ua         9.5892      9.5892
    i_hold_ua        9.2899      9.2925
    v_hold           0.36094     0.36082
    vbd_v            0.83378     0.83383
    vbn_v            0.80387     0.80388
    headroom_min_mv  180.70      180.58

**Stage currents with the drawn bias.** bias_op names devices inside the cells, which the
extracted netlists renumber, so it runs on schematics only. The stage_currents bench joins the
stages and the bias as lna_core does, with a 0 V source between each stage's vss pin and ground.
M1 and M2 are the only devices with a DC path to those pins, so the sources read their currents
from any netlist. The L_D branch would miss the sixth of M1's current that R_L carries.
``signoff sim signoff/dobra_lna.toml stage_currents --corner tt,ss_hot,ss_cold,ff_cold,ff_cold_high``
on commit df02baa, with every drawn cell extracted, gave in mA (the schematic-bias columns come from
the same bench with the configuration of commit 0f13894, where lna_bias was still a schematic):

.. code-block:: text

    corner         M1 drawn  against tt  M2 drawn  bias current  M1 schematic bias  M2 schematic bias
    tt             7.888      0 %        4.841     0.557         8.148              5.011
    ss_hot         7.201     -8.7 %      4.879     0.522         7.529              5.151
    ss_cold        6.351    -19.5 %      3.721     0.436         6.691              3.948
    ff_cold        8.502     +7.8 %      5.254     0.583         8.729              5.274
    ff_cold_high   5.986    -24.1 %      3.729     0.402         6.098              3.712

The six mismatch samples at tt (``--corner tt --samples 6``, same commit) gave:

.. code-block:: text

    sample   1      2      3      4      5      6      sigma
    M1 (mA)  7.041  7.806  8.360  8.576  7.804  8.307  0.557
    M2 (mA)  3.946  4.861  4.537  5.583  5.088  5.238  0.576

M2 spreads by 12 % (one sigma) over the samples because its replica MR2 is a single 1.35 by
0.15 um finger. The schematic bias gave 0.61 mA over its own six samples, so drawing did not cause
it, and the rows have held with it; a larger replica pair would cut it.

**Replica source resistance.** With the drawn bias M1 runs 3.2 % lower at tt than with the
schematic bias (7.89 against 8.15 mA), and M2 3.4 % lower. The kit's nfet adds a source and drain
resistance of nrs (or nrd) squares of its diffusion sheet. The xschem symbol sets nrs to 0.29/W,
while the extraction leaves the kit's default of 0.14/w, so the schematic MR1 had twice the
source resistance of each extracted finger of M1 and put vb1 about 4 mV higher. MR2 and MR3 lost
the same resistance, hence M2's shift. The same
schematic with MR1's nrd and nrs at 0.14/W gave 7.93 mA in the lna_bias row's bench (tt), against
7.91 mA drawn, so drawn MR1 and M1 now match finger for finger.

**Gate via over a source strip.** The first DRC run of the drawn bias gave two metal1 spacing
errors of 0.085 um, where the via on the gate bars of MNB and MQ sat over the end of the source
strip below. The via moved up by 0.1 um.

**A helper named port.** A Tcl helper called ``port`` hid Magic's own ``port`` command, so the
``port make`` inside it called the helper again and the script stopped. The helper is now ``pin``.

**Bias faults drawn as well as entered.** Since lna_bias is simulated from its layout, the two
bias faults patch both the schematic and the layout script and are rebuilt by ``make build``.
Each was applied to a copy of the tree of commit a4c0ec9 (``patch -p1``, ``make build``). The
stage-2 mirror fault gave a worst in-band S21 of 5.94 dB at tt and 2.87 dB at ss_hot
(``signoff sim signoff/dobra_lna.toml sp --corner tt,ss_hot``), against 14.96 and 13.32 dB without
it. The start-up fault gave a chip gain of -63.0 dB at tt and -63.8 dB at ss_cold
(``signoff sim signoff/dobra_lna.toml chip --corner tt,ss_cold``), against 16.11 and 15.31 dB.
The layout fault of the bias's own configuration puts MPM's drains on vbc, and LVS catches it.

Gain tracking of the production test
------------------------------------

**Feed-through from the test node into the output detector.** With the gain lowered by a load at d2
the inferred gain read high, by 0.21 dB at an S21 of 12.5 dB and by 1.19 dB at 4.8 dB (tt), and the
LNA-off step was 7 uV at tt and 26 uV at ss_cold against 3 uV on the schematic. The first det_pair
ran the met1 spines of ref_gate and out_gate side by side at 1 um pitch, with the two gate tracks
of the follower row, the two coupling-capacitor exits and the two resistor taps also in adjacent
pairs. At the floor the tone on ref_gate then reached out_gate with a third of the output
detector's own signal. The cell is now routed in two groups. The reference nets take the first
spines and the output nets the last, with a vss spine between them over the whole height. The two
gates leave the follower row on opposite sides, a vss track lies between every pair of exits, the
resistors tap the gates at their outer ends, the followers carry vdda on their outer stripes so
that a gate loop never faces the other detector's source, and the tail devices alternate in
orientation so that where A meets B two tail nets face each other. The couplings below are the
``Cw`` entries of build/extracted/det_pair.spice after ``make build``, on commit 0f13894 (before)
and on the commit that carries this entry (after), in fF:

.. list-table::
   :header-rows: 1

   * - Nets
     - Before
     - After
   * - ref_gate, out_gate
     - 11.890
     - 0.483
   * - ref_gate, out_det
     - 2.622
     - 0.450
   * - ref_det, out_det
     - 13.548
     - 0.932
   * - ref_det, out_gate
     - 0.572
     - 0.533
   * - ref_det, out_tail
     - 1.093
     - 0.258
   * - ref_in, out_gate
     - 0.274
     - 0.274
   * - ref_in, out_in
     - 0.297
     - 0.297
   * - ref_gate, out_in
     - 0.182
     - 0.177
   * - ref_tail, out_det
     - 6.355
     - 0.367
   * - ref_tail, out_tail
     - 12.128
     - 1.684

Every coupling from ref_in, ref_gate and ref_det into an output-detector net is now under 1 fF.
ref_tail and out_tail face each other where the tail units meet, which we chose because both sit
one switch above VSS and carry no tone. A met4 screen between the two hold capacitors was tried and
changed no figure, so it was left out. ``signoff run signoff/det_pair.toml -j 2`` ends SIGNOFF PASS
(step ratio 0.029 to 0.034 dB over its three corners), and the planted source-strap slip was moved
to the new track table.

**Calibration point moved with the repair.** On commit 1aa02df the typical infer bench read a
reference step of 1.6224 mV and an output step of 0.6418 mV (1.6475 and 0.6686 mV before), and an
LNA-off step of 4.1 uV (7 uV before). The feed-through had added about 4 % to the output step at
full gain, so with the old K_cal the inferred gain now read 0.115 dB low at tt. ``make calibrate``
on that commit gave K_cal = 20.3399 dB (20.2251 dB before).

**A bench that lowers the gain.** The infer bench measures only healthy dies (13.6 to 18.4 dB of
S21), so the infer_track bench runs the same test with the gain brought down to about 8 dB by the
mixer load at RF_OUT, which is the bench's own resistor and never part of the product. The deck
first finds the load with two AC runs in normal mode (50 and 25 ohm): the output is then a Norton
source into the load's conductance, and a third AC run at the conductance that gives the target S21
lands on it to 0.001 dB. The transient then drives the core's controls through the kit's buffers
with the sequencer's timing (BIAS_MON, then REF, OUT and OFF, each a 40 ns discharge and two halves
of 400 ns), and S21 comes from a -40 dBm probe tone in normal mode as in the infer bench. Because
no co-simulation runs, the AC runs and the transient can share one deck. At tt with the load left
at 50 ohm the bench gave a gain error of 0.012 dB against 0.000 dB from the infer bench, with the
reference step 0.15 % and the output step 0.5 % off the infer bench's.

``signoff sim signoff/dobra_lna.toml infer_track --corner C`` on commit 6ae4c90, with the
calibration of commit 32f3ba9:

.. code-block:: text

    corner        load    S21     G_inf   error   ref step   out step   LNA-off step   CPU
    tt            13.1    7.971   8.084   +0.113  1.6156 mV  96.1 uV    2.2 uV         4.8 min
    ss_hot        16.9    7.989   9.120   +1.131  1.3322 mV  100.6 uV   0.6 uV         4.1 min
    ss_cold       14.8    7.976   9.291   +1.315  1.9417 mV  152.5 uV   6.4 uV         4.4 min
    ff_cold        9.3    7.967   7.056   -0.911  2.0683 mV  97.1 uV    5.1 uV         4.3 min
    ff_cold_high  11.9    7.969   9.267   +1.298  2.3303 mV  182.0 uV   6.6 uV         4.0 min

The load is in ohm and S21, G_inf and the error in dB. The row gain_inferred_floor (at most 2 dB)
is met at every corner. Most of each error is C_T's own term at the capacitor corners (about
+1.14 dB with cap high and -1.21 dB with cap low, see "Inferred gain and the bond wire"), which the
row allows for. The LNA-off step is 2 to 7 % of the output step at this gain. Before the repair it
was 7 uV at tt and 26 uV at ss_cold with the gain at its full value.

**The first bench ran at a 10 ps step throughout.** Given ``tran 10p`` with no step limit, ngspice
caps the step at the print step, so the tone-off halves took as many points as the tone-on halves
(about 100 a nanosecond). A 100 ps limit, as in the infer bench, took the typical run from 317 to
290 s and left every reading within 0.1 uV. The tone-on halves keep the 4 GHz tone at about 5 ps a
point and set the run time.

**Reference window from the detectors' square law.** infer.tcl refused a reference step outside 1 to
4 mV, while the corners give 1.33 to 2.35 mV at -25 dBm, so a tester whose tone was 1.4 dB low was
refused at ss_hot and one 2.3 dB high at ff_cold_high. The tone_level bench steps the tone from
-37 to -13 dBm with both detectors on and the LNA at full gain, which gives the output detector its
largest signal, and reads the two hold nodes. Through ATEST the same steps read within 0.2 uV.
``signoff sim signoff/dobra_lna.toml tone_level --corner C`` (what ``make tone-level`` runs) on
commit 2171c65 gave:

.. code-block:: text

    corner        ref step at -25 dBm   ratio spread, -37 to -22 dBm   ratio 0.1 dB off its -25 dBm value
    tt            1.626 mV              0.028 dB                       -17.3 dBm, ref step 9.1 mV
    ss_hot        1.338 mV              0.008 dB                       -14.7 dBm, ref step 13.7 mV
    ss_cold       1.954 mV              0.049 dB                       -18.8 dBm, ref step 7.9 mV
    ff_cold       2.095 mV              0.051 dB                       -18.2 dBm, ref step 9.5 mV
    ff_cold_high  2.353 mV              0.036 dB                       -16.4 dBm, ref step 15.5 mV

Above the square-law range the reference detector compresses first and the gain reads high. The
window now ends at 7.5 mV, under the 7.9 mV of ss_cold. Below, the ratio holds to the last level
run, so the lower end is set by noise: with 12 pairs the reference step carries about 4.7 uV of
reading noise at worst (detector_noise bench), which is 0.1 dB of gain at 3 sigma for a 0.6 mV step.
A missing, late or stuck tone leaves a few microvolts and is still refused. With the window at 0.6
to 7.5 mV the tone may lie 3.4 dB under and 5.0 dB over -25 dBm. Dies near the 7 dB floor need more
than that, because the floor rule asks their output step to clear the LNA-off step by 50 uV, which
a die at 7 dB does only for a reference step of about 1.1 mV. K_cal was not taken again for this,
since the calibration point did not move.

**The first tone sweep ran at reltol 1e-3.** ``reset`` after ``alterparam`` takes the options back
to the deck's, so the levels after the first ran with SPARSE and the default tolerance. The ratio
came out 0.65 dB off the infer bench's and seemed to rise by 0.23 dB towards -37 dBm. The options
are now given again after each reset. The tone-off level is read in the run 150 to 200 ns after the
start and not in its first nanoseconds, where the hold nodes still move by a few microvolts from the
operating point.

**LNA-off step taken off the output step, measured and not taken.** At tt and at ss_cold the
output step at low gain was too large by about as much as the LNA-off step (2.2 and 6.5 uV), so a
gain taken from dV_out - dV_off was tried. Both formulas were compared on the same readings, each
with its own K_cal from the typical infer bench (20.3399 dB for the plain ratio, 20.3677 dB with the
LNA-off step taken off). The readings are those of ``make infer-track`` on commit 2171c65, the 8 dB
runs of the row and ``signoff sim signoff/dobra_lna.toml infer_track --corner ff_cold --at
s21_target=14,17`` on the same commit, in dB:

.. code-block:: text

    corner        S21      plain    LNA-off step taken off
    tt            16.999   -0.014   +0.001
    tt            13.985   +0.002   +0.004
    tt            10.977   +0.047   +0.024
    tt             7.971   +0.113   +0.040
    tt             4.968   +0.245   +0.076
    ss_cold       16.997   +1.099   +1.102
    ss_cold       13.987   +1.140   +1.119
    ss_cold       10.981   +1.202   +1.134
    ss_cold        7.976   +1.315   +1.157
    ss_cold        4.974   +1.518   +1.178
    ff_cold       16.990   -1.196   -1.199
    ff_cold       13.979   -1.143   -1.176
    ff_cold        7.967   -0.911   -1.118
    ss_hot         7.989   +1.131   +1.133
    ff_cold_high   7.969   +1.298   +1.165

The drift from 17 to 5 dB fell from 0.26 to 0.08 dB at tt and from 0.42 to 0.08 dB at ss_cold, and
from 17 to 8 dB at ff_cold from 0.29 to 0.08 dB. What is left is mostly C_T's corner term, which
does not depend on the gain. At ff_cold the error at 8 dB grows in size, from 0.91 to 1.12 dB,
because the drift had partly offset C_T's negative term there. The largest error at 8 dB over the
five corners fell from 1.32 to 1.17 dB. infer.tcl keeps the plain ratio all the same, because the
specification defines the inferred gain as ten times the log of the output step over the reference
step plus K_cal, and the locked rows judge that figure. With the repaired det_pair the plain ratio
already holds the row at every corner with 0.7 dB to spare. The LNA-off step stays a reading of its
own, used by the floor rule and printed by infer.tcl (off_step_mv), and a tester may log it.

**Tracking from 5 to 17 dB.** ``make infer-track`` on commit 533e229 (20 minutes on two cores)
sweeps the mixer load at tt and ss_cold. The G_inf and error columns below were computed with the
LNA-off step taken off and K_cal = 20.3677 dB; the plain ratio's errors for the same readings are
in the table above.

.. code-block:: text

    corner   target  load_ohm  S21     G_inf   error   ref step   out step   LNA-off step  infer.tcl
    tt        5.0     8.92     4.968   5.044   +0.076  1.6150 mV  49.6 uV    2.2 uV        refused: no gain
    tt        8.0    13.14     7.971   8.011   +0.040  1.6156 mV  96.1 uV    2.2 uV
    tt       11.0    19.89    10.977  11.000   +0.024  1.6165 mV  189.2 uV   2.2 uV
    tt       14.0    31.87    13.985  13.989   +0.004  1.6179 mV  374.7 uV   2.2 uV
    tt       17.0    58.77    16.999  17.000   +0.001  1.6205 mV  748.4 uV   2.2 uV
    ss_cold   5.0    10.07     4.974   6.152   +1.178  1.9404 mV  80.0 uV    6.5 uV
    ss_cold   8.0    14.78     7.976   9.132   +1.157  1.9417 mV  152.5 uV   6.4 uV
    ss_cold  11.0    22.27    10.981  12.115   +1.134  1.9440 mV  297.2 uV   6.5 uV
    ss_cold  14.0    35.41    13.987  15.106   +1.119  1.9482 mV  586.6 uV   6.6 uV
    ss_cold  17.0    64.25    16.997  18.099   +1.102  1.9569 mV  1167.3 uV  6.6 uV

S21, G_inf and the error are in dB. Over 12 dB of S21 this error moves by 0.075 dB at tt and 0.076
dB at ss_cold, and the plain ratio's by 0.26 and 0.42 dB. C_T's corner term sets the level at
ss_cold. At 5 dB and tt the output step no longer clears the LNA-off step by 50 uV, so infer.tcl
refuses the die as no gain, which fails it as a die under the floor must be failed. The table still
gives its gain.

**CPU time of the row.** ``signoff sim signoff/dobra_lna.toml infer_track --corner C`` on commit
efd4f38 took 250 to 280 s of one core a corner, about 22 minutes for the five corners, against about
6.5 minutes for each run of the infer bench. On the whole core's extraction the five runs took 320
to 425 s each in CI, and signoff starts them last, after every row of the specification, so they ran
on their own at the end of the spec group (see "The whole core in sign-off"). The bench's tester
then turned its tone on 170 ns into each tone-on half, the latest that the test allows, and off 35
ns into the next half, which took a third of the 4 GHz tone out of the run (the tone now comes 80 ns
before READY, see "Infer runs against the bench's time limit"). ``signoff sim signoff/dobra_lna.toml
infer_track --corner tt,ss_cold`` with the bench of commit e0b9a79 took 252 s for the two runs side
by side, and moved gain_error_db from 0.1222 to 0.1266 dB (tt) and from 1.2626 to 1.2680 dB
(ss_cold) against the CI run of commit 18127ad.

Whole core drawn
----------------

The single benches below ran on the flat extraction of the whole core (``signoff sim
signoff/dobra_lna.toml BENCH --corner CORNER``, commit df463ec). The netlist of each run holds
lna_top as the project extracted it (with the kit's buffers in the chip and detector benches) and
no leaf netlist, so no block of the core was simulated from its schematic. None of these is a
whole sign-off run.

.. code-block:: text

    bench     corner   figures
    sp        tt       S21 min 14.95 dB, S11 -12.13 dB (2 nH), -9.86 dB worst of 1.5 and 2.5 nH,
                       K min 23.1, S12 max -62.8 dB
    sp        ss_hot   S21 min 13.15 dB, S11 -9.93 dB (2 nH), -8.76 dB worst of 1.5 and 2.5 nH,
                       K min 27.1, S12 max -63.1 dB
    noise     tt       NF max 3.55 dB (at 3.1 GHz)
    chip      tt       gain 16.04 dB
    detector  tt       settling 39.9 ns (output), 45.3 ns (reference)
    model     tt       s21_error_db 0.0066 dB

**Bias monitor gate past its levels.** The first on-resistance bench of atest_mux swept the bias
monitor's gate up to 0.7 V and read 329 ohm at ss_cold, over the 300 ohm that the mux is sized for.
VMON never sits there at ss_cold. Its operating point on the schematic bias was 0.45 V at ss_cold,
0.47 V at ff_cold, 0.58 V at tt and 0.66 V at ss_hot (a scratch operating-point deck under
``signoff sim``). The bench now sweeps the bias gate over 0.4 to 0.65 V and the detector gates over
0.1 to 0.4 V, and ``signoff run signoff/atest_mux.toml`` gives 229 ohm at worst (ss_cold, 0.65 V).
The gate stays 12 um wide, because VMON leaves the bias block through 7.5 kohm and is read at DC.

**Notches beside device strips.** The first atest_mux script joined the inverters' source and drain
strips with jogs shorter than the strips, which left 0.04 to 0.12 um gaps of met1 beside them, and
its via runs ended flush with their met2. The jogs now cover the whole strip and every via run has
0.1 um of metal past its ends.

**Children read as empty.** The first top-cell script saved each child's layout to a scratch
folder with ``save lna_top_ports/CELL.mag`` to read its labels. Magic took the path as the cell's
new name, so the later ``getcell`` found no cell of the old name and placed empty boxes. The
script now sets the child's file path with ``cellname filepath`` and saves under its own name.

**ref_det shorted to vss.** The first route left det_pair's ref_det label eastward on metal2 at
the label's height, where det_pair's own vss shield track runs 0.2 um above, and LVS found ref_det
and out_det merged into vss (one hold capacitor fewer, both mux inputs on vss). ref_det now follows
its spine down to the free band between the vss and ref_det labels before it crosses the other
spines.

**tnode beside g1 in the channel.** With a 1 um vss strip on metal4 between tnode's channel run
(metal3) and g1's run (metal5), 6.5 um apart, the wiring still added 0.5 fF between tnode and g1
(extraction of the top cell less that of the five cells). Magic places 0.3 fF of it on the channel
run. A 5.5 um metal4 strip now covers tnode's run and the tie row beside it, a vss plate covers the
one crossing in the left margin, and the added coupling is 0.19 fF.

**Bias lines side by side.** vbd, vbn and vmon first ran round det_pair at 1.5 um pitch, which
added 12 fF between vbd and vbn and 12 fF between vbn and vmon. At 3 um pitch the additions are
6.5 fF each.

**Stage currents in one extraction.** The stage_currents bench read M1 and M2 in each stage's own
vss pin, which the top cell joins into one net, and it instantiated the leaf cells, which the
sign-off configuration no longer lists. It now reads the core: L_2 carries M2's current, and M1's
is L_D's current plus R_L's, the voltage across L_D over a kit resistor of R_L's size measured in
the same run. ``signoff sim signoff/dobra_lna.toml stage_currents --corner tt`` on the extraction
of commit df463ec gave 7.888 mA and 4.841 mA, as the per-stage vss returns had given on the cells
extracted one by one.

**Inductor model included twice.** ``signoff/lna_top.toml`` first listed ``spice/ind_q8.spice``
in its spice includes while the bench included it too. ngspice ignored the second subcircuit but
then failed on the parameter line inside it, so the configuration leaves the include to the deck.

**Calibration point of the whole core.** With K_cal from the cells extracted one by one
(20.3399 dB), the infer bench on the whole core's extraction read a gain error of 0.041 dB at tt
(``signoff sim signoff/dobra_lna.toml infer --corner tt --samples 0``, commit 58fcc55: reference
step 1.5639 mV, output step 0.5938 mV, LNA-off step 3.9 uV). ``make calibrate`` on the same commit
gave K_cal = 20.2991 dB. The other corners were not run again.

**The whole core in sign-off.** The CI runs of commits 18127ad (1682 s) and 26d3595 (1619 s on a
slower day) on fresh clones simulated every row on the flat extraction of lna_top and ended SIGNOFF
PASS in all seven configurations. The production test in the run of 26d3595, from the infer and
infer_track benches' printouts:

.. code-block:: text

    corner        infer error   LNA-off step   infer_track S21   error   LNA-off step   load
    tt            0.000 dB      3.9 uV         7.971 dB          0.127   1.9 uV         13.5 ohm
    ss_hot        1.136         2.8            7.981             1.135   0.6            17.7
    ss_cold       1.251         27.9           7.974             1.268   6.2            15.6
    ff_cold       1.162         9.6            7.966             0.866   4.8            9.4
    ff_cold_high  1.157         19.2           7.969             1.320   6.6            12.0

The infer bench's LNA-off step at ss_cold stayed near the 26 uV seen before the det_pair repair,
while the tracking bench reads 6.2 uV at the same corner. Copies of both decks that also measured
RF_OUT in the tone-on half of the LNA-off state (a scratch run at ss_cold on commit 18127ad, not
part of the project) gave 43.9 uV peak to peak into the infer bench's 50 ohm and 18.8 uV into the
tracking bench's 15.6 ohm, with the same 13 mV at RF_IN. So most of that step is the switched-off
amplifier's own output at RF_OUT, which the lower load of the tracking bench cuts, and not coupling
inside det_pair. With the LNA on, that path is part of S21 itself and adds no error.

Low-gain mode: distortion budget
--------------------------------

The gain step has to go ahead of the stage that makes most of the third-order products, so we
measured that first. benches/two_tone_budget.sp drives the two-tone bench's tones (3.99 and
4.01 GHz, -30 dBm each from 50 ohm) into the extracted whole core and reads both tones and both
products at d1, g2, the cascode node and d2 (``signoff sim signoff/dobra_lna.toml two_tone_budget
--corner tt``, commit a5fb54c, layout of 8ee47e9). From the complex amplitudes, the products that a
node only carries from the node before it are those of the earlier node times the fundamental's
gain between the two, and the rest are the stage's own.

.. code-block:: text

    node      tone      product   IIP3 seen at the node
    d1        50.35 mV  28.3 uV   +2.50 dBm
    g2        45.02     25.7      +2.42
    cascode   32.37     64.0      -2.96
    d2        90.70     397.8     -6.43
    rf_out    63.09     277.0     -6.43

    own products, input-referred: stage 1 (rf_in to d1) +2.50 dBm, C_C (d1 to g2) +16.0 dBm,
    stage 2 (g2 to d2) -5.83 dBm; stage 1's products reach d2 within 10 degrees of stage 2's own

At -36 dBm every IIP3 above came out within 0.1 dB, so these are third-order products. Stage 2
dominates. To tell M2's gate from the d2 side we changed only the mixer's resistance (25 and
100 ohm), which moves d2's swing from 80.5 to 105.2 mV (2.3 dB) at the same g2 swing. Products made
by d2's swing would move stage 2's own IIP3 by 2.3 dB, and it moved from -5.80 to -5.76 dBm. So
the products come from M2's gate swing, and the step is a switched capacitive divider at g2 with a
complementary capacitor on d1 (architecture, "A low-gain mode"). Stage 1's +2.5 dBm lies above the
plan's +1.5 dBm line, so -2 dBm in low gain is within reach: a 5.5 dB step lowers stage 2's own
products by 11 dB against the tones at g2, and adding the two stages in phase gives about -1.5 dBm.
The low-gain IIP3 row is therefore a plain row at tt and not a stretch row.

**A plain DFT at the inner nodes.** The first run read 60 uV of product at d1 at both -30 and
-36 dBm. The tones' even-order products shift the bias after the tones start, and that slow drift
leaks into a rectangular DFT at the DC-coupled nodes (RF_OUT, behind C_O, showed clean third-order
products). A Hann window over the 100 ns record removed it; the four frequencies sit two 10 MHz bins
apart, where the window's neighbours have zeros.

Low-gain mode: the divider
--------------------------

In low gain MSW puts C_SW from g2 to VSS, and g2 falls by C_SW against C_C and M2's gate. That
shunt also loads d1 through C_C, by C_C^2 / (2 (C_C + C_g2)) more for a 6 dB step (C_g2, about
0.12 pF, is M2's gate with its wiring). With the old 1 pF C_C that was 0.45 pF, more than the
whole 0.4 pF C_L of the d1 tank, so C_C went down to 0.65 pF (18 um square), which costs about
0.6 dB of high gain. C_D (0.3 pF) is switched onto d1 in high gain by MSD and stands for the
divider's extra load, and C_L is gone from stage 1. On the schematic d1 then saw about the same
capacitance in both modes, and S11 moved by under 0.3 dB between them (the drawn C_D is smaller,
see "Low-gain mode: sign-off"). RHG and RHD hold the switch nodes at VSS when
their switches are off, so neither C_SW nor C_D changes its DC voltage on a gain change and g2
sees only the switches' charge. No gate is switched onto vbc or vb2, so design review finding 15
does not arise here.

Plain ngspice on the schematic (kit models, ``ngbehavior=hsa``), with C_C 18 um square. Sides are
those of the square MIM plates (2 fF/um^2); the third and fourth rows kept a 4 um C_L and were run
at tt, ss_hot and ff_cold_high only.

.. code-block:: text

    C_SW side   C_D side   step at 4 GHz         NF ss_hot high/low
    19.8 um     12.0 um    5.40 to 5.76 dB       4.76 / 6.20 dB
    19.0        11.5       5.22 to 5.52          4.72 / 6.03
    18.5        10.8       5.22 to 5.50          4.71 / 6.01
    17.5        10.4       4.81 to 5.08          4.69 / 5.81

With C_SW 20.5 um, C_D 11.5 um and a 4 um C_L, the two-tone bench's deck gave an IIP3 of -5.0 dBm
in high gain and 0.0 dBm in low gain at tt. We drew C_SW 19.5 um and C_D 12 um first, which missed
on the extraction, and the drawn core holds C_C 20 um, C_SW 21 um, C_D 9.5 um and a 25 um MSW (see
"Low-gain mode: the divider drawn").

The noise figure in low gain is the tension. With g2 taken down, M2's channel noise is 28 % of
the output noise at ss_hot and 3.1 GHz (M1 24 %, the source 29 %), so NF rises by about 1.3 dB
for a 5.5 dB step, and a smaller step that keeps NF at ss_hot under 6 dB misses 5 dB at the
other corners.

Low-gain mode: the model
------------------------

The model carries a second chain for low gain, with both stages, the input admittance, the noise
figure and IIP3 fitted again with gain_lo at VDDD, and GAIN_LO moves the output between the chains
with a 0.7 ns time constant. We refit stage 1 and the input as well as stage 2, because they move
with the divider through C_C and d1's load. On the schematic runs of ``make model-records
MODEL_FLAGS=--schematic`` (commit 4f570d6) the input admittance moved by 0.025 to 0.091 dB between
the gains, against its fit error of 0.002 to 0.007 dB, at every corner. Stage 1 moved by 0.06 to
0.19 dB, more than its fit error at tt (0.139 against 0.133 dB) and ff_cold (0.194 against 0.045 dB)
and less at the other three corners. The figures of those runs are in the datasheet under
Real-number model.

**An unstable pole in the low-gain fit.** The first model bench with both gains stopped at tt on the
schematic, because stage 2's low-gain fit put a real pole at +31.9 (in units of 2 pi GHz), with two
zeros near it, far above the 10 GHz of the points. Fits of three zeros or three poles stayed stable
but left 0.02 dB of error and would have needed another filter structure in the model. The fit now
mirrors a pole on the right to the left, which leaves its magnitude as it was, and fits the
numerator again with the poles held. The fit error became 0.0038 dB and 0.19 degrees. High-gain
fits with no such pole come out as before, and the bench prints how many poles it mirrored (one at
tt in low gain, none elsewhere in those runs).

**Icarus time.** With each chain written as loops over two-dimensional arrays, the model bench's
Icarus run took 53 s a gain instead of the 17 s of the single-chain model. Icarus evaluates
variable array indices slowly, and a short test gave 11.8 s for loops against 2.4 s for the same
sections with constant indices. The sections are now written out with constant indices, the
Gaussian draw is skipped when the RF noise is off, the test-path instance steps its idle RF path
once a microsecond, the run ends at 1610 ns (320 noise segments) instead of 2020 ns, and the two
gains run as two testbenches side by side. Both now take 12.7 s together at tt, and the whole
model bench at tt took 44 s against 51 s for the single-gain bench (both on the schematic, on a
shared machine).

**Two-tone level in low gain.** The low-gain IIP3 from the model bench's short two-tone run at tt
came out at -0.93, -1.36 and -1.61 dBm for tones of -36, -30 and -24 dBm, and reltol 1e-4 moved the
-30 dBm figure by under 0.01 dB. Products at -42 dBm are about 80 dB below the tones and no longer
read cleanly in a 20 ns record. The model takes the -30 dBm figure, the level of the iip3_lo row,
and its cubic term gives one IIP3 at every level.

**gain_lo at 1 V in the sp, noise, two_tone and gain_step decks.** These decks drive gain_lo through
``egain_lo gain_lo gain_lo_bit 0 0 {vddd}``, whose control nodes are both ground, so gain_lo sits at
gain_lo_bit (1 V) rather than at VDDD. The model decks drive it at VDDD. On the schematic the
gain_step deck's low-gain S21 lies 0.010, 0.012 and 0.014 dB above the model bench's at tt,
ss_cold and ff_cold_high (10.164 against 10.154 dB at tt), so the 1 V drive leaves the switches
nearly, but not quite, fully set.

Low-gain mode: control and production test
-------------------------------------------

The GAIN_LO pin reaches the sequencer through a pull-down and a kit buffer like the other pins,
and the sequencer's gain_lo output reaches the core through an output buffer and 10 fF of
estimated wiring. Outside a pass (TEST_EN low, in reset, or in NORMAL after a finished pass) the
output is the pin itself through one multiplexer, so the core follows GAIN_LO at once and without
a clock. During a pass the sequencer owns the gain: high in every state except OUTLO (STATE 5),
which comes after OUT and before OFF and reads the output detector in low gain with the same
discharge, settle and PAIRS repeats as OUT. A pass with one pair grows from 146 to 188 clocks, and
with 12 pairs from 1532 to 2036.

.. list-table::
   :header-rows: 1

   * - STATE
     - State
     - gain_lo
     - ATEST
   * - 0
     - NORMAL
     - GAIN_LO pin
     - open
   * - 1
     - BIAS_MON
     - 0
     - VMON
   * - 2
     - REF
     - 0
     - reference detector
   * - 3
     - OUT
     - 0
     - output detector
   * - 5
     - OUTLO
     - 1
     - output detector
   * - 4
     - OFF
     - 0
     - output detector, LNA off

Codes 6 and 7 still return to NORMAL. In the co-simulation the wrapper carries GAIN_LO as input
bit 3 and gain_lo as output bit 12.

**Sequencer testbench.** The testbench toggles GAIN_LO between clock edges through every pass and
during every 20 us average, and checks after each move that the outputs follow it in normal mode
and ignore it in a pass. Before each of the 43 aborts it sets the pin low or high in turn, so that
gain_lo must drop out of OUTLO at once in some aborts and rise in others. Ten of the aborts fall in
OUTLO, three in the tone-off half and two in the tone-on half of each of the first two pairs. ``make seq`` on commit 17c3545 passed with 2014287 checks and no
failure. From the model's readings (placeholder step of 6 dB) infer.tcl gave 16.2116 dB against
the model's 16.3102 dB in high gain and 10.2798 dB against 10.3102 dB in low gain, a step of
5.9318 dB (gain_lo_sigma_db 0.0998 from the pairs' scatter, tolerance 0.6 dB). With the model
fitted to main's divider (model/dobra_lna.sv of commit 4f570d6, run with ``tclsh scripts/seq.tcl
-model``) the same testbench passed too, with 10.0197 dB against the model's 10.1623 dB and
gain_lo_sigma_db 0.1527. Scratch copies of
lna_seq.sv with one slip each, run in the same testbench:

.. code-block:: text

    slip                                           check failures
    gain_lo follows the pin during a pass          1003503
    gain_lo ignores the pin outside a pass         415
    gain_lo not gated by TEST_EN                   21
    OUTLO read in high gain                        12920

``make seq-reset`` on the same commit read 22517 output-clocks of the RTL and of the netlist with
no unknown (11 outputs unknown at power-up, before reset), and ``make flow`` gave 5.1373 ns of
setup slack, 0.0919 ns of hold slack and no routing violation in 94 s.

**Spare code 5 is a state now.** The first run of the new testbench still forced code 5 into the
state register as a spare code and expected normal outputs, but 5 is OUTLO. The spare-code checks
now force 6 (twice, at different points of the pass) and 7.

**The chip bench's abort moved into OUTLO.** The chip bench drops TEST_EN at 2.8 us to abort the
pass in the LNA-off state, and with OUTLO in the pass that time falls in OUTLO, so its check of
lna_off would have failed the function rows. The abort, the tone and the gain window all move by
the 840 ns of the OUTLO pair (run to 4.34 us), and the bench now also requires that gain_lo rose in
OUTLO and fell again. On the schematic at tt (``signoff sim signoff/dobra_lna.toml chip --corner tt
--schematic``, commit 17c3545) it gave 15.48 dB with both checks passed.

**Infer bench run time.** The 4 GHz tone sets the time step, so the length of the run follows the
time the tone is on. The tester in the infer bench then delayed TONE_REQ by 170 ns on its rising
edge (the latest that the test allows, SETTLE less 150 ns) and by 35 ns on its falling edge, through
an XSPICE buffer on the tester's side. Every reading then came at the latest tone, and each pair
carried 265 ns of tone instead of about 400 ns (see "Infer runs against the bench's time limit" for
the later timing). Before the pass two -40 dBm probe bursts gave S21, in high gain (20 to 80 ns) and
with GAIN_LO high from 80 to 240 ns (burst from 180 ns), each read over its last 30 ns. The run
stops 15 ns after the last READY window. Wall time of ``signoff sim signoff/dobra_lna.toml infer
--corner tt --samples 0`` on this machine with other simulations running beside it:

.. code-block:: text

    deck                                    core                                     wall    CPU
    commit a5fb54c (no OUTLO)               extraction of a5fb54c                    471 s   458 s
    commit 06a0681 (OUTLO, tone at 170 ns)  extraction of a5fb54c, gain_lo ignored   513 s   498 s
    commit 17c3545                          schematic of main's divider              453 s   440 s
    commit 60e9679 (stop 15 ns earlier)     schematic of main's divider              457 s   446 s

The pass grew by 29 % and the run by 9 % on the same extraction. The second row ran in a scratch
copy of the tree whose lna_core took the gain_lo port and left it open, because main's top cell had
no layout for the port yet. On that row gain_error_db moved from 0 to 0.0075 dB, with the reference
step 0.1 % and the output step 0.3 % below those of the old tester timing. The shorter stop is
within the scatter of the wall times.

**Low-gain probe window.** The gain must be settled when the second burst is read. A scratch copy
of the gain_settle bench that printed the 4 GHz level in 2 ns windows from 100 to 158 ns after
GAIN_LO rose stayed within 0.001 dB of its level 260 ns later at tt and ss_cold (schematic), so
the window from 130 to 160 ns after the edge is settled.

**The floor rule in low gain.** At the 7 dB floor the output step at tt is about 77 uV (the tracking
bench's 96 uV at 8 dB). With a 7 dB step the low-gain S21 is about 0 dB, and because the detectors
are square-law the OUTLO step is a fifth of that, about 15 uV. Scaled the same way from the
tracking bench's steps at 8 dB (commit 6ae4c90), a die at the floor with the largest step gives
OUTLO steps of 15 to 29 uV over the five corners against LNA-off steps of 0.6 to 6.6 uV, the least
clearance being about 10 uV at ff_cold. The reading noise with 12 pairs is about 5 uV on one
averaged step. No margin over the LNA-off step can therefore be asked of the low-gain reading
without refusing dies that meet the specification, and 50 uV would refuse every one of them.
infer.tcl takes the low-gain reading when the high-gain reading of the same pass is valid (tone in
every reference pair, output step clearing the LNA-off step by 50 uV) and the mean OUTLO step is
positive, so that it has a logarithm. A dead low-gain path, or a tone that is lost from the OUTLO
pairs but still reads positive, gives a gain step far outside 5 to 7 dB and fails the die on the
step. The feed-through that the LNA-off step shows adds to a small OUTLO step as power, about
10 log10(1 + dV_off / dV_outlo), so at the floor the low-gain figure reads high by up to about
1 dB, which the tester should know.

**Both gains on main's divider.** ``signoff sim signoff/dobra_lna.toml infer --corner C --samples 0
--schematic`` on commit 60e9679, with K_cal = 20.2991 dB from the extraction of commit 2297555
(not taken again, because the divider has no layout yet):

.. code-block:: text

    corner   S21     S21 low  step    G_inf   G_inf low  step inferred  ref step   out step   OUTLO step  LNA-off step
    tt       15.502  10.159   5.343   14.944  9.626      5.318          2.2499 mV  0.6557 mV  0.1927 mV   2.6 uV
    ss_cold  15.330   9.907   5.423   15.993  10.761     5.231          2.6621 mV  0.9876 mV  0.2961 mV   14.1 uV

The errors against S21 (0.56 and 0.66 dB high gain, 0.53 and 0.85 dB low gain) are mostly the
schematic's missing wiring against a K_cal taken on the extraction, and the two gains move
together, as one K_cal for both requires. At ss_cold the low-gain figure reads 0.19 dB further from
S21 than the high-gain one, which is what the 14.1 uV LNA-off step adds to a 0.30 mV OUTLO step.

Low-gain mode: the divider drawn
--------------------------------

lna_stage2 now carries the gain divider in a band above its cascode. C_SW sits right over C_C, and
a metal4 bridge joins the two top plates, so g2 gains no wire of its own. MSW and RHG stand on the
top side of the cascode's guard ring, with MSW's source strap dropped straight onto it, and the
divider runs on metal3 from C_SW's bottom plate into MSW's drain. C_D, MSD and RHD sit at the
band's left end, above the d1 port. d1 climbs to C_D's top plate on metal4, and MSD's source goes
to the C_B sheet through a metal2 run with a row of substrate ties under it. The two decode
inverters stand on the guard ring at the right end, under the gain_lo and vdda ports, and high
reaches MSD along the band's top edge on metal3. The band made lna_stage2 93.1 by 79.9 um and the
core 301.9 by 281.6 um (see Floorplan of the core). Stage 1 lost C_L, so its drain spine now runs
straight up to the d1 port. vb2 lands from metal5 on RB's upper head, since the band covers the
old port on stage 2's top edge. The stage 1 cell bench loads d1 with stage 2's high-gain input
(C_C, C_SW on the open MSW, C_D on the closed MSD), and the stage 2 bench holds gain_lo at 0 V.

The table gives the drawn core at commit ad73b17, from ``signoff sim signoff/dobra_lna.toml sp
--corner tt,ss_hot,ss_cold,ff_cold,ff_cold_high --at gain_lo=0,1 -j 2`` and the same command for
noise, on the flat extraction. The step and S21 at 4 GHz were read from each sp run's
sp_curves.dat (4 GHz is its 157th point). S21 and S11 are in-band extremes, the S11 at 1.5 and
2.5 nH is the worse of the two, and NF is the in-band maximum. Each pair gives high gain first.

.. code-block:: text

    corner        S21 at 4 GHz   step   S21 min        S11, 2 nH       S11, 1.5/2.5 nH  K min  NF
    tt            16.60 10.90    5.71   15.33  9.31    -11.00 -10.41   -8.11 -8.21      18.2   3.52 4.89
    ss_hot        15.51 10.22    5.30   14.17  8.79    -10.64  -8.61   -8.35 -7.18      20.1   4.30 5.83
    ss_cold       16.33 10.30    6.03   15.07  9.08    -10.93  -9.28   -8.31 -7.63      19.6   2.96 4.38
    ff_cold       18.26 12.51    5.76   16.64 10.77     -8.92 -10.80   -6.39 -7.68      21.1   2.62 3.52
    ff_cold_high  18.01 11.67    6.34   16.78 10.61    -10.13 -10.65   -7.30 -8.05      22.1   2.45 3.56

S12 stays under -61.8 dB in both modes. The step runs from 5.30 dB (ss_hot) to 6.34 dB
(ff_cold_high), and it is smallest at ss_hot on purpose, because that is where the low-gain NF is
worst. The tightest margins are that NF (5.83 dB against 6), the high-gain S11 at ff_cold with
2.5 nH (-6.39 dB against -6, it was -8.15 dB before the divider) and the low-gain S11 at ss_hot
with 2 nH (-8.61 dB against -8).

At tt on the same commit, ``signoff sim signoff/dobra_lna.toml two_tone --corner tt --at
gain_lo=0,1`` gave an IIP3 of -6.74 dBm in high gain and -1.17 dBm in low gain.
``two_tone_budget`` at tt (high gain) printed the products at each node. Taking from each node's
products those carried from the previous node at the fundamental's transfer (a scratch
calculation on the printed phasors, not part of the project), stage 1's own IIP3 is +1.51 dBm and
stage 2's own is -6.35 dBm, both referred to the input, for -6.75 dBm in all. Stage 1 now gives
more gain than before the divider, so M2's gate swings further and stage 2's share fell from the
-5.8 dBm of the schematic budget. In high gain at tt, the chip bench read 16.54 dB, the detector
bench 41.5 ns (output) and 45.2 ns (reference), the model bench an s21_error_db of 0.0029 dB and
the infer bench (``--samples 0``) a gain error of 0.0034 dB at an S21 of 16.60 dB. No other corner
of those benches was run.

**First extraction: step and low-gain NF both missed.** With the schematic's sizes drawn (C_C
18 um, C_SW 19.5 um, C_D 12 um, MSW 80 um), the extracted step was 4.95 dB at ss_hot and 5.25 dB
at most, and the low-gain NF at ss_hot was 6.59 dB at 4.8 GHz (the schematic gave 5.90 dB, worst
at 3.1 GHz). Two things set it apart from the schematic. MSW's 80 um drain and the divider's own
plate and wiring (27 fF to vss) sit on g2 through C_SW in high gain. At ss_hot and 4 GHz the
extracted g2 stood 0.35 dB lower against d1 than the schematic's in high gain, and only 0.12 dB
lower in low gain. And d1's drawn parasitics (66 fF to vss) pull stage 1's gain down towards
4.8 GHz, where the low-gain NF peaks. C_D at 12 um also loaded d1 slightly more in high gain than
the divider does in low gain (d1 stood 0.14 dB lower against RF_IN in high gain).
We searched on copies of the extraction with the sizes changed in place (plain ngspice with
signoff's settings in scratch folders, not part of the project), five corners each, with NF at
ss_hot:

.. code-block:: text

    MSW    C_C  C_SW  C_D   step over five corners   low-gain NF, ss_hot   worst S11
    80 um  18   19.5  12    4.95 .. 5.25             6.59                  -9.91 (2 nH)
    80 um  18   19    9     5.21 .. 5.86             6.43                  -8.94 (2 nH)
    80 um  18   17    9     4.31 .. 4.84             5.93                  -8.92 (2 nH)
    80 um  22   19    9     4.44 .. 5.43             6.02                  -9.11 (2 nH)
    20 um  18   22    8.5   5.12 .. 6.80             5.75                  -6.09 (2.5 nH)
    25 um  20   21    9.5   5.14 .. 6.21             5.82                  -6.46 (2.5 nH)

With the 80 um switch no pair of C_SW and C_D that we tried (C_C 18 to 22 um, C_SW 17 to 21 um,
C_D 9 to 12 um) gave a 5 dB step at every corner together with NF under 6 dB. A larger C_C buys
NF for less step than a smaller C_SW does, and a smaller C_D lifts only the high gain, until the
high-gain S11 at ff_cold with 2.5 nH runs out. The narrower switch is what closed it. Its smaller
off capacitance lifts the high gain, and its on-resistance is highest at 85 C, so the step is
smallest at ss_hot. The drawn 25 um switch gave the figures in the table above.

**lna_stage2's own row under its limit.** With C_C at 18 um and the 80 um switch, the gain_4g row
of ``signoff run signoff/lna_stage2.toml`` read 0.34 dB at ss_cold against 0.5 dB (0.27 dB on the
schematic, which missed at tt as well). The smaller C_C and the switch's off capacitance took about
1 dB from d1 to g2. After the retune the row reads 0.98 dB at ss_cold (commit ad73b17).

**high cut at a via.** The first script painted the via2 where high drops from its metal3 track
to MSD's gate as a 0.2 um square. Magic writes no cut into a contact area that small once its
borders are taken off, so LVS found MSD's gate apart from the decode's high net. That via is now
0.32 um on a 0.5 um track.

**Decode wells and wide metal2.** The generator gives each decode pfet its own well, and the two
wells sat 0.09 um apart (nwell.2a). One nwell now covers both. The taps of low and high onto the
switches' gate combs came 0.25 um from source straps over 3 um wide, which need 0.28 um
(met2.3b). They now keep 0.32 um.

Low-gain mode: sign-off
-----------------------

``.ci/run`` on a fresh clone of commit b9b2c16 (empty HOME, 8 cores) exited 0 in 1483 s. The
dobra_lna specification group took 1258 s and its four faults 149 s, and all seven configurations
ended SIGNOFF PASS with 32 of 32 specification items. Every row of the mode was met at every corner
on the flat extraction, and the planted swap of the two switch controls failed the step row. The
run's wall time per bench, summed over its runs (from the run folders' file times):

.. code-block:: text

    bench        runs   total    longest
    infer        11     5314 s   505 s
    detector     5      1189     251
    infer_track  5      962      202
    startup      25     839      72
    chip         5      602      123
    model        5      330      70
    gain_settle  5      253      52
    seq          1      145      145
    power        5      115      27
    two_tone     2      94       48
    flow         1      78       78
    sp, noise, gain_step, seq_reset   48       32       9

The infer runs are still the long pole, in two waves on eight workers. Their tester now turns the
tone on 170 ns after TONE_REQ, which paid for the OUTLO pair (see "Low-gain mode: control and
production test").

**d1 is not held still.** The model bench of that run prints how far stage 1's transfer moves
between the modes, and it moved by 2.2 to 2.8 dB (stage1_lo_shift_db). At 4 GHz d1 stands 1.5 to
2.7 dB lower against RF_IN in low gain, so about 40 % of the step is taken in stage 1, and S11 moves
by up to 2 dB between the modes. The drawn C_D (9.5 um) is smaller than the divider's load on d1,
which the size search of the drawn divider chose for the step and the noise figure. We tried the
balanced complement on copies of the extraction with the sizes changed in place (plain ngspice
with signoff's settings, scratch runs not in the project; C_C 20 um):

.. code-block:: text

    MSW     C_SW  C_D    step over five corners   d1 move    worst S11 2 nH / 2.5 nH   NF low, ss_hot
    25 um   21    9.5    5.30 .. 6.32             1.5..2.7   -8.58 / -6.38             5.85 (drawn)
    25 um   24    12     4.76 .. 6.58             1.2..1.8   -8.29 / -6.98             6.03
    40 um   22    13.5   5.13 .. 5.81             0.2..0.3   -8.94 / -7.68             6.74
    65 um   23    14     5.53 .. 6.02             0.0..0.1   -9.01 / -7.86             7.22

A complement that holds d1 still gives a tight step and more S11 margin, but the low-gain noise
figure at ss_hot goes to 6.7 dB and over. With the narrow switch, its on-resistance at 85 C keeps
the step from growing at ss_hot once C_SW is large. We kept the drawn sizes, which meet every row,
and the datasheet says that d1 and S11 move between the modes.

**The model's low-gain stage 1.** The same stage 1 move is what the model fits worst: stage 1's
low-gain fit error reached 1.32 dB and 20 degrees at ff_cold_high (0.32 to 0.62 dB elsewhere), and
the model's low-gain S21 at 4 GHz stood 0.289 dB from the transistors there, against 0.014 to
0.147 dB at the other corners. The row allows 0.5 dB. The model's parameter defaults were then
written from that run's tt fit (``tclsh scripts/model_defaults.tcl`` on its model_params.txt), so
an unfitted model now has the drawn divider's step.

Infer runs against the bench's time limit
-----------------------------------------

**An infer run timed out.** ``.ci/run`` on a fresh clone of commit 3368720 (empty HOME, 8 cores)
failed: the infer run of mismatch sample 4 at tt had not finished after the bench's 30 minutes, so
gain_inferred_mismatch had no value. The run of commit e1bba89 on the same machine had passed with
that run at 1795 s. The machine was about three times slower than the one the benches were timed
on: the other infer runs took 1427 to 1672 s, against 505 s at most in the run of commit b9b2c16,
and the core's netlists and the infer bench were the same. The 4 GHz tone sets the time step, so
the length of a run follows the tone's time in it: each of the four pairs carried 265 ns of tone
(from 170 ns after TONE_REQ to 35 ns after it fell) and the two probe bursts 60 ns each.

**Fix.** The bench's tester now turns its tone on 240 ns after TONE_REQ rises, 80 ns before READY
and 70 ns later than the datasheet allows a tester, and still off 35 ns after TONE_REQ falls. The
detectors settle in at most 65.8 ns to 1 % (settle_ref, ss_hot), so the window that starts 90 ns
after the tone still reads a settled step, with less time than any tester in the datasheet's terms
gives it. Each pair carries 195 ns of tone, and the probe bursts last 40 ns and are read over their
last 20 ns (80 periods). The tracking bench takes the same timing (commit 8ad6b5d).

``signoff sim signoff/dobra_lna.toml infer --corner tt,ss_hot,ss_cold,ff_cold,ff_cold_high
--samples 0 -j 5`` with that bench, in a clone of commit 3368720 on the same machine and beside six
other infer runs, against the CI run of commit 3368720 (error in dB, high gain / low gain):

.. code-block:: text

    corner        before           after            ref step mV       OUTLO step mV     run
    tt            0.0206 / 0.0023  0.0162 / 0.0224  1.5656 -> 1.5671  0.1796 -> 0.1808  1542 -> 1233 s
    ss_hot        1.1032 / 1.0970  1.1118 / 1.1424  1.2944 -> 1.2958  0.1636 -> 0.1655  1433 -> 1184 s
    ss_cold       1.1468 / 1.3802  1.1499 / 1.3952  1.9074 -> 1.9088  0.2619 -> 0.2630  1488 -> 1129 s
    ff_cold       1.1806 / 1.0298  1.1796 / 1.0286  2.0178 -> 2.0180  0.2643 -> 0.2644  1427 -> 1126 s
    ff_cold_high  1.1293 / 1.1320  1.1265 / 1.1460  2.3138 -> 2.3149  0.4104 -> 0.4119  1550 -> 1194 s

The probes' S21 moved by 0.0002 dB at most. The steps grow a little with the later tone: the
reference step by 0.01 to 0.11 %, the OUTLO step by 0.04 % (ff_cold) to 1.2 % (ss_hot) and the
LNA-off step by 0.2 to 1.8 uV. A slow part of the output detector's response after the tone starts
thus still lowers its reading by up to about 1 % of the step over the 70 ns that the tone lost. The
high-gain error moved by 0.009 dB at most, either way, and the low-gain error grew at four corners,
by up to 0.045 dB (ss_hot). A tone 60 ns before READY (tt and ss_hot only) moved the low-gain error
further, to 0.0388 and 1.1724 dB, and saved little more time, so 80 ns was kept.

The tracking bench with the same timing (``signoff sim signoff/dobra_lna.toml infer_track`` at the
five corners, ``-j 5``, in the same clone) moved gain_error_db from 0.0623 to 0.1011 (tt), 1.1375 to
1.1882 (ss_hot), 1.3858 to 1.4062 (ss_cold), 0.8379 to 0.8253 (ff_cold) and 1.4054 to 1.4223 dB
(ff_cold_high), the output step growing by 0.3 to 1.2 % as in the infer bench, and its runs took 278
to 325 s against 426 to 540 s in the CI run.
