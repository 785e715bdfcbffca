td_switches on-resistance and gate charge
.param vdd=1.2
.include $ROOT/blocks/td_switches.spice

* phase 1 delivering: v1 above vout, pmos on v1 fully on, m2 charging v2
.param vout={2*vdd-0.2}
vin vin 0 {vdd}
vout vout 0 {vout}
vnw nw 0 {vout}
vv1 v1 0 {vout+0.05}
vv2 v2 0 {vdd-0.05}
vg1a g1a 0 pwl(0 0 10n 0 10.5n {vout} 20n {vout})
vg1b g1b 0 pwl(0 0 30n 0 30.5n {vout} 40n {vout})
vg2a g2a 0 {vout}
vg2b g2b 0 {vout}
xsw vin v1 v2 vout nw g1a g1b g2a g2b 0 td_switches

.control
tran 10p 40n
meas tran ipmos find i(vv1) at=9n
meas tran inmos find i(vv2) at=9n
meas tran qa integ i(vg1a) from=10n to=20n
meas tran qb integ i(vg1b) from=30n to=40n
meas tran swing find v(vout) at=1n
let rpmos = 0.05 / abs(ipmos)
let rnmos = 0.05 / abs(inmos)
let cg1a_ff = abs(qa) / swing * 1e15
let cg1b_ff = abs(qb) / swing * 1e15
print rpmos rnmos cg1a_ff cg1b_ff
.endc
.end
