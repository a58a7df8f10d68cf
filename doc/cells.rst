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
   * - D
     - input
     - Metal2
     - static data input of boost_s2d, at VDD levels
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
     - static supply of the interface cells (the inverter of boost_s2d), passed through the others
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
   * - boost_s2d
     - Y = D, from a static input into dual rail (the array's entry latch)
     - 12
     - 10
     - sg13g2_inv_1 with sg13g2_dlhq_1
   * - slice_tap
     - one ntap1 on VDDP and one ptap1 on VSS
     - 0
     -
     - none
   * - slice_end
     - closes the NWell and pSD bands at both row ends and carries VDDP, VSSP, VDD and VSS as vertical
       Metal4 straps
     - 0
     -
     - none
   * - slice_clkstrap
     - carries phi and phi_b as a balanced vertical Metal4 pair and joins them to the row's PHI and PHI_B
       rails
     - 0
     -
     - none

Sizes and area
--------------

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um. Widths are in um and are held in
``stave/circuits.py``, from which the schematics in ``spice/`` are written. The gates are sized on their
extracted netlists for the chain bench on each gate's heaviest array net, while the levels bench holds
the evaluated levels. The header is the lever that the levels rows bound, so it stays at about half the
tree, and the boost stage grows with the load. boost_buf, boost_pp and boost_xor2 hold the frequency
floor. boost_buf_2 misses it on the four boost_pp B inputs of the b operand, and boost_maj3 holds
600 MHz (typ) and 350 MHz (slow), as the chain section below gives.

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
   * - boost_s2d
     - 2.40
     - 12.00
     - 1.60
     - 5.00
     - 4.00

boost_s2d starts from the sizes of boost_buf_2, because it drives the same b operand net. Its networks
are D on Y_N and D_N on Y. D_N is made inside the cell by a static inverter on VDD (pMOS 1.20, nMOS
0.80, fields ``inverter_p_width`` and ``inverter_n_width``), which drives the 2.40 um tree gate. With
these sizes it holds the floor on the b operand's net at both corners, with offsets too (Entry chain,
below).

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
the frequency floor on the array's nets. boost_s2d is 5.9 times, and 7.2 um of its width is the
entry section (see the slice template). Its area is the ``lvs`` figure of ``signoff run
signoff/stave.toml --only drc,lvs,abutment,lef,original`` on the sources of the boost_s2d change.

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
   * - boost_s2d
     - 28.32 um (59 sites)
     - 214.10 um2
     - sg13g2_inv_1 with sg13g2_dlhq_1
     - 36.29 um2
   * - slice_tap
     - 1.44 um (3 sites)
     - 10.89 um2
     - none
     -
   * - slice_end
     - 4.32 um (9 sites)
     - 32.66 um2
     - none
     -
   * - slice_clkstrap
     - 3.36 um (7 sites)
     - 25.40 um2
     - none
     -

Strap slices
------------

slice_end and slice_clkstrap contain no transistor. They carry the Metal4 straps that join the rows of
an array, drawn by ``stave/layout.py`` at the positions of ``stave/template.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Strap
     - Centre
     - Width
     - Joined to
   * - slice_end
     - VDDP
     - 0.72 um
     - 1.20 um
     - the VDDP rail by three Via3
   * - slice_end
     - VSSP
     - 2.16 um
     - 1.20 um
     - the VSSP rail by three Via3
   * - slice_end
     - VDD
     - 3.20 um
     - 0.40 um
     - the VDD rail by one Via3
   * - slice_end
     - VSS
     - 3.84 um
     - 0.40 um
     - both Metal1 rails, each by two stacks of Via1, Via2 and Via3
   * - slice_clkstrap
     - PHI
     - 0.92 um
     - 1.20 um
     - the PHI rail by three Via3
   * - slice_clkstrap
     - PHI_B
     - 2.44 um
     - 1.20 um
     - the PHI_B rail by three Via3

Every strap stops 0.12 um short of the top and bottom edge. The abutment check of ``signoff run`` sets a
row above another at any offset, where a strap that reached the edge would meet a strap of another
cell, so the place step draws the 0.24 um join between the straps of one column across each row
boundary. slice_end stands at the left end of a row in R0 and at the right end mirrored. The clock pair
sits symmetric about the centre of slice_clkstrap, so a phase-B row, which takes it mirrored, joins phi
to its PHI_B rail and phi_b to its PHI rail. ``tests/test_rows.py`` builds a phase-A row and a phase-B
row (slice_end, slice_clkstrap, boost_buf, boost_pp, slice_tap, slice_end) with these joins and traces
both clocks and the supplies through them with klayout.db.

VDDP and VSSP are three times as wide as the other straps, because they carry the ratioed current of
every gate in the row while PHI is low. The chain of boost_xor2 on its adder net at the floor (20 gates
with their boost_pp loads, mean over cycles 6 to 18) draws 24.5 uA per gate from VDDP and returns 20.4
uA to VSSP at typ, and 14.5 and 12.1 uA at slow. These were read from a copy of the chain deck of B with
A = 0, with the sources' currents saved and averaged by ``meas``. For a row of 16 gates, with each strap fed at both
ends of both end columns over the 13 rows of the fast array, ``python -m stave.straps end`` gives:

.. list-table::
   :header-rows: 1

   * - Supply
     - Strap over one row
     - Join to the rail
     - Largest drop at typ
     - Largest drop at slow
   * - VDDP
     - 0.554 ohm
     - 3.0 ohm
     - 0.33 % of VDDP
     - 0.21 %
   * - VSSP
     - 0.554 ohm
     - 3.0 ohm
     - 0.74 % of VSSP
     - 0.53 %
   * - VDD
     - 1.663 ohm
     - 9.0 ohm
     - 0.18 % of VDD
     - 0.21 %
   * - VSS
     - 1.663 ohm
     - 6.75 ohm
     - 0.18 % of Vphi
     - 0.19 %

The limit is 1 % of each supply. VDD and VSS feed no Boost gate, and their row current of 100 uA is a
bound for the rows of boost_s2d and boost_d2s, which are not built yet. Sheet and via resistances are the
typical values of the kit's ITF file. The sign-off rows of this bench stay open as a ``tool:`` row,
because a command bench must read the extracted netlist, which holds no resistance, so
``tests/test_straps.py`` runs the bench on the built GDS as the own check.

The horizontal Metal3 rails are the larger part of the drop. Across four bit pitches of 130 sites a
rail is about 250 um long and 110 ohm, which at the same currents gives about 0.6 % of VDDP and 1.4 %
of VSSP in the middle of the row (``open/array4:rail_drop``).

``python -m stave.straps clock`` extracts slice_clkstrap with Magic once in R0 and once mirrored, with
the Via3 removed so that each strap is a net of its own. Both straps have 1.815 fF in either orientation,
and each is 0.554 ohm over one row. With its rail pieces, as in the sign-off extraction, the PHI net of
the cell has 2.769 fF and the PHI_B net 2.653 fF, because the PHI rail has the VDD rail two tracks above
it and the PHI_B rail has no rail two tracks below. That difference is in every slice of a row, so phi
and phi_b each take one PHI and one PHI_B rail over a pair of rows, and the array's balance row
judges the whole. The strap resistance limit of 1.5 ohm keeps the RC of a column of 13 rows and 130
gates (about 40 fF of PHI and PHI_B pin capacitance per gate and clock) under 1 % of the floor period
at typ, with the column fed at both ends.

Chain on the array's nets
-------------------------

The chain bench (``stave/chain.py``) runs six stages of one gate on alternating phases. The first stage
is fed by a source that follows a phase-B output, and one input carries a fixed 16-cycle pattern that
holds every transition, while the other inputs hold a side value under which the pattern sets the
output. ngspice carries a ``pwl()`` source on along its last segment, so the pattern ends with a point
past the end of the run that holds its last value. Every stage's outputs are sampled at each peak of
its own PHI, and the bench prints the least high and the greatest low output as shares of Vphi. The
rows hold them within 10 % of the rails.

Each stage drives the heaviest net that the gate drives in the array. Every load on that net is an
instance of the extracted cell that sits there, on the next phase, with its side inputs held at a
value that sensitises the loaded input, so that its outputs switch against the input's wiring. Each
load's outputs are loaded in turn by one more input of the same cell. Where the net holds an input of
the gate itself, the chain's next stage stands for it, and the sixth stage drives a seventh instance
of the gate. Equal loads on one net are one instance with ``m``, which ngspice simulates exactly as
that many in parallel (``tests/test_chain.py``). Metal2 is a capacitance to ground at 73.2 aF/um, the
area and fringe capacitance of the least width in the kit's Magic extraction rules.

.. list-table::
   :header-rows: 1

   * - Gate
     - Heaviest array net
     - Extracted loads beside the next stage
     - Metal2
   * - boost_buf
     - one boost_pp input, plus one bit pitch
     - boost_pp on A
     - 53.76 um, 3.9 fF
   * - boost_buf_2
     - the B inputs of four boost_pp in one row, plus four bit pitches
     - four boost_pp on B
     - 215.04 um, 15.7 fF
   * - boost_pp, boost_xor2
     - one boost_xor2 input and one boost_pp input of the next stage, plus one row height
     - boost_xor2 on A (boost_pp), boost_pp on A (boost_xor2)
     - 7.56 um, 0.55 fF
   * - boost_maj3
     - one boost_maj3 input and one boost_xor3 input of the next row, plus one row height
     - boost_xor2 on A, standing in for boost_xor3
     - 7.56 um, 0.55 fF
   * - boost_s2d
     - the B inputs of four boost_pp in one row, plus four bit pitches
     - three boost_pp on B, the fourth being the chain's next stage
     - 215.04 um, 15.7 fF

The adder net follows the fast array, where a sum or a partial product is an adder input that the next
stage takes into boost_xor2 (t) and boost_pp (g). boost_maj3 serves the single-stage array, and a
boost_xor2 input stands in for the boost_xor3 input until boost_xor3 is drawn. The nets that hold a
boost_d2s or a boost_ao21 input, and the boost_xor3 input itself, wait for those cells
(``open/chain:unbuilt_loads``). The bit pitch is taken as 112 sites (53.76 um) until the tiler fixes
it (``open/chain:array_loads``).

The offset rows run the same chain with the top tree device of the pulling network and the four
devices of the boost pair moved against each decision, once for each value, on every stage but not
on the loads. The moves add up to 4 sigma of their sum by the kit's mismatch coefficients (3.9 mV um
for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos), each device taking a share in proportion to its own
variance. For boost_buf the sigma of the sum is 19.0 mV.

The largest time step is a hundredth of the period, and ngspice solves with KLU, which gave the same
samples as its default solver on boost_maj3 at 8 % less CPU. A fiftieth was 1.85 times cheaper and kept
every sample of the boost_buf chain at 750 MHz (typ) within 0.13 % of Vphi, but on the marginal chains
it moved samples by 0.21 % (boost_xor2 on B with A = 1, slow, 475 MHz, offsets), 0.27 % (boost_maj3
on A with B = 1 and C = 0, typ, 600 MHz, offsets) and 1.33 % (boost_buf_2, slow, 475 MHz), and it put
the least high output of boost_buf_2 0.013 of Vphi higher, so the step stays at a hundredth.
``tests/test_chain.py`` runs boost_buf_2 at slow and 475 MHz on a four-bit pattern with both steps and
holds the move above 0.2 % of Vphi (1.32 % in the run of the characterisation-budget change). The run
ends half a cycle after the last stage's last sample.

Entry chain
~~~~~~~~~~~

boost_s2d takes its input from a kit cell, so its chain starts at sg13g2_dfrbpq_1 (RESET_B held high)
whose D follows the same 16-cycle pattern at VDD levels. The flip-flop's clock is a 50 ps pulse edge at
every PHI peak, so its output changes while boost_s2d holds and is steady from PHI falling to PHI
rising. boost_s2d is stage 1 on phase A and drives the b operand's net. Stages 2 to 6 are boost_pp on B
with A held true, each on its own adder net, and the first of them stands for one of the four boost_pp
B inputs. Every stage must carry the pattern, one half cycle later at each stage, and the offset rows
move the devices of boost_s2d alone. ``python -m stave.chain boost_s2d --input D`` gave, as least high
and greatest low output of the six stages in shares of Vphi:

.. list-table::
   :header-rows: 1

   * - Run
     - typ, 750 MHz
     - slow, 475 MHz
   * - without offsets
     - 0.9834 / 0.0104
     - 0.9848 / 0.0123
   * - with 4 sigma offsets
     - 0.9826 / 0.0104
     - 0.9837 / 0.0123

The least high output is boost_s2d's own (stage 1, cycle 4) in every run. boost_s2d holds the net on
which boost_buf_2, with the same Boost sizes, falls to 0.819 of Vphi at slow. The likely cause is the
input, which the flip-flop and the inverter hold at full VDD swing through the whole evaluation, where
a Boost input is only as high as the boost stage before it made it. No run separates that from the
other difference of the two chains, in which boost_buf_2 drives the heavy net on every stage.

Worst input and side value
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every input was run with every side value that sensitises it, at both corners, with and without
offsets, on the extracted netlists of this release with the chain bench of commit 0855f23
(``python -m stave.chain CELL --input PIN --side S [--offset] --corners C``). The
worst case is the one whose weaker output lies furthest from its rail, the least of the least high
output and 1 minus the greatest low output, taken over both corners. Each chain row runs on the worst
case of its bench. Each figure is least high / greatest low, in shares of Vphi, at the floor (750 MHz
typ, 475 MHz slow).

.. list-table::
   :header-rows: 1

   * - Gate
     - Case
     - typ
     - slow
     - typ, offsets
     - slow, offsets
   * - boost_buf
     - A (worst)
     - 0.9702 / 0.0132
     - 0.9692 / 0.0171
     - 0.9456 / 0.0333
     - 0.9215 / 0.0569
   * - boost_buf_2
     - A (worst)
     - 0.9111 / 0.0469
     - 0.8190 / 0.1539
     - 0.4436 / 0.5880
     - 0.0044 / 0.9915
   * - boost_pp
     - A with B = 1 (worst without offsets)
     - 0.9929 / 0.0107
     - 0.9932 / 0.0125
     - 0.9924 / 0.0124
     - 0.9919 / 0.0149
   * - boost_pp
     - B with A = 1 (worst with offsets)
     - 0.9935 / 0.0104
     - 0.9936 / 0.0122
     - 0.9928 / 0.0122
     - 0.9919 / 0.0149
   * - boost_xor2
     - A with B = 0
     - 0.9888 / 0.0185
     - 0.9872 / 0.0192
     - 0.9865 / 0.0191
     - 0.9821 / 0.0224
   * - boost_xor2
     - A with B = 1
     - 0.9891 / 0.0177
     - 0.9878 / 0.0183
     - 0.9883 / 0.0184
     - 0.9863 / 0.0196
   * - boost_xor2
     - B with A = 0 (worst without offsets)
     - 0.9837 / 0.0185
     - 0.9805 / 0.0217
     - 0.9822 / 0.0202
     - 0.9772 / 0.0244
   * - boost_xor2
     - B with A = 1 (worst with offsets)
     - 0.9848 / 0.0178
     - 0.9819 / 0.0206
     - 0.9814 / 0.0206
     - 0.9764 / 0.0245

boost_buf_2 misses the floor on the b operand's net. The four boost_pp B inputs carry their pin
wiring, part of it to the loads' own outputs, and with offsets its outputs keep the old value at slow
(``stave:spec:chain_buf2_*``). On two boost_pp B inputs and two bit pitches it holds 0.9871 / 0.0049
(typ) and 0.9880 / 0.0054 (slow), and 0.9862 / 0.0058 and 0.9867 / 0.0070 with offsets, so the plan
step must split the b operand over two drivers (DR-32). That net was run once with the net changed in
a script, not by a chain row.

boost_maj3 serves the single-stage array at the frequency that it holds, and the floor is its stretch
(DR-27). At the floor its outputs keep the old value on A and B, and C misses the rows at slow on both
side values, so its cases were run again at 600 MHz (typ) and 350 MHz (slow), where it holds on every
case with offsets. Its held rows run there on A with B = 1 and C = 0, the worst case with and without
offsets.

.. list-table::
   :header-rows: 1

   * - Gate
     - Case
     - typ, 600 MHz
     - slow, 350 MHz
     - typ, offsets
     - slow, offsets
   * - boost_maj3
     - A with B = 0, C = 1
     - 0.9884 / 0.0196
     - 0.9939 / 0.0153
     - 0.9822 / 0.0234
     - 0.9912 / 0.0179
   * - boost_maj3
     - A with B = 1, C = 0 (worst)
     - 0.9825 / 0.0225
     - 0.9923 / 0.0176
     - 0.9546 / 0.0374
     - 0.9843 / 0.0219
   * - boost_maj3
     - B with A = 0, C = 1
     - 0.9889 / 0.0183
     - 0.9945 / 0.0147
     - 0.9865 / 0.0203
     - 0.9936 / 0.0161
   * - boost_maj3
     - B with A = 1, C = 0
     - 0.9883 / 0.0182
     - 0.9944 / 0.0149
     - 0.9800 / 0.0220
     - 0.9914 / 0.0172
   * - boost_maj3
     - C with A = 0, B = 1
     - 0.9952 / 0.0147
     - 0.9964 / 0.0125
     - 0.9945 / 0.0162
     - 0.9962 / 0.0140
   * - boost_maj3
     - C with A = 1, B = 0
     - 0.9955 / 0.0126
     - 0.9964 / 0.0108
     - 0.9950 / 0.0142
     - 0.9965 / 0.0122

The highest frequency on a 50 MHz grid was searched upwards on each gate's worst case without offsets
(``python -m stave.chain CELL --input PIN --side S --corners C --fmax START 5e7 STOP``), and with
offsets for the two gates that miss the floor. boost_s2d was searched from the floor in steps of 50 MHz
at typ and 25 MHz at slow. The figures before the repair are those of the former
bench, with bare-gate loads and the first side value only.

.. list-table::
   :header-rows: 1

   * - Gate
     - Case
     - typ
     - slow
     - before the repair, typ / slow
   * - boost_buf
     - A
     - 850 MHz
     - 500 MHz
     - 900 / 550 MHz
   * - boost_buf_2
     - A
     - 750 MHz
     - 450 MHz
     - 800 / 500 MHz
   * - boost_buf_2, offsets
     - A
     - 700 MHz
     - 400 MHz
     -
   * - boost_pp
     - A with B = 1
     - 950 MHz
     - 550 MHz
     - 800 / 500 MHz
   * - boost_xor2
     - B with A = 0
     - 850 MHz
     - 500 MHz
     - 800 / 500 MHz
   * - boost_maj3
     - A with B = 1, C = 0
     - 600 MHz
     - 350 MHz
     - 650 / 400 MHz
   * - boost_s2d
     - D from sg13g2_dfrbpq_1
     - 950 MHz
     - 575 MHz
     -
   * - boost_maj3, offsets
     - A with B = 1, C = 0
     - 600 MHz
     - 350 MHz
     - 650 / 375 MHz

boost_pp and boost_xor2 gained because the adder net now holds a boost_pp input in place of the heavier
boost_maj3 input of the former plan. boost_buf and boost_buf_2 lost 50 MHz to the loads' pin wiring. No
gate reaches the stretch goal of 1 GHz at typ and 650 MHz at slow on its array net.

``stave compare`` sets every built gate against its kit equivalent at typ and slow and writes the
report "Boost gates against their kit equivalents" to ``build/compare/``, or with ``--out
reports/kit_compare.md`` over the committed one. It proves each equivalence on the truth table of
the kit cells' Liberty functions, reads the area from the LEF and the kit Liberty, reads the delay of
the data arc from both Liberty libraries at one stated input edge and load, and runs both sides in
ngspice at the floor for the energy per cycle.
