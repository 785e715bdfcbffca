Power-on reset with slow output edges
=====================================

With the divider switch as its only feedback, td_por gave output edges of 25 ns (rise) and 46 ns (fall) on a
slow supply ramp. The sense gate, about 0.5 pF behind about 400 kohm, settles in 0.2 us, so the loop regenerated
slowly.

A Schmitt stage was added behind the first inverter, and a 24 fF capacitor feeds the output edge back onto the
detect node. The edges now take 0.5 to 2.3 ns (block bench por_ramp.sp, schematic). A Schmitt stage placed
directly on the detect node was tried first and lowered the fall-back level from 0.65 to 0.52 V at tt, because
the detector's low gain turns the Schmitt's input hysteresis into a large shift of VIN.

The 24 fF capacitor was removed again when the block was mended for the 0.2 us supply ramp (Power-on reset on
the 0.2 us supply ramp): hold follows VIN while the reset is asserted, and the capacitor fed that ramp into the
detect node. The output edge now reaches the sense node from RST_N through 13.5 fF, and the slow-ramp edges take
6.2 to 20 ns (rise) and 20 to 48 ns (fall) at the four corners and four crossings (por_ramp.sp, schematic),
against 2.4 to 4.0 ns and 1.2 to 6.7 ns with the capacitor on the same runs.
