.subckt td_driver IN EN_MAIN EN_FULL OUT VIN VSS

* stages sized at fan-out 2 to 6 with 1.3 to 1.4 fF/um of gate (tables/cgate.csv),
* about 100 ps a fan-out 4 stage at ss_cold (tables/delay.csv)

* input inverters, about 8 fF on IN with the latch clocks
XI1P INB IN VIN VIN sg13_lv_pmos w=1u l=0.13u $ fan-out 4 into i2 and the latch clocks
XI1N INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ fan-out 4 into i2 and the latch clocks
XI2P D INB VIN VIN sg13_lv_pmos w=2u l=0.13u $ fan-out 2 into the three gating gates
XI2N D INB VSS VSS sg13_lv_nmos w=1u l=0.13u $ fan-out 2 into the three gating gates

* enable latches, transparent while IN is low
* they close on IN rising, one stage before D reaches the gating gates
XLMP1 LM1 EN_MAIN VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum latch, a few fF of load
XLMP2 EMB IN LM1 VIN sg13_lv_pmos w=1u l=0.13u $ clock, minimum
XLMN2 EMB INB LM2 VSS sg13_lv_nmos w=0.5u l=0.13u $ clock, minimum
XLMN1 LM2 EN_MAIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum latch
XLMKP EM EMB VIN VIN sg13_lv_pmos w=1u l=0.13u $ latch inverter, minimum
XLMKN EM EMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ latch inverter, minimum
XLMFP1 LM3 EM VIN VIN sg13_lv_pmos w=0.5u l=0.13u $ weak keeper
XLMFP2 EMB INB LM3 VIN sg13_lv_pmos w=0.5u l=0.13u $ keeper clock
XLMFN2 EMB IN LM4 VSS sg13_lv_nmos w=0.5u l=0.13u $ keeper clock
XLMFN1 LM4 EM VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ weak keeper

XLFP1 LF1 EN_FULL VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum latch, a few fF of load
XLFP2 EFB IN LF1 VIN sg13_lv_pmos w=1u l=0.13u $ clock, minimum
XLFN2 EFB INB LF2 VSS sg13_lv_nmos w=0.5u l=0.13u $ clock, minimum
XLFN1 LF2 EN_FULL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum latch
XLFKP EF EFB VIN VIN sg13_lv_pmos w=1u l=0.13u $ latch inverter, minimum
XLFKN EF EFB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ latch inverter, minimum
XLFFP1 LF3 EF VIN VIN sg13_lv_pmos w=0.5u l=0.13u $ weak keeper
XLFFP2 EFB INB LF3 VIN sg13_lv_pmos w=0.5u l=0.13u $ keeper clock
XLFFN2 EFB IN LF4 VSS sg13_lv_nmos w=0.5u l=0.13u $ keeper clock
XLFFN1 LF4 EF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ weak keeper

* full-width enable, static while IN is high
XEFP1 EMFB EM VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum nand
XEFP2 EMFB EF VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum nand
XEFN1 EMFB EM EF1 VSS sg13_lv_nmos w=1u l=0.13u $ minimum nand, series pair
XEFN2 EF1 EF VSS VSS sg13_lv_nmos w=1u l=0.13u $ minimum nand, series pair
XEFIP EMF EMFB VIN VIN sg13_lv_pmos w=2u l=0.13u $ drives the segment b nand
XEFIN EMF EMFB VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the segment b nand

* segment a gate, nand(D, EM) then two inverters
XGAP1 GA1 D VIN VIN sg13_lv_pmos w=0.5u l=0.13u $ minimum nand, fan-out 4
XGAP2 GA1 EM VIN VIN sg13_lv_pmos w=0.5u l=0.13u $ minimum nand, fan-out 4
XGAN1 GA1 D GA3 VSS sg13_lv_nmos w=1u l=0.13u $ minimum nand, series pair
XGAN2 GA3 EM VSS VSS sg13_lv_nmos w=1u l=0.13u $ minimum nand, series pair
XAIP GA2 GA1 VIN VIN sg13_lv_pmos w=1u l=0.13u $ fan-out 3 into the segment a inverter
XAIN GA2 GA1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ fan-out 3 into the segment a inverter
XAP GA GA2 VIN VIN sg13_lv_pmos w=3u l=0.13u $ fan-out 4 into 26 fF of segment a gates
XAN GA GA2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ fan-out 4 into 26 fF of segment a gates

* segment b pull-up gate, nand(D, EMF) then two inverters
XPBP1 PB1 D VIN VIN sg13_lv_pmos w=1u l=0.13u $ nand, fan-out 2
XPBP2 PB1 EMF VIN VIN sg13_lv_pmos w=1u l=0.13u $ nand, fan-out 2
XPBN1 PB1 D PB3 VSS sg13_lv_nmos w=2u l=0.13u $ nand, series pair
XPBN2 PB3 EMF VSS VSS sg13_lv_nmos w=2u l=0.13u $ nand, series pair
XPB2P PB2 PB1 VIN VIN sg13_lv_pmos w=3u l=0.13u $ fan-out 4.5 into the pb inverter
XPB2N PB2 PB1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ fan-out 4.5 into the pb inverter
* skewed to release the pull-up fast and engage it slowly, against shoot-through
XPBP PB PB2 VIN VIN sg13_lv_pmos w=16u l=0.13u ng=4 $ fan-out 6 into 165 fF of pull-up gates
XPBN PB PB2 VSS VSS sg13_lv_nmos w=4u l=0.13u $ weak side of the skew

* pull-down enable held through the low phase, transparent while IN is high
* a segment that drove the plate up must also take it down, even if its enable has dropped meanwhile
XLDP1 LD1 EMF VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum latch
XLDP2 EMFBD INB LD1 VIN sg13_lv_pmos w=1u l=0.13u $ clock, minimum
XLDN2 EMFBD IN LD2 VSS sg13_lv_nmos w=0.5u l=0.13u $ clock, minimum
XLDN1 LD2 EMF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum latch
XLDKP EMFD EMFBD VIN VIN sg13_lv_pmos w=1u l=0.13u $ latch inverter, minimum
XLDKN EMFD EMFBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ latch inverter, minimum
XLDFP1 LD3 EMFD VIN VIN sg13_lv_pmos w=0.5u l=0.13u $ weak keeper
XLDFP2 EMFBD IN LD3 VIN sg13_lv_pmos w=0.5u l=0.13u $ keeper clock
XLDFN2 EMFBD INB LD4 VSS sg13_lv_nmos w=0.5u l=0.13u $ keeper clock
XLDFN1 LD4 EMFD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ weak keeper

* segment b pull-down gate, nor(D, EMFBD) then two inverters
XNBP1 NB4 D VIN VIN sg13_lv_pmos w=2u l=0.13u $ nor, series pair
XNBP2 NB1 EMFBD NB4 VIN sg13_lv_pmos w=2u l=0.13u $ nor, series pair
XNBN1 NB1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ nor, fan-out 1.5
XNBN2 NB1 EMFBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ nor, fan-out 1.5
XNB2P NB2 NB1 VIN VIN sg13_lv_pmos w=2u l=0.13u $ fan-out 3 into the nb inverter
XNB2N NB2 NB1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ fan-out 3 into the nb inverter
* skewed to release the pull-down fast and engage it slowly, against shoot-through
XNBN NB NB2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ fan-out 6 into 75 fF of pull-down gates
XNBP NB NB2 VIN VIN sg13_lv_pmos w=3u l=0.13u $ weak side of the skew

* output stage, segments a : b = 1 : 9
* ron*w 2.64 kohm*um (pmos) and 0.77 kohm*um (nmos) at ss_cold, tables/ron.csv, so 140u for 19 ohm and 60u for 13 ohm
* the pull-down is wider than its resistance needs, so the saturated currents (and edges) match into a large load
XOAP OUT GA VIN VIN sg13_lv_pmos w=14u l=0.13u ng=4 $ segment a pull-up, a tenth of 140u
XOAN OUT GA VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ segment a pull-down, a tenth of 60u
XOBP OUT PB VIN VIN sg13_lv_pmos w=126u l=0.13u ng=36 $ segment b pull-up, nine tenths of 140u
XOBN OUT NB VSS VSS sg13_lv_nmos w=54u l=0.13u ng=18 $ segment b pull-down, nine tenths of 60u

.ends td_driver
