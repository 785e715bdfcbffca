tensiondoubler idle: RANGE low, no load
.include $ROOT/build/range_ctrl.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.2

* supply through 0.5 ohm, input current sensed at the pin
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vinsense 0.5
vsense vinsense vin 0

* clock source follows the supply, range held low
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
rrange range 0 1k

xtd vin vout clk range 0 tensiondoubler

.tran 0.2n 10u
.control
save v(vout) v(vin) i(vsense)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
let iin = i(vsense)
wrdata idle.txt vout iin
.endc
.end
