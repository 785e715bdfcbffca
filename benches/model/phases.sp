tensiondoubler model: td_nonoverlap phase widths and current, and td_wellpump charge a period
.include $ROOT/blocks/td_nonoverlap.spice
.include $ROOT/blocks/td_wellpump.spice
.include $ROOT/blocks/td_driver.spice
.include $ROOT/blocks/td_lshift.spice
.param vdd=1.2 drop=0.15
.param vout={2*vdd-drop}

* running at the clock (xphase) and stopped with ck low (xrest), each from a supply of its own
vphase vphase 0 {vdd}
vrest vrest 0 {vdd}
vclock clock 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)
rclock clock ck 200
ven enable 0 {vdd}
xphase ck enable p1 p2 q1 q2 vphase 0 td_nonoverlap
xrest 0 enable r1 r2 r3 r4 vrest 0 td_nonoverlap

* next stages: the plate drivers, the well pump, and the level shifters with their outputs open
vsup vin 0 {vdd}
vh vh 0 {vout}
xdrive1 p1 enable enable b1 vin 0 td_driver
xdrive2 p2 enable enable b2 vin 0 td_driver
xshift1 q1 enable g1a g1b vh vin 0 td_lshift
xshift2 q2 enable g2a g2b vh vin 0 td_lshift

* the well rail held at 2 VIN, where the pump sits unloaded
vwell vwell 0 {vdd}
vnw nw 0 {2*vdd}
xwell p1 p2 nw vwell 0 td_wellpump

.tran 20p 160n 0 0.1n
.control
run
meas tran rail find v(vphase) at=1n
let half = rail / 2
meas tran p1_up when v(p1)=$&half rise=2
meas tran p1_down when v(p1)=$&half fall=1 td=$&p1_up
let p1_width = p1_down - p1_up
meas tran p2_up when v(p2)=$&half rise=2
meas tran p2_down when v(p2)=$&half fall=1 td=$&p2_up
let p2_width = p2_down - p2_up
meas tran q1_up when v(q1)=$&half rise=2
meas tran q1_down when v(q1)=$&half fall=1 td=$&q1_up
let q1_width = q1_down - q1_up
meas tran q2_up when v(q2)=$&half rise=2
meas tran q2_down when v(q2)=$&half fall=1 td=$&q2_up
let q2_width = q2_down - q2_up
meas tran q_phase integ i(vphase) from=105n to=155n
meas tran q_rest integ i(vrest) from=105n to=155n
meas tran q_well integ i(vwell) from=105n to=155n
let period = 50n
let dead_plate = period / 2 - (p1_width + p2_width) / 2
let dead_gate = period / 2 - (q1_width + q2_width) / 2
let i_phase = abs(q_rest) / period
let q_phase_dynamic = abs(q_phase) - abs(q_rest)
let q_well_period = abs(q_well)
echo "figure period_s $&period"
echo "figure dead_plate_s $&dead_plate"
echo "figure dead_gate_s $&dead_gate"
echo "figure i_phase_a $&i_phase"
echo "figure q_phase_c $&q_phase_dynamic"
echo "figure q_well_c $&q_well_period"
.endc
.end
