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
   * - boost_buf_2
     - Y = A, with a larger logic and boost stage for the b operand nets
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
``stave/circuits.py``, from which the schematics in ``spice/`` are written. The gates are sized on their
extracted netlists so that the chain bench holds the frequency floor on each gate's heaviest array net
while the levels bench holds the evaluated levels. The header is the lever that the levels rows bound,
so it stays at about half the tree, and the boost stage grows with the load.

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
     - 0.80
     - 1.50
     - 1.20
   * - boost_buf_2
     - 2.40
     - 12.00
     - 1.60
     - 5.00
     - 4.00
   * - boost_pp
     - 2.20
     - 12.00
     - 1.10
     - 3.00
     - 2.20

The layout generator searches every device arrangement and routing attempt for the narrowest slice,
which takes minutes for the larger gates. ``stave cell CELL --search`` runs that search and records the
choice in ``stave/drawings.toml`` together with the gate's sizes, and ``stave cell`` draws a recorded
choice directly while the sizes are unchanged. Changed sizes without a record are searched again.

Every slice is 7.56 um high (18 tracks). The area is the ``lvs`` figure of ``signoff run
signoff/stave.toml`` on the sources of the frequency-floor change, and the kit's area is its LEF size.
The Boost gates are two to four times the area of their kit equivalents, because the sizes are set by
the frequency floor on the array's nets.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Area
     - Kit equivalent
     - Kit area
   * - boost_buf
     - 11.04 um (23 sites)
     - 83.46 um2
     - sg13g2_dlhq_1
     - 30.84 um2
   * - boost_buf_2
     - 21.12 um (44 sites)
     - 159.67 um2
     - sg13g2_dlhq_1
     - 30.84 um2
   * - boost_pp
     - 16.80 um (35 sites)
     - 127.01 um2
     - sg13g2_and2_1 with sg13g2_dlhq_1
     - 39.92 um2
   * - slice_tap
     - 1.44 um (3 sites)
     - 10.89 um2
     - none
     -

Chain on the array's nets
-------------------------

The chain bench (``stave/chain.py``) runs six stages of one gate on alternating phases. Each stage
drives the heaviest net that the gate drives in the array, and the first stage is fed by a source that
follows a phase-B output. One input carries a fixed 16-cycle pattern that holds every transition, and
the other inputs hold a value under which the pattern sets the output. Every stage's outputs are
sampled at each peak of its own PHI, and the bench prints the least high and the greatest low output
as shares of Vphi. The rows hold them within 10 % of the rails at the floor (750 MHz typ, 475 MHz
slow).

.. list-table::
   :header-rows: 1

   * - Cell
     - Heaviest array net
     - Load a rail
   * - boost_buf
     - one boost_pp input, plus one bit pitch of Metal2
     - one 2.2 um tree device, 3.9 fF of wire
   * - boost_buf_2
     - the B inputs of four boost_pp in one row, plus four bit pitches of Metal2
     - four 2.2 um tree devices, 15.7 fF of wire
   * - boost_pp
     - one boost_xor3 input and one boost_maj3 input of the next row, plus one row height of Metal2
     - tree devices of 1.4, 1.4, 2.0, 1.4 and 1.4 um, 0.55 fF of wire

Each stage also drives the next stage's input, so the load is one input above the array's net. The
tree devices of boost_maj3 and boost_xor3, which are not drawn yet, are stand-in devices at their first
sizing, and the bit pitch is taken as 112 sites (53.76 um). Both are estimates until those cells exist
(``open/chain:array_loads``). Wire is Metal2 of the least width at 73.2 aF/um, the area and fringe
capacitance to substrate of the kit's Magic extraction rules.

The offset rows run the same chain with the top tree device of the pulling network and the four
devices of the boost pair moved against each decision, once for each value, on every stage. The moves
add up to 4 sigma of their sum by the kit's mismatch coefficients (3.9 mV um for sg13_lv_nmos and
2.2 mV um for sg13_lv_pmos), each device taking a share in proportion to its own variance. For
boost_buf the sigma of the sum is 19.0 mV.

The chain was run on every input of every gate at the floor, on the extracted netlists of this
release (``python -m stave.chain CELL`` and ``python -m stave.chain CELL --offset``). Each figure is
least high / greatest low, in shares of Vphi.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input
     - typ, 750 MHz
     - slow, 475 MHz
     - typ, offsets
     - slow, offsets
   * - boost_buf
     - A (worst)
     - 0.9811 / 0.0086
     - 0.9815 / 0.0091
     - 0.9742 / 0.0113
     - 0.9710 / 0.0164
   * - boost_buf_2
     - A (worst)
     - 0.9791 / 0.0098
     - 0.9750 / 0.0145
     - 0.9704 / 0.0158
     - 0.9553 / 0.0269
   * - boost_pp
     - A
     - 0.9812 / 0.0179
     - 0.9806 / 0.0202
     - 0.9769 / 0.0213
     - 0.9729 / 0.0251
   * - boost_pp
     - B (worst)
     - 0.9811 / 0.0177
     - 0.9801 / 0.0206
     - 0.9767 / 0.0216
     - 0.9722 / 0.0262

The sign-off run holds each gate's worst input at both corners, with and without offsets. The highest
frequency on the worst input, in 50 MHz steps with ``--fclk``, was:

.. list-table::
   :header-rows: 1

   * - Cell
     - typ
     - slow
   * - boost_buf
     - 950 MHz
     - 550 MHz
   * - boost_buf_2
     - 850 MHz
     - 500 MHz
   * - boost_pp
     - 900 MHz
     - 500 MHz

No gate reaches the stretch goal of 1 GHz at typ and 650 MHz at slow on its array net.

``stave compare`` sets every built gate against its kit equivalent at typ and slow and writes the
report "Boost gates against their kit equivalents". It proves each equivalence on the truth table of
the kit cells' Liberty functions, reads the area from the LEF and the kit Liberty, reads the delay of
the data arc from both Liberty libraries at one stated input edge and load, and runs both sides in
ngspice at the floor for the energy per cycle.
