# dobra-lna

dobra-lna is a low-noise amplifier IP for the lower UWB band (3.1 to 4.8 GHz) of an impulse-radio receiver in SKY130. It runs from a 1.8 V analog supply (1.71 to 1.89 V, -40 to 85 C) and drives the mixer input of the receiver. For production test it carries a mode that reports its gain as DC voltages on one analog test pin, so a tester needs no network analyser.

The amplifier is a shunt-feedback common-source stage behind a resistive-capacitive input network, after "A fully integrated low cost packaged CMOS low noise amplifier for the UWB radio" (Medi and Namgoong), followed by a tuned cascode. The feedback resistor and the input device are sized so that G_F/C_gd = G_L/C_L, which keeps the core input resistive and the input match nearly independent of the bond wire.

## Block diagram

```
            TEST_IN (tester tone, 50 ohm)                ATEST pin
                 |                                           ^
                 +---- reference detector ----+              |
                 |                            +--> atest_mux +--< VMON (bias)
               C_T 100 fF                     |       ^
                 |                            |       | discharge switch
 RF source -- bond wire -- pad --+-- RF_IN    |
                                  |            |
                                 C_S           |
                                  |            |
                       L_G -- g1 -+- M1 -- d1 -+-- C_C -- M2/M3 -- d2 -- C_O -- RF_OUT --> mixer
                                  R_F + C_F    |                   |              |
                                  (d1 to g1)  L_D, R_L, C_L       L_2     output detector
                                                                                  |
                                                                          to atest_mux

 lna_bias: beta-multiplier reference with start-up, VB1 (10 pF bypass), VB2, VBC, VBD, VBN, VMON
 lna_seq:  test sequencer on VDDD (CLK, RST_N, TEST_EN in; TONE_REQ, READY, STATE out)
```

| Block | View | Contents |
|---|---|---|
| lna_stage1 | xschem | C_S, C_T and the test-node clamp, M1, R_F with C_F, tank capacitor, R_L |
| lna_stage2 | xschem | C_C, cascode M2/M3 with the gate resistor and bypass, C_O |
| det_pair | xschem | the reference and output envelope detectors, 40 uA each |
| atest_mux | xschem | three transmission gates and the ATEST discharge switch |
| lna_bias | xschem | beta-multiplier reference, start-up, replicas and mirrors |
| ind_q8 | SPICE | lumped inductor, Q = 8 at 4 GHz |
| lna_core, dobra_lna | SPICE | the analog core with inductors and wire loads, and the macro with the sequencer and pin buffers |
| lna_seq | SystemVerilog | the test sequencer |
| nf.tcl, infer.tcl | Tcl | noise figure with the source at 290 K, inferred gain with its validity checks |

## Results

Every figure below is from the schematic (xschem netlists with junction areas and estimated wire loads), simulated by `signoff` at its four corners. Nothing is drawn yet. Unmet rows and parts not yet built are listed in `signoff/pending` with their reasons.

<!-- results begin -->
<!-- results end -->

## Using it

The project needs the SKY130A PDK under `PDK_ROOT`, ngspice with the Icarus co-simulation library (d_cosim), Icarus Verilog, xschem, tclsh and `signoff`, the sign-off command of this team. `signoff` judges every row of the specification at every corner; its last line must read `SIGNOFF PASS` for anything to be signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and is not a sign-off.

| Command | What it does |
|---|---|
| `make build` | netlists the xschem cells into build/xschem and compiles the sequencer for d_cosim |
| `make sim` | runs every bench once at the typical corner and prints its figures |
| `make test` | runs the tests of nf.tcl and infer.tcl |
| `make check` | build, tests, then `signoff run` on each configuration in signoff/ (what CI runs) |
| `make calibrate` | derives K_cal for infer.tcl from the infer bench at tt and writes scripts/infer_cal.tcl |
| `make sweep` | the M1 width sweep against the Q of L_G |
| `make results` | copies the last sign-off table into this README |

CI runs `.ci/run`, which checks for these tools and calls `make check`.
