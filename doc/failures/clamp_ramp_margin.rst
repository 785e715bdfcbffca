Well below VIN at the start of a supply ramp
============================================

On a 5 us supply ramp at ss_cold, NW stays near 0 V until VIN reaches about 0.55 V and catches up only when the
well precharge turns on near 0.7 V, so clamp_margin_v reads -0.52 V at VIN 0.56 V (block bench
clamp_startup.sp, schematic, ss_cold). No device conducts there: the hv PMOS threshold is about 0.7 V at -40 C,
and the p+ to n-well junctions carry no current below about 0.5 V. The thin-oxide NMOS diode that td_wellpump
used before held NW no better (-0.51 V), and a thin-oxide PMOS would start conducting near 0.45 V.

Two fixes were simulated at ss_cold. A 42 pF MIM capacitor from VIN to NW in td_clamp raised the margin to
-0.22 V, but the extra well capacitance slowed the well pump's start and worsened aux_margin_v from -0.48 to
-0.50 V. Returning the well pump's 20 pF reservoir to VIN instead of VSS raised the margin to -0.08 V and
improved aux_margin_v to -0.47 V, because NW then follows the ramp by capacitive division without any added
capacitance. The reservoir now returns to VIN.

The clamp's own well showed the same lag. It is tied to VIN only through XWA, which does not conduct below its
threshold either, so the well stood 0.45 V below VIN early in the ramp (clamp_startup.sp, ss_cold, with the
reservoir already on VIN). A 1.9 pF MIM capacitor from that well to VIN, six times the well's capacitance to the
substrate, brought it to -0.19 V in the same run.
