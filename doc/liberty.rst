Timing model and Liberty
========================

Every Boost gate is modelled as a latch that is transparent while PHI is low. The Liberty cell holds
``latch (IQ, IQN)`` with ``enable : "!PHI & PHI_B"`` and ``data_in`` set to the gate's function, and
Y and Y_N are IQ and IQN. The Verilog model in ``verilog/`` is the same latch in behavioural form,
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
   * - slew index
     - 21.57, 54.83, 139.3, 354.1 and 900 ps; 21.57 ps is the edge of a 1.5 GHz sinusoidal PHI between
       the slew thresholds, and the 0.1 GHz edge (323.6 ps) lies inside
   * - load index
     - 1, 2.5, 5, 10 and 20 fF, with ``max_capacitance`` 20 fF
   * - arcs
     - combinational unate arcs from every data pin, and a ``falling_edge`` arc from PHI
   * - setup and hold
     - ``setup_rising`` and ``hold_rising`` of every data pin against PHI, indexed on the clock slew and
       the data slew, by bisection with a fixed step count at the lightest load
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
fixed supplies, so its energy items are listed as open in ``signoff/pending`` and one energy point is
compared instead with a second ngspice run in ``tests/test_char.py``.
