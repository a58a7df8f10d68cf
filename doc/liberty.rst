Timing model and Liberty
========================

Every Boost gate is modelled as a latch that is transparent while PHI is low. The Liberty cell holds
``latch (IQ, IQN)`` with ``enable : "!PHI & PHI_B"`` and ``data_in`` set to the gate's function with
each input X read as ``(X & !X_N)``, and Y and Y_N are IQ and IQN. Both rails are then latch data, so a
timer stops a complement's arcs at the closed latch as it does the true input's (``doc/sta.rst``). The Verilog model in ``verilog/`` is the same latch in behavioural form,
with a specify block whose delays, setups and holds are taken from the typ Liberty tables.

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
     - 21.58, 42.46, 83.56, 164.4 and 323.6 ps, the edge of a sinusoidal PHI between the slew
       thresholds from 1.5 GHz down to 0.1 GHz; PHI arcs and the clock side of setup and hold
   * - data slew index
     - five points from 2.4 ps to 340 ps in geometric steps. 2.4 ps is the fastest kit flip-flop output
       (sg13g2_dfrbpq_1 Q at 1 fF, 14.5 ps from 20 % to 80 % in the typ kit Liberty, taken as a ramp),
       and 340 ps covers the slowest edge that PHI gives a Boost output (boost_buf at slow, 20 fF, on
       the 0.1 GHz edge: 334 ps). Data arcs and the data side of setup and hold
   * - load index
     - 1, 2.5, 5, 10 and 20 fF, with ``max_capacitance`` 20 fF
   * - arcs
     - combinational unate arcs from every data pin, and a ``falling_edge`` arc from PHI
   * - setup and hold
     - ``setup_rising`` and ``hold_rising`` of every data pin against PHI, indexed on the clock slew and
       the data slew at the lightest load, searched to 2 ps, 5 % of the value or 1 % of the longer edge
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

At the lightest load the energy of an arc is a small difference of two large terms, and the output
sampling of the characterisation run leaves about 1 % of the delivered energy out. The PHI-to-Y energy
of boost_buf at 1 fF is then 0.0081 fJ against 0.0151 fJ in the plain transient
(``tests/test_clock_point.py``, an expected failure listed in ``signoff/pending``), while at 20 fF the
two agree within 0.1 %.

A failed characterisation names the cell, the corner, the arc and its run folder. No Liberty file or
Verilog model is written unless every corner succeeded, and the Verilog delays are read from the typ
tables whatever the order of the corners given.
