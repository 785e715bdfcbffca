tensiondoubler brownout: a brown-out with a new start-up, then supply steps in RANGE low with no load
.include $ROOT/blocks/range_ctrl_cosim.spice
.include $ROOT/blocks/tensiondoubler.spice
.param vdd=1.08 step=0.24 edge=20n slow=1u brown=0.4 fall=0.2u
.param high={vdd+step}

* event timeline; the steps in RANGE high and the dip are in the transients deck, which runs beside this one
* 0 to 0.2 us   supply ramp, start-up in RANGE high at 1 mA
* event 1       brown-out to 0.4 V, RANGE low and 100 uA from the reset on, new start-up, no load from 5.5 us
* event 2 to 5  RANGE low, no load: up in 20 ns, down and up at 0.24 V a microsecond, down in 20 ns
.param t1=2.6u t2=5.8u t3=6.8u t4=8.0u t5=9.8u
.param stop=10.4u

* supply through 0.5 ohm
vsupply supply 0 pwl(0 0 0.2u {vdd}
+ {t1} {vdd} {t1+fall} {brown} {t1+fall+0.4u} {brown} {t1+2*fall+0.4u} {vdd}
+ {t2} {vdd} {t2+edge} {high} {t3} {high} {t3+slow} {vdd}
+ {t4} {vdd} {t4+slow} {high} {t5} {high} {t5+edge} {vdd})
rsupply supply vinsense 0.5
vsense vinsense vin 0

* clock and RANGE follow the supply; RANGE falls during the brown-out's reset
vclock clockraw 0 pulse(0 1 25n 1n 1n 24n 50n)
bclock clocksource 0 v=v(supply)*v(clockraw)
rclock clocksource clk 200
vrangeraw rangeraw 0 pwl(0 1 {t1+0.3u} 1 {t1+0.3u+1n} 0)
brange rangesource 0 v=v(supply)*v(rangeraw)
rrange rangesource range 1k

xtd vin vout clk range 0 tensiondoubler

* load: 1 mA, 100 uA from the brown-out's reset, none from 5.5 us
vstep loadstep 0 pwl(0 1m {t1+0.3u} 1m {t1+0.3u+10n} 100u 5.5u 100u {5.5u+10n} 0)
vload vout loadsense 0
bload loadsense 0 i=v(loadstep)*min(1, max(v(loadsense), 0)/0.2)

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
wrdata brownout.txt vout vin iin iload v1 v2 nw cw x1 x2 rst_n event
.endc
.end
