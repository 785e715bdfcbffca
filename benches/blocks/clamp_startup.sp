td_clamp start-up with td_por and td_wellpump: well margins and clamp drop on a 5 us supply ramp at 1 mA
.param vdd=1.2 period=50n trel=1 wait=3
.include $ROOT/blocks/td_por.spice
.include $ROOT/blocks/td_clamp.spice
.include $ROOT/blocks/td_wellpump.spice
.include $ROOT/blocks/td_caps.spice

* supply ramped in 5 us through 0.5 ohm
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5

xpor vin rst_n 0 td_por
crst rst_n 0 30f

* PRE follows the supply through 1 kohm and falls 32 periods after the reset release
bpre presource 0 v=v(supply)*min(1, max(0, ({trel+32*period}-time)/1n))
rpre presource pre 1k
cpre pre 0 30f

* plate phases, 20 ns high and 5 ns dead, held low until wait periods after the release
* the logic starts them about 3 periods after the release; 32 leaves NW floating while VIN still rises
vp1 p1raw 0 pulse(0 1 {trel+wait*period} 0.5n 0.5n {period/2-5.5n} {period})
vp2 p2raw 0 pulse(0 1 {trel+wait*period+period/2} 0.5n 0.5n {period/2-5.5n} {period})
bp1 p1source 0 v=v(supply)*v(p1raw)
bp2 p2source 0 v=v(supply)*v(p2raw)
rp1 p1source p1 200
rp2 p2source p2 200
cp1 p1 0 30f
cp2 p2 0 30f

xclamp rst_n pre vin vout nw 0 td_clamp
xwell p1 p2 nw vin 0 td_wellpump

* series-pmos wells, 1 pF of junction and wire with 5 Mohm of leakage
cwell nw 0 1p
rwell nw 0 5meg

* hold capacitor of td_caps, flying capacitors shorted
xcap 0 0 0 0 vout 0 td_caps

* load with 0.2 V of compliance
bload vout 0 i=1m*min(1, max(v(vout), 0)/0.2)

.control
set num_threads=1
save v(vin) v(vout) v(nw) v(rst_n) v(pre) v(xwell.x1) v(xwell.x2) v(xclamp.clamp_well)

* reset release, found with the phases and the PRE edge out of the way
tran 1n 5u
let release = v(rst_n) - 0.5 * v(vin)
meas tran t_rel when release=0 rise=1 td=10n
meas tran vin_rel find v(vin) at=t_rel
let tstop = t_rel + 32 * 50n + 0.2u
let tpre = t_rel + 32 * 50n
let tb = t_rel - 1n
let tq = t_rel + 0.1u
let tend = tpre - 1n
let tmain = t_rel + 16 * 50n
let tcaught = t_rel + 0.5u
set trel = $&t_rel
set release_v = $&vin_rel
set tstop = $&tstop
set tpre = $&tpre
set tb = $&tb
set tq = $&tq
set tend = $&tend
set tmain = $&tmain
set tcaught = $&tcaught
alterparam trel = $trel
reset
tran 0.2n $tstop

* well margins over the whole run
let x1 = v(xwell.x1)
let x2 = v(xwell.x2)
let top = (x1 gt x2) * x1 + (x1 le x2) * x2
let highest = (v(vin) gt v(vout)) * v(vin) + (v(vin) le v(vout)) * v(vout)
let aux = v(nw) - top
let clamp = v(nw) - highest
let well = v(xclamp.clamp_well) - highest
meas tran aux_margin_v min aux from=0 to=$tstop
meas tran clamp_margin_v min clamp from=0 to=$tstop
meas tran clamp_well_margin_v min well from=0 to=$tstop
meas tran clamp_margin_after_v min clamp from=$tq to=$tstop

* clamp drop at the release, where VOUT still charges the hold capacitor, and from 0.5 us on
let drop = v(vin) - v(vout)
meas tran drop_release find drop at=$tb
meas tran drop_main find drop at=$tmain
meas tran drop_max max drop from=$tcaught to=$tpre
meas tran nw_end find v(nw) at=$tend
meas tran vin_end find v(vin) at=$tend

let drop_release_mv = drop_release * 1000
let drop_max_mv = drop_max * 1000
let drop_main_mv = drop_main * 1000
let nw_short_mv = (2 * vin_end - nw_end) * 1000
let release_v = $release_v
print release_v drop_release_mv drop_max_mv drop_main_mv nw_short_mv
print clamp_margin_v clamp_margin_after_v aux_margin_v clamp_well_margin_v
.endc
.end
