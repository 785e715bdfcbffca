Mixed-signal logic running in reset at low VIN
==============================================

In the first cut of the mixed-signal view of range_ctrl, the bridges read the inputs behind kit buffers. In a
3 us hi run at ss_cold (reltol=1e-3, 0.1 ns maximum step, schematic), ck rose to VIN (0.5 V) at 0.40 us and stayed
up for 90 ns while rst_n was held low. Below about 0.55 V at ss_cold the rst_n buffer does not pull its output
clearly below half of VIN, so Icarus saw no reset, its registers stayed unknown, and the unknown level drove the
output buffers. The kit cells, whose reset inputs sit on the pin, hold ck low there.

The bridges now read the pins themselves against half of VIN, and the buffers stay on the pins as loads. In the
same run ck stays below 0.08 V until the reset is released. At tt the view now agrees with the kit-cell netlist
to 1 ps in the first ck edge, 20 ps in the mean delay from CLK to ck and 51 ps in the en_main edge, against
101 ps, 120 ps and 47 ps before.
