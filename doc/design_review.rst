Design review
=============

The plan was reviewed before design work by reviewers who saw only the request and the plan. Each
finding below was shown with a failing case. Findings DR-1 to DR-14 come from the first review; DR-15 to
DR-18 come from a second reading of the plan and the specification, in which nothing was simulated, and
each was then checked here by the shortest run that shows it. DR-19 to DR-23 come from the review of the
frequency-floor change, and the cases of the speed study follow the table. DR-24 to DR-26 were found while
the adder cells were built, and the third review of the plan answered them. DR-27 to DR-32 come from that
review: DR-27 from a second set of chain runs on the extracted cells with decks of their own, and DR-28 to
DR-32 from a reviewer who worked cases through the plan. DR-33 to DR-35 stand with the cells that wait
for the review of the CI budget. DR-36 was found while the strap slices were drawn and waits for the next
review. DR-37 is a fault of the timing view that a chain run showed, and DR-38 to DR-43 come from the
review of its fix, by a reviewer who got the request, the plan and the change and worked cases through
it on the extracted cells. A finding whose part is not built yet names the row of ``signoff/pending``
that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - VDDP, VSSP and VDD ran only along each row on Metal3, so the supplies of a 9-row array were 9
       separate pieces and LVS of the array found opens.
     - high
     - ``slice_end`` carries the four supplies as vertical Metal4 straps with vias to every row's
       rails. Nothing but phi and phi_b goes into ``slice_clkstrap``, whose mirror would swap a pair.
       The strap positions are reserved in the slice template.
     - drc, lvs, lef and abutment of ``signoff run`` on slice_end; the drop rows of its strap bench
       (``python -m stave.straps end``); the supply joins of ``tests/test_rows.py``; ``array4:routed``
       (pending).
   * - DR-2
     - While PHI is low a Boost output moves only between VSSP and VDDP (31 % to 69 % of Vphi at typ),
       so 20 % and 80 % slew thresholds are never crossed.
     - high
     - The slew thresholds follow what the ``arcs`` check measures on outputs with a stated swing, and
       lie where the stated swing crosses them with margin. The plan's 40 % and 60 % are not crossed
       with margin by the sized boost_pp (its low level while PHI is low is 39.6 % of Vphi at typ), so
       45 % and 55 % are used, and the levels bench holds every evaluated level 4 % of Vphi beyond
       them.
     - ``arcs`` of boost_buf and boost_pp at typ and slow; the levels bench rows;
       ``tests/test_char.py``.
   * - DR-3
     - The Liberty model had no setup or hold, which fails ``liberty`` for kind cells.
     - high
     - Setup and hold of every data pin against PHI rising, bisected with a fixed step count in one
       ngspice session.
     - ``liberty`` and ``arcs``; the bisection test in ``tests/test_char.py``.
   * - DR-4
     - 200 signature cycles of the array at both corners and the phi-swap fault did not fit a 60-minute
       CI on two cores.
     - high
     - CI runs a short fixed count at both corners, the swap fault uses a typ-only short row, and each
       bench's time limit comes from a measured run.
     - The measured CI budget in the README; ``array4:signature/typ`` and ``fault:phi_swap`` (pending).
   * - DR-5
     - Deep trees cannot evaluate inside the header and footer window at 1 GHz typ, because the footer
       conducts only while PHI_B is above Vss' + Vth at Vsb = Vss'.
     - high
     - No frequency is promised in advance. Every gate's evaluation time is a characterised figure
       held against the window at a stated fclk, and sizing uses Vth at Vsb = Vss'.
     - The window bench rows of every gate at 350 MHz, which all hold on the rails from the
       extrapolated threshold; the window at the floor is in ``reports/bench_fmax.md``.
   * - DR-6
     - The array needs half adders and a boost_xor3 with a tied input cannot be made.
     - medium
     - boost_xor2 joins the first release.
     - Every check of ``signoff run`` on boost_xor2 at typ and slow.
   * - DR-7
     - A boost_maj3 with one cross-coupled gate connection cut still passes ``logic``, because the stated
       swing must accept the good cell's Vdd' level while PHI is low.
     - medium
     - The fault names a boost-phase row of boost_maj3. The swing row at slow fails on the good cell
       (DR-26), so the fault names the held chain row at typ, which the cut gate takes from 0.983 to
       0.009 of Vphi at 600 MHz.
     - The ``maj3_cut_gate`` fault of ``signoff/stave.toml``, whose patch is
       ``tests/faults/maj3_cut_gate.patch``.
   * - DR-8
     - boost_d2s capturing on its own row's PHI rising samples the trailing edge of its data.
     - medium
     - CK is tied to the rail that carries the fan-in row's clock.
     - ``boost_d2s:cell`` (pending).
   * - DR-9
     - Eight boost_d2s on one phase put about 24 fF on phi alone, 9 % to 13 % imbalance.
     - medium
     - boost_d2s carries CK_B with a dummy gate of equal area.
     - ``boost_d2s:cell`` and ``array4:balance`` (pending).
   * - DR-10
     - A sampled logic walk over the extracted array costs about 9 core-minutes a corner.
     - medium
     - The array's cell entry gets a short explicit vector list stepped at one phi period.
     - ``array4:tile`` (pending).
   * - DR-11
     - The extracted netlist holds no device capacitance, so equations (6) and (7) cannot be evaluated
       from it.
     - low
     - C from charge integrals over one cycle, R from a DC run of the boost device.
     - ``report:energy`` (pending).
   * - DR-12
     - No kit model contains the parasitic vertical PNP, so a substrate-current bench would read zero.
     - low
     - The junction bench reports forward junction current only, at slow.
     - ``bench:junction`` (pending).
   * - DR-13
     - A gm-max cross-check of Vth reads about 21 % above the constant-current figure.
     - low
     - Superseded by the frequency-floor change, which takes Vth by extrapolation from the gm peak. The
       cross-check is now a second simulation of that definition: the tangent through two operating
       points 5 mV either side of the peak meets zero current within 3 mV of the measured Vth. The
       constant-current figure is printed for information.
     - ``stave rails``; ``tests/test_rails.py``.
   * - DR-14
     - A DCVSL-style tree shared between Y and Y_N joins the outputs during the boost phase.
     - high
     - Two separate pull-down networks with their own footers.
     - ``stave.circuits`` builds them apart; ``tests/test_circuits.py`` shows that no tree node
       reaches both outputs; ``lvs`` of every cell.
   * - DR-15
     - The array is limited by its slowest gate, and no row requires it to be faster than static CMOS.
       The registered sg13g2_stdcell 4-bit multiplier reaches 673 MHz at typ and 425 MHz at slow
       (``make static-fmax``), while pre-design runs put boost_xor3 near 250 MHz typ. The extracted
       boost_pp, a two-device network, holds its window only up to 500 MHz typ and 300 MHz slow.
     - high
     - The array's stated fclk must lie above the static multiplier's fmax at each corner. The case
       holds for the plan and stays open until the sum and carry cells are sized against it.
     - ``array4:fclk_floor`` (pending); ``report:static_fmax``.
   * - DR-16
     - The routed harness block is never judged, so CI passes when it fails.
     - high
     - The harness gets its own block configuration that CI runs, and a gated signature on the
       extracted routed block with a budget line.
     - ``harness:signoff`` and ``harness:signature`` (pending).
   * - DR-17
     - Setup and hold tables indexed on clock slew only accept late data on a slow data edge, because
       the tree device conducts only above Vss' + Vth.
     - high
     - Every setup and hold table is indexed on both the clock slew and the data slew. The case held:
       at a clock slew of 139 ps the setup of A on boost_buf at typ runs from 0.55 ns to -0.13 ns
       across the data-slew index (``lib/typ/boost_buf.lib`` at commit d6dac4c).
     - ``liberty`` and ``arcs`` of boost_buf and boost_pp, which re-simulate the constraints.
   * - DR-18
     - The array has no Liberty view, so its inputs and outputs are not timed in any block.
     - medium
     - ``stave tile`` writes a Liberty file per corner for the array.
     - ``array4:liberty`` (pending).
   * - DR-19
     - The fastest sizes break the latch model. With a 0.8 um header on the new rails the evaluated low
       output while PHI is low was 0.51 (boost_pp), 0.60 (boost_maj3) and 0.66 (bridge boost_xor3) of
       Vphi, above the levels rows, while the chains still worked.
     - high
     - The levels rows bound the sizing, and the header grows only as far as they allow. A gate that
       cannot hold both the floor and its levels rows stays pending with both figures.
     - The levels rows and the chain rows of boost_buf, boost_buf_2 and boost_pp at both corners. The
       headers are at half the tree or less (0.8 on 1.0, 1.6 on 2.4, 1.1 on 2.2 um), which holds the
       extracted low levels at 0.395, 0.360 and 0.390 of Vphi at typ.
   * - DR-20
     - The chain bench had no budget: every input at two corners with floor, stretch and mismatch runs
       came to some 35 core-minutes on top of a nearly full budget.
     - high
     - CI runs each gate's worst input at the floor, with and without fixed offsets. The every-input run
       and the highest frequency are run once by ``python -m stave.chain`` and recorded in
       ``doc/cells.rst``.
     - The chain benches in ``signoff/stave.toml`` and their line in the README's budget table.
   * - DR-21
     - FO2 is not the array's load. Each b operand drives the B inputs of four boost_pp over four bit
       pitches, so a gate could pass its bench and fail on its array net.
     - medium
     - The chain bench loads each gate with its heaviest array net, and a gate that cannot drive its net
       gets a drive variant with a larger boost stage.
     - The chain rows. In schematic a boost_buf with a tree of 1.0 um, a header of 0.8 um, a footer of
       4.8 um and a 1.5/1.2 um boost stage reached 1,400 MHz (typ) and 900 MHz (slow) on one boost_pp
       input (1.8 um) and one bit pitch, but 800 and 500 MHz on the B inputs of four boost_pp over four
       bit pitches (then estimated at 20 um). The b operand is therefore driven by boost_buf_2, which
       holds the floor on that net with offsets.
   * - DR-22
     - The boost stage of the deepest gates resolves a differential of about 70 mV while the mismatch of
       the top tree device and the boost pair gives about 20 mV (1 sigma), and samples at typ cannot
       show a 3 sigma margin.
     - medium
     - Fixed 4 sigma offsets on the top tree device and the boost pair, against each decision, at both
       corners.
     - The offset rows of every gate built. boost_buf with a 1.0/0.8 um boost stage held the floor
       without offsets but not with them (0.887 of Vphi at slow, extracted), and holds it with a
       1.5/1.2 um boost stage (0.971).
   * - DR-23
     - Held to the levels rows, the bridge boost_xor3 reached 600/350 MHz in schematic, below the floor,
       so every full adder would set the array below the static multiplier.
     - high
     - The array's sum is two boost_xor2 stages, and boost_xor3 stays a library cell at the frequency
       that it holds.
     - The chain rows of boost_xor2, which hold the floor; ``boost_xor3:cell`` (pending).
   * - DR-24
     - The plan's table of array nets gives boost_pp, boost_maj3 and boost_xor2 one boost_xor3 input and one
       boost_maj3 input, and the chain loaded stand-ins of both at their first sizing (9.8 um of tree gate
       on boost_pp). After DR-23 the next adder stage is boost_xor2 beside boost_maj3, and the drawn cells
       put 11.2 um on that net. boost_pp at its former sizes then fell to 0.871 of Vphi in the offset row
       at slow.
     - high
     - The chain loads one drawn boost_xor2 input and one drawn boost_maj3 input, and where the chain's
       own next stage is one of them it stands for that input. boost_pp was resized (tree 2.6, header 1.3,
       boost stage 4.0/3.0 um) and holds 0.933 of Vphi in that row. The third review changed the plan's
       table of array nets, which the chain now follows (DR-27).
     - The chain rows of boost_pp, boost_xor2 and boost_maj3; ``tests/test_chain.py``.
   * - DR-25
     - In the two-stage adder the carry and the partial product wait one stage in a buffer, which then
       drives one boost_xor2 and one boost_maj3 input. The plan gives boost_buf only a boost_pp input and
       a bit pitch. On the adder net boost_buf reached 0.729 (typ) and 0.425 (slow) of Vphi at the floor.
     - high
     - The tiler must place boost_buf_2 there, which held 0.989 and 0.991 of Vphi on the same net. The
       third review made it the plan: the waiting adder input z sits in boost_buf_2, which drives one
       boost_xor2 and one boost_ao21 input.
     - ``open/chain:adder_buffer`` (pending), until boost_ao21 and the tiler exist.
   * - DR-26
     - boost_maj3 cannot hold both the floor and its levels rows on the 18-track slice. On its extracted
       netlist it holds 650 MHz (typ) and 400 MHz (slow) on its array net, and at the floor its outputs
       keep the old value. The 10.9 fF that the drawn outputs carry, 1.9 fF of it between Y and Y_N, is
       what tips it: without the output wiring the same netlist holds 0.99 of Vphi at the floor. A 1.5 um
       header reached 700 and 425 MHz but put the extracted low level at 0.427 of Vphi, and trees of 3.0 to
       3.4 um could not be routed by the layout generator.
     - high
     - None yet. The architecture puts the timing model to review in this case (a flip-flop on PHI rising,
       with output thresholds that only the boosted swing crosses), which would free the header. A larger
       slice or a router that uses Metal2 for the tree's inner nodes would allow the wider tree. The third
       review kept the latch model and took boost_maj3 out of the fast array (DR-27).
     - DR-27.
   * - DR-27
     - The chain bench that gates the floor had three faults. Its pattern source ran on along its last
       segment after the last change (``v(data)`` about -54 V at cycle 22), only the first sensitising
       side value of each input was run, and the loads were bare nMOS gates without the input pins'
       wiring. With extracted cells as load, boost_maj3 held only 600 MHz (typ) and 350 MHz (slow) on A
       with B = 1 and C = 0, below the static multiplier.
     - high
     - The pattern holds its last value past the end of the run. Every input is run with every side value
       that sensitises it, and the rows run on the worst. Every load is an extracted instance of the
       cell that sits on the net in the array, loaded in turn by one more such input, and the chain's
       own next stage stands for one load of its own cell. The fast array's carry moves to a two-deep
       boost_ao21, and boost_maj3 and boost_xor3 serve a single-stage array at the frequency that each
       holds, with the floor as their stretch rows.
     - ``tests/test_chain.py`` (the pattern source alone in ngspice, the choice of the worst case, the
       loads of a deck); the repaired chain rows of every gate (``doc/cells.rst``); the held rows of
       boost_maj3 at 600 and 350 MHz (``held_chain_maj3_*``); ``open/boost_ao21:cell`` (pending).
   * - DR-28
     - Both regions of array4 shared one PHI and PHI_B pair, so the block ran at one frequency, and at
       the floor the single-stage region gives wrong products.
     - high
     - Each region has its own PHI and PHI_B pins, slice_clkstrap column, straps, harness clock, LFSR and
       MISR.
     - ``open/array4:tile``, ``open/array4:signature/typ`` and ``open/harness:signature`` (pending).
   * - DR-29
     - The CI budget did not close. Side-value pruning saves 18 to 33 % of the constraint points, and all
       levers together make a cell about twice as cheap.
     - high
     - The budget is planned at 108 core-minutes (60 minutes on two cores) with a hard limit of 200.
     - ``open/ci:char_budget`` (pending) with the measured figures; the README's budget table.
   * - DR-30
     - Constraint tables of 3 by 3 points are optimistic between their points: keeping points 1, 3 and 5
       of the committed 5 by 5 tables left 324 of 2,304 dropped points optimistic by more than 2 ps and
       5 %, up to 137 ps.
     - medium
     - Five clock-slew points stay, with the floor's PHI edges among them, and a data-slew point is
       dropped only where a test shows every dropped point within 5 % or 2 ps of the interpolated value.
     - ``open/ci:char_budget`` (pending); the constraint tables are still 5 by 5.
   * - DR-31
     - OpenSTA's ``write_timing_model`` puts a latch chain's input constraint on the opening edge and
       writes no function, no pg_pin and the instances' summed area.
     - medium
     - stave's own Liberty writer writes array4's file from OpenSTA's figures, and one setup and one
       clock-to-p figure are compared with ngspice.
     - ``open/array4:liberty`` (pending).
   * - DR-32
     - The bit pitch grows with the fast adder to about 130 sites, and the b operand drives four boost_pp
       B inputs across four pitches, on which boost_buf_2 fell to 0.8715 of Vphi at slow with offsets.
     - high
     - The plan step fixes the pitch first and computes every net's load, and a net heavier than its
       driver's proven load is split over two drivers or gets a drive variant.
     - The repaired chain rows of boost_buf_2, which miss the floor on the four boost_pp B inputs of
       extracted cells at a pitch of 112 sites (0.819 of Vphi at slow, 0.004 with offsets,
       ``stave:spec:chain_buf2_*``) and hold it on two (0.986 with offsets);
       ``open/chain:array_loads`` and ``open/array4:tile`` (pending).
   * - DR-36
     - The template reserved Metal4 straps 0.40 um wide at 0.48 um centres, 0.08 um apart against the
       0.24 um that Mn.e asks. With legal straps drawn to the top and bottom edge, the abutment check
       failed M4.a and M4.b where it set a row of slice_end above another at an offset of 1.92 um.
     - medium
     - Each strap keeps 0.12 um from every side of its slice, and the place step draws the 0.24 um join
       between the straps of one column at each row boundary, so the pair is continuous by abutment and
       those joins rather than by abutment alone. VDDP, VSSP and the clock pair are 1.20 um wide for
       their current and RC.
     - abutment of ``signoff run`` with both strap slices among the row cells; ``tests/test_rows.py``
       with the joins; ``open/array4:tile`` (pending) for the joins themselves.
   * - DR-37
     - OpenSTA passed six fan-out-of-one boost_pp at 1.25 GHz typ (setup slack 0.12 ns) while the
       extracted chain held wrong values, because the latch view borrows into the next window and its
       PHI arc starts from settled inputs.
     - high
     - Each gate's Liberty holds a ``min_pulse_width`` of PHI, the least PHI-low pulse in which it
       evaluates with its inputs boosted on the opening crossing, and ``python -m stave.sta`` fails on
       a path that borrows time (``doc/liberty.rst``, Frequency limit). The latch and its arcs stay.
     - The row ``timing_view_pp`` of the bench ``python -m stave.agreement`` at both corners;
       ``tests/test_pulse.py``; ``tests/test_sta.py``.
   * - DR-38
     - OpenSTA 3.1.0 keeps one low-pulse check of a pin: with one group against Y and one against Y_N it
       read one group's values at the other's load. boost_buf at 750 MHz typ with 20 fF on Y and 1 fF on
       Y_N was read at 1 fF (481 ps) and needs 698 ps.
     - high
     - The low pulse is checked against the load of Y and the high pulse, which the complementary
       sinusoids make as long, against the load of Y_N, both with the same table. Unequal loads needed
       no more than the table at the larger one in every case run.
     - ``tests/test_agreement.py`` (OpenSTA reads the load of each output on its own pulse).
   * - DR-39
     - The tables did not fit the CI budget: at five clock slews, every state at the probes and the
       slowest states elsewhere, the reviewer put two corners at some 47 core-minutes for each trial a
       point takes.
     - medium
     - The table runs over four clock slews up to the one after the floor's, every change runs at the
       probes from the widest pulse found there, a search stops at 2 %, and a heavier load than one out
       of reach runs no trial.
     - The measured cost in ``doc/liberty.rst`` (Cost) and ``open/ci:char_budget`` (pending).
   * - DR-40
     - Coupling between the Y and Y_N nets counts once in the load that OpenSTA reads, while the two
       swing in opposite directions. With 5 fF to ground and 5 fF between the nets, boost_buf needs
       706 ps at 750 MHz typ where the check reads 611 ps.
     - medium
     - None yet. The routed array's timing must count the pair's coupling twice.
     - ``open/sta:pair_coupling`` (pending).
   * - DR-41
     - The plan's Liberty of the array holds setup and hold of a and b and the clock-to-p delay, and no
       check on its PHI pins, so a block timed with it passes at any frequency.
     - medium
     - The array's Liberty carries a ``min_pulse_width`` on each region's PHI and PHI_B, the largest of
       its gates at their planned loads.
     - ``open/array4:liberty`` (pending).
   * - DR-42
     - Beyond 20 fF OpenSTA extrapolates the table along a straight line, below the convex curve:
       boost_buf_2 on 40 fF needs 706 ps at typ where the line gives 692 ps.
     - low
     - ``python -m stave.sta`` fails on an output loaded past its ``max_capacitance``, and the b
       operand's net, which is heavier, is split over two drivers by the plan step (DR-32).
     - ``tests/test_sta.py``; ``open/chain:array_loads`` (pending).
   * - DR-43
     - Some points have no width: at the fastest clock slew the boost stage of boost_pp at typ cannot
       bring 20 fF to the rails by the peak with any pulse, and a search with an upper bound wrote that
       bound as a width.
     - low
     - The search marks such a point with 10 ns, which no clock of the index meets, and fails where it
       finds no bracket.
     - ``tests/test_pulse.py``.
   * - DR-44
     - OpenSTA fails hold on chains of boost_buf, boost_xor2, boost_maj3 and boost_pp (typ) on their
       array nets below the frequencies at which their chain rows pass.
     - low
     - None. The documents state it.
     - ``doc/sta.rst``, Hold check.

Speed study
-----------

Each case below was run on the netlists that ``signoff extract`` writes, with the commands named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Result
     - Run
   * - Rails from the extrapolated threshold
     - Vth is 0.5476 V (typ) and 0.5359 V (slow) by extrapolation from the gm peak, against 0.4532 V and
       0.4475 V at 100 nA x W/L, so Vdd' rises from 0.827 to 0.874 V and Vss' falls from 0.373 to
       0.326 V at typ. On these rails the window rows of every gate hold at 350 MHz, including
       boost_pp at slow, which missed on the former rails.
     - ``stave rails``; ``signoff run signoff/stave.toml``
   * - Chain on array nets against the FO4 benches
     - With the bench's former bare-gate loads, boost_pp held 900 MHz (typ) and 500 MHz (slow) on its
       array net on its worst input, boost_buf 950 and 550 MHz, and boost_buf_2 850 and 500 MHz. With FO4 load the swing rows of all
       three hold at 900 MHz (typ) and 550 MHz (slow), so the array nets, not FO4, set the floor's
       margin. The window bench measures boost_pp at 1.43 (typ) and 1.50 (slow) footer windows at the
       floor, where its chain holds, because the boost stage resolves a smaller split than the
       window's half of Vth; the window rows stay at 350 MHz (``reports/bench_fmax.md``).
     - ``python -m stave.chain CELL --fclk F``; ``python -m stave.benches BENCH --fclk F --extracted``
   * - Header limit set by the levels rows
     - A two-deep boost_pp with a tree of 2.2 um and a header of 1.1 um holds its low level at 0.390
       (typ) and 0.380 (slow) of Vphi against the bound of 0.41.
     - levels rows of ``signoff run``
   * - Offset rows
     - With the former bare-gate loads and 4 sigma offsets every gate of the frequency-floor sizing kept
       its outputs within 10 % of the rails at the floor. The least margin was boost_buf_2 at slow
       (0.955 of Vphi).
     - chain offset rows of ``signoff run``
   * - Chain on extracted loads (DR-27)
     - With extracted cells as loads and every sensitising side value, the highest frequencies are
       850/500 MHz (boost_buf), 750/450 (boost_buf_2), 950/550 (boost_pp), 850/500 (boost_xor2) and
       600/350 (boost_maj3), typ/slow. boost_buf_2 on the b operand's four boost_pp B inputs falls to
       0.004 of Vphi with offsets at slow and holds 0.986 on two.
     - ``python -m stave.chain CELL --input PIN --side S [--offset] --fmax START 5e7 STOP``, commit
       0855f23 (``doc/cells.rst``)
