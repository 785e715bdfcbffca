Power-on reset on the 0.2 us supply ramp
========================================

td_por must hold RST_N low from VIN = 0.2 V and release it once, between 0.7 and 1.0 V, on the 0.2 us supply
ramp of the whole-circuit benches, as it does on the 1 us and 5 us ramps and on the slow triangle. Before the
change below it did so only at ss_cold and ss_cold_typ (benches/blocks/por_short.sp, schematic, reltol 1e-4 at
the corners and 1e-3 at the crossings):

==============  ============================================================  ======
Point           RST_N against VIN/2                                           Result
==============  ============================================================  ======
tt              up at 0.627 V, low again 15 ns later, up for good at 0.874 V  fails
ss_cold         up once at 0.793 V                                            met
ss_hot          up once at 1.060 V                                            fails
ff_cold         up at 0.629 V, low again at 0.741 V, up at 0.774 V            fails
ss_cold_typ     up once at 0.799 V                                            met
ff_hot_typ      up once at 1.080 V, the end of the ramp                       fails
ss_hot_fastrc   up once at 1.080 V, the end of the ramp                       fails
ff_cold_slowrc  up once at 0.585 V                                            fails
==============  ============================================================  ======

Cause
-----

The sense, detect, trip and hold nodes were probed in a copy of the deck with the same models and options.
Two effects pull in opposite directions, and which one wins depends on the corner.

At tt and at the cold corners the chain never came up asserted. The detector node is charged through about
1 Mohm of rppd load and lagged VIN: at tt, with VIN at 0.60 V, it stood at 0.20 V, below the first inverter's
trip level, so trip and hold both sat near 0.24 V and the chain had no state. Meanwhile the capacitive divider
held the sense node at 0.55 to 0.62 of VIN instead of the asserted 6/14, because its time constant (about
0.3 us) is longer than the ramp. RST_N drifted up to 0.41 V at VIN = 0.69 V, crossed VIN/2 and fell back.

At 125 C the chain came up asserted, with hold following VIN, and the 24 fF capacitor from hold to the detector
node then fed about 0.13 uA into that node for the whole ramp. With the load's own current near 0.5 uA at the
trip, the sense device had to sink that charge as well, and the detector node stayed near 0.2 V, at the first
inverter's threshold, while VIN rose. At ff_hot_typ trip rose from 0.05 to 0.68 V only while VIN went from
0.85 to 1.08 V, so the Schmitt stage switched after the ramp had ended.

Two trials confirm the split. A divider matched to the resistor ratio (XCD 14 x 14 um) removed the early
releases except at ff_cold_slowrc (0.603 V) but moved the others later (tt 1.101 V), and a 24 fF capacitor
from VIN to the detector node asserted the chain at every point but released tt at 1.035 V and left the 125 C
points at 1.080 V.

Fix
---

No node that follows VIN while the reset is asserted is coupled onto the detector node any more. The hold
capacitor (XCK) is removed, and the output edge is fed back from RST_N, which sits at 0 V while asserted, onto
the sense node through 13.5 fF (XCF). A 37.5 fF capacitor from the detector node to VSS (XCG) lets that node
lag on a fast ramp, which offsets the lag of the inverters behind it and has almost no effect on the 1 us ramp.
The Schmitt stage's NMOS pair is 2/0.13 um in place of 0.5/0.13 um, which lowers its upper switching level so
that a slow rise of trip at 125 C reaches it sooner. XCD is 173 fF in place of 150 fF, which sets how far the
sense node leads its resistive ratio on a fast ramp. The divider, the load, the sense device and the first
inverter are unchanged, so the slow-ramp levels and the current barely move.

Figures after the change (benches/blocks/por_short.sp and benches/blocks/por_ramp.sp, schematic, 0.2 us ramp
from por_short, the others from por_ramp, both searching from VIN = 0.2 V):

==============  ========  ========  ========  ============  =========  =======  ================
Point           0.2 us    1 us      5 us      slow ramp     fall-back  current  rise, fall edge
==============  ========  ========  ========  ============  =========  =======  ================
tt              0.834 V   0.835 V   0.831 V   0.802 V       0.638 V    1.79 uA  9.6, 24 ns
ss_cold         0.927 V   0.910 V   0.930 V   0.896 V       0.713 V    1.52 uA  12, 48 ns
ss_hot          0.879 V   0.867 V   0.835 V   0.802 V       0.622 V    1.65 uA  15, 33 ns
ff_cold         0.789 V   0.812 V   0.801 V   0.769 V       0.617 V    2.26 uA  6.2, 20 ns
ss_cold_typ     0.935 V   0.934 V   0.946 V   0.915 V       0.731 V    1.73 uA  14, 45 ns
ff_hot_typ      0.979 V   0.796 V   0.746 V   0.719 V       0.567 V    2.04 uA  20, 29 ns
ss_hot_fastrc   0.971 V   0.988 V   0.928 V   0.897 V       0.694 V    2.27 uA  14, 29 ns
ff_cold_slowrc  0.751 V   0.707 V   0.738 V   0.727 V       0.584 V    1.69 uA  10, 31 ns
==============  ========  ========  ========  ============  =========  =======  ================

Every release is a single one: RST_N stays below VIN/2 from VIN = 0.2 V until 5 ns before it (por_short
early_high -0.041 to -0.070 V) and above it from 20 ns after it (margin 0.44 to 0.54 V). The current is read
at 1.2 V or at the corner supply where that is higher, and the limit is 3 uA. The fall-back level is read on
the slow triangle and stays at 0.567 V or more against the 0.45 V floor. Each por_short run took about 1 CPU s
and each por_ramp run about 5.5 CPU s.

The thinnest margins are ff_cold_slowrc on the 1 us ramp (0.707 V, 0.709 V before the change), ss_hot_fastrc
on the 1 us ramp (0.988 V, 0.984 V before) and ff_hot_typ on the 0.2 us ramp (0.979 V). Raising XCD moves the
first one up and the other two further up, so the three cannot be widened together with this set of devices.
Mismatch was not simulated. ff_hot_typ is the only point with fast devices at 125 C. The 0.2 us ramp was not run
with them at 1.2 or 1.32 V, nor with the fast corner's own passives, so the window is stated for ramps of 1 us or
slower only (README, Start-up and range changes).

The output edges on the slow triangle are slower than with the hold capacitor (2.4 to 4.0 ns rise and 1.2 to
6.7 ns fall before, 6.2 to 20 ns and 20 to 48 ns now), because the feedback now acts on the heavy sense node.
On a trial variant with a stronger first inverter, a 6 or 13.5 fF capacitor from RST_N to trip gave 0.7 to
1.7 ns rise and 3.0 to 8.6 ns fall at the four corners. It loads trip on a fast ramp, though, and with the
devices above 3.4 fF of it already moved ss_hot_fastrc to 1.00 V or more on the 1 us ramp (probing copy of the
deck), so it was left out. The edge speed holds no row, and the logic takes RST_N through its synchroniser.
