tensiondoubler model: td_caps flying, hold and plate capacitance at the corner
.include $ROOT/blocks/td_caps.spice
.param vdd=1.2 drop=0.15
.param vout={2*vdd-drop}

* c1 lifted by its bottom plate with the top held at VOUT, c2 lifted by its top plate from VIN with the
* bottom held at VSS, and the hold capacitor stepped by its own ripple
vb1 b1 0 pwl(0 0 1n 0 2n {vdd})
vt1 v1 0 {vout}
vt2 v2 0 pwl(0 {vdd} 1n {vdd} 2n {vout})
vb2 b2 0 0
vh vout 0 pwl(0 {vout-0.05} 1n {vout-0.05} 2n {vout})
xcaps v1 b1 v2 b2 vout 0 td_caps

.tran 10p 3n 0 10p
.control
run
meas tran q_b1 integ i(vb1) from=0.5n to=2.5n
meas tran q_t1 integ i(vt1) from=0.5n to=2.5n
meas tran q_t2 integ i(vt2) from=0.5n to=2.5n
meas tran q_b2 integ i(vb2) from=0.5n to=2.5n
meas tran q_h integ i(vh) from=0.5n to=2.5n
meas tran d_b1 find v(b1) at=2.5n
meas tran t2_low find v(v2) at=0.5n
meas tran t2_high find v(v2) at=2.5n
meas tran h_low find v(vout) at=0.5n
meas tran h_high find v(vout) at=2.5n
let c_fly = abs(q_t1) / d_b1
let c_bottom = (abs(q_b1) - abs(q_t1)) / d_b1
let c_top_caps = (abs(q_t2) - abs(q_b2)) / (t2_high - t2_low)
let c_hold_caps = abs(q_h) / (h_high - h_low)
echo "figure c_fly_f $&c_fly"
echo "figure c_bottom_f $&c_bottom"
echo "figure c_top_caps_f $&c_top_caps"
echo "figure c_hold_caps_f $&c_hold_caps"
.endc
.end
