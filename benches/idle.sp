tensiondoubler idle: RANGE low, no load
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.2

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

.tran 0.1n 7u 0 0.2n
.control
* the logic bridges would otherwise set trtol to 1 for the whole circuit
set xtrtol=7
save v(vout) v(vin) i(vsense) v(xtd.v1) v(xtd.v2) v(xtd.nw)
run
rusage totcputime
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
let vin = v(vin)
let iin = i(vsense)
let v1 = v(xtd.v1)
let v2 = v(xtd.v2)
let nw = v(xtd.nw)
wrdata idle.txt vout vin iin v1 v2 nw
.endc
.end
