td_lshift delay into the widened switch gates, VH at 2 VIN less 0.2 V
.param vdd=1.2 vh={2*vdd-0.2}

* supplies
vsup sup 0 {vdd}
rsup sup vin 0.5
vboost boost 0 {vh}
rboost boost vh 2
vfull en_full 0 {vdd}

* gate phase through 200 ohm, 0.5 ns edges
vphase phase 0 pulse(0 {vdd} 5n 0.5n 0.5n 20n 50n)
rphase phase in 200
cwire in 0 30f

xshift in en_full ga gb vh vin 0 td_lshift

* switch gates of td_switches at 48 um and 432 um, with their wires
cga ga 0 90f
cgb gb 0 780f

.tran 20p 200n

* third cycle, IN rises at 105 ns and falls at 125.5 ns
.meas tran tga_fall trig v(in) val='vdd/2' rise=3 targ v(ga) val='vh/2' fall=3
.meas tran tga_rise trig v(in) val='vdd/2' fall=3 targ v(ga) val='vh/2' rise=3
.meas tran tgb_fall trig v(in) val='vdd/2' rise=3 targ v(gb) val='vh/2' fall=3
.meas tran tgb_rise trig v(in) val='vdd/2' fall=3 targ v(gb) val='vh/2' rise=3
.meas tran ga_fall_ns param='tga_fall*1e9'
.meas tran ga_rise_ns param='tga_rise*1e9'
.meas tran gb_fall_ns param='tgb_fall*1e9'
.meas tran gb_rise_ns param='tgb_rise*1e9'
.meas tran delay_max_ns param='max(max(ga_fall_ns,ga_rise_ns),max(gb_fall_ns,gb_rise_ns))'
.end
