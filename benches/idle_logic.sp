tensiondoubler idle, logic as kit-cell transistors: RANGE low, supply current of range_ctrl alone
.include $ROOT/build/range_ctrl.spice
.param vdd=1.2

* supply through 0.5 ohm, as in the whole circuit
vsupply supply 0 pwl(0 0 0.2u {vdd})
rsupply supply vin 0.5

* the logic's own branch of VIN is sensed, so the reset's current is not counted a second time
vsense vin vlogic 0

* clock source follows the supply, range held low
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
rrange range 0 1k

* reset from the power-on reset on the same VIN
xpor vin rst_n 0 td_por
cwire_rst_n rst_n 0 30f

* outputs carry no load: the whole-circuit run charges their loads through its own output buffers
xlogic clk rst_n range ck en_main en_full pre vlogic 0 range_ctrl

.tran 0.1n 3.3u 0 0.1n
.control
save v(vin) i(vsense) v(rst_n) v(ck) v(pre)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let vin = v(vin)
let iin = i(vsense)
let rst_n = v(rst_n)
let ck = v(ck)
let pre = v(pre)
wrdata idle_logic.txt vin iin rst_n ck pre
.endc
.end
