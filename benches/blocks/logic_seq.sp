range_ctrl start-up and range changes, kit cells at transistor level
.param vdd=1.2

.include $ROOT/build/range_ctrl.spice

* supply
VIN vin 0 {vdd}

* clock, reset and range through their source impedances
VCLK clk_src 0 pulse(0 {vdd} 24n 1n 1n 24n 50n)
RCLK clk_src clk 200
VRST rst_src 0 pwl(0 0 100n 0 101n {vdd})
RRST rst_src rst_n 1k
VRANGE range_src 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd})
RRANGE range_src range_i 1k

XLOGIC clk rst_n range_i ck en_main en_full pre vin 0 range_ctrl

* next-stage inputs and wiring, estimated
CCK ck 0 20f
CMAIN en_main 0 20f
CFULL en_full 0 40f

.control
save clk ck en_main en_full range_i rst_n i(VIN)
tran 0.5n 11u
meas tran t_main when v(en_main)=0.6 rise=1
meas tran t_full_on when v(en_full)=0.6 rise=1
meas tran t_full_off when v(en_full)=0.6 fall=1
meas tran t_full_back when v(en_full)=0.6 rise=2
meas tran t_ck_first when v(ck)=0.6 rise=1
meas tran i_avg avg i(VIN) from=4u to=6u
meas tran i_low avg i(VIN) from=7u to=9u
wrdata logic_seq.dat v(clk) v(ck) v(en_main) v(en_full)
.endc
.end
