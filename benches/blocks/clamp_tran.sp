td_clamp on a slow supply ramp: clamp drop at 1 mA, well precharge in reset, leakage once open
.param vdd=1.2 tramp=10u tpre=12u iload=1m
.include $ROOT/blocks/td_por.spice
.include $ROOT/blocks/td_clamp.spice

* supply ramped in 10 us through 0.5 ohm, so the clamp is seen at every voltage from the release up
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 0.5

* reset from the block itself
xpor vin rst_n 0 td_por
crst rst_n 0 30f

* PRE follows the supply through 1 kohm until it falls at tpre
bpre presource 0 v=v(supply)*min(1, max(0, ({tpre}-time)/1n))
rpre presource pre 1k
cpre pre 0 30f

* current into the block at its VIN pin
vsense vin vinblock 0
xclamp rst_n pre vinblock vout nw 0 td_clamp

* well pump stand-in
* the drive follows NW and carries no current until RST_N rises, then pulls NW toward 2 VIN
* through 2 kohm, about the well pump's own output resistance
bwell welldrive 0 v=v(nw)+min(1, max(0, 10*(v(rst_n)-0.5*v(vin))))*(2*v(vin)-v(nw))
rwell welldrive nw 2k
* reservoir, series-pmos wells and well leakage
cnw nw 0 21p
rnwleak nw 0 5meg

* output
* 1 mA with 0.2 V of compliance while PRE is high, then the load is dropped and VOUT is
* driven 50 mV below 2 VIN through 1 kohm, as the main pump would hold it
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.2)*min(1, max(0, ({tpre}-time)/1n))
bpump pumpdrive 0 v=v(vout)+min(1, max(0, (time-{tpre}-20n)/100n))*(2*v(vin)-0.05-v(vout))
rpump pumpdrive vout 1k
cout vout 0 20p

.control
set num_threads=1
save v(vin) v(vout) v(nw) v(rst_n) v(pre) v(xclamp.clamp_well) v(xclamp.gate_clamp) i(vsense)
tran 1n 14u

* reset release, searched from VIN = 0.2 V, below which no stage has gain and RST_N sits near VIN/2
let release = v(rst_n) - 0.5 * v(vin)
meas tran t_floor when v(vin)=0.2 rise=1
meas tran t_rel when release=0 rise=1 td=$&t_floor
meas tran release_v find v(vin) at=t_rel
let t_before = t_rel - 20n
let t_after = t_rel + 0.5u

* NW at VIN in reset, and the drop at the release voltage
let vin_nw = v(vin) - v(nw)
meas tran t_half when v(vin)=0.5 rise=1
meas tran nw_reset_max max vin_nw from=t_half to=$&t_before
meas tran nw_release find vin_nw at=$&t_before
let drop = v(vin) - v(vout)
meas tran drop_release find drop at=$&t_before

* NW toward 2 VIN with PRE still high, from the release voltage to vdd
meas tran drop_nw2_max max drop from=$&t_after to=11.99u
meas tran drop_vdd find drop at=11.99u
meas tran nw_vdd find v(nw) at=11.99u
meas tran vin_vdd find v(vin) at=11.99u

* both switches open, VOUT and NW near 2 VIN
meas tran isense avg i(vsense) from=13.5u to=14u
meas tran vout_open avg v(vout) from=13.5u to=14u
meas tran nw_open avg v(nw) from=13.5u to=14u

* well margins over the whole run
let highest = (v(vin) gt v(vout)) * v(vin) + (v(vin) le v(vout)) * v(vout)
let nw_margin = v(nw) - highest
let well_margin = v(xclamp.clamp_well) - highest
meas tran clamp_margin_v min nw_margin from=0 to=14u
meas tran clamp_well_margin_v min well_margin from=0 to=14u

* clamp gate after PRE falls
let gate_turnoff = v(xclamp.gate_clamp) - 0.9 * v(nw)
meas tran t_off when gate_turnoff=0 rise=1 td=12u

let nw_reset_max_mv = nw_reset_max * 1000
let nw_release_mv = nw_release * 1000
let drop_release_mv = drop_release * 1000
let drop_nw2_max_mv = drop_nw2_max * 1000
let drop_vdd_mv = drop_vdd * 1000
let nw_over_vin = nw_vdd / vin_vdd
let leak_into_vin_ua = -isense * 1e6
let gate_off_ns = (t_off - 12u) * 1e9
print release_v nw_reset_max_mv nw_release_mv drop_release_mv
print drop_nw2_max_mv drop_vdd_mv nw_over_vin
print vout_open nw_open leak_into_vin_ua gate_off_ns
print clamp_margin_v clamp_well_margin_v
.endc
.end
