.subckt td_switches VIN V1 V2 VOUT NW G1A G1B G2A G2B VSS

* cross-coupled pair
* ron*w 2.47 kohm*um at vgs 0.88 V, vsb 1.08 V, ss_cold (tables/ron.csv), so 120u for 20.5 ohm
XM1 V1 V2 VIN VSS sg13_lv_nmos w=120u l=0.13u ng=24
XM2 V2 V1 VIN VSS sg13_lv_nmos w=120u l=0.13u ng=24

* series switches, 4 um fingers, segments a : b = 1 : 9
* ron*w 7.6 kohm*um at |vgs| 1.96 V, ss_cold (tables/ron.csv), so 360u in all for 21.1 ohm
* widened to 480u because 360u read 26.5 ohm at ss_hot (125 C); 480u reads about 19.9 ohm there
XM1A V1 G1A VOUT NW sg13_hv_pmos w=48u l=0.4u ng=12
XM1B V1 G1B VOUT NW sg13_hv_pmos w=432u l=0.4u ng=108
XM2A V2 G2A VOUT NW sg13_hv_pmos w=48u l=0.4u ng=12
XM2B V2 G2B VOUT NW sg13_hv_pmos w=432u l=0.4u ng=108

.ends td_switches
