Reset release moving with the resistor corner
=============================================

With an rhigh load and a 1/8 um sense device, the release level left the 0.7 to 1.0 V window (0.68 to 1.01 V)
once the resistor corner was set against the process corner, because the load's absolute value sets the trip
current. The load is now rppd, whose spread is narrower, and the sense device is 2/32 um. Release stays
between 0.72 and 0.93 V in the four corners and in three cross-checks with the resistor corner reversed (block
bench por_ramp.sp, schematic).

The 2/32 um sense device lagged VIN by about 0.2 us, so on the 1 us ramp of the hi bench the reset released
only after the ramp had ended, which left the start-up sequence too little time before the measured window. A
1/16 um device of the same ratio releases 0.18 us earlier at tt and 0.22 us earlier at ss_cold. Release is now
0.78 V (ff_cold) to 0.94 V (ss_cold) on the slow ramp (block bench por_ramp.sp, schematic, four corners).
