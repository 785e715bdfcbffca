.subckt td_wellpump P1 P2 NW VIN VSS

* phase inverters
XP1IP p1b P1 VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, fan-out 4 into one plate gate input
XP1IN p1b P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, fan-out 4 into one plate gate input
XP2IP p2b P2 VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, fan-out 4 into one plate gate input
XP2IN p2b P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, fan-out 4 into one plate gate input

* hold timers
* a plate is held up after its phase falls until the other phase rises, so the two top plates cross
* together and the pmos pair never connects NW to a top plate at VIN during the dead time.
* the timer ends the hold in reset, and its capacitor sits on VIN so the hold stays off while VIN ramps.
XT1P r1 P1 VIN VIN sg13_lv_pmos w=1u l=0.13u $ about 2 kohm, small against the timer resistor
XT1R r1 t1b VSS rppd w=0.5u l=200u $ 400 sq, about 105 kohm; with 152 fF the hold is 11 to 15 ns, past the 5 ns dead time and short of the next phase end
XT1C t1b VIN cap_cmim w=10u l=10u $ 152 fF, linear, tight spread
XT1N t1b P1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ 0.65 kohm*um (tables/ron.csv), clears the timer in 0.1 ns
XT1IP t1 t1b VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, slow input edge, light load
XT1IN t1 t1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, slow input edge, light load
XT2P r2 P2 VIN VIN sg13_lv_pmos w=1u l=0.13u $ about 2 kohm, small against the timer resistor
XT2R r2 t2b VSS rppd w=0.5u l=200u $ 400 sq, about 105 kohm; with 152 fF the hold is 11 to 15 ns, past the 5 ns dead time and short of the next phase end
XT2C t2b VIN cap_cmim w=10u l=10u $ 152 fF, linear, tight spread
XT2N t2b P2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ 0.65 kohm*um (tables/ron.csv), clears the timer in 0.1 ns
XT2IP t2 t2b VIN VIN sg13_lv_pmos w=1u l=0.13u $ minimum, slow input edge, light load
XT2IN t2 t2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, slow input edge, light load

* plate 1 gate, d1 = not(P1 or (t1 and not P2))
XG1PA u1 P1 VIN VIN sg13_lv_pmos w=4u l=0.13u $ series pull-up, 2u equivalent against 1u of nmos
XG1PB d1 t1 u1 VIN sg13_lv_pmos w=4u l=0.13u $ series pull-up, 2u equivalent against 1u of nmos
XG1PC d1 p2b u1 VIN sg13_lv_pmos w=4u l=0.13u $ series pull-up, 2u equivalent against 1u of nmos
XG1NA d1 P1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ fan-out 4 into the plate inverter
XG1NB d1 t1 m1 VSS sg13_lv_nmos w=2u l=0.13u $ series pair, 1u equivalent
XG1NC m1 p2b VSS VSS sg13_lv_nmos w=2u l=0.13u $ series pair, 1u equivalent

* plate 2 gate, d2 = not(P2 or (t2 and not P1))
XG2PA u2 P2 VIN VIN sg13_lv_pmos w=4u l=0.13u $ series pull-up, 2u equivalent against 1u of nmos
XG2PB d2 t2 u2 VIN sg13_lv_pmos w=4u l=0.13u $ series pull-up, 2u equivalent against 1u of nmos
XG2PC d2 p1b u2 VIN sg13_lv_pmos w=4u l=0.13u $ series pull-up, 2u equivalent against 1u of nmos
XG2NA d2 P2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ fan-out 4 into the plate inverter
XG2NB d2 t2 m2 VSS sg13_lv_nmos w=2u l=0.13u $ series pair, 1u equivalent
XG2NC m2 p1b VSS VSS sg13_lv_nmos w=2u l=0.13u $ series pair, 1u equivalent

* plate inverters
* the pull-down is the stronger side, so a falling top plate is near VIN before the other one
* rises, and the nmos pair passes little charge back to VIN while the plates cross
XB1P B1 d1 VIN VIN sg13_lv_pmos w=8u l=0.13u ng=2 $ 2.64 kohm*um at ss_cold (tables/ron.csv), 330 ohm, 1.7 ns into 5 pF
XB1N B1 d1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 0.77 kohm*um at ss_cold (tables/ron.csv), 77 ohm, falls ahead of the other rise
XB2P B2 d2 VIN VIN sg13_lv_pmos w=8u l=0.13u ng=2 $ 2.64 kohm*um at ss_cold (tables/ron.csv), 330 ohm, 1.7 ns into 5 pF
XB2N B2 d2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 0.77 kohm*um at ss_cold (tables/ron.csv), 77 ohm, falls ahead of the other rise

* flying capacitors
XC1 x1 B1 cap_cmim w=58u l=58u $ 5.06 pF typical
XC2 x2 B2 cap_cmim w=58u l=58u $ 5.06 pF typical

* cross-coupled pair
XN1 x1 x2 VIN VSS sg13_lv_nmos w=2u l=0.13u $ 2.47 kohm*um at ss_cold (tables/ron.csv), 1.2 kohm, 6 ns with 5 pF; wider conducts while the plates cross
XN2 x2 x1 VIN VSS sg13_lv_nmos w=2u l=0.13u $ 2.47 kohm*um at ss_cold (tables/ron.csv), 1.2 kohm, 6 ns with 5 pF; wider conducts while the plates cross

* output switches
XP1 x1 x2 NW NW sg13_hv_pmos w=20u l=0.4u ng=4 $ 6.5 uA/um at 1.1 V, ss_cold (tables/gmid.csv), 1.5 kohm, 6 ns with 4 pF; wider loads the top plate
XP2 x2 x1 NW NW sg13_hv_pmos w=20u l=0.4u ng=4 $ 6.5 uA/um at 1.1 V, ss_cold (tables/gmid.csv), 1.5 kohm, 6 ns with 4 pF; wider loads the top plate

* NW is precharged to VIN in reset by the thick-oxide switch of td_clamp

* reservoir
* returned to VIN, so NW follows the supply ramp before any switch conducts; on VSS it lagged VIN by 0.5 V at ss_cold
XR1 NW VIN cap_cmim w=58u l=58u $ 5.06 pF typical
XR2 NW VIN cap_cmim w=58u l=58u $ 5.06 pF typical
XR3 NW VIN cap_cmim w=58u l=58u $ 5.06 pF typical
XR4 NW VIN cap_cmim w=58u l=58u $ 5.06 pF typical

.ends td_wellpump
