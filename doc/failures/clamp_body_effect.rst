Output clamp starved by its own well
====================================

The first cut of td_clamp put the output clamp in NW, as the series switches are. Once the well pump raises
NW to 2 VIN while PRE is still high, the clamp's bulk sits VIN above its source, and an operating-point sweep of
one sg13_hv_pmos (gate at VSS, 0.15 V across it) gave 3.6 Mohm*um at 1.08 V, ss_cold, against 34 kohm*um with
the bulk at the source. Carrying 1 mA within 150 mV would have needed about 24 mm of width.

The clamp now sits in a well of its own. A small switch (XWA) ties that well to VIN while PRE is high, and a
second one (XWB) ties it to NW once PRE falls, so the well is always at the higher of VIN and VOUT. With 640 um
the drop at 1 mA is 68 mV at the reset release of ss_cold (0.96 V) and 48 mV or less with NW at 2 VIN (block
bench clamp_tran.sp, schematic, ss_cold).
