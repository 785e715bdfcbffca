tensiondoubler model: td_driver on-resistance and its own charge a period into a flying capacitor
.include $ROOT/blocks/td_driver.spice
.include $ROOT/blocks/td_caps.spice
.param vdd=1.2 drop=0.15 sense=0.05
.param vout={2*vdd-drop}

vsup vin 0 {vdd}
vmain main 0 {vdd}
rmain main en_main 1k
vfull full 0 {vdd}
rfull full en_full 1k

* on-resistance, the output held sense volts inside the rail the driver pulls to; the latches need IN low first
vforce force 0 pwl(0 {sense} 10n {sense} 10.5n {vdd-sense} 25n {vdd-sense} 25.5n {sense})
vclock clock 0 pwl(0 0 5n 0 5.5n {vdd} 25n {vdd} 25.5n 0)
rclock clock in 200
vfull_out force out_full 0
vpart_out force out_part 0
xfull in en_main en_full out_full vin 0 td_driver
xpart in en_main 0 out_part vin 0 td_driver

* switching at the clock (full width) and at a tenth of it (segment a), each into the bottom plate of c1
* with its top plate held at VOUT, and each from a supply of its own
vsuphi vinhi 0 {vdd}
vsuplo vinlo 0 {vdd}
vphasehi phasehi 0 pulse(0 {vdd} 5n 0.3n 0.3n 22n 50n)
vphaselo phaselo 0 pwl(0 0 5n 0 5.3n {vdd} 155n {vdd} 155.3n 0)
rphasehi phasehi inhi 200
rphaselo phaselo inlo 200
vsensehi outhi platehi 0
vsenselo outlo platelo 0
xdrivehi inhi en_main en_full outhi vinhi 0 td_driver
xdrivelo inlo en_main 0 outlo vinlo 0 td_driver
vtop top 0 {vout}
vrest rest 0 {vdd}
xcapshi top platehi rest 0 top 0 td_caps
xcapslo top platelo rest 0 top 0 td_caps

.tran 20p 310n 0 0.1n
.control
run
meas tran i_up_full find i(vfull_out) at=20n
meas tran i_down_full find i(vfull_out) at=38n
meas tran i_up_part find i(vpart_out) at=20n
meas tran i_down_part find i(vpart_out) at=38n
meas tran up_force find v(force) at=20n
meas tran down_force find v(force) at=38n
meas tran rail find v(vin) at=20n
let r_up_hi = (rail - up_force) / abs(i_up_full)
let r_down_hi = down_force / abs(i_down_full)
let r_up_lo = (rail - up_force) / abs(i_up_part)
let r_down_lo = down_force / abs(i_down_part)
echo "figure r_up_hi_ohm $&r_up_hi"
echo "figure r_down_hi_ohm $&r_down_hi"
echo "figure r_up_lo_ohm $&r_up_lo"
echo "figure r_down_lo_ohm $&r_down_lo"

* the driver's own charge is all it draws less what reaches the plate while it pulls up
let plate_hi = (i(vsensehi) + abs(i(vsensehi))) / 2
let plate_lo = (i(vsenselo) + abs(i(vsenselo))) / 2
meas tran q_in_hi integ i(vsuphi) from=255n to=305n
meas tran q_plate_hi integ plate_hi from=255n to=305n
meas tran q_in_lo integ i(vsuplo) from=0 to=305n
meas tran q_plate_lo integ plate_lo from=0 to=305n
let q_driver_hi = abs(q_in_hi) - q_plate_hi
let q_driver_lo = abs(q_in_lo) - q_plate_lo
echo "figure q_driver_one_hi_c $&q_driver_hi"
echo "figure q_driver_one_lo_c $&q_driver_lo"
.endc
.end
