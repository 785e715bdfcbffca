* td_por
.subckt td_por VIN RST_N VSS

* sense divider
* rhigh, because only the ratio of the divider matters and it is five times denser than rppd.
* asserted, MH shorts the bottom two units and the gate sees 6/14 of VIN; released, 8/16.
XRD1 VIN d1 VSS rhigh w=0.5u l=37u $ unit of the divider, 109 kohm, 16 units keep it under 0.8 uA at 1.32 V
XRD2 d1 d2 VSS rhigh w=0.5u l=37u $ divider unit
XRD3 d2 d3 VSS rhigh w=0.5u l=37u $ divider unit
XRD4 d3 d4 VSS rhigh w=0.5u l=37u $ divider unit
XRD5 d4 d5 VSS rhigh w=0.5u l=37u $ divider unit
XRD6 d5 d6 VSS rhigh w=0.5u l=37u $ divider unit
XRD7 d6 d7 VSS rhigh w=0.5u l=37u $ divider unit
XRD8 d7 sense VSS rhigh w=0.5u l=37u $ divider unit, eight above the sense node
XRD9 sense d9 VSS rhigh w=0.5u l=37u $ divider unit
XRD10 d9 d10 VSS rhigh w=0.5u l=37u $ divider unit
XRD11 d10 d11 VSS rhigh w=0.5u l=37u $ divider unit
XRD12 d11 d12 VSS rhigh w=0.5u l=37u $ divider unit
XRD13 d12 d13 VSS rhigh w=0.5u l=37u $ divider unit
XRD14 d13 tap VSS rhigh w=0.5u l=37u $ divider unit, six between sense and tap
XRD15 tap d15 VSS rhigh w=0.5u l=37u $ divider unit, shorted while asserted
XRD16 d15 VSS VSS rhigh w=0.5u l=37u $ divider unit, shorted while asserted

* threshold detector
* rppd for the load, because its absolute value sets the trip current and rppd spreads 10 % where rhigh spreads 25 %.
XRL1 VIN l1 VSS rppd w=0.5u l=240u $ load unit, 123 kohm, eight give about 0.5 uA at the trip
XRL2 l1 l2 VSS rppd w=0.5u l=240u $ load unit
XRL3 l2 l3 VSS rppd w=0.5u l=240u $ load unit
XRL4 l3 l4 VSS rppd w=0.5u l=240u $ load unit
XRL5 l4 l5 VSS rppd w=0.5u l=240u $ load unit
XRL6 l5 l6 VSS rppd w=0.5u l=240u $ load unit
XRL7 l6 l7 VSS rppd w=0.5u l=240u $ load unit
XRL8 l7 detect VSS rppd w=0.5u l=240u $ load unit
XMS detect sense VSS VSS sg13_lv_nmos w=2u l=16u $ wide for a small threshold spread, and half the current density of a 1/16 device so the trip current moves it less at ss and 125 C
XMH tap hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drops a few mV of divider current while asserted

* output chain
* the first inverter trips near the nmos threshold instead of half of VIN. that threshold falls with temperature,
* so at 125 C the load must carry more current at the trip, which offsets the lower threshold of XMS.
* it also keeps trip low once VIN passes about 0.2 V, so the chain comes up asserted on a fast ramp.
* nothing may couple a node that follows VIN while asserted (hold, VIN itself) onto the detector node: on the
* 0.2 us ramp that charge held the node up and delayed the release past 1.0 V at 125 C.
XI1N trip detect VSS VSS sg13_lv_nmos w=2u l=0.13u $ strong pull-down, sets the low trip level
XI1P trip detect VIN VIN sg13_lv_pmos w=0.3u l=8u $ weak pull-up, W/L about 1/400 of the pull-down
XSP1 spmid trip VIN VIN sg13_lv_pmos w=1u l=0.13u $ upper pmos of the stack, 2x for mobility
XSP2 hold trip spmid VIN sg13_lv_pmos w=1u l=0.13u $ lower pmos of the stack
XSN2 hold trip snmid VSS sg13_lv_nmos w=2u l=0.13u $ upper nmos of the stack, wide so that the slow rise of trip at 125 C trips it early
XSN1 snmid trip VSS VSS sg13_lv_nmos w=2u l=0.13u $ lower nmos of the stack
XSPF spmid hold VSS VIN sg13_lv_pmos w=0.3u l=0.13u $ feedback, a third of the stack, still switches at 0.6 V
XSNF snmid hold VIN VSS sg13_lv_nmos w=0.15u l=0.13u $ feedback, a third of the stack, still switches at 0.6 V
XCF RST_N sense cap_cmim w=3u l=3u $ 13.5 fF, the output edge onto the sense node, from a node held at 0 V while asserted
XCG detect VSS cap_cmim w=5u l=5u $ 37.5 fF, lets the detector node lag VIN on a fast ramp, which offsets the lag of the chain behind it
XI3N RST_N hold VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ 6 fF of gate, fan-out 7 into 40 fF
XI3P RST_N hold VIN VIN sg13_lv_pmos w=3u l=0.13u $ 2x for pmos mobility

* capacitive divider
* the gate of XMS alone made the sense node lag VIN by about 0.1 us, which released the 1 us ramp after it had ended.
* on a 0.2 us ramp XCS against XCD and the gate holds sense at about 0.55 of VIN, above the asserted 6/14,
* and that lead offsets the lag of the chain. XCD sets the lead and dilutes the gate's share of it.
* keep the pair last: listed ahead of the detector it made ngspice stop at ff_cold with 'timestep too small' at the fall-back edge.
XCS VIN sense cap_cmim w=16u l=16u $ 384 fF, sized on the 1 us ramp for a release within 0.09 V of the slow one
XCD sense VSS cap_cmim w=10.75u l=10.75u $ 173 fF of mim in parallel with the gate, whose capacitance moves with bias and corner
.ends td_por
