tensiondoubler range: both RANGE changes under load, from power-up with RANGE low
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.2 rise=2.7u wait=1u hold=0.8u fall_wait=100n after=0.6u
.param stop={rise+wait+hold+fall_wait+after}

* supply through 0.5 ohm, input current sensed at the pin
vsupply supply 0 pwl(0 0 0.2u {vdd})
rsupply supply vinsense 0.5
vsense vinsense vin 0

* clock follows the supply; RANGE rises at rise and falls fall_wait after the load is back at 100 uA
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
vrangeraw rangeraw 0 pwl(0 0 {rise} 0 {rise+1n} 1 {rise+wait+hold+fall_wait} 1 {rise+wait+hold+fall_wait+1n} 0)
brange rangesource 0 v=v(supply)*v(rangeraw)
rrange rangesource range 1k

xtd vin vout clk range 0 tensiondoubler

* load steps to 1 mA the stated wait after RANGE rises, and back to 100 uA after hold
vstep loadstep 0 pwl(0 100u {rise+wait} 100u {rise+wait+10n} 1m {rise+wait+hold} 1m {rise+wait+hold+10n} 100u)
vload vout loadsense 0
bload loadsense 0 i=v(loadstep)*min(1, max(v(loadsense), 0)/0.2)

.tran 0.1n {stop} 0 0.1n
.control
* the logic bridges would otherwise set trtol to 1 for the whole circuit
set xtrtol=7
save v(vout) v(vin) i(vsense) i(vload) v(xtd.v1) v(xtd.v2) v(xtd.nw) v(xtd.xwell.x1) v(xtd.xwell.x2) v(range)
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
let range = v(range)
wrdata range.txt vout vin iin iload v1 v2 nw x1 x2 range
.endc
.end
