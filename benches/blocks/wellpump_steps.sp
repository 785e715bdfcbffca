td_wellpump and td_clamp with VIN stepped, VOUT on a hold capacitor driven toward 2 VIN, and a brown-out
.param vdd=1.08 step=0.24 edge=20n slow=1u brown=0.4
.param period=500n rout=1.5k iload=0
.include $ROOT/blocks/td_wellpump.spice
.include $ROOT/blocks/td_clamp.spice

* supply through 0.5 ohm: steps at 4, 6, 7 and 9 us, brown-out at 11 us
vsupply supply 0 pwl(0 0 0.2u {vdd}
+ 4u {vdd} {4u+edge} {vdd+step} 6u {vdd+step} {6u+edge} {vdd}
+ 7u {vdd} {7u+slow} {vdd+step} 9u {vdd+step} {9u+slow} {vdd}
+ 11u {vdd} 11.2u {brown} 11.6u {brown} 11.8u {vdd})
rsupply supply vin 0.5

* reset and PRE as the logic drives them: reset below 0.7 V, PRE high until 32 clock periods after the release
vrstraw rstraw 0 pwl(0 0 0.3u 0 0.301u 1 11.15u 1 11.151u 0 11.75u 0 11.751u 1)
vpreraw preraw 0 pwl(0 1 1.9u 1 1.901u 0 11.15u 0 11.151u 1 13.35u 1 13.351u 0)
brst rstsource 0 v=v(supply)*v(rstraw)
rrst rstsource rst_n 1k
crst rst_n 0 30f
bpre presource 0 v=v(supply)*v(preraw)
rpre presource pre 1k
cpre pre 0 30f

* plate phases at the clock rate through start-up, then at the pump period; low in reset
vf1 fast1 0 pulse(0 1 0 0.5n 0.5n 19.5n 50n)
vf2 fast2 0 pulse(0 1 25n 0.5n 0.5n 19.5n 50n)
vs1 slow1 0 pulse(0 1 0 0.5n 0.5n {period/2-5.5n} {period})
vs2 slow2 0 pulse(0 1 {period/2} 0.5n 0.5n {period/2-5.5n} {period})
bselect select 0 v=(time < 2.2u) + (time > 11.75u)*(time < 13.65u)
bp1 p1s 0 v=v(supply)*v(rstraw)*(v(select)*v(fast1) + (1-v(select))*v(slow1))
bp2 p2s 0 v=v(supply)*v(rstraw)*(v(select)*v(fast2) + (1-v(select))*v(slow2))
rp1 p1s p1 200
rp2 p2s p2 200
cp1 p1 0 30f
cp2 p2 0 30f

xwell p1 p2 nw vin 0 td_wellpump
xclamp rst_n pre vin vout nw 0 td_clamp

* series-pmos wells, 1 pF of junction and wire with 5 Mohm of leakage
cwell nw 0 1p
rwell nw 0 5meg

* main pump stand-in: drives VOUT toward 2 VIN through its output resistance once PRE has fallen
bmain maindrive 0 v=v(vout)+(1-v(preraw))*v(rstraw)*(2*v(vin)-v(vout))
rmain maindrive vout {rout}
cout vout 0 600p
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.2)

.control
set num_threads=1
save v(vin) v(vout) v(nw) v(xclamp.clamp_well) v(xwell.x1) v(xwell.x2) v(rst_n) v(pre) v(xclamp.allow) v(xclamp.hold_gate) v(xclamp.gate_pre) v(xclamp.gate_clamp) v(xclamp.hold_out) v(xclamp.hold_ref) v(xclamp.hold_tail) v(xclamp.high_out)
tran 0.1n 14u 0 0.5n

let highest = (v(vin) gt v(vout)) * v(vin) + (v(vin) le v(vout)) * v(vout)
let cw = v(xclamp.clamp_well)
let clamp_nw = v(nw) - ((v(vin) gt cw) * v(vin) + (v(vin) le cw) * cw)
let clamp_cw = cw - highest
let clamp = (clamp_nw lt clamp_cw) * clamp_nw + (clamp_nw ge clamp_cw) * clamp_cw
let well = v(nw) - v(vout)
let x1 = v(xwell.x1)
let x2 = v(xwell.x2)
let aux = v(nw) - ((x1 gt x2) * x1 + (x1 le x2) * x2)
meas tran well_start min well from=0.3u to=3.9u
meas tran well_up_fast min well from=4u to=5.9u
meas tran well_down_fast min well from=6u to=6.9u
meas tran well_up_slow min well from=7u to=8.9u
meas tran well_down_slow min well from=9u to=10.9u
meas tran well_brown min well from=11u to=14u
meas tran clamp_start min clamp from=0.3u to=3.9u
meas tran clamp_steps min clamp from=4u to=10.9u
meas tran clamp_brown min clamp from=11u to=14u
meas tran aux_start min aux from=0.3u to=3.9u
meas tran aux_steps min aux from=4u to=14u
meas tran vout_brown max v(vout) from=11.2u to=11.6u
meas tran nw_end find v(nw) at=13.99u
meas tran vout_end find v(vout) at=13.99u
set wr_singlescale
set wr_vecnames
wrdata wellpump_steps.txt v(vin) v(vout) v(nw) cw x1 x2 v(rst_n) v(xclamp.allow) v(xclamp.hold_gate) v(xclamp.gate_pre) v(xclamp.gate_clamp) v(xclamp.hold_out) v(xclamp.hold_ref) v(xclamp.hold_tail) v(xclamp.high_out)
.endc
.end
