Slice template
==============

Every Boost cell is drawn as a slice: a cell of fixed height on the BoostSite site that abuts any other
slice in either orientation. The numbers below are held in ``stave.template`` and every layout
generator reads them from there. They are fixed with the first cells, so a change means redrawing every
slice.

A slice has three device rows. The lower nMOS row holds the pull-down network of Y, its footer and the
boost nMOS of Y. The pMOS row in the middle holds the two headers and the cross-coupled boost pMOS in one
diffusion string (PHI, Y, VDDP, Y_N, PHI). The upper nMOS row mirrors the lower one for Y_N. Because each
network has a row of its own, the two networks cannot share a node (DR-14).

VSS runs on Metal1 at both outer edges and is shared with the rows above and below. The NWell band on
VDDP and the pSD band over the pMOS row sit at fixed offsets from both edges, so a slice flipped about
X or Y keeps its neighbours legal. VDDP, VSSP, PHI, PHI_B and VDD run on Metal3 across the whole slice,
each on its own track. Data pins are Metal2 segments on fixed tracks, inputs in the upper part and
outputs in the lower part, in whichever column the router finds free.

Numbers
-------

All sizes are in um. Tracks are numbered from the lower edge and lie at y = track x 0.42.

.. list-table::
   :header-rows: 1

   * - Name
     - Value
     - Meaning
   * - ``TRACK``
     - 0.42
     - track pitch (the kit's Metal1, Metal3 and Metal5 pitch)
   * - ``TRACKS``, ``HEIGHT``
     - 18, 7.56
     - slice height
   * - ``SITE``, ``SITE_WIDTH``
     - BoostSite, 0.48
     - site name and width, SYMMETRY X Y, CLASS CORE
   * - ``COLUMN``
     - 0.42
     - pitch of the device and routing columns
   * - ``EDGE``
     - 0.33
     - x of column 0, and the least distance of the last column from the right side
   * - ``VSS_RAIL_HALF``
     - 0.15
     - half width of each Metal1 VSS rail, centred on the edge
   * - ``NWELL_OFFSET``
     - 3.07
     - NWell band from 3.07 to 4.49
   * - ``PSD_OFFSET``
     - 3.07
     - pSD band from 3.07 to 4.49 (not drawn in slice_tap, whose ntap needs none)
   * - ``NMOS_OFFSET``
     - 1.10
     - lower nMOS active starts here; the upper row ends at the same distance from the top
   * - ``NMOS_MAX``
     - 1.60
     - tallest nMOS finger
   * - ``FINGER_LIMITS``
     - 1.60, 1.30, 1.00
     - finger heights tried; the narrowest clean result is kept (see Drawing)
   * - ``PMOS_CENTRE``, ``PMOS_MAX``
     - 3.78, 0.60
     - pMOS row centre and tallest pMOS finger
   * - ``MIN_WIDTH``, ``CONTACT_ACTIVE``
     - 0.15, 0.30
     - least device width; active height around a contact of a narrower device
   * - ``GATE_TRACKS``
     - lower 2, 6, 7; pMOS 8, 10, 7, 11; upper 11, 12, 16
     - tracks where gate contacts may sit; 6 and 12 only next to devices short enough to clear them
   * - ``RAIL_TRACKS``
     - PHI_B 6, VSSP 7, VDDP 9, PHI 10, VDD 12
     - Metal3 rails, 0.20 wide (``RAIL_WIDTH``)
   * - ``INPUT_TRACKS``, ``OUTPUT_TRACKS``, ``PIN_END``
     - 15 to 16, 2 to 3, 0.155
     - tracks spanned by a Metal2 input or output pin, and its length beyond them (Metal2 area rule)
   * - ``RAIL_NEIGHBOURS``
     - 1, 17
     - tracks with no Via1, whose landing would come within 0.18 of a VSS rail
   * - ``METAL4_WIDTH``, ``METAL4_SPACE``, ``STRAP_END``
     - 0.40, 0.24, 0.12
     - narrowest reserved Metal4 strap, the space that straps wider than 0.39 need (Mn.e), and the
       clearance of every strap from each side of its slice
   * - ``CLOCK_STRAP_SITES``, ``CLOCK_STRAP_WIDTH``, ``CLOCK_STRAP_X``
     - 7; 1.20; PHI 0.92, PHI_B 2.44
     - slice_clkstrap width and its balanced Metal4 pair, symmetric about the slice centre
   * - ``SUPPLY_STRAP_SITES``, ``SUPPLY_STRAPS``
     - 9; VDDP 0.72 and VSSP 2.16 (1.20 wide), VDD 3.20 and VSS 3.84 (0.40 wide)
     - slice_end width and its vertical Metal4 supply straps by centre and width (DR-1)
   * - ``GROUND_VIAS``, ``STACK_HALF``, ``VIA_SPACE``
     - 0.35 and 0.76, 0.20, 0.22
     - via centres of the VSS stacks above the lower edge (mirrored at the upper), half width of their
       Metal1 to Metal3 pads, and the space between vias in a row
   * - ``TAP_SITES``
     - 3
     - slice_tap width
   * - ``NTAP_WIDTH``, ``NTAP_HEIGHT``
     - 0.96, 0.50
     - ntap1 to VDDP, centred in the NWell band
   * - ``PTAP_WIDTH``, ``PTAP_HEIGHT``, ``PTAP_CENTRE``
     - 0.90, 0.30, 0.50
     - ptap1 to VSS
   * - ``PTAP_PSD_OFFSET``
     - 0.16
     - the ptap's pSD starts here and runs to both sides, so stacked taps stay 0.32 apart

The remaining numbers in the module (``GATE_HALF``, ``POLY_EXTENSION``, ``VIA1_LANDING`` and so on) are
the kit's rules as the generators apply them.

Track plan
----------

.. list-table::
   :header-rows: 1

   * - Track
     - y
     - Use
   * - 0
     - 0.00
     - VSS rail (Metal1)
   * - 1
     - 0.42
     - Metal1 and Metal2 wiring, no Via1
   * - 2
     - 0.84
     - outer gate contacts of the lower row; output pins
   * - 3 to 6
     - 1.26 to 2.52
     - lower nMOS row (active 1.10 to 2.70), gate contacts on 6 above short devices; output pins end
       on 3; PHI_B rail on 6
   * - 7
     - 2.94
     - inner gate contacts of the lower row and pMOS gate contacts; VSSP rail
   * - 8 to 10
     - 3.36 to 4.20
     - pMOS row (active within 3.48 to 4.08) and its gate contacts; VDDP rail on 9, PHI rail on 10
   * - 11
     - 4.62
     - inner gate contacts of the upper row and pMOS gate contacts
   * - 12 to 15
     - 5.04 to 6.30
     - upper nMOS row (active 4.86 to 6.46), gate contacts on 12 below short devices; VDD rail on 12;
       input pins start on 15
   * - 16
     - 6.72
     - outer gate contacts of the upper row; input pins
   * - 17
     - 7.14
     - Metal1 and Metal2 wiring, no Via1
   * - 18
     - 7.56
     - VSS rail (Metal1)

Drawing
-------

A pull-down network is given as a series-parallel tree of input literals. The generator walks the tree
from the output to the foot node: a series part in order, and the branches of a parallel part
alternately down and back up, so that neighbours share diffusion. The walk is split into diffusion
strings wherever two neighbours share no node. A node gets a contact when it ends a string, is a port
or occurs more than once in the row; other nodes stay uncontacted, and two gates of equal width around
such a node sit one column apart. A device taller than the finger limit is drawn as fingers that walk
back and forth between its two nodes. Contacted columns alternate with gate columns, 0.42 apart.

Gate contacts sit on the tracks of the row, and a gate over a gate of the same net in the next row (the
cross-coupled boost pairs) shares one poly and one contact. Fingers of one device share a poly bridge
and one contact. The wiring is routed on the column and track grid, Metal1 preferring horizontal and
Metal2 vertical runs, with nets negotiating shared places until none are left. A Via2 joins a net to
its Metal3 rail. Devices, contacts and wires are drawn with PDKMaster's layouter; klayout.db only
clips wells and implants to the slice outline and writes the GDS.

The wiring on Y, Y_N and the inputs is comparable to a gate's whole fanout load and sets its speed on
the extracted netlist. Much of it is sidewall coupling between wires one track apart, so the router
charges a data net for every grid place next to another net on the same layer, the VSS rails
included. An input is charged four times as much as an output (``FANOUT``), because every driver sees
the input wiring of each gate it drives. Once the nets are apart, each net is routed once more with
the others in place and keeps the new route if it is free. Pins are placed away from the pins of other
nets where the distance allows.

Every finger limit and string order is tried, each with ten routing attempts (``ATTEMPTS``) and three
more without the coupling charge, and the narrowest drawing that routes is kept. Of drawings of equal
width the one with the least wiring load is kept: every grid place of a data net counts once, plus
1.7 (Metal1) or 3.0 (Metal2) for each other net next to it, and inputs again count four times. The
least Metal1 and Metal2 area on nets other than the rails decides between equal loads.

Entry section
-------------

boost_s2d takes a static input D at VDD levels and makes its complement D_N inside the cell. Its Boost
part is drawn and routed as above, as a gate with the inputs D and D_N, and the router's D_N pin is
kept as an inner wire. An entry section is placed to the right of the Boost part. It holds a VDDP tie
that ends the NWell band, then a gap, the inverter in its own NWell on VDD, a second gap and a short
band out to the right edge, so that the band still meets every neighbour at both edges.

The inverter's pMOS hangs below its own tie, which sits on the VDD track (12) with stacked vias up to
the rail. The nMOS sits on the lower device row with its source on the VSS rail, and one poly line
joins both gates, with its contact on the track nearest the middle. The pSD band is cut over the VDDP
tie only. D and D_N reach the inverter on Metal3 above the rails. A Via2 on each pin's track 16 or 15
leads to a Metal3 run on track 17 (the pin further left, which jogs up one track) or 15 (the other),
so that a free Metal3 track stays over each pin.

The VDDP tie is needed for LVS. signoff names an untied well after the one supply that every pMOS body
of the schematic is on, and here the bodies are on VDDP and VDD, so without the tie the band extracts
as a net of its own.

.. list-table::
   :header-rows: 1

   * - Name
     - Value
     - Meaning
   * - ``WELL_GAP``
     - 1.80
     - space between the VDDP band and the VDD well on both sides (NW.b1)
   * - ``WELL_ENCLOSURE``
     - 0.31
     - NWell around the inverter's pMOS (NW.c), and its space to the nMOS (NW.d)
   * - ``TIE_SIDE``, ``TIE_ENCLOSURE``
     - 0.40, 0.24
     - square N+ ties and their NWell enclosure (NW.e)
   * - ``TIE_SPACE``
     - 0.36
     - pMOS active to its tie, past the pMOS's own pSD
   * - ``NWELL_MIN``
     - 0.62
     - least band from the second gap to the right edge (NW.a)

With the sizes of the cell table the section is 15 sites wide and the band beyond the second gap is
0.96 um.

Height budget of boost_xor3
---------------------------

boost_xor3 has 24 devices: two pull-down networks of depth 3, each with its footer, two headers and
four boost devices. Its height fits the template because depth is laid out along the row, not across
it. Every network device and footer finger is at most ``NMOS_MAX`` tall and lies within tracks 3 to 6
or 12 to 15. The headers and boost pMOS share the one pMOS string, and the boost nMOS stand at the
head of their network's row. The table counts the tracks that the gate needs.

.. list-table::
   :header-rows: 1

   * - Item
     - Tracks
     - Holds
   * - VSS rails
     - 0, 18
     - ground, shared with the neighbouring rows
   * - outer gate contacts
     - 2, 16
     - the three inputs of each network and the footer gates
   * - nMOS rows
     - 3 to 6, 12 to 15
     - 8 network devices, footer fingers and one boost nMOS each, one finger up to 1.60 um
   * - inner gate contacts
     - 7, 11
     - boost gate pairs, and network gates that the outer track cannot take
   * - pMOS row and its contacts
     - 8 to 10
     - 2 headers and 2 boost pMOS, one string
   * - spare wiring tracks
     - 1, 17
     - Metal1 and Metal2 wiring

That is 18 tracks (7.56 um). The width grows with the number of devices: a slice is
2 x ``EDGE`` + (last column) x ``COLUMN`` wide, rounded up to whole sites.

Abstract
--------

``stave.lef`` writes ``lef/site.lef`` and one ``lef/CELL.lef`` a cell. Each PIN carries the shapes that
the layout labels: the Metal3 rails, the Metal1 VSS rails and the Metal2 data pins. VDDP and VDD have
USE POWER, VSSP and VSS USE GROUND, PHI and PHI_B USE CLOCK, and the data pins USE SIGNAL. All other
metal is OBS.
