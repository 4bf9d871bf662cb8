Floorplan of the core
=====================

The analog core is one drawn top cell, ``lna_top``, 301.9 by 281.6 um. ``layout/lna_top.tcl``
reads the GDS of the five leaf cells, places them, takes every port position from the child's own
labels and draws the wires and rails between them as explicit runs of painted boxes. The three
inductors stay outside the core and are reached through pins on its edge. Every row of the
specification simulates one flat extraction of this cell, so no wire load inside the core is
estimated any more. Only the wiring from the core's pins to the inductors (in
``spice/lna_core.spice``), the package and the tester and mixer loads (in the benches) and the
control nets from the sequencer's buffers (in ``spice/dobra_lna.spice``) are estimates.

.. code-block:: text

      tnode_free     vdda rail (met5)    d1 pin gain_lo  d2 pin   rf_out pin
    +-----|----------=======================|=======|=======|=========|--------------------+
    |     |                                 |  +----+-------+------+  |                    |
    |     |                                 |  | C_D C_SW  MSW dec |  |                    |
    |     |                                 |  | MSD  lna_stage2   |  |                    |
    |  +--+------------------+  d1 (met5)   |  +-----+   93 x 80   |  |                    |
    |  |                     +--------------+------->| C_C cascode +--+ rf_out (met5)      |
  tnode|     lna_stage1      |                       +-------------+  |                    |
    |  |     120 x 75        |        vb2, vbc, vdda rise here        |                    |
  rf_in|                     |                  +----------------+    v                    |
    |  +----------+---+------+          tnode --+-> ref_in  out_in <--+   +-----------+    |
    |  S1 (vss)   |   | g1                      |   det_pair      |-------| atest_mux |----+ atest,
   g1 =============+===+   channel              |   69 x 77       |       |  24 x 24  |    | controls
  vb1 ---    tnode under a vss strip -----------+                 |       +-----------+    |
    |  +-------------------------------------+  +-----------------+                        |
    |  |           lna_bias  167 x 119       |    vbd, vbn, vmon and vdda under det_pair   |
    |  |     S1 and S2 (vss) down over it    |                                             |
    +==+============lna_off==================+=============================================+
                                   vss rail (met5) along the bottom edge

The bias block fills the bottom left with its ports on its top edge, and stage 1 sits above it
across a 21 um channel. Stage 2 is raised so that its d1 port lies on the line of stage 1's d1
port, and d1 runs straight between them on metal5. det_pair hangs under stage 2 with its output
detector's input 3 um right of stage 2's rf_out port, and atest_mux, turned a quarter
anticlockwise so that its inputs face det_pair, sits to the right of it.

Stage 2 carries the low-gain divider in a band above its cascode: C_SW right over C_C, MSW and
RHG over the cascode's guard ring, the gain decode at the band's right end under the gain_lo and
vdda ports, and C_D with MSD and RHD at the left end. That left end reaches 15 um past the d1
port, above stage 1's top edge, so the top cell places stage 2 by its d1 port rather than by its
bounding box.

.. list-table:: Placement (lower left corner of each cell's bounding box)
   :header-rows: 1

   * - Cell
     - Position (um)
     - Size (um)
     - Orientation
   * - lna_bias
     - 8.0, 6.0
     - 167.3 x 118.9
     - as drawn
   * - lna_stage1
     - 8.0, 145.9
     - 120.3 x 74.9
     - as drawn
   * - lna_stage2
     - 123.3, 192.7
     - 93.1 x 79.9
     - as drawn
   * - det_pair
     - 192.5, 107.4
     - 69.4 x 77.3
     - as drawn
   * - atest_mux
     - 271.9, 156.8
     - 24 x 24
     - a quarter turn anticlockwise

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Function
   * - rf_in, tnode
     - left
     - met5, met3
     - RF input after the pad, and the test node
   * - g1, vb1
     - left, in the channel
     - met5, met4
     - both ends of L_G
   * - d1, d2
     - top
     - met4 (under the vdda rail)
     - L_D and L_2, whose other ends are VDDA
   * - rf_out
     - top
     - met5
     - to the mixer input
   * - tnode_free
     - top
     - met2
     - test-node clamp control
   * - gain_lo
     - top
     - met2
     - low-gain select (1 = low gain)
   * - vdda
     - top
     - met5
     - the rail along the top edge
   * - vss
     - bottom
     - met5
     - the rail along the bottom edge
   * - lna_off
     - bottom
     - met3
     - LNA-off control
   * - atest
     - right
     - met3
     - analog test pin
   * - det_on, sel_bias, sel_ref, sel_out, atest_dis
     - right
     - met3, met2
     - detector enable and mux controls

``build/layout/lna_top.lef`` is the abstract that Magic writes from the GDS (``lef write -hide``),
and ``signoff/lna_top.toml`` checks it against the layout.

Wires
-----

The RF nets run on metal5. d1 leaves stage 1's top on its metal4 drain strip, crosses to stage 2
on metal5 and drops to metal3 only for the last 2 um into stage 2's port. g1 runs 89 um west along
the channel to the L_G pins, because the bias block lies under stage 1, and dips to metal4 where it
passes under the first vss strap. rf_out leaves stage 2 to the east and runs straight down into
det_pair's output detector input, which it reaches from above. That way it crosses det_pair's
reference gate track once at right angles. d1 and d2 pass under the vdda rail on metal4 to their
pins.

tnode is kept off g1, d1 and every output detector net. From stage 1's left edge it descends the
left margin, runs east along the bottom of the channel under a grounded metal4 strip over a row of
substrate ties, rises beside det_pair and enters the reference coupling capacitor from the west.
It crosses g1 once, in the left margin, under a vss plate, and a vss strap stands between its
descent and stage 1's input capacitor. The bias lines run on metal3 and metal4: vb2 and vbc rise
through the space under stage 2 and cross it on metal5 to their ports (vb2 lands on RB's upper
head, under the divider band), and vbd, vbn and vmon run under det_pair to its right side, 3 um
apart. gain_lo drops from the top edge straight into stage 2's decode on metal2, under the vdda
rail, and meets no RF net on the way.

The table gives what the wiring adds to each net: the capacitance of the top cell's extraction
less that of the five cells extracted alone, summed over every other net. Both come from
``signoff extract`` on each cell's configuration, on commit df463ec. The vss figure includes the straps over the bias block's bypass arrays.

.. list-table:: Wiring capacitance from the extraction
   :header-rows: 1

   * - Net
     - Added
     - Estimate before the top cell
   * - rf_in
     - 1.7 fF
     - 3 fF
   * - g1
     - 13.8 fF
     - 4 fF
   * - d1
     - 11.6 fF
     - 9 fF
   * - d2
     - 4.0 fF
     - 4 fF
   * - rf_out
     - 7.4 fF
     - 11 fF
   * - tnode
     - 51.8 fF
     - 21 fF
   * - vb1, vb2, vbc
     - 62, 43, 23 fF
     - 12 fF each
   * - vbd, vbn, vmon
     - 43, 22, 25 fF
     - 7 to 8 fF
   * - ref_det, out_det
     - 3.4, 2.0 fF
     - 3 fF each
   * - atest
     - 2.9 fF
     - 8 fF

The couplings that the routing was laid out to avoid stay small. The wiring adds 0.19 fF between
tnode and g1, 0.003 fF between tnode and rf_out, none between tnode and out_gate, out_det or d1,
and 0.07 fF between rf_out and the reference gate, against the 100 fF of C_T and the 200 fF
coupling capacitors. Most of vb1's, vb2's and vbd's added capacitance is to vss, from the
straps over their bypass arrays.

Rails and substrate ties
------------------------

The extraction holds capacitance only, with the substrate on VSS, so the rails were sized by hand.
VSS is a metal5 rail along the bottom edge. Two metal5 straps, 15 um wide, come down to it over
the bias block: S1 from stage 1's substrate ring under M1's source strap, S2 from the metal3
sheet under stage 2's bypass array. A third, 4 um wide, rises along the right edge to det_pair
and the mux, and the bias block ties in at its top left corner through the left margin. VDDA is
a metal5 rail, 5.5 um deep, along the top edge. Stage 1 and stage 2 reach it from their top
ports, and a 3 um metal5 strap rises from the bias block's vdda corner over stage 2 to it. A
2 um metal5 branch from the same corner runs under det_pair to det_pair and the mux.

The estimate below uses the kit's typical sheet resistances (metal5 0.0285 ohm/sq, metal2 0.125
ohm/sq) and via resistances (via1 4.5, via2 and via3 3.4, via4 0.38 ohm a cut), with the currents
from ``signoff sim signoff/dobra_lna.toml stage_currents --corner tt`` (M1 7.89 mA, M2 4.84 mA,
bias 0.56 mA, R_L 1.3 mA) on the layout of commit df463ec. VSS assumes that the chip's ground meets the VSS pin under both
straps. The bottom rail is only 4 um deep, and a ground taken at one end of it would add about
1 ohm.

.. list-table:: Rail drops at tt
   :header-rows: 1

   * - Path
     - Current
     - Resistance
     - Drop
   * - S1, stage 1's ring to the bottom rail (144 um, 15 um wide, via stack of 15 by 2.4 um)
     - 7.9 mA
     - 0.37 ohm
     - 2.9 mV
   * - S2, stage 2's sheet to the bottom rail (190 um, 15 um wide)
     - 4.8 mA
     - 0.40 ohm
     - 1.9 mV
   * - stage 1's vdda port to the top rail (20 um of 1.6 um metal2)
     - 1.3 mA (R_L)
     - 1.6 ohm
     - 2.1 mV
   * - bias block to the top rail (115 um, 3 um wide)
     - 0.56 mA
     - 1.1 ohm
     - 0.6 mV

Every path stays under 10 mV. The vdda strap from the bias block and the branch under det_pair
carry under 1 mA.

Substrate ties run in two rows of p-tap with li, mcon and metal1: one along the bottom rail over
the core's whole width, tied up to it every 20 um, and one beside tnode's run in the channel
between the bias block and stage 1, under the grounded metal4 strip that covers both. The leaf cells keep their
own guard rings.
