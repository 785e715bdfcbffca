td_wellpump start-up and steady state at 20 MHz, then steady state at 2 MHz
.param vdd=1.2 period=50n tstop=3.5u
.include $ROOT/blocks/td_wellpump.spice
.include $ROOT/blocks/td_clamp.spice

* supply ramped in 1 us through 0.5 ohm
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.5

* plate phases held low until 1.5 us and again from tstop, 20 ns high and 5 ns dead at 20 MHz
vp1 p1raw 0 pulse(0 {vdd} 1.5u 0.5n 0.5n {period/2-5.5n} {period})
bp1 p1s 0 v=v(p1raw)*(time < {tstop})
rp1 p1s p1 200
vp2 p2raw 0 pulse(0 {vdd} {1.5u+period/2} 0.5n 0.5n {period/2-5.5n} {period})
bp2 p2s 0 v=v(p2raw)*(time < {tstop})
rp2 p2s p2 200
cp1 p1 0 30f
cp2 p2 0 30f

xtd p1 p2 nw vin 0 td_wellpump

* well precharge of td_clamp, reset released at 1.4 us, output clamp open
brst rstsource 0 v=v(supply)*min(1, max(0, (time-1.4u)/1n))
rrst rstsource rst_n 1k
crst rst_n 0 30f
rpre pre 0 1k
xclamp rst_n pre vin vclamp nw 0 td_clamp
cclamp vclamp 0 1p

* series pmos well, 1 pF of junction and wire with 5 Mohm of leakage
cwell nw 0 1p
rwell nw 0 5meg

.control
set num_threads=1
save v(vin) v(nw) v(xtd.x1) v(xtd.x2) v(xtd.b1) v(xtd.b2) i(vsupply)
tran 0.1n 3.6u

* 16 periods after the phases start, steady state over the last 10
meas tran vin_v avg v(vin) from=3u to=3.5u
meas tran nw16 find v(nw) at=2.3u
meas tran nw_reset find v(nw) at=1.39u
meas tran vin_reset find v(vin) at=1.39u
meas tran nw_v avg v(nw) from=3u to=3.5u
meas tran iin avg i(vsupply) from=3u to=3.5u
let nw16_short_mv = (2 * vin_v - nw16) * 1000
let nw_short_mv = (2 * vin_v - nw_v) * 1000
let iin_ua = -iin * 1e6
let nw_reset_mv = (vin_reset - nw_reset) * 1000

* own pmos margin, nw less the higher top plate
let x1 = v(xtd.x1)
let x2 = v(xtd.x2)
let margin = v(nw) - ((x1 gt x2) * x1 + (x1 le x2) * x2)
meas tran margin_start_v min margin from=1.5u to=3u
meas tran margin_steady_v min margin from=3u to=3.5u

* thin-oxide pair, vgs = x - vin and vgd = x1 - x2
let vgs_pair = abs(x1 - v(vin)) * (x1 gt x2) + abs(x2 - v(vin)) * (x1 le x2)
let vgd_pair = abs(x1 - x2)
meas tran vgs_start_v max vgs_pair from=0 to=3u
meas tran vgd_start_v max vgd_pair from=0 to=3u
meas tran vgs_steady_v max vgs_pair from=3u to=3.5u
meas tran vgd_steady_v max vgd_pair from=3u to=3.5u

* plates low in reset, before the phases start and after they stop
let plate = (v(xtd.b1) gt v(xtd.b2)) * v(xtd.b1) + (v(xtd.b1) le v(xtd.b2)) * v(xtd.b2)
meas tran plate_before_v max plate from=0 to=1.5u
meas tran plate_after_v max plate from=3.55u to=3.6u

print nw_reset_mv nw16_short_mv nw_short_mv iin_ua
print margin_start_v margin_steady_v
print vgs_start_v vgd_start_v vgs_steady_v vgd_steady_v
print plate_before_v plate_after_v

* 2 MHz, 245 ns high and 5 ns dead
alterparam period=500n
alterparam tstop=1
reset
tran 0.2n 15u
meas tran vin_lo_v avg v(vin) from=14u to=15u
meas tran nw_lo_v avg v(nw) from=14u to=15u
meas tran nw_lo_min min v(nw) from=14u to=15u
meas tran nw_lo_max max v(nw) from=14u to=15u
meas tran iin_lo avg i(vsupply) from=14u to=15u
let nw_lo_short_mv = (2 * vin_lo_v - nw_lo_v) * 1000
let nw_lo_ripple_mv = (nw_lo_max - nw_lo_min) * 1000
let iin_lo_ua = -iin_lo * 1e6
print nw_lo_short_mv nw_lo_ripple_mv iin_lo_ua
.endc
.end
