td_driver into a flying-capacitor load at 20 MHz, with EN_FULL toggled inside plate phases
.param vdd=1.2
.include $ROOT/blocks/td_driver.spice

* inputs through real impedances
vclk clk 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk clk in 200
* EN_FULL falls inside the high phase of cycle 5 and rises inside that of cycle 8
vfull full 0 pwl(0 {vdd} 215n {vdd} 215.5n 0 365n 0 365.5n {vdd})
rfull full en_full 1k
vmain main 0 {vdd}
rmain main en_main 1k

* loaded driver, its own supply pin
vsup vdrv 0 {vdd}
xdrv in en_main en_full out vdrv 0 td_driver
* flying capacitor in series with the rest of the pump, to a node held at VIN
vrest rest 0 {vdd}
cfly out top 200p
crest top rest 600p
rtop top rest 1g

* unloaded twin for the driver's own charge (gates, junctions, shoot-through)
vsup0 vdrv0 0 {vdd}
xdrv0 in en_main en_full out0 vdrv0 0 td_driver

* EN_MAIN low must hold its output low whatever IN does
vsupm vdrvm 0 {vdd}
xdrvm in 0 en_full outm vdrvm 0 td_driver
cloadm outm 0 1p

.control
tran 50p 450n
meas tran vin_dc find v(vdrv) at=1n
let lo = 0.1 * vin_dc
let mid = 0.5 * vin_dc
let hi = 0.9 * vin_dc

* full width, cycle 3 (IN rises at 105 ns)
meas tran rise_ns trig v(out) val=$&lo rise=3 targ v(out) val=$&hi rise=3
meas tran fall_ns trig v(out) val=$&hi fall=3 targ v(out) val=$&lo fall=3
meas tran tplh_ns trig v(in) val=$&mid rise=3 targ v(out) val=$&mid rise=3
meas tran tphl_ns trig v(in) val=$&mid fall=3 targ v(out) val=$&mid fall=3
meas tran tpb_ps trig v(in) val=$&mid rise=3 targ v(xdrv.pb) val=$&mid fall=3
meas tran tnb_ps trig v(in) val=$&mid fall=3 targ v(xdrv.nb) val=$&mid rise=3
meas tran tout0_ps trig v(in) val=$&mid rise=3 targ v(out0) val=$&mid rise=3
meas tran qsup_pc integ i(vsup) from=100n to=150n
meas tran qown_pc integ i(vsup0) from=100n to=150n
meas tran vlow find v(out) at=104n
meas tran vhigh find v(out) at=129n
meas tran outm_max max v(outm) from=10n to=450n
meas tran qin_fc integ i(vclk) from=104n to=110n

* toggles, read at the segment b gates
* cycle 5 keeps b to the end of its high phase and pulls down with b, cycle 6 runs without b,
* cycle 8 keeps b off through its high phase, cycle 9 runs with b
meas tran fall5_ns trig v(out) val=$&hi fall=5 targ v(out) val=$&lo fall=5
meas tran pb_max5 max v(xdrv.pb) from=216n to=229n
meas tran nb_at5 find v(xdrv.nb) at=240n
meas tran pb_at6 find v(xdrv.pb) at=260n
meas tran nb_at6 find v(xdrv.nb) at=290n
meas tran pb_min8 min v(xdrv.pb) from=366n to=379n
meas tran nb_max8 max v(xdrv.nb) from=366n to=404n
meas tran pb_at9 find v(xdrv.pb) at=410n
meas tran nb_at9 find v(xdrv.nb) at=440n

let rise_ns = rise_ns * 1e9
let fall_ns = fall_ns * 1e9
let tplh_ns = tplh_ns * 1e9
let tphl_ns = tphl_ns * 1e9
let tpb_ps = tpb_ps * 1e12
let tnb_ps = tnb_ps * 1e12
let tout0_ps = tout0_ps * 1e12
let qsup_pc = -qsup_pc * 1e12
let qown_pc = -qown_pc * 1e12
let qload_pc = 150e-12 * (vhigh - vlow) * 1e12
let qin_fc = -qin_fc * 1e15
let fall5_ns = fall5_ns * 1e9
print rise_ns fall_ns tplh_ns tphl_ns tpb_ps tnb_ps tout0_ps
print qsup_pc qload_pc qown_pc qin_fc vlow vhigh outm_max
print fall5_ns pb_max5 nb_at5 pb_at6 nb_at6 pb_min8 nb_max8 pb_at9 nb_at9
.endc
.end
