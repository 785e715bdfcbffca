Well pump's own PMOS forward-biased at start
============================================

The well pump's PMOS pair XP1/XP2 sits in NW, the rail it creates. In reset NW is precharged to VIN, while
the NMOS pair leaves both top plates near VIN less a threshold (0.81 V at ff_cold). The first plate edge lifts
a top plate by VIN in about 1.7 ns, but the pair conducts that charge into the 20 pF reservoir with a time
constant near 10 ns, so the top plate stands up to 0.65 V above NW and the drain junction of the PMOS conducts.
In the whole circuit aux_margin_v reads -0.36 to -0.41 V at the four corners (ramp bench, schematic, CI at
094bfb2), against the project's aim of -0.25 V. The series PMOS are not affected, because the main pump starts
only after NW has risen.

Attempts, each run on the schematic in the first 3.6 us of the block bench wellpump_tran.sp (reltol 1e-3) at
ff_cold, where the margin is worst. The margin is NW less the higher top plate over the first 1.5 us of
pumping, and the loss is 2 VIN less NW after 16 periods.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Margin at start
     - Loss after 16 periods
   * - as built
     - -0.648 V
     - 33.9 mV
   * - pair XP1/XP2 four times wider (80 um)
     - -0.498 V
     - 86.5 mV
   * - plate pull-up 3 um in place of 8 um (slower lift)
     - -0.534 V
     - 37.2 mV
   * - both of the above
     - -0.381 V
     - 105.5 mV
   * - reservoir halved (two units)
     - -0.648 V
     - 30.8 mV
   * - pair in a well of its own, held at the higher top plate by two cross-gated 2 um PMOS
     - -0.226 V (well less the higher top plate or NW)
     - not taken
   * - as above with the selectors gated by NW, and 20 kohm from NW to that well
     - -0.512 V
     - 34.9 mV
   * - cross-gated selectors with 20 kohm from NW to that well
     - -0.409 V
     - 36.4 mV

A wider pair or slower plates trade the start margin against the steady-state loss, which must stay under
50 mV. The separate well was then worked out further, with a series pair of 4 um PMOS that ties the well to NW
only while both top plates are low and 37 fF of MIM from the well to VIN so that it follows the supply ramp.
In the schematic start-up bench (clamp_startup.sp, 5 us ramp with td_por and td_clamp, 1 mA) it read -0.164 V
at tt, -0.229 V at ss_hot, -0.225 V at ss_cold and -0.163 V at ff_cold, where the circuit as built reads
-0.371 V at ff_cold. Drawn and extracted, it passed DRC and LVS and kept NW within 31 to 40 mV of 2 VIN, but
the start-up bench on its extracted netlist read -0.37 to -0.53 V, worse than the drawn circuit as built
(-0.38 V at ff_cold, -0.46 V at ss_cold in the same deck). In reset the top plates float, and the cross-gated
selectors conduct from the well into whichever plate is lower, so one plate latches near VIN (0.90 V against
0.37 V at ss_cold on the extracted netlist). Its first lift then goes far above NW before the pair conducts.
The schematic happened to sit on the other side of that latch. Selectors gated by the plate drives instead
came closest on the extracted netlist (-0.257 V on the ramp, -0.231 V at the first edges, ss_cold) but missed
at the other corners.

The well pump is therefore kept as built, and aux_margin_v stays on the pending list with the figure of the
circuit as built. A selector that cannot conduct from the well into a plate before the logic supply is up,
checked on the extracted netlist first, is the next step.
