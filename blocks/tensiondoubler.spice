* tensiondoubler top level: wires the leaf blocks; benches include it with one view of range_ctrl
.subckt tensiondoubler VIN VOUT CLK RANGE VSS

* reset and logic
xpor VIN rst_n VSS td_por
xlogic CLK rst_n RANGE ck en_main en_full pre VIN VSS range_ctrl

* phases
xphase ck rst_n p1 p2 q1 q2 VIN VSS td_nonoverlap

* plate drivers
xdrive1 p1 en_main en_full b1 VIN VSS td_driver
xdrive2 p2 en_main en_full b2 VIN VSS td_driver

* gate level shifters, supplied from the output
xshift1 q1 en_full g1a g1b VOUT VIN VSS td_lshift
xshift2 q2 en_full g2a g2b VOUT VIN VSS td_lshift

* power stage and well bias
xswitch VIN v1 v2 VOUT nw g1a g1b g2a g2b VSS td_switches
xcap v1 b1 v2 b2 VOUT VSS td_caps
xwell p1 p2 nw VIN VSS td_wellpump

* start-up clamp, output and well held at VIN until the sequence ends
xclamp rst_n pre VIN VOUT nw VSS td_clamp

* estimated wire loads between blocks
cwire_ck ck VSS 20f
cwire_p1 p1 VSS 30f
cwire_p2 p2 VSS 30f
cwire_q1 q1 VSS 30f
cwire_q2 q2 VSS 30f
cwire_en_main en_main VSS 40f
cwire_en_full en_full VSS 60f
cwire_rst_n rst_n VSS 30f
cwire_pre pre VSS 30f
* top-plate runs from the capacitor array to the switches, the output rail to the hold capacitor and
* the level shifters, and the well rail from the well pump to the switches and the clamp
cwire_v1 v1 VSS 100f
cwire_v2 v2 VSS 100f
cwire_vout VOUT VSS 200f
cwire_nw nw VSS 50f
.ends tensiondoubler
