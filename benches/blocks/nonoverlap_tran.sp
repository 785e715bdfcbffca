td_nonoverlap at 20 MHz: phase intervals and supply current
.param vdd=1.2

.include $ROOT/blocks/td_nonoverlap.spice

VSUP vsup 0 {vdd}
RSUP vsup vin 0.5
VCK cks 0 pulse(0 {vdd} 10n 0.75n 0.75n 24.25n 50n)
RCK cks ck 200
VEN ens 0 {vdd}
REN ens en 1k

XNO ck en p1 p2 q1 q2 vin 0 td_nonoverlap

* next stage and wire; p1 and p2 also feed the well pump drivers
CP1 p1 0 30f
CP2 p2 0 30f
CQ1 q1 0 20f
CQ2 q2 0 20f

.tran 10p 210n

* third rising ck edge at 110 ns
.meas tran tck when v(ck)='vdd/2' rise=1 td=105n
.meas tran tq2f when v(q2)='vdd/2' fall=1 td=105n
.meas tran tp2f when v(p2)='vdd/2' fall=1 td=105n
.meas tran tp1r when v(p1)='vdd/2' rise=1 td=105n
.meas tran tq1r when v(q1)='vdd/2' rise=1 td=105n
.meas tran tq1f when v(q1)='vdd/2' fall=1 td=105n
.meas tran tp1f when v(p1)='vdd/2' fall=1 td=105n
.meas tran tp2r when v(p2)='vdd/2' rise=1 td=105n
.meas tran tq2r when v(q2)='vdd/2' rise=1 td=105n
.meas tran latency_ns param='(tq2f-tck)*1e9'
.meas tran q2p2_rise_ns param='(tp2f-tq2f)*1e9'
.meas tran p2p1_rise_ns param='(tp1r-tp2f)*1e9'
.meas tran p1q1_rise_ns param='(tq1r-tp1r)*1e9'
.meas tran q1p1_fall_ns param='(tp1f-tq1f)*1e9'
.meas tran p1p2_fall_ns param='(tp2r-tp1f)*1e9'
.meas tran p2q2_fall_ns param='(tq2r-tp2r)*1e9'
.meas tran isup_ua avg i(VSUP) from=110n to=160n
.meas tran ibias_ua avg i(VSUP) from=1n to=9n
.end
