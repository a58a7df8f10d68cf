Timing model and Liberty
========================

Every Boost gate is modelled as a latch that is transparent while PHI is low. The Liberty cell holds
``latch (IQ, IQN)`` with ``enable : "!PHI & PHI_B"`` and ``data_in`` set to the gate's function with
each input X read as ``(X & !X_N)``, and Y and Y_N are IQ and IQN. Both rails are then latch data, so a
timer stops a complement's arcs at the closed latch as it does the true input's (``doc/sta.rst``). The Verilog model in ``verilog/`` is the same latch in behavioural form,
with a specify block whose delays, setups, holds and pulse widths are taken from the typ Liberty tables.

The latch describes the logic but not when a Boost output is valid. A gate boosts whatever split its
outputs hold when PHI rises, and its inputs, the outputs of the other phase, are boosted on the very
crossing that opens its window. Its evaluation must therefore end inside its own PHI-low pulse, and an
output never arrives inside the window of the next stage. The ``min_pulse_width`` of PHI (Frequency
limit below), which OpenSTA checks against the clock's pulse, states the least such pulse. On several
chains on their array nets OpenSTA's hold check fails first, below the frequencies at which the
extracted cells hold (``doc/sta.rst``, Hold check).
A path that borrows time into the next stage's window is a fault of the design even where OpenSTA
meets it, and ``python -m stave.sta`` fails on it.

boost_s2d has one static input, D, whose complement is made inside the cell. Its ``data_in`` is D, its
arcs, setup and hold are those of D alone, and the driver of D swings between 0 V and VDD (equal to
Vphi at both corners) with the edges of the same data slew index, whose fastest point is the output
edge of sg13g2_dfrbpq_1.

Characterisation runs on the netlist that ``signoff extract`` writes, with the kit's ``cornerMOSlv.lib``
section of the corner and the PSP 103 models, one thread a ngspice run and every point of one table in
one ngspice session. ``stave char CELL --corners typ,slow`` writes ``build/lib/CORNER/CELL.lib`` and
``build/verilog/CELL.v``, and ``make views`` copies them to ``lib/`` and ``verilog/``.

Conventions
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Convention
   * - time reference
     - 50 % of the related pin's swing, so a PHI arc starts at the clock's half-amplitude crossing
   * - delay end
     - 50 % of Vphi on the output
   * - slew thresholds
     - 45 % and 55 % of Vphi
   * - input edge
     - raised cosine (half a sine period), ``[models] waveform`` in ``signoff/stave.toml``
   * - clock slew index
     - 21.57 ps, the edge of the waveform stretched over half a period at 1.5 GHz; the edge of a
       sinusoidal PHI at the corner's frequency floor between the slew thresholds (42.51 ps at 750 MHz
       typ, 67.12 ps at 475 MHz slow); and three more points in geometric steps up to 323.6 ps, the
       edge of 0.1 GHz. PHI arcs and the clock side of setup and hold
   * - data slew index
     - five points from 2.4 ps to 340 ps in geometric steps. 2.4 ps is the fastest kit flip-flop output
       (sg13g2_dfrbpq_1 Q at 1 fF, 14.5 ps from 20 % to 80 % in the typ kit Liberty, taken as a ramp),
       and 340 ps covers the slowest edge that PHI gives a Boost output (boost_buf at slow, 20 fF, on
       the 0.1 GHz edge: 334 ps). Data arcs and the data side of setup and hold
   * - load index
     - 1, 2.5, 5, 10 and 20 fF, with ``max_capacitance`` 20 fF
   * - arcs
     - combinational unate arcs from every data pin, and a ``falling_edge`` arc from PHI. A PHI arc
       starts from the old value boosted while PHI is high, with the inputs set to the new state while
       PHI is high, and PHI then falls on one edge of the input waveform, with PHI_B as its complement,
       and stays low. Under a sinusoidal PHI, which rises again half a period later, the delays and
       slews differ from the tables
   * - setup and hold
     - ``setup_rising`` and ``hold_rising`` of every data pin against PHI, indexed on the clock slew and
       the data slew at the lightest load, searched to 2 ps, 5 % of the value or 1 % of the longer edge.
       A table keeps data slews 1, 3 and 5 where the cell's full table shows every dropped point within
       5 % or 2 ps of the value interpolated from them, and all five otherwise (see Cost below). A trial
       is one PHI rising edge with PHI_B falling as its complement, and it passes when every output ends
       within 30 % of its stated swing of the stored value and, for hold, never crosses the middle of
       that swing
   * - pulse width
     - ``min_pulse_width`` of PHI against the clock slew (the first three points of the index) and the
       load of the related output (the load index); ``fall_constraint`` (the low pulse) related to Y and
       ``rise_constraint`` (the high pulse) related to Y_N hold the same table (Frequency limit below)
   * - side values
     - where more than one side value sensitises a pin, every side value is searched at the five probe
       points of the table (its corners and its middle) and the other points only for the side values
       that are worst at a probe; the PHI tables run every input state of an output value at the five
       probe points of their slew and load grid and the other points for the slowest states. The
       Liberty comment names each side value and state that ran at the probes only
   * - pin capacitance
     - charge over swing
   * - energy
     - every source (VDDP, VSSP, VDD, VSS, PHI, PHI_B and the data inputs that hold still) over the
       event, less the standing power at its end and less half of C Vphi squared for each switching
       output, shared equally by Y and Y_N
   * - leakage
     - settled power of every source in each state; while PHI is low it includes the ratioed current
       of the logic stage
   * - PHI, PHI_B
     - ``inout`` clock pins, because they are also the supply of the boost stage
   * - supplies
     - pg_pins VDD and VDDP (power), VSS and VSSP (ground), with ``voltage_map`` from the corner rails

The slew thresholds lie between the levels that a Boost output reaches while PHI is low. The low
level of the series network of boost_pp while PHI is low is 39.6 % of Vphi at typ (the levels bench,
``signoff sim signoff/stave.toml levels`` at commit 88a863f), so the plan's 40 % and 60 % are not
crossed with margin, and 45 % and 55 % are used. The levels bench holds every evaluated level at least
4 % of Vphi beyond these thresholds.

Energy from the power clocks is part of the Liberty energy. The sign-off ``arcs`` check counts only the
fixed supplies, so its energy items are listed as open in ``signoff/pending``. With ``levels`` on the
outputs its delay and slew items accept a range of ngspice values, which is listed there too. One point
of a data arc (``tests/test_char.py``) and one of the PHI arc (``tests/test_clock_point.py``) are
compared instead with a plain ngspice transient, for delay, slew and energy.

At the lightest load the energy of an arc is a small difference of two large terms. The PHI-to-Y energy
of boost_buf at 1 fF at the fastest PHI edge is -1.930 fJ against -1.911 fJ in the plain transient
(``tests/test_clock_point.py``, run at the commit that brought in the cost levers below), which the
test holds within 10 %, while at 20 fF the two agree within 0.1 %.

Frequency limit
---------------

The ``min_pulse_width`` table gives, at each clock slew and load, the least width of the PHI-low pulse
between its 50 % crossings with which the gate puts both outputs within the bounds of its chain rows
(0.9 and 0.1 of Vphi) at the next PHI peak. A trial evaluates and boosts an old input state on quick
edges, takes the new state while PHI is high, and then runs one low pulse on the table's edges, whose
raised cosine is half a sine period, so a pulse as wide as the edge's ramp is the sinusoid itself and
narrower pulses let the edges meet before PHI reaches 0. Both outputs carry the table's load. Every data
input is the full-swing waveform of the other phase's clock (a 1 is PHI_B and a 0 is PHI), so the
inputs are boosted on the crossing that opens the window, and while the gate boosts they show the
opposite value at full swing, which is more than any Boost output does. A static input (D of boost_s2d)
holds its level. The table is the worst over every change of the output: each state of each output
value after each state of the other. Every change runs at the five probe points of the table, starting
from the widest pulse that the changes before it need there, and the changes that need the widest pulse
at a probe run at the other points. A search ends when its failing and passing trials lie 2 ps or 2 %
of the passing one apart, and the table takes the passing end.

Where no pulse up to 10 ns gives the bounds, as where the boost stage cannot bring a heavy load to the
rails by the peak of the fastest edge, the table holds 10 ns, which no clock of the index meets. The
table runs over four clock slews: the fastest edge of the index (1.5 GHz), the edge of the corner's
stretch goal (1 GHz typ, 650 MHz slow), the floor's edge and the next edge of the index. The stretch
goal's edge keeps a point that no pulse reaches at 1.5 GHz from standing next to the floor, where
OpenSTA would read the line between them. OpenSTA extrapolates slower edges along the line through the
last two rows. In a run of every gate on the slower edges of the index (164.5 and 323.6 ps typ, 191.6
and 323.6 ps slow), that line fell up to 16.5 % short of the width needed (boost_buf at typ, 323.6 ps),
while no gate needed more than 0.72 of the half period of the sinusoid with that edge (boost_maj3 at
slow, 191.6 ps: 2,165 of 3,000 ps). For a sinusoidal PHI, whose edge sets its period, the line
therefore cannot pass a clock that the cell fails there.

OpenSTA 3.1.0 keeps one pulse-width check of a pin for each edge, and with two low-pulse groups it
reads one group's values at the other's load. The table is therefore written twice with the same
values: on the low pulse against the load of Y and on the high pulse against the load of Y_N, which
the complementary sinusoids make as long as the low one. A gate whose outputs carry unequal loads
needed no more than the table at the larger one in every case run for the design review (DR-38).
Coupling between the Y and Y_N nets counts once in the load that OpenSTA reads, while the two swing in
opposite directions (``open/sta:pair_coupling``).

The sign-off ``arcs`` check would re-simulate the pulse width with its own settled inputs and its own
pass test, under which the cell works at narrower pulses and at points marked 10 ns, so ``[models]
differs`` names the pulse width as taken another way and the check prints it as not compared.
``tests/test_pulse.py`` holds one point of boost_pp against a plain transient instead: the cell meets
the bounds at the table's width and misses them at 0.97 of it.

Cost
----

Characterisation costs transients, not processes, and the setup and hold searches are most of it. Each
characterised cell prints the CPU time of its ngspice runs by kind, and ``make char`` prints the
whole. The figures below are from two runs of every gate at typ and slow on eight cores, one after the
other, on the sources of the characterisation-budget change: ``make grid`` (the former method: every
side value and every input state at every point, with trtol=0.15 in the transient tables) and ``make
char`` (this method). Between two runs of the same searches the CPU time of one cell varied by up to
20 % (boost_buf: 490 trials took 35 s and 42 s), so the trial counts are the firmer figure.

.. list-table::
   :header-rows: 1

   * - cell
     - former method (core-minutes)
     - this method (core-minutes)
     - setup and hold points, typ and slow
     - trials, former method
     - trials, this method
   * - boost_buf
     - 1.9
     - 2.0
     - 100 and 100
     - 490 and 480
     - 490 and 480
   * - boost_buf_2
     - 5.6
     - 5.5
     - 100 and 100
     - 464 and 448
     - 464 and 448
   * - boost_pp
     - 10.9
     - 11.2
     - 200 and 200
     - 929 and 900
     - 929 and 900
   * - boost_xor2
     - 28.8
     - 24.9
     - 320 and 300 (400 before)
     - 1,915 and 1,835
     - 1,593 and 1,462
   * - boost_maj3
     - 50.6
     - 41.3
     - 540 and 580 (600 before)
     - 2,792 and 2,775
     - 2,641 and 2,784
   * - all five
     - 97.8
     - 84.9
     -
     -
     -

The levers of the plan, as they held:

.. list-table::
   :header-rows: 1

   * - lever
     - what it did
   * - data slews 1, 3 and 5 only, where the full table allows
     - no table allows it. In the full tables of ``make grid`` all 72 setup and hold tables of the five
       gates fail the test, and 420 of their 720 dropped points lie further than 5 % and 2 ps from the
       interpolated value, by up to 610 ps, because a constraint against a slow data edge grows far
       faster than linearly in the slew (boost_buf, hold of A falling, typ, fastest PHI: -81, -93, -37,
       232 and 1,307 ps over the five data slews). Dropping data slew 2 alone would pass in 28 of the
       72 tables. Every table keeps its five points, and the Liberty comment says so
   * - side values at five probe points
     - a side value drops out only where it is worse at no probe; on boost_xor2 and boost_maj3 most
       tables keep both side values, because the worst one changes across the table. A probe point with
       no solved neighbour of its own side value starts from the limit of an earlier side value at the
       same point. With both, boost_xor2 takes 17 to 20 % fewer trials than with every side value at
       every point, and boost_maj3 5 % fewer at typ and as many at slow. The Liberty comment names each
       side value that ran at the probes only
   * - PHI tables
     - the cost of a PHI-table run is set by its edges, not its length: on boost_pp at typ the run at the
       fastest PHI and lightest load (21 ns) took 2,544 time points and the run at the slowest PHI and
       heaviest load (55 ns) 2,818, about 100 to 190 at each edge and 20 to 50 between edges, so a
       shorter run saves little. The tables run every input state at the five probe points and the
       slowest state of each output value elsewhere, which took 39 % (boost_pp) to 50 % (boost_maj3)
       off the PHI tables; ``tests/test_grid.py`` holds the pruned tables of boost_pp on a 3 by 3 grid
       within 0.5 ps of a run of every state. A table takes the energy of the slowest state, and where
       states of one output value are nearly tied in delay their energies differ: the PHI-to-Y rise
       energy of boost_maj3 at typ moved from 40.6 fJ to 27.6 fJ at the fourth clock slew and 1 fF
       against the former method, while its delay moved from 822.8 ps to 822.7 ps
   * - time-step control of the transient tables
     - trtol=1 in place of 0.15 took 40 % of the time points off the PHI tables and 20 % off the data
       tables of boost_pp and moved no delay by more than 0.92 ps and no slew by more than 1.33 ps
       (1.7 %); ``tests/test_clock_point.py`` holds one point at the slowest PHI edge and heaviest load
       within 1 % of a plain transient at reltol=1e-4 (1312.5 ps against 1313.8 ps)

The searches themselves are unchanged: they end at 2 ps, 5 % of the value or 1 % of the longer edge,
about 4.5 trials a point from forecasts of solved neighbours. At the slowest PHI edge the trapezoidal
rule of the searches and the gear rule disagree: the hold of boost_buf's A falling at typ, clock slew 5
and data slew 2, is -152.8 ps by one rule and -53.9 ps by the other, two search resolutions apart, and a
scan of the gap passes and fails in more than one band there. ``tests/test_grid.py`` keeps this point
as a listed miss (``open/char:constraint_rule``).

The pulse-width tables of the six gates took 15.9 core-minutes of ngspice CPU at typ and slow, out of
51.1 for the whole characterisation, in one ``make char JOBS=5`` beside a three-core run of other work
(the pulse-width change): boost_xor2 5.4, boost_maj3 4.6, boost_s2d 2.6, boost_pp 1.5, boost_buf_2
1.4 and boost_buf 0.5. A trial took 0.14 s (boost_buf at typ, 129 trials in 18 s) to 0.57 s (boost_xor2
at typ, 345 trials in 196 s, on an extracted netlist of 72 transistor fingers), and a point took about
five trials from a forecast (boost_pp at typ: 71 trials for 15 points) and ten from the edge's ramp.
Several changes of boost_xor2 come within a few per cent of each other, so three of its eight changes
are worst at some probe: at typ its probes took 115 trials and the other points 230 for those three.

A failed characterisation names the cell, the corner, the arc and its run folder. No Liberty file or
Verilog model is written unless every corner succeeded, and the Verilog delays are read from the typ
tables whatever the order of the corners given.
