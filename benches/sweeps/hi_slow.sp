tensiondoubler hi_slow: RANGE high, a clock period of 100 ns or longer set by a parameter, VIN ramped in 1 us
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.2 iload=1m tclk=100n

* supply through 0.5 ohm, input current sensed at the pin
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vinsense 0.5
vsense vinsense vin 0

* clock and range sources follow the supply
vclock clockraw 0 pulse(0 1 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
brange rangesource 0 v=v(supply)
rrange rangesource range 1k

xtd vin vout clk range 0 tensiondoubler

* load with 0.2 V of compliance
vload vout loadsense 0
bload loadsense 0 i=iload*min(1, max(v(loadsense), 0)/0.2)

.tran 0.1n 6.5u 0 0.1n
.control
* the logic bridges would otherwise set trtol to 1 for the whole circuit
set xtrtol=7
save v(vout) v(vin) i(vsense) i(vload) v(xtd.v1) v(xtd.v2) v(xtd.nw) v(xtd.xwell.x1) v(xtd.xwell.x2)
run
rusage totcputime
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
let vin = v(vin)
let iin = i(vsense)
let iload = i(vload)
let v1 = v(xtd.v1)
let v2 = v(xtd.v2)
let nw = v(xtd.nw)
let x1 = v(xtd.xwell.x1)
let x2 = v(xtd.xwell.x2)
wrdata hi_slow.txt vout vin iin iload v1 v2 nw x1 x2
.endc
.end
