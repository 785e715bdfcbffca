td_driver pull-up and pull-down resistance, 50 mV from each rail, full width and segment a alone
.param vdd=1.2
.include $ROOT/blocks/td_driver.spice

* the latches need IN low first, so the bench is a short transient
vsup vin 0 {vdd}
vclk clk 0 pwl(0 0 5n 0 5.5n {vdd} 25n {vdd} 25.5n 0)
rclk clk in 200
vmain main 0 {vdd}
rmain main en_main 1k
vfull full 0 {vdd}
rfull full en_full 1k

* output held 50 mV inside the rail that the driver pulls to
vforce force 0 pwl(0 0.05 10n 0.05 10.5n {vdd-0.05} 25n {vdd-0.05} 25.5n 0.05)
vfull_out force out_full 0
vpart_out force out_part 0
xfull in en_main en_full out_full vin 0 td_driver
xpart in en_main 0 out_part vin 0 td_driver

.control
tran 20p 40n
meas tran iup_full find i(vfull_out) at=20n
meas tran idn_full find i(vfull_out) at=38n
meas tran iup_part find i(vpart_out) at=20n
meas tran idn_part find i(vpart_out) at=38n
let rup_full = 0.05 / abs(iup_full)
let rdn_full = 0.05 / abs(idn_full)
let rup_part = 0.05 / abs(iup_part)
let rdn_part = 0.05 / abs(idn_part)
print rup_full rdn_full rup_part rdn_part
.endc
.end
