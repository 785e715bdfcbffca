tensiondoubler model: static currents of td_por and td_clamp with the pump running
.include $ROOT/blocks/td_por.spice
.include $ROOT/blocks/td_clamp.spice
.param vdd=1.2 drop=0.15
.param vout={2*vdd-drop}

* reset released, clamp open, VOUT and the well rail where the running pump holds them
vpor vpor 0 {vdd}
xpor vpor rst_n 0 td_por
vclamp vclamp 0 {vdd}
vout vout 0 {vout}
vnw nw 0 {2*vdd}
vpre pre 0 0
xclamp rst_n pre vclamp vout nw 0 td_clamp

.tran 20p 40n 0 0.1n
.control
run
meas tran released find v(rst_n) at=39n
meas tran q_por integ i(vpor) from=20n to=40n
meas tran q_clamp integ i(vclamp) from=20n to=40n
meas tran q_vout integ i(vout) from=20n to=40n
meas tran q_nw integ i(vnw) from=20n to=40n
let i_vin_static = (abs(q_por) + abs(q_clamp)) / 20n
let i_vout_static = abs(q_vout) / 20n
let i_nw_static = abs(q_nw) / 20n
echo "figure rst_n_v $&released"
echo "figure i_vin_static_a $&i_vin_static"
echo "figure i_vout_static_a $&i_vout_static"
echo "figure i_nw_static_a $&i_nw_static"
.endc
.end
