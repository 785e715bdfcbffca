* td_nonoverlap
.subckt td_nonoverlap CK EN P1 P2 Q1 Q2 VIN VSS

* bias generator
* fixed resistor into diode loads, no feedback loop, so no start-up circuit is needed.
* rppd is used for its narrow corner spread (234 to 286 ohm/sq against 1020 to 1700 for rhigh).
XRB VIN nbias VSS rppd w=0.5u l=300u $ 600 sq, about 155 kohm, 2.5 to 5.5 uA over the corners
XMNB nbias nbias VSS VSS sg13_lv_nmos w=1u l=1u $ long diode for mirror accuracy
XMNM pbias nbias VSS VSS sg13_lv_nmos w=0.5u l=1u $ half of the diode current into the pmos diode
XMPB pbias pbias VIN VIN sg13_lv_pmos w=2u l=1u $ pmos diode, same vgs headroom as the nmos one

* input buffer
XSI ckb CK VIN VSS td_nonoverlap_schmitt
XMNI1 ckbuf ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, light load on the schmitt
XMPI1 ckbuf ckb VIN VIN sg13_lv_pmos w=1u l=0.13u $ 2x for pmos mobility
XMNI2 d0b ckbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMPI2 d0b ckbuf VIN VIN sg13_lv_pmos w=1u l=0.13u $ 2x for pmos mobility
XMNI3 d0 d0b VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as the delay stage outputs
XMPI3 d0 d0b VIN VIN sg13_lv_pmos w=2u l=0.13u $ 2x for pmos mobility

* delay line
XD1 d0 d1 d1b nbias pbias VIN VSS td_nonoverlap_delay
XD2 d1 d2 d2b nbias pbias VIN VSS td_nonoverlap_delay
XD3 d2 d3 d3b nbias pbias VIN VSS td_nonoverlap_delay

* enable
XMNE enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XMPE enb EN VIN VIN sg13_lv_pmos w=1u l=0.13u $ 2x for pmos mobility

* phase decode
* P1 and Q1 take the complements, one inverter delay (about 50 ps) earlier than the true taps.
XGQ2 d0 d3 enb Q2 VIN VSS td_nonoverlap_gate
XGP2 d1 d2 enb P2 VIN VSS td_nonoverlap_gate
XGP1 d1b d2b enb P1 VIN VSS td_nonoverlap_gate
XGQ1 d0b d3b enb Q1 VIN VSS td_nonoverlap_gate
.ends td_nonoverlap

.subckt td_nonoverlap_schmitt OUT IN VIN VSS
XMP1 pmid IN VIN VIN sg13_lv_pmos w=2u l=0.13u $ upper pmos of the stack, 2x for mobility and stacking
XMP2 OUT IN pmid VIN sg13_lv_pmos w=2u l=0.13u $ lower pmos of the stack
XMN2 OUT IN nmid VSS sg13_lv_nmos w=1u l=0.13u $ upper nmos of the stack
XMN1 nmid IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ lower nmos of the stack, half the pmos width for trip points near vin/2
XMPF pmid OUT VSS VIN sg13_lv_pmos w=0.3u l=0.13u $ weak feedback, small hysteresis keeps the trip points near vin/2
XMNF nmid OUT VIN VSS sg13_lv_nmos w=0.15u l=0.13u $ weak feedback, small hysteresis keeps the trip points near vin/2
.ends td_nonoverlap_schmitt

.subckt td_nonoverlap_delay IN OUT OUTB NBIAS PBIAS VIN VSS
* current-starved inverter
* the starving devices sit next to the output so that the switches keep full gate drive at 1.08 V.
XMPI ps IN VIN VIN sg13_lv_pmos w=2u l=0.13u $ switch, small drop at the starved current
XMPS slow PBIAS ps VIN sg13_lv_pmos w=8u l=0.5u $ 4x the pmos diode at half its length, about 4x its current
XMNS slow NBIAS ns VSS sg13_lv_nmos w=2u l=0.5u $ 2x the nmos diode at half its length, about 4x its current
XMNI ns IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, small drop at the starved current
XCD slow VSS cap_cmim w=2u l=2u $ timing capacitor, 6 fF, about a third of the node; 1.9 ns a stage ff_cold, 3.3 ns ss_cold

* the schmitt sees one small inverter only, because load on it stretches its switching at ss_cold
XS sharp slow VIN VSS td_nonoverlap_schmitt
XMN1 OUTB sharp VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, light load on the schmitt
XMP1 OUTB sharp VIN VIN sg13_lv_pmos w=1u l=0.13u $ 2x for pmos mobility
XMN2 OUT OUTB VSS VSS sg13_lv_nmos w=1u l=0.13u $ fan-out of four (two gates, next stage, input)
XMP2 OUT OUTB VIN VIN sg13_lv_pmos w=2u l=0.13u $ 2x for pmos mobility
.ends td_nonoverlap_delay

.subckt td_nonoverlap_gate A B ENB OUT VIN VSS
* nor3 and a two-stage buffer for 30 fF
XMP1 m1 A VIN VIN sg13_lv_pmos w=3u l=0.13u $ three in series, 3x the nmos
XMP2 m2 B m1 VIN sg13_lv_pmos w=3u l=0.13u $ three in series, 3x the nmos
XMP3 nor ENB m2 VIN sg13_lv_pmos w=3u l=0.13u $ three in series, 3x the nmos
XMNA nor A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XMNB nor B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XMNE nor ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XMN1 mid nor VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ fan-out about 3 from the nor
XMP4 mid nor VIN VIN sg13_lv_pmos w=1.4u l=0.13u $ 2x for pmos mobility
XMN2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u $ 30 fF load in about 0.2 ns
XMP5 OUT mid VIN VIN sg13_lv_pmos w=4u l=0.13u $ 2x for pmos mobility
.ends td_nonoverlap_gate
