Gap bench operating point
=========================

The gap bench starts td_nonoverlap, both drivers and level shifters, td_switches, td_caps and td_wellpump in
the steady state of phase 2 (ck low), with the top plates, VOUT, NW and the well pump's flying nodes set by
.ic. Every enable latch of td_driver and td_lshift is set by .ic as well, so the operating point is solved
with each latch at its state and released at the first time point. With both enables on, the state is the
same in either phase:

==================  ============================  =====================  ===========
instance            latch                         node at VIN            node at 0 V
==================  ============================  =====================  ===========
xdrive1, xdrive2    main enable                   em                     emb
xdrive1, xdrive2    full-width enable             ef                     efb
xdrive1, xdrive2    pull-down enable              emfd                   emfbd
xshift1, xshift2    full-width enable             ef                     efb
==================  ============================  =====================  ===========

These nodes keep their names in the merged extracted netlist of td_lshift. ngspice only warns about an .ic
on a node that does not exist, so the deck saves each latch node and reads it back after the run, and a
missing one is an ngspice error that voids the run. Both the warning and the error void a run in signoff
(a trial with a made-up node, tt, two samples). The deck has no shunt option, and its window is unchanged
(0.15 us, the first 50 ns skipped, four phase changes judged).

No other node of the bench has two DC solutions at that state. The level shifters' pairs are driven from
their inputs, the Schmitt stages of td_nonoverlap sit at a rail, and the cross-coupled pairs of td_switches
and td_wellpump are set by the .ic of their nodes.

Cause
-----

In the CI run at 28cf018, sample 8 at ss_hot found no operating point on the extracted core. Rerun without
the shunt, it fails the same way: dynamic and true gmin stepping and source stepping fail, and the transient
operating point stops with a time step too small at vin. At the .ic state, xdrive1's pull-down enable latch (IN low) and the enable latches of xdrive2
and xshift2 (IN high) are closed, and nothing but the solver decides which way each one falls.

The deck then added 1 fF from every node to ground (cshunt). Sample 8 ran, but only through source stepping,
and with xdrive1's pull-down enable latch in the wrong state (emfd at 0 V). Over the 120 samples with the
shunt, seven needed source stepping and five started with at least one latch wrong, among them sample 16
at ss_hot with the full-width enables of xdrive2 and xshift2 off. The shunt also loads the starved
inner nodes of td_nonoverlap, and raised the mean gap by 0.15 to 0.25 ns (table below).

What was tried
--------------

Sample 8 at ss_hot was rerun outside signoff, with plain ngspice on a copy of its run deck without the shunt
(seed 8, extracted core). An .ic on any one group of latches (xdrive1's pull-down
enable, xdrive2's enables, xshift1's or xshift2's full-width enable) let it converge through dynamic gmin
stepping. So did an .ic on one node of td_nonoverlap at its own DC value (d0 at 0 V) and one on the phases
P1 and P2. The failure of that sample is therefore a fragile path of the solver as much as a latch, and no
one node is its cure. Holding every latch removes the wrong starts, which is what moves a figure, and the
120 runs below show that every sample now finds its operating point.

Three samples at tt (17, 18 and 19) still reach it through source stepping after gmin stepping fails.
Nodesets on the phases, on the switch gates and plates, on the well pump's timer nodes, or itl1=300 each
made sample 17 converge through gmin stepping. Each deck so far has sent different samples to source
stepping (6, 8, 16 and 26 at ss_hot, 8 and 29 at tt and 28 at ff_cold with the shunt), so a line that
rescues one sample gives no assurance for the others, and none was kept. A change to any block that the bench simulates must be followed by the 120 samples.

Figures
-------

gap_ns over 30 mismatch samples at each corner, with td_switches, td_wellpump and td_lshift extracted and the
other blocks schematic. CPU is the user time of the whole signoff sim command, one ngspice run at a time on
one core.

=========  ======================  ========  ==========  ===========  ======  ==================
corner     deck                    mean, ns  sigma, ns   mean less    CPU s   operating point
                                                         3 sigma, ns
=========  ======================  ========  ==========  ===========  ======  ==================
ss_hot     1 fF shunt (before)     2.054     0.125       1.679        364     4 by source stepping, 2 with wrong latches
ss_hot     latches held (after)    1.869     0.115       1.525        347     30 by gmin stepping
tt         1 fF shunt (before)     1.942     0.129       1.555        384     2 by source stepping, 2 with wrong latches
tt         latches held (after)    1.792     0.121       1.429        414     27 by gmin stepping, 3 by source stepping
ss_cold    1 fF shunt (before)     2.940     0.249       2.192        388     30 by gmin stepping
ss_cold    latches held (after)    2.689     0.242       1.964        398     30 by gmin stepping
ff_cold    1 fF shunt (before)     1.647     0.101       1.344        426     1 by source stepping, 1 with wrong latches
ff_cold    latches held (after)    1.496     0.097       1.207        419     30 by gmin stepping
=========  ======================  ========  ==========  ===========  ======  ==================

Every run of both decks ran to 150 ns. The least sample is sample 29 at every corner, and the row (0.5 ns
least, mean less three sigma) is met with at least 0.7 ns to spare, at ff_cold.

Runs
----

``signoff sim signoff/tensiondoubler.toml gap --corner CORNER --samples 30 -j 1`` under taskset on one core,
2026-12-24. The shunted deck ran at commit f2768bc (ss_hot in the work tree, the other corners in a clean
export of the same commit) and the new deck at commit d70ef9e, each after ``make build``.
