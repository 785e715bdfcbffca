.subckt td_clamp RST_N PRE VIN VOUT NW VSS

* input inverters
XIRP rst_b RST_N VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, 8 fF of shifter gate
XIRN rst_b RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, 8 fF of shifter gate
XIPP pre_b PRE VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, 8 fF of shifter gate
XIPN pre_b PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, 8 fF of shifter gate

* reset shifter, gate_pre low while RST_N is low
* the pull-downs take their gates from VIN, so both switch gates are held low as soon as
* VIN passes an nmos threshold, even while NW has no supply yet at the start of a ramp. Each
* pull-down is in series with a device on allow (below).
XRN1 gate_pre rst_b pre_allowed VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 6.4 kohm*um at 1.08 V, ss_cold (tables/ron.csv), 0.8 kohm, five times the pull-up
XRA pre_allowed allow VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4 $ four times XRN1, so the series pair keeps most of its strength
XRP1 gate_pre rst_hold NW NW sg13_hv_pmos w=2u l=0.4u $ 37 kohm at NW 0.94 V, ss_cold, about 5 ns into the precharge gate at the release
XRN2 rst_hold RST_N VSS VSS sg13_hv_nmos w=4u l=0.45u $ 1.6 kohm, five times the pull-up
XRP2 rst_hold gate_pre NW NW sg13_hv_pmos w=1u l=0.4u $ minimum, light load

* clamp shifter, gate_clamp low and gate_well high while PRE is high
XPN1 gate_clamp PRE clamp_allowed VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ 0.4 kohm at 1.08 V, ss_cold (tables/ron.csv), five times the pull-up
XPA clamp_allowed allow VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4 $ twice XPN1, so the series pair keeps most of its strength
XPP1 gate_clamp gate_well NW NW sg13_hv_pmos w=4u l=0.4u $ 7.6 kohm*um at 1.96 V, ss_cold (tables/ron.csv), 1.9 kohm, about 4 ns into the clamp gate
XPN2 gate_well pre_b VSS VSS sg13_hv_nmos w=4u l=0.45u $ 1.6 kohm, five times the pull-up
XPP2 gate_well gate_clamp NW NW sg13_hv_pmos w=1u l=0.4u $ minimum, one small gate to drive

* well precharge
XMW NW gate_pre VIN NW sg13_hv_pmos w=60u l=0.4u ng=15 $ 74 kohm*um at 0.94 V, ss_cold, 1.2 kohm, so 30 pF of well on a 1 us ramp lags 45 mV

* output clamp
* the clamp sits in a well of its own (clamp_well), held at VIN while PRE is high and at NW
* afterwards. With its bulk on NW at 2 VIN the body effect left 3.6 Mohm*um at 1.08 V, ss_cold,
* so no practical width carried 1 mA once the well pump had started.
XMC VOUT gate_clamp VIN clamp_well sg13_hv_pmos w=640u l=0.4u ng=160 $ 2.5 uA/um at 0.95 V, ss_cold (tables/gmid.csv), about 2 uA/um at a 0.15 V drop, so 1 mA with 120 mV at the 0.94 V release

* clamp well select
XWA clamp_well gate_clamp VIN clamp_well sg13_hv_pmos w=4u l=0.4u $ carries only the well charge, about 0.4 pF
XWB clamp_well gate_well NW NW sg13_hv_pmos w=2u l=0.4u $ 3.8 kohm at 2.16 V, ss_cold, 2 ns into the clamp well after the precharge ends
XCW clamp_well VIN cap_cmim w=52u l=52u $ 4.06 pF, about eight times the well and the clamp drain junction, so the well lags a 0.2 us ramp by about a tenth before XWA conducts

* closing allowed only with VOUT near VIN
* after a fall of VIN with VOUT still high (a brown-out, the reset asserted), the precharge, the clamp
* and the clamp well's tie to VIN would pull NW and the clamp well below VOUT, so their pull-downs wait
* until VOUT is within a pmos threshold of VIN. allow is a VIN level, as strong as the inputs it gates,
* pulled up by a resistor so that it follows a slow supply ramp from 0 V, and by XAP on a fast one.
XDP high_out VIN VOUT NW sg13_hv_pmos w=2u l=0.4u $ conducts once VOUT is a threshold above VIN, 0.1 mA at 0.9 V of overdrive
XDN high_out VIN VSS VSS sg13_hv_nmos w=0.5u l=8u $ about 1 uA at VIN 1.2 V, small against XDP, drawn from VOUT while XDP conducts
XDC high_out VSS cap_cmim w=4u l=4u $ 24 fF, holds high_out low against the well junction's coupling on the supply ramp
XAR VIN allow VSS rhigh w=0.5u l=340u $ about 1 Mohm, 1 uA from VIN while VOUT is up, 0.1 us into the series gates
XAP allow high_out VIN VIN sg13_hv_pmos w=2u l=0.4u $ small, loads only the series gates
XAN allow high_out VSS VSS sg13_hv_nmos w=1u l=0.45u $ small, many times the resistor's current

* hold path, VOUT into NW
* NW falls with VIN through its reservoir while VOUT keeps its charge, and the well pump stops in reset,
* so XHV closes whenever NW is below VOUT. The comparator runs from VOUT and takes only a gate from NW,
* so the well pump carries none of its current. XHN1 is twice XHN2, so the switch closes about 25 mV
* below VOUT and stays open while the well pump leads. The pair's output falls only to its tail, about
* 1 V below VOUT, so XHS restores the swing. XHS runs from NW, so the stage reads high, and the switch
* stays open, whenever NW is a threshold above the pair's output, which covers a dead comparator too.
* The comparator has no tail current while VOUT is near VIN, so the gate logic also holds the switch
* open whenever allow_nw is high (start-up, the clamp closed). The mirror's well is tied to VOUT.
XHT hold_tail VOUT VSS VSS sg13_hv_nmos w=0.3u l=100u $ about 0.3 uA at VOUT 2 V, long so the tail needs no bias branch
XHN1 hold_out NW hold_tail VSS sg13_hv_nmos w=2u l=2u $ twice XHN2, about 25 mV of offset in weak inversion
XHN2 hold_ref VOUT hold_tail VSS sg13_hv_nmos w=1u l=2u $ reference input, long for matching
XHP2 hold_ref hold_ref VOUT VOUT sg13_hv_pmos w=1u l=2u $ mirror diode, long for matching
XHP1 hold_out hold_ref VOUT VOUT sg13_hv_pmos w=1u l=2u $ mirror output, long for matching
XHS hold_stage hold_out NW NW sg13_hv_pmos w=1u l=0.4u $ on while the pair's output sits at its tail, many times the load
XHL hold_stage VOUT VSS VSS sg13_hv_nmos w=0.3u l=100u $ the tail's current again, pulls the stage low once XHS turns off
XANP allow_nw high_out NW NW sg13_hv_pmos w=1u l=0.4u $ minimum, two gates to drive
XANN allow_nw high_out VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum, two gates to drive
XHBP1 hold_mid allow_nw NW NW sg13_hv_pmos w=2u l=0.4u $ series pull-up of the nor, twice the pull-downs
XHBP2 hold_b hold_stage hold_mid NW sg13_hv_pmos w=2u l=0.4u $ series pull-up of the nor, twice the pull-downs
XHBN1 hold_b allow_nw VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XHBN2 hold_b hold_stage VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XHGP hold_gate hold_b NW NW sg13_hv_pmos w=4u l=0.4u $ drives the 60 fF switch gate in a few ns
XHGN hold_gate hold_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ drives the 60 fF switch gate in a few ns
XHV NW hold_gate VOUT NW sg13_hv_pmos w=20u l=0.4u ng=2 $ 7.6 kohm*um at 1.96 V, ss_cold (tables/ron.csv), 0.4 kohm, refills 20 pF of NW in about 10 ns

* wire loads, estimated
* gate strap along the clamp fingers
CGC gate_clamp VSS 30f
CGP gate_pre VSS 10f
CGW gate_well VSS 5f
* series gates and the hold switch gate
CAL allow VSS 10f
CHG hold_gate VSS 10f
* n-well of the clamp to substrate, about 2500 um2
CCW clamp_well VSS 0.3p

.ends td_clamp
