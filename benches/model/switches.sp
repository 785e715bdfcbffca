tensiondoubler model: td_switches on-resistance and top-plate capacitance
.include $ROOT/blocks/td_switches.spice
.param vdd=1.2 drop=0.15 sense=0.05
.param vout={2*vdd-drop}

* on-resistance, sense volts across each conducting switch: phase 1 delivering through the full width
* (xfull) and segment a alone (xpart), M2 charging v2 from VIN in both
vin vin 0 {vdd}
vout vout 0 {vout}
vnw nw 0 {2*vdd}
vv1full v1full 0 {vout+sense}
vv2full v2full 0 {vdd-sense}
vv1part v1part 0 {vout+sense}
vv2part v2part 0 {vdd-sense}
vhigh high 0 {vout}
xfull vin v1full v2full vout nw 0 0 high high 0 td_switches
xpart vin v1part v2part vout nw 0 high high high 0 td_switches

* top plate lifted from VIN to VOUT with every PMOS off and v2 at VIN, so M2 turns on as in operation
vlift v1lift 0 pwl(0 {vdd} 2n {vdd} 4n {vout})
vrest v2lift 0 {vdd}
xlift vin v1lift v2lift vout nw high high high high 0 td_switches

.tran 10p 6n 0 10p
.control
run
meas tran i_pmos_full find i(vv1full) at=1.5n
meas tran i_pmos_part find i(vv1part) at=1.5n
meas tran i_nmos find i(vv2full) at=1.5n
meas tran top_full find v(v1full) at=1.5n
meas tran rail_out find v(vout) at=1.5n
meas tran rail_in find v(vin) at=1.5n
meas tran top_rest find v(v2full) at=1.5n
let d_pmos = top_full - rail_out
let d_nmos = rail_in - top_rest
meas tran q_lift integ i(vlift) from=1.9n to=5.9n
meas tran v_low find v(v1lift) at=1.9n
meas tran v_high find v(v1lift) at=5.9n
let r_pmos_hi = d_pmos / abs(i_pmos_full)
let r_pmos_lo = d_pmos / abs(i_pmos_part)
let r_nmos = d_nmos / abs(i_nmos)
let c_top_switches = abs(q_lift) / (v_high - v_low)
echo "figure r_pmos_hi_ohm $&r_pmos_hi"
echo "figure r_pmos_lo_ohm $&r_pmos_lo"
echo "figure r_nmos_ohm $&r_nmos"
echo "figure c_top_switches_f $&c_top_switches"
.endc
.end
