Layout drawing faults
=====================

Faults met while drawing td_switches, td_wellpump and td_lshift, each found by the kit's DRC deck, by LVS or by
the block's row, and mended in the drawing scripts in layout/.

.. list-table::
   :header-rows: 1

   * - Block
     - Fault
     - Cause
     - Fix
   * - td_switches
     - tie rings rounded to 1 um, 1112 contacts off Activ and Metal1, wells untied in LVS
     - the layer and datatype passed to gdstk.boolean by position, where they land in its precision argument
     - layer and datatype passed by keyword
   * - td_switches
     - Cnt.b and CntB where the substrate tie bars met the rings
     - the bars spanned the rings, so their contacts merged with the rings' own
     - each bar spans only the gap between the rings, with an end margin
   * - td_switches
     - V2.c1, Via2 arrays past the end of the Metal2 bands
     - the outer pair straps were widened to cover the gate via stacks
     - each via box is clipped to the band
   * - td_wellpump
     - the row read 34 mV at tt and 44 mV at ff_cold
     - long Metal3 top-plate tracks with interleaved stubs gave 17.6 fF of x1 to x2 coupling, and the minimum phase inverters drove long adjacent tracks
     - local Metal3 bars at each pair, TopMetal1 straps to the plates, phase inverters beside the gates they drive
   * - td_wellpump
     - NW shorted to VSS in LVS
     - the pair grew taller, but its source straps were still cut for the old height and reached the guard ring
     - the strap end is taken from the pair's own top edge
   * - td_wellpump
     - NW shorted to VIN, MIM.e, TM1.b and M5.b
     - one reservoir unit placed from the wrong edge of its column
     - one variable holds that edge
   * - td_wellpump
     - V4.b
     - two Via4 at 0.4 um pitch leave 0.21 um against 0.22 um
     - 0.5 um pitch
   * - td_lshift
     - pSD.b notches
     - strips of unequal finger width in one row
     - one pSD rectangle over each PMOS row
   * - td_lshift
     - M1.d
     - single-contact columns of the 0.5 um devices had too little Metal1 area
     - column metal stretched to 0.45 um at least
   * - td_lshift
     - Cnt.b, contacts 0.175 um apart
     - each contact position rounded on its own
     - the first contact is snapped and the rest stepped by the exact pitch

Moving C1 and C2 of the well pump over its pairs shortened the top-plate straps but raised the x1 to x2
coupling from 6.3 to 11.7 fF, which costs about 2 mV in the well pump's row (27.5 mV at tt, 36.4 mV at
ff_cold). The short straps were kept.

Rewrite without a router
------------------------

The first drawing script placed the level shifter from its schematic's nets and gave its two channels' tracks
by a track assignment with vertical constraints. The tracks it found are now written out as data, top track
first, together with the column of each Metal4 link between the channels, and the strips are listed row by row
as before. The well pump lost its placement classes, and its elements are listed in the order of their rows.
The rewrite was checked by comparing the new GDS with the old one layer by layer (exclusive or of every layer,
and every label with its position), and all three cells came out identical, so the extraction, the block rows
and the whole-circuit figures carry over. The script went from 1331 to about 1,020 lines.

The three finger functions (paired gates with head bars for td_switches, strips with gate heads toward a channel
for td_lshift, and single strips at a 1 um pitch for the well pump) were then reduced to one device primitive
for the active area, the contact columns, the gate fingers, their contacted heads and the p+ implant. The head
offset from the active edge is a parameter, so the level shifter keeps its larger clearance toward the
channels. The per-strip pSD of the level shifter was dropped because the pSD over each PMOS row already covers
it. The exclusive or of every layer again came out empty for all three cells, and the three block
configurations were run afresh and passed, so the figures in the Layout section are unchanged. The script is
about 1,010 lines, and each block still wraps the primitive with the metal of its own wiring style.

