.subckt td_switches VIN V1 V2 VOUT NW G1A G1B G2A G2B VSS

* cross-coupled pair
* ron*w 2.47 kohm*um at vgs 0.88 V, vsb 1.08 V, ss_cold (tables/ron.csv), so 120u for 20.5 ohm
XM1 V1 V2 VIN VSS sg13_lv_nmos w=120u l=0.13u ng=24
XM2 V2 V1 VIN VSS sg13_lv_nmos w=120u l=0.13u ng=24

* series switches, 4 um fingers, segments a : b = 1 : 9
* ron*w 7.6 kohm*um at |vgs| 1.96 V, ss_cold (tables/ron.csv), so 360u in all for 21.1 ohm
XM1A V1 G1A VOUT NW sg13_hv_pmos w=36u l=0.4u ng=9
XM1B V1 G1B VOUT NW sg13_hv_pmos w=324u l=0.4u ng=81
XM2A V2 G2A VOUT NW sg13_hv_pmos w=36u l=0.4u ng=9
XM2B V2 G2B VOUT NW sg13_hv_pmos w=324u l=0.4u ng=81

* wire loads, estimated
* top-plate runs from the capacitor array to the switches
CW1 V1 VSS 100f
CW2 V2 VSS 100f
* output rail to the hold capacitor and the level shifters
CWO VOUT VSS 200f
* well rail over the four series devices
CWN NW VSS 50f

.ends td_switches
