.subckt td_caps V1 B1 V2 B2 VOUT VSS

* c1, 24 units of 8.44 pF typical for 202 pF
XC1_1 V1 B1 cap_cmim w=75u l=75u
XC1_2 V1 B1 cap_cmim w=75u l=75u
XC1_3 V1 B1 cap_cmim w=75u l=75u
XC1_4 V1 B1 cap_cmim w=75u l=75u
XC1_5 V1 B1 cap_cmim w=75u l=75u
XC1_6 V1 B1 cap_cmim w=75u l=75u
XC1_7 V1 B1 cap_cmim w=75u l=75u
XC1_8 V1 B1 cap_cmim w=75u l=75u
XC1_9 V1 B1 cap_cmim w=75u l=75u
XC1_10 V1 B1 cap_cmim w=75u l=75u
XC1_11 V1 B1 cap_cmim w=75u l=75u
XC1_12 V1 B1 cap_cmim w=75u l=75u
XC1_13 V1 B1 cap_cmim w=75u l=75u
XC1_14 V1 B1 cap_cmim w=75u l=75u
XC1_15 V1 B1 cap_cmim w=75u l=75u
XC1_16 V1 B1 cap_cmim w=75u l=75u
XC1_17 V1 B1 cap_cmim w=75u l=75u
XC1_18 V1 B1 cap_cmim w=75u l=75u
XC1_19 V1 B1 cap_cmim w=75u l=75u
XC1_20 V1 B1 cap_cmim w=75u l=75u
XC1_21 V1 B1 cap_cmim w=75u l=75u
XC1_22 V1 B1 cap_cmim w=75u l=75u
XC1_23 V1 B1 cap_cmim w=75u l=75u
XC1_24 V1 B1 cap_cmim w=75u l=75u

* c2, 24 units of 8.44 pF typical for 202 pF
XC2_1 V2 B2 cap_cmim w=75u l=75u
XC2_2 V2 B2 cap_cmim w=75u l=75u
XC2_3 V2 B2 cap_cmim w=75u l=75u
XC2_4 V2 B2 cap_cmim w=75u l=75u
XC2_5 V2 B2 cap_cmim w=75u l=75u
XC2_6 V2 B2 cap_cmim w=75u l=75u
XC2_7 V2 B2 cap_cmim w=75u l=75u
XC2_8 V2 B2 cap_cmim w=75u l=75u
XC2_9 V2 B2 cap_cmim w=75u l=75u
XC2_10 V2 B2 cap_cmim w=75u l=75u
XC2_11 V2 B2 cap_cmim w=75u l=75u
XC2_12 V2 B2 cap_cmim w=75u l=75u
XC2_13 V2 B2 cap_cmim w=75u l=75u
XC2_14 V2 B2 cap_cmim w=75u l=75u
XC2_15 V2 B2 cap_cmim w=75u l=75u
XC2_16 V2 B2 cap_cmim w=75u l=75u
XC2_17 V2 B2 cap_cmim w=75u l=75u
XC2_18 V2 B2 cap_cmim w=75u l=75u
XC2_19 V2 B2 cap_cmim w=75u l=75u
XC2_20 V2 B2 cap_cmim w=75u l=75u
XC2_21 V2 B2 cap_cmim w=75u l=75u
XC2_22 V2 B2 cap_cmim w=75u l=75u
XC2_23 V2 B2 cap_cmim w=75u l=75u
XC2_24 V2 B2 cap_cmim w=75u l=75u

* ch, 72 units of 8.44 pF typical for 608 pF
XCH_1 VOUT VSS cap_cmim w=75u l=75u
XCH_2 VOUT VSS cap_cmim w=75u l=75u
XCH_3 VOUT VSS cap_cmim w=75u l=75u
XCH_4 VOUT VSS cap_cmim w=75u l=75u
XCH_5 VOUT VSS cap_cmim w=75u l=75u
XCH_6 VOUT VSS cap_cmim w=75u l=75u
XCH_7 VOUT VSS cap_cmim w=75u l=75u
XCH_8 VOUT VSS cap_cmim w=75u l=75u
XCH_9 VOUT VSS cap_cmim w=75u l=75u
XCH_10 VOUT VSS cap_cmim w=75u l=75u
XCH_11 VOUT VSS cap_cmim w=75u l=75u
XCH_12 VOUT VSS cap_cmim w=75u l=75u
XCH_13 VOUT VSS cap_cmim w=75u l=75u
XCH_14 VOUT VSS cap_cmim w=75u l=75u
XCH_15 VOUT VSS cap_cmim w=75u l=75u
XCH_16 VOUT VSS cap_cmim w=75u l=75u
XCH_17 VOUT VSS cap_cmim w=75u l=75u
XCH_18 VOUT VSS cap_cmim w=75u l=75u
XCH_19 VOUT VSS cap_cmim w=75u l=75u
XCH_20 VOUT VSS cap_cmim w=75u l=75u
XCH_21 VOUT VSS cap_cmim w=75u l=75u
XCH_22 VOUT VSS cap_cmim w=75u l=75u
XCH_23 VOUT VSS cap_cmim w=75u l=75u
XCH_24 VOUT VSS cap_cmim w=75u l=75u
XCH_25 VOUT VSS cap_cmim w=75u l=75u
XCH_26 VOUT VSS cap_cmim w=75u l=75u
XCH_27 VOUT VSS cap_cmim w=75u l=75u
XCH_28 VOUT VSS cap_cmim w=75u l=75u
XCH_29 VOUT VSS cap_cmim w=75u l=75u
XCH_30 VOUT VSS cap_cmim w=75u l=75u
XCH_31 VOUT VSS cap_cmim w=75u l=75u
XCH_32 VOUT VSS cap_cmim w=75u l=75u
XCH_33 VOUT VSS cap_cmim w=75u l=75u
XCH_34 VOUT VSS cap_cmim w=75u l=75u
XCH_35 VOUT VSS cap_cmim w=75u l=75u
XCH_36 VOUT VSS cap_cmim w=75u l=75u
XCH_37 VOUT VSS cap_cmim w=75u l=75u
XCH_38 VOUT VSS cap_cmim w=75u l=75u
XCH_39 VOUT VSS cap_cmim w=75u l=75u
XCH_40 VOUT VSS cap_cmim w=75u l=75u
XCH_41 VOUT VSS cap_cmim w=75u l=75u
XCH_42 VOUT VSS cap_cmim w=75u l=75u
XCH_43 VOUT VSS cap_cmim w=75u l=75u
XCH_44 VOUT VSS cap_cmim w=75u l=75u
XCH_45 VOUT VSS cap_cmim w=75u l=75u
XCH_46 VOUT VSS cap_cmim w=75u l=75u
XCH_47 VOUT VSS cap_cmim w=75u l=75u
XCH_48 VOUT VSS cap_cmim w=75u l=75u
XCH_49 VOUT VSS cap_cmim w=75u l=75u
XCH_50 VOUT VSS cap_cmim w=75u l=75u
XCH_51 VOUT VSS cap_cmim w=75u l=75u
XCH_52 VOUT VSS cap_cmim w=75u l=75u
XCH_53 VOUT VSS cap_cmim w=75u l=75u
XCH_54 VOUT VSS cap_cmim w=75u l=75u
XCH_55 VOUT VSS cap_cmim w=75u l=75u
XCH_56 VOUT VSS cap_cmim w=75u l=75u
XCH_57 VOUT VSS cap_cmim w=75u l=75u
XCH_58 VOUT VSS cap_cmim w=75u l=75u
XCH_59 VOUT VSS cap_cmim w=75u l=75u
XCH_60 VOUT VSS cap_cmim w=75u l=75u
XCH_61 VOUT VSS cap_cmim w=75u l=75u
XCH_62 VOUT VSS cap_cmim w=75u l=75u
XCH_63 VOUT VSS cap_cmim w=75u l=75u
XCH_64 VOUT VSS cap_cmim w=75u l=75u
XCH_65 VOUT VSS cap_cmim w=75u l=75u
XCH_66 VOUT VSS cap_cmim w=75u l=75u
XCH_67 VOUT VSS cap_cmim w=75u l=75u
XCH_68 VOUT VSS cap_cmim w=75u l=75u
XCH_69 VOUT VSS cap_cmim w=75u l=75u
XCH_70 VOUT VSS cap_cmim w=75u l=75u
XCH_71 VOUT VSS cap_cmim w=75u l=75u
XCH_72 VOUT VSS cap_cmim w=75u l=75u

* plate parasitics, estimated
* metal5 bottom plate 76.2 um square per unit, 7.14 aF/um2 and 27.5 aF/um to substrate (magic extract tech), 50 fF a unit
CB1 B1 VSS 1.2p
CB2 B2 VSS 1.2p
* topmetal1 strap 5 x 80 um per unit, 5.65 aF/um2 and 37.4 aF/um to substrate (magic extract tech), 9 fF a unit
CT1 V1 VSS 0.22p
CT2 V2 VSS 0.22p
CTH VOUT VSS 0.65p

.ends td_caps
