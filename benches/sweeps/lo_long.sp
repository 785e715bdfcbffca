tensiondoubler lo_long: RANGE low, load set by a parameter, VIN ramped in 0.2 us, 9 us for the slower settling of heavy loads
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.2 iload=100u

* supply through 0.5 ohm, input current sensed at the pin
vsupply supply 0 pwl(0 0 0.2u {vdd})
rsupply supply vinsense 0.5
vsense vinsense vin 0

* clock source follows the supply, range held low
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
rrange range 0 1k

xtd vin vout clk range 0 tensiondoubler

* load with 0.2 V of compliance
vload vout loadsense 0
bload loadsense 0 i=iload*min(1, max(v(loadsense), 0)/0.2)

.tran 0.1n 9u 0 0.1n
.control
* the logic bridges would otherwise set trtol to 1 for the whole circuit
set xtrtol=7
save v(vout) v(vin) i(vsense) i(vload) v(xtd.v1) v(xtd.v2) v(xtd.nw) v(xtd.xclamp.clamp_well)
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
let cw = v(xtd.xclamp.clamp_well)
wrdata lo_long.txt vout vin iin iload v1 v2 nw cw
.endc
.end
