td_wellpump unloaded, NW pumped up from VIN at 20 MHz
.param period=50n start=50n

vsupply vin 0 {vdd}

* plate phases from start, 20 ns high and 5 ns dead
vp1 p1s 0 pulse(0 {vdd} {start} 0.5n 0.5n {period/2-5.5n} {period})
rp1 p1s p1 200
vp2 p2s 0 pulse(0 {vdd} {start+period/2} 0.5n 0.5n {period/2-5.5n} {period})
rp2 p2s p2 200
cp1 p1 0 30f
cp2 p2 0 30f

xtd p1 p2 nw vin 0 td_wellpump

* series pmos well, 1 pF of junction and wire with 5 Mohm of leakage
cwell nw 0 1p
rwell nw 0 5meg

* the reset precharge of td_clamp leaves NW at VIN
.ic v(nw)={vdd}

.control
set num_threads=1
save v(vin) v(nw)
tran 0.1n 1.6u

* 16 periods after the phases start at 50 ns, and the 30th period
meas tran vin_v avg v(vin) from=0 to=1.6u
meas tran nw_start find v(nw) at=49n
meas tran nw16 find v(nw) at=850n
meas tran nw30 avg v(nw) from=1.5u to=1.55u
let nw_start_mv = (nw_start - vin_v) * 1000
let nw16_short_mv = (2 * vin_v - nw16) * 1000
let nw_steady_mv = (nw30 - 2 * vin_v) * 1000
print nw_start_mv nw16_short_mv nw_steady_mv
.endc
.end
