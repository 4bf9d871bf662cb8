Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that went in.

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
