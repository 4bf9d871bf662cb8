# dobra-lna

dobra-lna is a low-noise amplifier IP for the lower UWB band (3.1 to 4.8 GHz) of an impulse-radio receiver in SKY130. It runs from a 1.8 V analog supply (1.71 to 1.89 V, -40 to 85 C) and drives the mixer input of the receiver. For production test it carries a mode that reports its gain as DC voltages on one analog test pin, so a tester needs no network analyser.

The amplifier is a shunt-feedback common-source stage behind a resistive-capacitive input network, after "A fully integrated low cost packaged CMOS low noise amplifier for the UWB radio" (Medi and Namgoong), followed by a tuned cascode. The feedback resistor and the input device are sized so that G_F/C_gd = G_L/C_L, which keeps the core input resistive and the input match nearly independent of the bond wire.

## Block diagram

```
          tester --50 ohm-- TEST_IN (tnode) ---> reference detector ---+
                               |                                        |
                           C_T 100 fF        VMON (lna_bias) ---> atest_mux (with discharge switch) ---> ATEST pin
                               |
 source --50 ohm-- bond wire - RF_IN (pad 300 fF)
                               |
                              C_S
                               |
            vb1 -- L_G ------- g1 -- M1 -- d1 -- C_C -- g2 -- M2/M3 -- d2 -- C_O --+--> RF_OUT (mixer)
                               |           |            |              |            |
                               +-- R_F, C_F+     C_SW to VSS          L_2           +--> output detector --> atest_mux
                                           |     in low gain
                                 L_D, R_L, C_D to VSS in high gain

 lna_bias: beta-multiplier reference with start-up; vb1 (10 pF bypass), vb2, vbc, vbd, vbn, vmon
 lna_seq:  test sequencer on VDDD (CLK, RST_N, TEST_EN, GAIN_LO in; TONE_REQ, READY, STATE out)
```

| Block | View | Layout | Contents |
|---|---|---|---|
| lna_stage1 | xschem | Magic Tcl, layout/lna_stage1.tcl | C_S, C_T and the test-node clamp, M1, R_F with C_F, R_L |
| lna_stage2 | xschem | Magic Tcl, layout/lna_stage2.tcl | C_C, cascode M2/M3 with the gate resistor and bypass, C_O, the gain divider (C_SW switched onto g2 in low gain, C_D onto d1 in high gain) and its decode on VDDA |
| det_pair | xschem | Magic Tcl, layout/det_pair.tcl | the reference and output envelope detectors, 40 uA each, in one common-centroid array |
| atest_mux | xschem | Magic Tcl, layout/atest_mux.tcl | three transmission gates and the ATEST discharge switch, each with its decode inverters |
| lna_bias | xschem | Magic Tcl, layout/lna_bias.tcl | beta-multiplier reference, start-up, replicas and mirrors, detector bias, with the vb1, vb2 and vbd bypass arrays |
| lna_top | SPICE, spice/lna_top.spice | Magic Tcl, layout/lna_top.tcl | the core's top cell with the five cells above, the wires between them, the VDDA and VSS rails, substrate ties and the inductors' pins (LEF abstract in build/layout/lna_top.lef) |
| ind_q8 | SPICE | outside the core | lumped inductor, Q = 8 at 4 GHz |
| lna_core, dobra_lna | SPICE | | the top cell with its three inductors, and the macro with the sequencer and pin buffers |
| lna_seq | SystemVerilog | stock OpenROAD flow, sky130hd (flow/lna_seq) | the test sequencer, repeating each tone pair 12 times |
| dobra_lna_model | SystemVerilog, model/dobra_lna.sv | | real-number model of gain, noise figure, compression and the test path, with parameters fitted by scripts/model.tcl at each corner |
| nf.tcl, infer.tcl, reading_noise.tcl | Tcl | | noise figure with the source at 290 K, inferred gain with its validity checks, detector reading noise |

![lna_stage1](doc/img/lna_stage1.png) ![lna_stage2](doc/img/lna_stage2.png) ![det_pair](doc/img/det_pair.png) ![lna_bias](doc/img/lna_bias.png) ![atest_mux](doc/img/atest_mux.png)

![lna_top](doc/img/lna_top.png)

The top cell places and wires the five cells as Floorplan of the core describes, with the rail estimate there. Every transistor row simulates its one flat extraction.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RF_IN | in | VDDA | RF input, after the pad |
| RF_OUT | out | VDDA | to the mixer input, AC coupled |
| TEST_IN | in | VDDA | the test node, driven by the tester's tone through 50 ohm, with 300 fF of pad |
| ATEST | out | VDDA | analog test pin, at most 5 pF of tester load |
| CLK | in | VDDD | tester clock, at most 50 MHz, weak pull-down |
| RST_N | in | VDDD | asynchronous assert, synchronous release, weak pull-down |
| TEST_EN | in | VDDD | starts a test pass; low forces normal mode at once, weak pull-down |
| GAIN_LO | in | VDDD | 1 selects low gain (5.3 to 6.4 dB less at 4 GHz) outside a test pass, weak pull-down |
| TONE_REQ | out | VDDD | asks the tester for its tone |
| READY | out | VDDD | ATEST has settled and may be sampled |
| STATE[2:0] | out | VDDD | the current test state |
| VDDA, VDDD, VSS | supply | | 1.71 to 1.89 V each |

In normal mode every internal control sits at 0 V, so a missing VDDD, an open TEST_EN or a power-up without reset leaves the amplifier on. GAIN_LO takes effect at once outside a test pass. It switches a capacitor from M2's gate to VSS, which lowers the gain ahead of the stage that makes most of the distortion, so low gain also lifts IIP3 (the distortion budget is in doc/design_notes.rst). A test pass steps through the bias monitor and the tone-off and tone-on halves of the reference detector, the output detector, the output detector in low gain (OUTLO, the only state in which the sequencer selects low gain) and the output detector with the LNA off. Each of the four detector states repeats its tone-off and tone-on pair 12 times, so that the tester can average away the followers' flicker noise. Each reading settles for 16 clocks and then raises READY for 4. READY falls on the edge that starts the next state, so the tester samples ATEST inside the READY window and clear of its falling edge (the benches average from 10 ns after the rise to 20 ns before the fall). The inferred gain is

    G_inf = 10 log10(dV_out / dV_ref) + K_cal

with each dV the tone-on minus tone-off reading averaged over the 12 pairs, and K_cal from `make calibrate` at tt (scripts/infer_cal.tcl). `tclsh scripts/infer.tcl READINGS` computes it and refuses a reference step outside 0.6 to 7.5 mV or an output step that does not clear the LNA-off step by 50 uV. From the OUTLO pairs it also gives the low gain with the same K_cal and the step between the two gains, and takes the low-gain reading whenever the high-gain reading of the pass is valid and the OUTLO step is positive. The datasheet (`doc/datasheet.rst`) gives the whole test procedure, the averaging time and the bond-wire correction.

## Results

Every transistor row below is simulated by `signoff` on one flat extraction of the whole core: the top cell lna_top with the five cells inside it, extracted by Magic (capacitance only) and with each transistor's parallel fingers merged into one instance by scripts/merge_fingers.tcl. We read the netlist of each run folder of the run below (its cells.spice): each holds lna_top as the project's extraction and, where the sequencer's pins take part, the kit's sky130_fd_sc_hd__buf_2 from its SPICE netlist, and no subcircuit of any leaf cell of the core, so no block of the core is simulated from its schematic. Only the inductors, the package, the pins' wiring from the core's edge to the inductors and the control wiring of the macro are estimated, in spice/lna_core.spice and spice/dobra_lna.spice. signoff's status column reads "met on the schematic" on the rows whose benches use the kit buffers, which it lists as simulated with no layout extracted, and "met" on the others. The corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C), ff_cold (1.89 V, -40 C) and ff_cold_high (1.89 V, -40 C, res and cap high), with res and cap at their high or low corners. The model row compares the real-number model with the extracted core in the same run. The logic rows come from Icarus (the sequencer's testbench around the model, and the reset test on the RTL and the synthesised netlist) and from the stock OpenROAD flow. The rows after the sequencer's are the project's own: the production test with the gain brought down to about 8 dB by the mixer load in the bench (gain_inferred_floor), the normal-mode power at every corner (a stretch row), and the low-gain mode's rows (S21, S11, K and NF in low gain, the step at 4 GHz, the gain's settling after GAIN_LO changes, the inferred low gain, the model in low gain, start-up with GAIN_LO high and IIP3 in low gain at tt). One planted fault of the mode (its two switch controls swapped) must fail the step row. Each drawn cell and the top cell also have their own configuration (signoff/lna_stage1.toml, lna_stage2.toml, det_pair.toml, lna_bias.toml, atest_mux.toml, lna_top.toml) with DRC, LVS and one row on that cell alone, and lna_top's also checks its LEF abstract.

<!-- results begin -->
From `signoff run signoff/dobra_lna.toml` (signoff 1.6c) on commit b452731, 2026-12-25 03:45 UTC, verdict PASS. Generated by `make results` (scripts/results.tcl).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole-macro transient gain at 4 GHz, typical | at least 7 | 16.544 | dB | tt | 16.544 | 16.544 | met on the schematic |
| Whole-macro transient gain at 4 GHz | at least 7 | 15.342 | dB | ss_hot | 15.342 | 18.252 | met on the schematic |
| \|S21\|, 3.1 to 4.8 GHz | at least 7 | 14.174 | dB | ss_hot | 14.174 | 16.784 | met |
| \|S11\|, 3.1 to 4.8 GHz, 2 nH bond wire | at most -8 | -8.9157 | dB | ff_cold | -11.002 | -8.9157 | met |
| \|S11\|, 3.1 to 4.8 GHz, 1.5 and 2.5 nH bond wire | at most -6 | -6.3891 | dB | ff_cold lbond=2.5e-09 | -12.492 | -6.3891 | met |
| Noise figure, 3.1 to 4.8 GHz, source at 290 K | at most 6 | 4.2971 | dB | ss_hot | 2.4507 | 4.2971 | met |
| Rollett K, 0.1 to 20 GHz | at least 1 | 18.153 |  | tt | 18.153 | 22.12 | met |
| \|S12\|, 3.1 to 4.8 GHz | at most -30 | -61.857 | dB | ss_hot | -64.943 | -61.857 | met |
| Inferred gain against S21 at 4 GHz, -25 dBm tone | at most 2 | 1.1796 | dB | ff_cold | 0.0162 | 1.1796 | met on the schematic |
| Inferred gain against S21 at 4 GHz, with mismatch | at most 2 | 0.0347 | dB | tt sample 5 | 0.0051 | 0.0347 | met on the schematic |
| Output detector settling | at most 100 | 60.165 | ns | ss_hot | 24.935 | 60.165 | met on the schematic |
| Reference detector settling | at most 100 | 65.785 | ns | ss_hot | 26.975 | 65.785 | met on the schematic |
| Supply power, normal mode, detectors off | at most 30 | 23.917 | mW | tt | 23.917 | 23.917 | met on the schematic |
| Bias start-up after a supply ramp, VDDD on time or late | at most 2 | 0.76 | us | ff_cold_high tramp=1e-07 vddd_delay=5e-06 | 0 | 0.76 | met on the schematic |
| Model S21 at 4 GHz against the transistors | at most 0.5 | 0.006 | dB | ff_cold_high | 0.0024 | 0.006 | met |
| Noise figure, 3.1 to 4.8 GHz, typical | at most 4.5 | 3.5152 | dB | tt | 3.5152 | 3.5152 | met (stretch) |
| IIP3 at 4 GHz, two-tone, typical | at least -8 | -6.7405 | dBm | tt | -6.7405 | -6.7405 | met (stretch) |
| Sequencer self-checking bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 | 5.1373 | ns | tt | 5.1373 | 5.1373 | met |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 | 0.0919 | ns | tt | 0.0919 | 0.0919 | met |
| Sequencer routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Inferred gain against S21 at 4 GHz, S21 lowered to about 8 dB | at most 2 | 1.4223 | dB | ff_cold_high | 0.1011 | 1.4223 | met on the schematic |
| Supply power, normal mode, detectors off, every corner | at most 30 | 27.103 | mW | ff_cold | 17.97 | 27.103 | met on the schematic (stretch) |
| \|S21\|, 3.1 to 4.8 GHz, low gain | at least 0 | 8.7836 | dB | ss_hot gain_lo=1 | 8.7836 | 10.762 | met |
| Gain step at 4 GHz, GAIN_LO low to high | at least 5, at most 7 | 5.3025 | dB | ss_hot | 5.3025 | 6.3528 | met |
| \|S11\|, 3.1 to 4.8 GHz, 2 nH bond wire, low gain | at most -8 | -8.6037 | dB | ss_hot gain_lo=1 | -10.807 | -8.6037 | met |
| \|S11\|, 3.1 to 4.8 GHz, 1.5 and 2.5 nH bond wire, low gain | at most -6 | -7.1792 | dB | ss_hot gain_lo=1 lbond=2.5e-09 | -13.715 | -7.1792 | met |
| Rollett K, 0.1 to 20 GHz, low gain | at least 1 | 24.574 |  | ss_hot gain_lo=1 | 24.574 | 38.609 | met |
| Noise figure, 3.1 to 4.8 GHz, source at 290 K, low gain | at most 6 | 5.8318 | dB | ss_hot gain_lo=1 | 3.5205 | 5.8318 | met |
| Gain settled within 0.5 dB after GAIN_LO changes | at most 100 | 2 | ns | tt | 2 | 2 | met on the schematic |
| IIP3 at 4 GHz, two-tone, low gain, typical | at least -2 | -1.1631 | dBm | tt gain_lo=1 | -1.1631 | -1.1631 | met |
| Model S21 at 4 GHz against the transistors, low gain | at most 0.5 | 0.289 | dB | ff_cold_high | 0.0139 | 0.289 | met |
| Inferred low gain against S21 at 4 GHz, -25 dBm tone | at most 2 | 1.3952 | dB | ss_cold | 0.0224 | 1.3952 | met on the schematic |
| Bias start-up after a supply ramp, low gain | at most 2 | 0.75756 | us | ff_cold_high gain_lo=1 | 0.45995 | 0.75756 | met on the schematic |
<!-- results end -->

## Using it

The project needs the SKY130A PDK under `PDK_ROOT`, ngspice with the Icarus co-simulation library (d_cosim), Icarus Verilog, xschem, Magic, netgen, KLayout (its Python module for the pictures), yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), tclsh, gnuplot for the datasheet curves (not used in CI) and `signoff`, the sign-off command of this team. `signoff` judges every row of the specification at every corner; its last line must read `SIGNOFF PASS` for anything to be signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and is not a sign-off.

| Command | What it does |
|---|---|
| `make build` | netlists the xschem cells into build/xschem, draws the core cells and then the core's top cell with Magic into build/layout, writes the top cell's LEF abstract, extracts the top cell (`signoff extract`) and merges each transistor's parallel fingers into build/merged (scripts/merge_fingers.tcl), and compiles the sequencer for d_cosim |
| `make sim` | runs every bench once at the typical corner and prints its figures |
| `make test` | runs the tests of nf.tcl, infer.tcl, reading_noise.tcl and merge_fingers.tcl |
| `make check` | build, tests, then `signoff run` on each configuration in signoff/ (what CI runs) |
| `make calibrate` | derives K_cal for infer.tcl from the infer bench at tt and writes scripts/infer_cal.tcl (`REUSE=-reuse` takes the last tt run) |
| `make sweep` | the M1 width sweep against the Q of L_G |
| `make reltol` | reruns the typical infer deck at reltol 1e-6 and prints the change in gain_error_db (`REUSE=-reuse` takes the last tt run) |
| `make crossings` | runs sp, noise, detector and chip at the crossings of the supply, temperature, process and passive ranges, and the bias operating point (V_DS less vdsat of every bias device) at the corners and crossings |
| `make infer-track` | the production test with the mixer load swept for about 5 to 17 dB of S21 at tt and ss_cold (the infer_track bench), and the inferred gain against S21 of each run |
| `make tone-level` | both detector steps against the tester's tone level from -37 to -13 dBm at the five corners (the tone_level bench), which set infer.tcl's reference window |
| `make infer-bond` | the bond-wire term of the inferred gain at 1.5 and 2.5 nH against its closed form, then one infer run at 2.5 nH and ss_cold |
| `make layout-png` | draws doc/img/CELL.png from each cell's GDS with KLayout |
| `make seq` | the sequencer's testbench around the model in Icarus, as the seq bench runs it |
| `make seq-reset`, `make flow` | the reset test and the stock OpenROAD flow of the sequencer, through `signoff sim` |
| `make model-params` | the model bench at the five corners into build/model (`MODEL_FLAGS=--schematic` runs it on the schematic) |
| `make model-compression`, `make model-band`, `make model-bond` | records from the model with those parameters: gain against input power past P1dB, S21 and NF from 1 to 10 GHz, inferred gain against S21 from 1.5 to 2.5 nH (`make model-records` runs all four) |
| `make plots RUN=...` | draws the datasheet's curves into doc/img from the run folders of a whole sign-off run |
| `make results CLONE=...` | copies the sign-off table of a whole run (by default this checkout's) into this README and the datasheet |

CI runs `.ci/run`, which checks for these tools and calls `make check`. On commit b452731 a whole run on a fresh clone with ../shared beside it and an empty HOME (`time HOME=$(mktemp -d) CI=true bash .ci/run`) took 3571 s of wall time and 25,201 s of CPU (user 24,998 s, system 203 s) on 8 cores, with every configuration ending SIGNOFF PASS (dobra_lna's spec group 3072 s, its four faults 342 s). That is over the project's aim of about 12,000 s of CPU for the whole of CI (8,000 s for this macro), and on 2 cores that CPU time alone comes to about three and a half hours, past CI's 120 minutes. The machine of that run is about three times slower than the one the benches were timed on (an infer run took at most 505 s in the run of commit b9b2c16, see the design notes, "Low-gain mode: sign-off"). The 11 infer runs (six are the locked mismatch samples) took 965 to 1244 s each, 11,818 s together, within the bench's 30 minutes since their tester's tone comes 80 ns before READY (design notes, "Infer runs against the bench's time limit"); the detector, startup, chip and tracking benches took 2849, 2697, 2070 and 1937 s over their runs. A shorter test pass in the infer and tracking benches is the cut still to be made.
