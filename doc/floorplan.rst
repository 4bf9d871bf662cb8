Floorplan of the macro
======================

The three drawn cells sit in one row along the signal path, with the lumped inductors above and
below them and the bias block, which stays schematic, along the bottom edge. The sketch gives the
cell sizes from the Magic scripts and the distances between ports that set the wire loads in
``spice/lna_core.spice``. Everything inside a drawn cell comes from its extracted netlist, so
only the wires between cells, to the inductors and to the pins are estimated here.

.. code-block:: text

                  +----------+               +----------+
                  |   L_D    |               |   L_2    |
                  +----+-----+               +----+-----+
                       | d1 60 um                 | d2 40 um
    RF_IN pad   +------+-------+  d1 30 um  +-----+------+  rf_out 50 um
    ---30 um--- |  lna_stage1  |------------| lna_stage2 |--------------- RF_OUT
                | 120 x 75 um  |            | 78 x 42 um |
                +--+--------+--+            +-----+------+
             g1 40 |        | tnode               | rf_out 60 um
              +----+---+    |              +------+------+  30 um  +-----------+
              |  L_G   |    +--- 150 um ---| det_pair    |---------| atest_mux |--80 um-- ATEST
              +----+---+                   | 69 x 77 um  |         +-----------+
                   | vb1 150 um            +------+------+
           +-------+-------------------------------+--------------+
           | lna_bias (schematic, about 150 x 120 um with its bypass plates)
           +--------------------------------------------------------------+
    TEST_IN pad --60 um-- tnode

Signal wires are 3 um of metal 4, about 0.1 fF/um with both fringes (the kit's Magic
extraction rules give 8.4 aF/um2 and 37 aF/um for each edge). Bias wires are 1 um of metal 2,
about 0.08 fF/um.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length
     - Load
   * - rf_in
     - pad to lna_stage1
     - 30 um
     - 3 fF
   * - g1
     - lna_stage1 to L_G
     - 40 um
     - 4 fF
   * - d1
     - lna_stage1 to L_D and to lna_stage2
     - 90 um
     - 9 fF
   * - d2
     - lna_stage2 to L_2
     - 40 um
     - 4 fF
   * - rf_out
     - lna_stage2 to the pin and to det_pair
     - 110 um
     - 11 fF
   * - tnode
     - TEST_IN pad to lna_stage1 and on to det_pair
     - 210 um
     - 21 fF
   * - vb1, vb2, vbc
     - lna_bias to L_G and lna_stage2
     - 150 um each
     - 12 fF each
   * - vbd, vbn, vmon
     - lna_bias to det_pair and atest_mux
     - 80 to 100 um
     - 7 to 8 fF
   * - ref_det, out_det
     - det_pair to atest_mux
     - 30 um
     - 3 fF each
   * - atest
     - atest_mux to the pin
     - 80 um
     - 8 fF
