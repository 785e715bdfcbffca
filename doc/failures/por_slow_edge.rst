Power-on reset with slow output edges
=====================================

With the divider switch as its only feedback, td_por gave output edges of 25 ns (rise) and 46 ns (fall) on a
slow supply ramp. The sense gate, about 0.5 pF behind about 400 kohm, settles in 0.2 us, so the loop regenerated
slowly.

A Schmitt stage was added behind the first inverter, and a 24 fF capacitor feeds the output edge back onto the
detect node. The edges now take 0.5 to 2.3 ns (block bench por_ramp.sp, schematic). A Schmitt stage placed
directly on the detect node was tried first and lowered the fall-back level from 0.65 to 0.52 V at tt, because
the detector's low gain turns the Schmitt's input hysteresis into a large shift of VIN.
