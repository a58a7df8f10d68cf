Static timing of a gate chain
=============================

A chain of Boost gates is timed in OpenSTA with the committed Liberty of each corner. Every gate is a
latch in Liberty (``doc/liberty.rst``), and phi and phi_b are two clocks of the same period. The chain of
``tests/cases/sta_chain.toml`` holds six stages of alternating phase:

.. list-table::
   :header-rows: 1

   * - Stage
     - Cell
     - Phase
     - A from
     - B from
   * - s1
     - boost_buf
     - a
     - input a
     -
   * - s2
     - boost_pp
     - b
     - s1
     - input b
   * - s3
     - boost_buf
     - a
     - s2
     -
   * - s4
     - boost_pp
     - b
     - s3
     - s1
   * - s5
     - boost_buf
     - a
     - s4
     -
   * - s6
     - boost_pp
     - b
     - s5
     - s3

Every input is dual-rail, so a connection joins Y and Y_N of the driver to the true and complement pins
of the receiver. The chain has seven stage-to-stage connections. A stage of phase a has PHI on phi and
PHI_B on phi_b, and a stage of phase b has them exchanged. A chain in which a stage is fed by a stage of
its own phase is refused.

``python -m stave.sta CHAIN [--corners typ,slow] [--fclk F]`` writes the Verilog netlist, the SDC and
the Tcl script under ``build/sta/CORNER/``, runs ``sta`` in batch mode on one thread, and prints the
worst setup and hold path of every connection, the pulse-width check of every PHI pin and the load of
every output. It exits with 1 when a path fails, a path runs through a stage, a path borrows time, a
PHI pulse is shorter than its cell needs, or an output carries more than its ``max_capacitance``.

The pulse-width check keeps each gate's evaluation inside its own PHI-low pulse, which the gate needs
because its boost stage resolves whatever split there is when PHI rises. Its Liberty states the least
pulse in which it does so with its inputs boosted on the opening crossing
(``doc/liberty.rst``, Frequency limit). The latch paths time the launch at PHI falling against the
next stage's window, from arcs taken with settled inputs, and would let a late stage borrow into that
window, which a Boost gate cannot do. A borrowing path is therefore a failure, although OpenSTA meets
it.

The hold check is pessimistic. On their array nets OpenSTA fails chains of boost_buf, boost_xor2 and
boost_maj3 on hold below the frequencies at which their extracted cells hold, and boost_pp at typ (Hold
check below), so the view cannot sign off such chains there.

Clocks
------

The default frequency is the floor of the corner, 750 MHz at typ (period 1.3333 ns) and 475 MHz at slow
(period 2.1053 ns). The edges are the 50 % crossings of the sinusoids:

.. list-table::
   :header-rows: 1

   * - Edge
     - Time
     - Meaning
   * - phi rise
     - 0
     - phase a closes
   * - phi fall
     - P/2
     - phase a opens
   * - phi_b rise
     - P/2
     - phase b closes
   * - phi_b fall
     - P
     - phase b opens

The clock transition is the slew of the sinusoid between the Liberty thresholds, taken from the
``[models] waveform`` edge as in characterisation (43.1 ps at 750 MHz, 68.1 ps at 475 MHz). The
chain inputs have the same transition and no input delay, so no path from a chain input is timed.

How OpenSTA reads the latch
---------------------------

OpenSTA 3.1.0 takes the latch enable from the ``falling_edge`` arc of PHI, with the negative sense that
PHI has in ``!PHI & PHI_B``. Every gate is therefore a negative level-sensitive latch clocked by the
clock on its PHI pin (``Startpoint: s1 (negative level-sensitive latch clocked by phi)``), and PHI_B
has no arc and takes no part in timing. No warning is printed when the Liberty is read.

A data pin named in ``data_in`` (A of boost_buf, A and B of boost_pp) is latch data. Its setup is
measured to the opening edge and may borrow up to the clock's pulse width less the library setup time,
and a borrowing path ends with slack 0 and ``time borrowed from endpoint``. The next path then starts at
the data pin with ``time given to startpoint``. Its hold is checked against the closing edge, which
coincides with the opening edge of the driver.

Both rails of every input are named in ``data_in``, which reads each input X as ``(X & !X_N)``. With
legal inputs that is the gate's function. A pin left out of ``data_in`` would keep ``combinational``
arcs, and OpenSTA would time a path through the complement pin as if the closed stage were a buffer.
With the first Liberty, whose ``data_in`` named only the true inputs, the chain had nine such paths at
each corner, all failing, and they lent borrowed time to the direct paths of later stages.

The latch arcs from A to Y_N are built with the edges of a positive arc (``^ -> ^``, ``report_edges``)
although the Liberty states ``negative_unate``, so a path launched through a data pin pairs the wrong
edge of Y_N with the input edge (``open/sta:latch_qn_edges``).

Pulse width and load
--------------------

OpenSTA checks each PHI pin's low pulse against the ``min_pulse_width`` table at the load of the
gate's Y and its high pulse against the same table at the load of Y_N (``report_check_types
-min_pulse_width``). The phi and phi_b clocks of the SDC have 50 % duty, so both pulses are half the
period. Beyond ``max_capacitance`` OpenSTA extrapolates the table along a straight line, below the
width that the load needs, so ``report_check_types -max_capacitance`` is read too and a load past the
limit fails.

The timing view is held against the extracted cells on one chain by ``python -m stave.agreement``:
seven boost_pp on alternating phases, each stage's outputs on the next stage's A and A_N alone, B held
high, and stage 0 on the full-swing waveform of the other phase's clock. The chain is timed in OpenSTA
with the built Liberty and simulated in ngspice on the extracted netlist with sinusoidal PHI and PHI_B
through 2 ohm, and the bench prints ``unsafe = 1`` when OpenSTA passes and the cells miss the chain
rows' bounds at a PHI peak. Its row ``timing_view_pp`` runs at 1.25 GHz (typ) and 800 MHz (slow).

The committed Liberty of the pulse-width change gives, with ``python -m stave.agreement --corners
CORNER --fclk F --liberty lib`` at each frequency:

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - OpenSTA, least pulse-width slack
     - Extracted cells
   * - typ
     - 900 MHz
     - passes, 0.0309 ns
     - hold, least high 0.975 of Vphi
   * - typ
     - 950 MHz
     - passes, 0.0138 ns
     - hold, 0.959
   * - typ
     - 1.0 GHz
     - fails, -0.0016 ns
     - hold, 0.925
   * - typ
     - 1.05 GHz
     - fails, -0.0192 ns
     - fail, 0.864
   * - typ
     - 1.25 GHz
     - fails, -0.0809 ns (setup 0.1189 ns, hold 0.0382 ns)
     - fail, 20 of 96 samples wrong
   * - slow
     - 475 MHz
     - passes, 0.1187 ns
     - hold, 0.988
   * - slow
     - 550 MHz
     - passes, 0.0339 ns
     - hold, 0.976
   * - slow
     - 600 MHz
     - fails, -0.0115 ns
     - hold, 0.934
   * - slow
     - 650 MHz
     - fails, -0.0500 ns
     - fail, 0.818
   * - slow
     - 800 MHz
     - fails, -3.0644 ns (setup 0.1779 ns, hold 0.0889 ns)
     - fail, 24 of 96 samples wrong

OpenSTA fails the chain one step of 50 MHz below the cells at each corner, because the table's inputs
are harsher than a Boost output (``doc/liberty.rst``, Frequency limit). With the Liberty before this
change OpenSTA passed the chain at 1.25 GHz and 800 MHz with the setup and hold slacks above, and at
typ up to 1.6 GHz (hold slack 0.0028 ns), failing it first at 1.65 GHz on hold, where 42 of 96 samples
of the cells were wrong.

Hold check
----------

Each chain below is six stages of one gate on alternating phases, driven through the input that its
chain rows drive, with its side inputs as chain inputs. Every stage but the last drives, beside the next
stage, the loads of the array net that its chain rows run on (``doc/cells.rst``, Chain on the array's
nets), with that net's Metal2 as a ``set_load`` on both output nets, and the last outputs carry 2 fF.
The clocks are those above, and a pass needs setup, hold, pulse width and ``max_capacitance`` met and no
borrowing. The runs stepped the frequency by 1 MHz from 100 MHz to 1.6 GHz in OpenSTA 3.1.0 with the
Liberty of commit 0762a02, and each chain passed every step up to its limit and failed every step above
it. The netlists and scripts were written for this study and are not in the repository, because
``python -m stave.sta`` takes boost_buf and boost_pp only, without loads.

.. list-table::
   :header-rows: 1

   * - Chain
     - Corner
     - Chain rows pass at
     - OpenSTA there, worst hold slack
     - Worst hold at
     - OpenSTA passes up to
   * - boost_buf on A
     - typ
     - 750 MHz
     - -0.0362 ns
     - next stage, A_N
     - 698 MHz
   * - boost_buf on A
     - slow
     - 475 MHz
     - -0.0246 ns
     - next stage, A_N
     - 460 MHz
   * - boost_pp on A
     - typ
     - 750 MHz
     - -0.0030 ns
     - boost_xor2 beside, A_N
     - 745 MHz
   * - boost_pp on A
     - slow
     - 475 MHz
     - 0.0104 ns
     - boost_xor2 beside, A_N
     - 480 MHz
   * - boost_xor2 on B
     - typ
     - 750 MHz
     - -0.0072 ns
     - boost_pp beside, A
     - 740 MHz
   * - boost_xor2 on B
     - slow
     - 475 MHz
     - -0.0472 ns
     - next stage, B_N
     - 454 MHz
   * - boost_maj3 on A
     - typ
     - 600 MHz
     - -0.2814 ns
     - boost_xor2 beside, A_N
     - 369 MHz
   * - boost_maj3 on A
     - slow
     - 350 MHz
     - -0.3336 ns
     - next stage, A_N
     - 263 MHz

Every chain fails first on hold, except boost_pp at slow, which fails first on a pulse width at
481 MHz. boost_maj3 on its array net also fails the pulse-width check at 600 MHz (-0.0664 ns) and at
350 MHz (-0.0522 ns). With fan-out of one and no wire, boost_xor2 on A passes at typ up to 752 MHz but
fails at slow (hold -0.0342 ns at 475 MHz, passing up to 458 MHz), and boost_maj3 on A passes up to
484 MHz (typ) and 277 MHz (slow) and fails at 600 and 350 MHz on hold alone (-0.1300 and -0.2104 ns).

Reports
-------

For every connection and check the script runs ``report_checks -format full -digits 4`` twice: once
from the driver cell to the receiver pins on the driver's nets, and once to the same pins from any
start. The first gives the direct paths, of which the worst is kept. The second gives the paths that
run through another stage. A report is read line by line, and the run fails on an unknown line, a
missing section or path, a slack that is not required time against arrival time, a direct path whose
start or route is not the driver, or any error or warning of ``sta``. The pulse-width and capacitance
tables follow in their own sections, and a row whose slack is not the difference of its two figures,
or whose pin is no PHI pin or output of the chain, fails too.
