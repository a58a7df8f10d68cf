Cells
=====

Every Boost gate contains a dual-rail logic stage and a boost stage. The logic stage has two separate
pull-down networks of sg13_lv_nmos devices, each with its own footer clocked by PHI_B, and a pMOS header
clocked by PHI on each output. The network on Y_N conducts when the function is true and the network on
Y conducts when it is false. The boost stage is a cross-coupled pMOS pair sourced from PHI and a
cross-coupled nMOS pair sourced from PHI_B. The gate evaluates while PHI is low and amplifies the
difference to the full clock amplitude while PHI is high ("Boost Logic: A High Speed Energy Recovery
Circuit Family", Section 2.2). A gate of phase B is the same cell with PHI and PHI_B exchanged at the
row rails.

The two networks share no node. During the boost phase the low output follows PHI_B down to 0 V while
the inputs still sit at their fan-in's levels, so a device between a shared node and the low output
would join Y to Y_N.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Meaning
   * - A, A_N, B, B_N
     - input
     - Metal2
     - dual-rail data inputs, true and complement
   * - Y, Y_N
     - output
     - Metal2
     - dual-rail outputs
   * - PHI, PHI_B
     - input (clock and supply)
     - Metal3 rail
     - sinusoidal power clocks, 180 degrees apart
   * - VDDP
     - supply
     - Metal3 rail
     - Vdd', header sources and NWell
   * - VSSP
     - supply
     - Metal3 rail
     - Vss', footer sources
   * - VDD
     - supply
     - Metal3 rail
     - static supply of the interface cells, passed through
   * - VSS
     - ground
     - Metal1 rails
     - ground and substrate

Cell list
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Transistors
     - 2n + 8
     - Kit equivalent
   * - boost_buf
     - Y = A
     - 10
     - 10
     - sg13g2_dlhq_1
   * - boost_pp
     - Y = A & B
     - 12
     - 12
     - sg13g2_and2_1 with sg13g2_dlhq_1
   * - slice_tap
     - one ntap1 on VDDP and one ptap1 on VSS
     - 0
     -
     - none

Sizes and area
--------------

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um. Widths are in um and are held in
``stave/circuits.py``, from which the schematics in ``spice/`` are written. Both gates were sized on
their extracted netlists against the swing and window benches at 350 MHz.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tree
     - Footer
     - Header
     - Boost pMOS
     - Boost nMOS
   * - boost_buf
     - 1.00
     - 2.60
     - 0.50
     - 0.60
     - 0.60
   * - boost_pp
     - 1.00
     - 4.80
     - 0.40
     - 0.60
     - 0.50

Every slice is 7.56 um high (18 tracks). The area is the ``lvs`` figure of ``signoff run
signoff/stave.toml`` at commit 88a863f, and the kit's area is its LEF size.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Area
     - Kit equivalent
     - Kit area
   * - boost_buf
     - 4.32 um (9 sites)
     - 32.66 um2
     - sg13g2_dlhq_1
     - 30.84 um2
   * - boost_pp
     - 6.72 um (14 sites)
     - 50.80 um2
     - sg13g2_and2_1 with sg13g2_dlhq_1
     - 39.92 um2
   * - slice_tap
     - 1.44 um (3 sites)
     - 10.89 um2
     - none
     -

Delay and energy against the kit cells, and the truth-table proof of each equivalence, are not built
yet (``open/report:kit_compare`` in ``signoff/pending``).
