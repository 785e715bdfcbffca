td_por on the whole-circuit benches' 0.2 us supply ramp: asserted from the start, one release
.param vdd=1.2
.include $ROOT/blocks/td_por.spice

* 0 to vdd in 0.2 us through 0.5 ohm, every node starting at 0 V
VSHORT short 0 pwl(0 0 0.2u {vdd})
RSHORT short vin 0.5
XPOR vin rst_n 0 td_por
CRST rst_n 0 40f

.control
set num_threads=1
tran 1n 2u
let half = v(rst_n) - 0.5 * v(vin)

* below about 0.15 V no stage has gain and RST_N sits near VIN/2, so the search starts at 0.2 V
meas tran t_floor when v(vin)=0.2 rise=1
meas tran t_release when half=0 rise=1 td=t_floor
meas tran release_v find v(vin) at=t_release
let t_early = t_release - 5n
meas tran early_high max half from=t_floor to=$&t_early
meas tran rst_low_max max v(rst_n) from=0 to=$&t_early

* held released to the end, so there is one release only
let t_late = t_release + 20n
meas tran margin min half from=$&t_late to=2u
let t_release_ns = t_release * 1e9
print t_release_ns release_v early_high rst_low_max margin
wrdata por_short.txt v(vin) v(rst_n)
.endc
.end
