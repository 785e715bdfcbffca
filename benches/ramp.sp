tensiondoubler ramp: VIN from 0 in 5 us, then 5 us steady, RANGE high, 1 mA
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.2 iload=1m

* supply through 0.5 ohm
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5

* clock and range sources follow the supply
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
brange rangesource 0 v=v(supply)
rrange rangesource range 1k

xtd vin vout clk range 0 tensiondoubler

* load with 0.2 V of compliance
bload vout 0 i=iload*min(1, max(v(vout), 0)/0.2)

.tran 0.1n 10u 0 0.1n
.control
* the logic bridges would otherwise set trtol to 1 for the whole circuit
set xtrtol=7
save v(vout) v(vin) v(xtd.v1) v(xtd.v2) v(xtd.nw) v(xtd.xwell.x1) v(xtd.xwell.x2) v(xtd.xclamp.clamp_well)
run
rusage totcputime
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
let vin = v(vin)
let v1 = v(xtd.v1)
let v2 = v(xtd.v2)
let nw = v(xtd.nw)
let cw = v(xtd.xclamp.clamp_well)
let x1 = v(xtd.xwell.x1)
let x2 = v(xtd.xwell.x2)
wrdata ramp.txt vout vin v1 v2 nw x1 x2 cw
.endc
.end
