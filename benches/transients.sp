tensiondoubler transients: supply steps in RANGE high at 1 mA and a dip with the pump running
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.08 step=0.24 edge=20n slow=1u dip=0.8 fall=0.2u
.param high={vdd+step}

* event timeline; the brown-out and the steps in RANGE low are in the brownout deck, which runs beside this one
* 0 to 0.2 us   supply ramp, start-up in RANGE high at 1 mA
* event 1 to 4  up and down in 20 ns, the fastest slew stated, then at 0.24 V a microsecond
* event 5       dip to 0.8 V, above every corner's reset fall-back level
.param t1=2.6u t2=3.1u t3=3.5u t4=4.9u t5=6.2u
.param stop=7.0u

* supply through 0.5 ohm
vsupply supply 0 pwl(0 0 0.2u {vdd}
+ {t1} {vdd} {t1+edge} {high} {t2} {high} {t2+edge} {vdd}
+ {t3} {vdd} {t3+slow} {high} {t4} {high} {t4+slow} {vdd}
+ {t5} {vdd} {t5+fall} {dip} {t5+fall+0.1u} {dip} {t5+2*fall+0.1u} {vdd})
rsupply supply vinsense 0.5
vsense vinsense vin 0

* clock and range sources follow the supply
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
brange rangesource 0 v=v(supply)
rrange rangesource range 1k

xtd vin vout clk range 0 tensiondoubler

* load with 0.2 V of compliance
vload vout loadsense 0
bload loadsense 0 i=1m*min(1, max(v(loadsense), 0)/0.2)

* event number, read by the measurement to split the run
vevent event 0 pwl(0 0 {t1} 0 {t1+1p} 1 {t2} 1 {t2+1p} 2 {t3} 2 {t3+1p} 3 {t4} 3 {t4+1p} 4 {t5} 4 {t5+1p} 5)

.tran 0.1n {stop} 0 0.1n
.control
* the logic bridges would otherwise set trtol to 1 for the whole circuit
set xtrtol=7
save v(vout) v(vin) i(vsense) i(vload) v(xtd.v1) v(xtd.v2) v(xtd.nw) v(xtd.xclamp.clamp_well) v(xtd.xwell.x1) v(xtd.xwell.x2) v(xtd.rst_n) v(event)
run
rusage totcputime
set wr_singlescale
set wr_vecnames
option numdgt=7
let vout = v(vout)
let vin = v(vin)
let iin = i(vsense)
let iload = i(vload)
let v1 = v(xtd.v1)
let v2 = v(xtd.v2)
let nw = v(xtd.nw)
let cw = v(xtd.xclamp.clamp_well)
let x1 = v(xtd.xwell.x1)
let x2 = v(xtd.xwell.x2)
let rst_n = v(xtd.rst_n)
let event = v(event)
wrdata transients.txt vout vin iin iload v1 v2 nw cw x1 x2 rst_n event
.endc
.end
