.subckt td_lshift IN EN_FULL GA GB VH VIN VSS

* lv stages from tables/delay.csv and tables/cgate.csv (1.3 fF/um lv, 1.5 to 1.9 fF/um hv gate)
* hv inverters are sized 2.5 : 1 pmos to nmos, 77 against 212 uA/um at ss_cold with 2 V of drive,
* except the stages skewed toward the slow pull-up of a pair
* lv devices carry VIN-domain nets only, every node from the pairs on swings 0 to VH

* input inverters
XI1P INB IN VIN VIN sg13_lv_pmos w=6u l=0.13u $ INB runs to both pairs on about 19 fF of wiring
XI1N INB IN VSS VSS sg13_lv_nmos w=3u l=0.13u $ INB runs to both pairs on about 19 fF of wiring
XI2P D INB VIN VIN sg13_lv_pmos w=8u l=0.13u $ D runs to pair a on about 13 fF of wiring
XI2N D INB VSS VSS sg13_lv_nmos w=4u l=0.13u $ D runs to pair a on about 13 fF of wiring

* latch clock, closed while IN or D is high
* it opens only after D has fallen, so a new enable reaches segment b only after its phase has ended
XCKP1 CK1 IN VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum nor, series pair
XCKP2 OPEN D CK1 VIN sg13_lv_pmos w=1u l=0.13u $ minimum nor, series pair
XCKN1 OPEN IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XCKN2 OPEN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XCKIP SHUT OPEN VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, two latch clocks
XCKIN SHUT OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, two latch clocks

* full-width enable latch
XLP1 L1 EN_FULL VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum latch, a few fF on EN_FULL
XLP2 EFB SHUT L1 VIN sg13_lv_pmos w=1u l=0.13u $ clock, minimum
XLN2 EFB OPEN L2 VSS sg13_lv_nmos w=0.5u l=0.13u $ clock, minimum
XLN1 L2 EN_FULL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum latch
XLKP EF EFB VIN VIN sg13_lv_pmos w=1u l=0.13u $ latch inverter, not timing critical
XLKN EF EFB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ latch inverter, not timing critical
XLFP1 L3 EF VIN VIN sg13_lv_pmos w=0.5u l=0.13u $ weak keeper
XLFP2 EFB OPEN L3 VIN sg13_lv_pmos w=0.5u l=0.13u $ keeper clock
XLFN2 EFB SHUT L4 VSS sg13_lv_nmos w=0.5u l=0.13u $ keeper clock
XLFN1 L4 EF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ weak keeper
XLIP EFN EF VIN VIN sg13_lv_pmos w=1u l=0.13u $ keeps the nor load off the latch node
XLIN EFN EF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ keeps the nor load off the latch node

* segment b inputs, one and two stages from IN as for pair a
* nand(IN, EF) turns pair b off, nor(INB, EFN) turns it on
XBNP1 NBX IN VIN VIN sg13_lv_pmos w=6u l=0.13u $ twice i1, for 41 fF of pair b gate
XBNP2 NBX EF VIN VIN sg13_lv_pmos w=6u l=0.13u $ twice i1, for 41 fF of pair b gate
XBNN1 NBX IN B1 VSS sg13_lv_nmos w=6u l=0.13u $ series pair, four times i1
XBNN2 B1 EF VSS VSS sg13_lv_nmos w=6u l=0.13u $ series pair, four times i1
XBRP1 B2 INB VIN VIN sg13_lv_pmos w=14u l=0.13u ng=2 $ series pair into 41 fF of pair b gate
XBRP2 NBD EFN B2 VIN sg13_lv_pmos w=14u l=0.13u ng=2 $ series pair into 41 fF of pair b gate
XBRN1 NBD INB VSS VSS sg13_lv_nmos w=4u l=0.13u $ twice i2
XBRN2 NBD EFN VSS VSS sg13_lv_nmos w=4u l=0.13u $ twice i2

* segment a pair
* ron*w 6.4 kohm*um for the nmos at vgs 1.08 V and 7.6 kohm*um for the pmos at 1.96 V, ss_cold (tables/ron.csv)
XPA1 HAB HA VH VH sg13_hv_pmos w=1.8u l=0.4u $ 4.2 kohm, charges HA and its 7 fF of wiring
XPA2 HA HAB VH VH sg13_hv_pmos w=1.8u l=0.4u $ 4.2 kohm, charges HA and its 7 fF of wiring
XNA1 HAB D VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ 0.53 kohm, overpowers the pmos at VIN 1.08 V
XNA2 HA INB VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ 0.53 kohm, overpowers the pmos at VIN 1.08 V

* segment a buffer, HA high while IN is high
* the pair pulls up slowly, so the first stage is skewed to trip low
XA1P HA1 HA VH VH sg13_hv_pmos w=1.5u l=0.4u $ 4 fF on the pair, skewed to the rising input
XA1N HA1 HA VSS VSS sg13_hv_nmos w=2.4u l=0.45u $ trips early on the slow pair pull-up
XA2P HA2 HA1 VH VH sg13_hv_pmos w=6u l=0.4u $ fan-out 2.5
XA2N HA2 HA1 VSS VSS sg13_hv_nmos w=2u l=0.45u $ fan-out 2.5
XA3P GA HA2 VH VH sg13_hv_pmos w=12u l=0.4u ng=2 $ fan-out 2.2 into 60 fF
XA3N GA HA2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ falling GA into 90 fF of the 48 um switch

* segment b pair, larger than pair a for its larger buffer
XPB1 HBB HB VH VH sg13_hv_pmos w=4u l=0.4u $ 1.9 kohm, pulls HB up faster into the larger b1
XPB2 HB HBB VH VH sg13_hv_pmos w=4u l=0.4u $ 1.9 kohm, pulls HB up faster into the larger b1
XNB1 HBB NBD VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4 $ 0.27 kohm, ratio of pair a, even ng for a common-centroid pair
XNB2 HB NBX VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4 $ 0.27 kohm, ratio of pair a, even ng for a common-centroid pair

* segment b buffer, skewed toward the edge that follows the slow pair pull-up
XB1P HB1 HB VH VH sg13_hv_pmos w=8u l=0.4u $ 28 fF on the pair, fan-out 3
XB1N HB1 HB VSS VSS sg13_hv_nmos w=9u l=0.45u $ trips early on the slow pair pull-up
XB2P HB2 HB1 VH VH sg13_hv_pmos w=40u l=0.4u ng=8 $ fan-out 2.8, strong side
XB2N HB2 HB1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ fan-out 2.8, widened for the rising GB edge
XB3P GB HB2 VH VH sg13_hv_pmos w=80u l=0.4u ng=16 $ fan-out 3.4 into 780 fF of the 432 um switch
XB3N GB HB2 VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 $ fan-out 3.4 into 780 fF, strong side

.ends td_lshift
