td_lshift at 20 MHz into the segment a and b gate loads, with EN_FULL toggled in both phases
.param vdd=1.2 vh={2*vdd} vstart=1.0
.include $ROOT/blocks/td_lshift.spice

* supplies
vsup sup 0 {vdd}
rsup sup vin 0.5
vboost boost 0 {vh}
rboost boost vh 2

* gate phase, 20 ns high every 50 ns, rising at 5 ns + k 50 ns
vphase phase 0 pulse(0 {vdd} 5n 0.5n 0.5n 20n 50n)
rphase phase in 200
cwire in 0 30f

* EN_FULL falls in the low phase at 140 ns (cycle 4 runs without b),
* rises inside the high phase at 215 ns (b waits for cycle 6)
* and falls inside the high phase at 315 ns (b stays to the end of cycle 7, cycle 8 runs without it)
vfull full 0 pwl(0 {vdd} 140n {vdd} 140.5n 0 215n 0 215.5n {vdd} 315n {vdd} 315.5n 0)
rfull full en_full 1k

xshift in en_full ga gb vh vin 0 td_lshift

* segment a and b gates with their wires
cga ga 0 60f
cgb gb 0 540f

* twin on a boost rail still in start-up, with its own inputs and VIN
vstart start 0 {vstart}
rstart start vhs 2
vsups sups 0 {vdd}
rsups sups vins 0.5
rphases phase ins 200
cwires ins 0 30f
rfulls full en_fulls 1k
xstart ins en_fulls gas gbs vhs vins 0 td_lshift
cgas gas 0 60f
cgbs gbs 0 540f

.tran 20p 400n

* cycle 3, both segments, IN rises at 105 ns and falls at 125.5 ns
.meas tran tga_fall trig v(in) val='vdd/2' rise=3 targ v(ga) val='vh/2' fall=3
.meas tran tga_rise trig v(in) val='vdd/2' fall=3 targ v(ga) val='vh/2' rise=3
.meas tran tgb_fall trig v(in) val='vdd/2' rise=3 targ v(gb) val='vh/2' fall=3
.meas tran tgb_rise trig v(in) val='vdd/2' fall=3 targ v(gb) val='vh/2' rise=3
.meas tran ga_fall_ns param='tga_fall*1e9'
.meas tran ga_rise_ns param='tga_rise*1e9'
.meas tran gb_fall_ns param='tgb_fall*1e9'
.meas tran gb_rise_ns param='tgb_rise*1e9'

* levels against the VH pin
.meas tran vh_on avg v(vh) from=110n to=124n
.meas tran ga_low max v(ga) from=110n to=124n
.meas tran gb_low max v(gb) from=110n to=124n
.meas tran ga_high min v(ga) from=130n to=154n
.meas tran gb_high min v(gb) from=130n to=154n
.meas tran vh_off avg v(vh) from=130n to=154n
.meas tran ga_high_drop param='vh_off-ga_high'
.meas tran gb_high_drop param='vh_off-gb_high'

* enable timing: b off in cycles 4, 5 and 8, on to the end of cycle 7
.meas tran gb_min4 min v(gb) from=150n to=200n
.meas tran gb_min5 min v(gb) from=200n to=250n
.meas tran gb_max6 max v(gb) from=258n to=274n
.meas tran gb_max7 max v(gb) from=308n to=325n
.meas tran gb_min8 min v(gb) from=350n to=400n
.meas tran ga_max7 max v(ga) from=308n to=325n

* twin at VH = vstart, cycle 3, levels taken 10 ns after the edges
.meas tran tgas_fall trig v(ins) val='vdd/2' rise=3 targ v(gas) val='vstart/2' fall=3
.meas tran tgas_rise trig v(ins) val='vdd/2' fall=3 targ v(gas) val='vstart/2' rise=3
.meas tran tgbs_fall trig v(ins) val='vdd/2' rise=3 targ v(gbs) val='vstart/2' fall=3
.meas tran tgbs_rise trig v(ins) val='vdd/2' fall=3 targ v(gbs) val='vstart/2' rise=3
.meas tran gas_fall_ns param='tgas_fall*1e9'
.meas tran gas_rise_ns param='tgas_rise*1e9'
.meas tran gbs_fall_ns param='tgbs_fall*1e9'
.meas tran gbs_rise_ns param='tgbs_rise*1e9'
.meas tran gas_low max v(gas) from=115n to=124n
.meas tran gbs_low max v(gbs) from=115n to=124n
.meas tran gas_high min v(gas) from=135n to=154n
.meas tran gbs_high min v(gbs) from=135n to=154n

* currents, quiescent before cycle 3, averaged over cycle 3 and over cycle 4 (segment a only)
.meas tran ivh_static avg i(vboost) from=95n to=104n
.meas tran ivin_static avg i(vsup) from=95n to=104n
.meas tran ivh_avg avg i(vboost) from=104n to=154n
.meas tran ivin_avg avg i(vsup) from=104n to=154n
.meas tran ivh_a avg i(vboost) from=154n to=204n
.meas tran ivh_ua param='-ivh_avg*1e6'
.meas tran ivh_a_ua param='-ivh_a*1e6'
.meas tran ivin_ua param='-ivin_avg*1e6'
.meas tran ivhs_avg avg i(vstart) from=104n to=154n
.meas tran ivhs_ua param='-ivhs_avg*1e6'
.meas tran ivh_static_na param='-ivh_static*1e9'
.meas tran ivin_static_na param='-ivin_static*1e9'
.end
