range_ctrl as kit-cell transistors: reset, start-up with RANGE low through the fast start, RANGE back high, reset again
.param vdd=1.2

.include $ROOT/build/range_ctrl.spice

* supply
VIN vin 0 {vdd}

* clock, reset and range through their source impedances
VCLK clk_src 0 pulse(0 {vdd} 24n 1n 1n 24n 50n)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 100n 0 101n {vdd} 3u {vdd} 3.001u 0)
RRST rst_src rst_n 1k
VRANGE range_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2.5u 0 2.501u {vdd})
RRANGE range_src range_i 1k

XLOGIC clk rst_n range_i ck en_main en_full pre vin 0 range_ctrl

* next-stage gates and wiring, estimated
CCK ck 0 30f
CMAIN en_main 0 50f
CFULL en_full 0 60f
CPRE pre 0 40f

.tran 0.1n 3.1u
.control
save clk rst_n range_i ck en_main en_full pre vin i(VIN)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let iin = -i(VIN)
wrdata logic_cells.txt clk rst_n range_i ck en_main en_full pre vin iin
.endc
.end
