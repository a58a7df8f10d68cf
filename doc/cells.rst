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
   * - A, A_N, B, B_N, C, C_N
     - input
     - Metal2
     - dual-rail data inputs, true and complement (C only on boost_maj3)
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
   * - boost_xor2
     - Y = A ^ B, the half-adder sum and both stages of the full adder's sum
     - 16
     - 16
     - sg13g2_xor2_1 with sg13g2_dlhq_1
   * - boost_maj3
     - Y = maj(A, B, C), the carry
     - 18
     - 18
     - sg13g2_xor2_1 and sg13g2_mux2_1 with sg13g2_dlhq_1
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
     - 2.60
     - 12.00
     - 1.30
     - 4.00
     - 3.00
   * - boost_xor2
     - 3.00
     - 14.00
     - 1.50
     - 4.00
     - 3.00
   * - boost_maj3
     - 2.60
     - 12.00
     - 1.30
     - 4.00
     - 3.00

The networks of boost_xor2 are (A & B_N) | (A_N & B) on Y_N and (A & B) | (A_N & B_N) on Y. The networks
of boost_maj3 are A B + C (A + B) and its complement, so A and B drive two devices a rail and C one.
This order of the same function is the one that the layout generator could route; with A alone at the
top (A (B + C) + B C) no arrangement routed at these widths.

The layout generator searches every device arrangement and routing attempt for the narrowest slice,
which takes minutes for the larger gates. ``stave cell CELL --search`` runs that search and records the
choice in ``stave/drawings.toml`` together with the gate's sizes, and ``stave cell`` draws a recorded
choice directly while the sizes are unchanged. Changed sizes without a record are searched again.

Every slice is 7.56 um high (18 tracks). The area is the ``lvs`` figure of ``signoff run
signoff/stave.toml`` on the sources of the adder-cell change, and the kit's area is its Liberty area.
The Boost gates are 2.7 to 5.2 times the area of their kit equivalents, because the sizes are set by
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
     - 17.76 um (37 sites)
     - 134.27 um2
     - sg13g2_and2_1 with sg13g2_dlhq_1
     - 39.92 um2
   * - boost_xor2
     - 23.52 um (49 sites)
     - 177.81 um2
     - sg13g2_xor2_1 with sg13g2_dlhq_1
     - 45.36 um2
   * - boost_maj3
     - 26.88 um (56 sites)
     - 203.21 um2
     - sg13g2_xor2_1 and sg13g2_mux2_1 with sg13g2_dlhq_1
     - 63.50 um2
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
     - one 2.6 um tree device, 3.9 fF of wire
   * - boost_buf_2
     - the B inputs of four boost_pp in one row, plus four bit pitches of Metal2
     - four 2.6 um tree devices, 15.7 fF of wire
   * - boost_pp, boost_xor2, boost_maj3
     - one boost_xor2 input and one boost_maj3 input of the next adder stage, plus one row height of Metal2
     - two 3.0 um and two 2.6 um tree devices, 0.55 fF of wire

The adder net follows the full adder of the array, a boost_xor2 beside a boost_maj3 and then a second
boost_xor2 (DR-23), so a sum, a carry and a partial product each reach one input of both cells of the
next adder stage. The input of each cell is its heaviest (A of boost_xor2, A of boost_maj3). Each stage
also drives the next stage's input. Where the net holds an input of the chain's own cell, the next
stage stands for as much of that input as its own pin drives, so the load is the net itself. For
boost_pp, which drives no boost_pp, the load is one input above the net. The bit pitch is taken as 112
sites (53.76 um), an estimate until the tiler fixes the widest bit column (``open/chain:array_loads``).
Wire is Metal2 of the least width at 73.2 aF/um, the area and fringe capacitance to substrate of the
kit's Magic extraction rules. A carry or partial product that waits a stage before the next adder
stage drives the adder net from a buffer, which must be boost_buf_2 (DR-25).

The offset rows run the same chain with the top tree device of the pulling network and the four
devices of the boost pair moved against each decision, once for each value, on every stage. The moves
add up to 4 sigma of their sum by the kit's mismatch coefficients (3.9 mV um for sg13_lv_nmos and
2.2 mV um for sg13_lv_pmos), each device taking a share in proportion to its own variance. For
boost_buf the sigma of the sum is 19.0 mV.

The chain was run on every input of every gate on the extracted netlists of this release
(``python -m stave.chain CELL`` and ``python -m stave.chain CELL --offset``). Each figure is least high /
greatest low, in shares of Vphi.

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
     - 0.9788 / 0.0089
     - 0.9789 / 0.0096
     - 0.9699 / 0.0136
     - 0.9650 / 0.0205
   * - boost_buf_2
     - A (worst)
     - 0.9725 / 0.0132
     - 0.9637 / 0.0208
     - 0.9582 / 0.0222
     - 0.9290 / 0.0430
   * - boost_pp
     - A
     - 0.9719 / 0.0222
     - 0.9626 / 0.0290
     - 0.9610 / 0.0280
     - 0.9368 / 0.0446
   * - boost_pp
     - B (worst)
     - 0.9699 / 0.0227
     - 0.9589 / 0.0305
     - 0.9584 / 0.0293
     - 0.9332 / 0.0483
   * - boost_xor2
     - A
     - 0.9782 / 0.0221
     - 0.9775 / 0.0293
     - 0.9758 / 0.0241
     - 0.9714 / 0.0331
   * - boost_xor2
     - B (worst)
     - 0.9768 / 0.0222
     - 0.9691 / 0.0274
     - 0.9741 / 0.0243
     - 0.9633 / 0.0317

boost_maj3 does not hold the floor. On every input its outputs keep the old value at 750 MHz (typ) and
475 MHz (slow), with and without offsets, so it is held at the frequency that it reaches, below, with
the floor rows left open (DR-26). With offsets input A is the worst, and at 400 MHz (slow) it misses
by 0.001, so the held rows are at 650 MHz (typ) and 375 MHz (slow), where A with offsets gives 0.9747 /
0.0319.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input
     - typ, 650 MHz
     - slow, 400 MHz
     - typ, offsets
     - slow, offsets
   * - boost_maj3
     - A
     - 0.9658 / 0.0414
     - 0.9582 / 0.0465
     - 0.9344 / 0.0529
     - 0.8991 / 0.0794
   * - boost_maj3
     - B (worst without offsets)
     - 0.9525 / 0.0360
     - 0.9503 / 0.0402
     - 0.9436 / 0.0435
     - 0.9381 / 0.0518
   * - boost_maj3
     - C
     - 0.9757 / 0.0257
     - 0.9760 / 0.0262
     - 0.9537 / 0.0368
     - 0.9440 / 0.0454

The sign-off run holds each gate's worst input at both corners, with and without offsets, at the floor,
and boost_maj3 also at 650 and 375 MHz. The highest frequency on the worst input without offsets, in
50 MHz steps with ``--fclk``, was:

.. list-table::
   :header-rows: 1

   * - Cell
     - typ
     - slow
   * - boost_buf
     - 900 MHz
     - 550 MHz
   * - boost_buf_2
     - 800 MHz
     - 500 MHz
   * - boost_pp
     - 800 MHz
     - 500 MHz
   * - boost_xor2
     - 800 MHz
     - 500 MHz
   * - boost_maj3
     - 650 MHz
     - 400 MHz

No gate reaches the stretch goal of 1 GHz at typ and 650 MHz at slow on its array net. boost_buf and
boost_buf_2 lost 50 MHz at typ against the former boost_pp, whose inputs are now 2.6 um wide.

``stave compare`` sets every built gate against its kit equivalent at typ and slow and writes the
report "Boost gates against their kit equivalents". It proves each equivalence on the truth table of
the kit cells' Liberty functions, reads the area from the LEF and the kit Liberty, reads the delay of
the data arc from both Liberty libraries at one stated input edge and load, and runs both sides in
ngspice at the floor for the energy per cycle.
