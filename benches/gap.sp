tensiondoubler gap: phase timing at 20 MHz at the switch drive nodes, one mismatch sample
.param vdd=1.2 iload=1m

* supply through 0.5 ohm, clock through 200 ohm
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vclock clocksource 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclock clocksource ck 200

* phase generator, drivers and shifters with both enables on
xphase ck vin p1 p2 q1 q2 vin 0 td_nonoverlap
xdrive1 p1 vin vin b1 vin 0 td_driver
xdrive2 p2 vin vin b2 vin 0 td_driver
xshift1 q1 vin g1a g1b vout vin 0 td_lshift
xshift2 q2 vin g2a g2b vout vin 0 td_lshift

* power stage and well pump, loaded as in operation
xswitch vin v1 v2 vout nw g1a g1b g2a g2b 0 td_switches
xcap v1 b1 v2 b2 vout 0 td_caps
xwell p1 p2 nw vin 0 td_wellpump
bload vout 0 i=iload*min(1, max(v(vout), 0)/0.2)

* start from the steady state of phase 2 (ck low)
.ic v(vout)={2*vdd-0.15} v(nw)={2*vdd} v(v1)={vdd} v(v2)={2*vdd-0.15} v(xwell.x1)={vdd} v(xwell.x2)={2*vdd}

* enable latches of the drivers and shifters, both enables on
* a closed latch has two DC solutions, so each one is held at its state for the operating point
.ic v(xdrive1.em)={vdd} v(xdrive1.emb)=0 v(xdrive1.ef)={vdd} v(xdrive1.efb)=0 v(xdrive1.emfd)={vdd} v(xdrive1.emfbd)=0
.ic v(xdrive2.em)={vdd} v(xdrive2.emb)=0 v(xdrive2.ef)={vdd} v(xdrive2.efb)=0 v(xdrive2.emfd)={vdd} v(xdrive2.emfbd)=0
.ic v(xshift1.ef)={vdd} v(xshift1.efb)=0 v(xshift2.ef)={vdd} v(xshift2.efb)=0

.tran 0.1n 150n
.control
set latches = ( xdrive1.em xdrive1.emb xdrive1.ef xdrive1.efb xdrive1.emfd xdrive1.emfbd )
set latches = ( $latches xdrive2.em xdrive2.emb xdrive2.ef xdrive2.efb xdrive2.emfd xdrive2.emfbd )
set latches = ( $latches xshift1.ef xshift1.efb xshift2.ef xshift2.efb )
save v(vin) v(vout) v(b1) v(b2) v(g1a) v(g1b) v(g2a) v(g2b)
foreach node $latches
  save v($node)
end
run

* ngspice ignores an .ic on a missing node with a warning, so each latch node is read back here,
* where a missing one is an error that voids the run
foreach node $latches
  let latch = v($node)
end

set wr_singlescale
set wr_vecnames
option numdgt=7
let vin = v(vin)
let vout = v(vout)
let b1 = v(b1)
let b2 = v(b2)
let g1a = v(g1a)
let g1b = v(g1b)
let g2a = v(g2a)
let g2b = v(g2b)
wrdata gap.txt vin vout b1 b2 g1a g1b g2a g2b
.endc
.end
