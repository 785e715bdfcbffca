tensiondoubler transients: supply steps in both ranges, a dip and a brown-out with a new start-up
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.08 step=0.24 edge=20n slow=1u dip=0.8 brown=0.4 fall=0.2u
.param high={vdd+step}

* event timeline
* 0 to 0.2 us   supply ramp, start-up in RANGE high at 1 mA
* event 1 to 4  RANGE high, 1 mA: up and down in 20 ns, the fastest slew stated, then at 0.24 V a microsecond
* event 5       RANGE high, 1 mA: dip to 0.8 V, above every corner's reset fall-back level, the pump running
* event 6       brown-out to 0.4 V, RANGE low and 100 uA from the reset on, new start-up, no load from 9.9 us
* event 7 to 10 RANGE low, no load: up in 20 ns, down and up at 0.24 V a microsecond, down in 20 ns
.param t1=2.6u t2=3.1u t3=3.5u t4=4.9u t5=6.2u t6=7.0u t7=10.2u t8=11.2u t9=12.4u t10=14.2u
.param stop=14.8u

* supply through 0.5 ohm
vsupply supply 0 pwl(0 0 0.2u {vdd}
+ {t1} {vdd} {t1+edge} {high} {t2} {high} {t2+edge} {vdd}
+ {t3} {vdd} {t3+slow} {high} {t4} {high} {t4+slow} {vdd}
+ {t5} {vdd} {t5+fall} {dip} {t5+fall+0.1u} {dip} {t5+2*fall+0.1u} {vdd}
+ {t6} {vdd} {t6+fall} {brown} {t6+fall+0.4u} {brown} {t6+2*fall+0.4u} {vdd}
+ {t7} {vdd} {t7+edge} {high} {t8} {high} {t8+slow} {vdd}
+ {t9} {vdd} {t9+slow} {high} {t10} {high} {t10+edge} {vdd})
rsupply supply vinsense 0.5
vsense vinsense vin 0

* clock and RANGE follow the supply; RANGE falls during the brown-out's reset
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
vrangeraw rangeraw 0 pwl(0 1 {t6+0.3u} 1 {t6+0.3u+1n} 0)
brange rangesource 0 v=v(supply)*v(rangeraw)
rrange rangesource range 1k

xtd vin vout clk range 0 tensiondoubler

* load: 1 mA, 100 uA from the brown-out's reset, none from 9.9 us
vstep loadstep 0 pwl(0 1m {t6+0.3u} 1m {t6+0.3u+10n} 100u 9.9u 100u {9.9u+10n} 0)
vload vout loadsense 0
bload loadsense 0 i=v(loadstep)*min(1, max(v(loadsense), 0)/0.2)

* event number, read by the measurement to split the run
vevent event 0 pwl(0 0 {t1} 0 {t1+1p} 1 {t2} 1 {t2+1p} 2 {t3} 2 {t3+1p} 3 {t4} 3 {t4+1p} 4
+ {t5} 4 {t5+1p} 5 {t6} 5 {t6+1p} 6 {t7} 6 {t7+1p} 7 {t8} 7 {t8+1p} 8 {t9} 8 {t9+1p} 9 {t10} 9 {t10+1p} 10)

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
