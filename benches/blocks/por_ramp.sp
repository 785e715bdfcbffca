td_por on supply ramps: release and fall-back levels, hold during start-up, supply current
.param vdd=1.2
.include $ROOT/blocks/td_por.spice

* product ramps, 0 to vdd in 1 us and in 5 us, every node starting at 0 V
VFAST fast 0 pwl(0 0 1u {vdd})
RFAST fast vin1 0.5
XFAST vin1 rst1 0 td_por
CFAST rst1 0 40f

VMID mid 0 pwl(0 0 5u {vdd})
RMID mid vin5 0.5
XMID vin5 rst5 0 td_por
CMID rst5 0 40f

* slow triangle, 14 mV/us up and down, for the release and fall-back levels
VSLOW slow 0 pwl(0 0 100u 1.4 110u 1.4 210u 0)
RSLOW slow vins 0.5
XSLOW vins rsts 0 td_por
CSLOW rsts 0 40f

.control
set num_threads=1
tran 20n 210u
let halfs = v(rsts) - 0.5 * v(vins)
let half1 = v(rst1) - 0.5 * v(vin1)
let half5 = v(rst5) - 0.5 * v(vin5)

* slow triangle
meas tran t_rel when halfs=0 rise=1 td=1u
meas tran t_fall when halfs=0 fall=1 td=105u
meas tran release_v find v(vins) at=t_rel
meas tran fallback_v find v(vins) at=t_fall
let hysteresis_mv = (release_v - fallback_v) * 1e3
* the current is read at 1.2 V, or at the corner supply where that is higher
meas tran vdd_dc find v(vin1) at=20u
let vcheck = 1.2
if vdd_dc > 1.2
  let vcheck = vdd_dc
end
meas tran t_check when v(vins)=vcheck rise=1
meas tran i_check find i(VSLOW) at=t_check
let iin_ua = -i_check * 1e6
let rise_lo = 0.1 * release_v
let rise_hi = 0.9 * release_v
let fall_lo = 0.1 * fallback_v
let fall_hi = 0.9 * fallback_v
meas tran rise_ps trig v(rsts) val=$&rise_lo rise=1 targ v(rsts) val=$&rise_hi rise=1
meas tran fall_ps trig v(rsts) val=$&fall_hi fall=1 targ v(rsts) val=$&fall_lo fall=1 td=105u
let t_after_rel = t_rel + 0.1u
let t_before_fall = t_fall - 0.1u
let t_after_fall = t_fall + 0.1u
meas tran margin_high min halfs from=$&t_after_rel to=$&t_before_fall
meas tran t_end when v(vins)=0.2 fall=1
meas tran margin_low max halfs from=$&t_after_fall to=t_end
let t_low = t_rel - 10n
meas tran rst_low_max max v(rsts) from=0 to=$&t_low

* 1 us ramp
meas tran t_rel1 when half1=0 rise=1 td=10n
meas tran release_v1 find v(vin1) at=t_rel1
let t_low1 = t_rel1 - 10n
meas tran rst_low_max1 max v(rst1) from=0 to=$&t_low1
let rise1_lo = 0.1 * release_v1
let rise1_hi = 0.9 * release_v1
meas tran rise1 trig v(rst1) val=$&rise1_lo rise=1 targ v(rst1) val=$&rise1_hi rise=1
let t_after1 = t_rel1 + 0.1u
meas tran margin1 min half1 from=$&t_after1 to=20u
meas tran vin_end1 find v(vin1) at=20u
meas tran i_end1 find i(VFAST) at=20u

* 5 us ramp
meas tran t_rel5 when half5=0 rise=1 td=10n
meas tran release_v5 find v(vin5) at=t_rel5
let t_low5 = t_rel5 - 10n
meas tran rst_low_max5 max v(rst5) from=0 to=$&t_low5
let t_after5 = t_rel5 + 0.1u
meas tran margin5 min half5 from=$&t_after5 to=50u

* release above a 0.2 V supply
* below about 0.15 V no stage of the chain has gain and RST_N sits near VIN/2 whatever the state,
* so the first crossing of VIN/2 can be noise of that kind. these figures search from 0.2 V instead.
meas tran t_floor1 when v(vin1)=0.2 rise=1
meas tran t_floor5 when v(vin5)=0.2 rise=1
meas tran t_release1 when half1=0 rise=1 td=$&t_floor1
meas tran t_release5 when half5=0 rise=1 td=$&t_floor5
meas tran release_floor_v1 find v(vin1) at=t_release1
meas tran release_floor_v5 find v(vin5) at=t_release5
let t_early1 = t_release1 - 10n
let t_early5 = t_release5 - 10n
meas tran early_high1 max half1 from=$&t_floor1 to=$&t_early1
meas tran early_high5 max half5 from=$&t_floor5 to=$&t_early5
let t_late1 = t_release1 + 0.1u
let t_late5 = t_release5 + 0.1u
meas tran margin_floor1 min half1 from=$&t_late1 to=20u
meas tran margin_floor5 min half5 from=$&t_late5 to=50u

let rise_ps = rise_ps * 1e12
let fall_ps = fall_ps * 1e12
let t_rel1_us = t_rel1 * 1e6
let t_rel5_us = t_rel5 * 1e6
let rise1_ps = rise1 * 1e12
let iss_ua = -i_end1 * 1e6
print release_v fallback_v hysteresis_mv iin_ua rst_low_max rise_ps fall_ps margin_high margin_low
print t_rel1_us release_v1 rise1_ps rst_low_max1 margin1 vin_end1 iss_ua
print t_rel5_us release_v5 rst_low_max5 margin5
print release_floor_v1 early_high1 margin_floor1 release_floor_v5 early_high5 margin_floor5
.endc
.end
