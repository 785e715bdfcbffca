tensiondoubler model: td_lshift charge a period from VOUT and VIN, driving the series PMOS gates
.include $ROOT/blocks/td_lshift.spice
.include $ROOT/blocks/td_switches.spice
.param vdd=1.2 drop=0.15
.param vout={2*vdd-drop}

* one shifter with both segments (xfull) and one with segment a alone (xpart), each from supplies of its own
vhfull vhfull 0 {vout}
vhpart vhpart 0 {vout}
vlfull vlfull 0 {vdd}
vlpart vlpart 0 {vdd}
vfull full 0 {vdd}
rfull full en_full 1k
vgate gate 0 pulse(0 {vdd} 5n 0.3n 0.3n 18n 50n)
rgate gate in 200
xfull in en_full gafull gbfull vhfull vlfull 0 td_lshift
xpart in 0 gapart gbpart vhpart vlpart 0 td_lshift

* the series PMOS as load, drain and source on a source of their own, so only gate charge reaches VH;
* VIN of the pair sits on the same source to keep M1 and M2 off
vtop top 0 {vout}
vnw nw 0 {2*vdd}
vidle idle 0 {vout}
xswfull top top top top nw gafull gbfull idle idle 0 td_switches
xswpart top top top top nw gapart gbpart idle idle 0 td_switches

.tran 20p 110n 0 0.1n
.control
run
meas tran q_vh_full integ i(vhfull) from=55n to=105n
meas tran q_vh_part integ i(vhpart) from=55n to=105n
meas tran q_vin_full integ i(vlfull) from=55n to=105n
meas tran q_vin_part integ i(vlpart) from=55n to=105n
let q_gate_hi = abs(q_vh_full)
let q_gate_lo = abs(q_vh_part)
let q_shift_hi = abs(q_vin_full)
let q_shift_lo = abs(q_vin_part)
echo "figure q_gate_one_hi_c $&q_gate_hi"
echo "figure q_gate_one_lo_c $&q_gate_lo"
echo "figure q_shift_vin_one_hi_c $&q_shift_hi"
echo "figure q_shift_vin_one_lo_c $&q_shift_lo"
.endc
.end
