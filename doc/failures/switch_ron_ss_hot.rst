Series switch on-resistance at ss_hot
=====================================

The series PMOS were sized at ss_cold, 1.08 V, for 21 ohm at 360 um a switch. The block bench of the switches
at ss_hot read 26.5 ohm (switches_ron.sp, schematic), because the thick-oxide PMOS loses more mobility at
125 C than it gains in threshold, and the switch row must hold at every corner.

Each switch now has 480 um in 4 um fingers, 48 um in segment a and 432 um in segment b, still split 1 : 9.
The switch row reads 19.9 ohm at ss_hot on the layout (20.4 ohm with the wiring resistance of a resistance and
capacitance extraction). The gate load on each level shifter rose by a third, to about 80 fF on GA and 720 fF
on GB at tt (schematic), and the level shifter was resized for it.
