.subckt td_clamp RST_N PRE VIN VOUT NW VSS

* input inverters
XIRP rst_b RST_N VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, 8 fF of shifter gate
XIRN rst_b RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, 8 fF of shifter gate
XIPP pre_b PRE VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, 8 fF of shifter gate
XIPN pre_b PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, 8 fF of shifter gate

* reset shifter, gate_pre low while RST_N is low
* the pull-downs take their gates from VIN, so both switch gates are held low as soon as
* VIN passes an nmos threshold, even while NW has no supply yet at the start of a ramp
XRN1 gate_pre rst_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 6.4 kohm*um at 1.08 V, ss_cold (tables/ron.csv), 0.8 kohm, five times the pull-up
XRP1 gate_pre rst_hold NW NW sg13_hv_pmos w=2u l=0.4u $ 37 kohm at NW 0.94 V, ss_cold, about 5 ns into the precharge gate at the release
XRN2 rst_hold RST_N VSS VSS sg13_hv_nmos w=4u l=0.45u $ 1.6 kohm, five times the pull-up
XRP2 rst_hold gate_pre NW NW sg13_hv_pmos w=1u l=0.4u $ minimum, light load

* clamp shifter, gate_clamp low and gate_well high while PRE is high
XPN1 gate_clamp PRE VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ 0.4 kohm at 1.08 V, ss_cold (tables/ron.csv), five times the pull-up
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
XCW clamp_well VIN cap_cmim w=36u l=36u $ 1.9 pF, six times the well's own 0.3 pF, so the well follows the supply ramp before XWA conducts

* wire loads, estimated
* gate strap along the clamp fingers
CGC gate_clamp VSS 30f
CGP gate_pre VSS 10f
CGW gate_well VSS 5f
* n-well of the clamp to substrate, about 2500 um2
CCW clamp_well VSS 0.3p

.ends td_clamp
