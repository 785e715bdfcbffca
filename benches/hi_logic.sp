tensiondoubler hi, logic as kit-cell transistors: RANGE high, supply current of range_ctrl alone
.include $ROOT/build/range_ctrl.spice
.param vdd=1.2

* supply, current sensed at the logic's own pin
vsupply vin 0 {vdd}
vsense vin vlogic 0

* clock, reset and range through their source impedances, as in the logic_cells deck
* the supply ramp and td_por of the whole-circuit deck are left out here: with them this deck stopped with a
* time step too small at 1.93 us at tt and ff_cold, and the logic's current is read once pre has fallen
vclock clocksource 0 pulse(0 {vdd} 24n 1n 1n 24n 50n)
rclock clocksource clk 200
vreset resetsource 0 pwl(0 0 100n 0 101n {vdd})
rreset resetsource rst_n 1k
vrange rangesource 0 {vdd}
rrange rangesource range 1k

xlogic clk rst_n range ck en_main en_full pre vlogic 0 range_ctrl

* next-stage gates and wiring, estimated as in the logic_cells deck
* the whole-circuit run charges these loads again through its own output buffers, which counts about 0.7 uA
* of ck twice
cck ck 0 30f
cmain en_main 0 50f
cfull en_full 0 60f
cpre pre 0 40f

.tran 0.1n 2.3u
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
wrdata hi_logic.txt vin iin rst_n ck pre
.endc
.end
