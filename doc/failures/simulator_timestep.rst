Whole-circuit runs stopping with a time step too small
======================================================

With reltol=1e-3, and with either gear or trapezoidal integration, the whole-circuit benches stopped with
"timestep too small" at a CLK edge or at the first full-width plate edge, after 1.2 to 5.6 us of simulated time.
The node named was the supply node behind the 0.5 ohm source. Adding itl4=100, cshunt (1e-17 to 1e-15 F),
gmin=1e-10, or KLU moved the failure to another edge but did not remove it, and reltol=3e-4 failed as well.

Before the main pump starts, VOUT is near 0 V, so the level shifters have no supply and their inner nodes have
no DC path. The sign-off options are now reltol=1e-4 with gear integration and rshunt=1e12, which adds 1 pA per
volt to every node. With these, the lo bench ran past the edge where it had failed, and a full hi run at 1.08 V
completed, both at tt (schematic).

Cause, as far as it was traced
------------------------------

The logic alone shows the same stop: benches/blocks/logic_seq.sp, 51 kit cells and nothing of the analog
circuit, at tt. In these runs (ngspice 45, one thread, kit PSP models through OSDI) the stop always came 0.35
to 0.45 ns into a 1 ns CLK edge, where the clock inverters of the flip-flops cross their threshold, and the node
named was clk, even with the clock source's 200 ohm replaced by 1 mohm. Saving every node showed the
simulator stepping into the edge at 50, 100 and then 200 ps; the step after that failed, and every step cut
from it failed down to 6e-22 s. The gate capacitance of a single sg13_lv device, swept slowly, is smooth, so
the charge model itself shows no step.

Options tried on the logic bench (stop time, or the end of an 11 us run):

============================================  ===================
options                                       result
============================================  ===================
reltol=1e-3, gear                             stops at 1.77 us
reltol=1e-3, gear, itl4=100                   stops at 1.77 us
reltol=1e-3, gear, maxord=3                   stops at 1.77 us
reltol=1e-3, gear, maxord=1                   stops at 1.95 us
reltol=1e-3, gear, chgtol=1e-12               stops at 2.60 us
reltol=1e-3, gear, trtol=1                    stops at 6.87 us
reltol=1e-3, gear, abstol=1e-9, vntol=1e-4    stops at 0.32 us
reltol=1e-3, gear, abstol=1e-13, vntol=1e-7   stops at 0.32 us
reltol=1e-3, trap                             stops at 0.92 us
reltol=5e-4, gear                             stops at 0.37 us
reltol=1e-4, gear                             stops at 7.20 us
reltol=1e-4, gear, rshunt=1e12                past 9.8 us when stopped
reltol=1e-4, gear, itl4=1000                  past 9.7 us when stopped
reltol=1e-4, gear, abstol=1e-10, vntol=1e-5   ends at 11 us
============================================  ===================

With the clock driven through 1 mohm, reltol=1e-3 with bypass=0 stopped where it had stopped without it,
and so did trtol=3. reltol=1e-3 with chgtol=1e-16 or with tmax=0.1 ns passed the first stops, but ran more
slowly than reltol=1e-4.

So no option set tried is proved free of the stop; reltol=1e-4 with gear makes it rare. The stops are a
simulator failure, not a circuit one: the same circuit runs on with tighter tolerances.

Cost
----

In a 1.5 us hi run at tt and 1.2 V (the supply ramp and reset), the whole circuit solves 4549 equations, and
85 % of the time goes to evaluating the devices: 8.7 ms a Newton iteration and about 37,000 iterations a
simulated microsecond at reltol=1e-4 with tmax 0.2 ns. reltol=1e-3 took 0.4 times as long, and reltol=1e-3
with tmax 1 ns 0.12 times as long, but both stopped as above. That reset phase costs about 6 CPU minutes a simulated
microsecond at the sign-off options. Once the pump runs it costs more: in the CI run of 2026-12-23, with 8 to 12
runs sharing 8 cores, a 6 us hi run took 80 to 100 minutes. The plan's CI budget assumed 18 CPU seconds a
microsecond.

In the CI run of 2026-12-23 the sign-off options still stopped four of the twelve hi runs: at 1.32 V at tt
(4.28 us, where a run of the previous design had stopped too), ss_cold (4.91 us) and ff_cold (3.98 us), and at
1.2 V at ff_cold (1.03 us), each at the supply node behind the 0.5 ohm source. The runs are repeatable, so these
stops will recur until the circuit or the options change. A decoupling capacitor of 50 pF on VIN, tried in the
gap bench at tt, left the number of time points unchanged (15,281 against 15,292 in 0.6 us), so supply bounce
does not set the step count.

Second search, on the hi bench and the gap bench alone
------------------------------------------------------

With ``set ngdebug``, the stop shows as a node voltage that has become NaN (vin in the gap bench, clk in the
logic bench): the step that fails lands across a switching event, its Newton iterations diverge, and every
shorter step after it starts from the NaN and fails too. The size of the step into an event decides it, not
the tolerance: in the gap bench (no logic, 300 ns, tt) reltol=1e-3 with a 0.1 ns maximum step ran to the end,
while with a 1 ns maximum step it stopped at 53 ns, and so did reltol=1e-4 (at 153 ns). A shunt capacitance of
1 fF or 10 fF on every node (cshunt) let four or seventeen flip-flops alone run 11 us at reltol=1e-3 and 1 ns,
but the gap bench still stopped at 30 to 100 ns with it, and the logic bench at 0.27 us. KLU in place of the
default solver ran the gap bench to the end at 1 ns but stopped the logic bench.

The hi bench at tt and 1.08 V, 6 us, one run to a core, from 2026-12-23:

=============================================  ==========  ==========  =========  =========  ========
options (gear, rshunt=1e12)                    run         time points  vout_v     ripple_mv  eff_pct
=============================================  ==========  ==========  =========  =========  ========
reltol=1e-4, maximum step 0.2 ns (sign-off)    80 min      95,664      1.99293    31.64      79.01
reltol=3e-4, maximum step 0.2 ns               59 min      69,335      1.99311    31.59      79.02
reltol=1e-3, maximum step 0.1 ns               49 min      73,639      1.99267    31.92      78.94
reltol=1e-3, maximum step 0.2 ns               stopped at 2.55 us
=============================================  ==========  ==========  =========  =========  ========

reltol=1e-3 with a 0.1 ns maximum step agrees with the sign-off options of that time to 0.3 mV and 0.1 % and
takes 0.6 times as long. With the logic as transistors that was still about 15 CPU hours for the 25 runs.

Step control with the mixed-signal logic
----------------------------------------

With the logic simulated in Icarus behind kit buffers (d_cosim), the logic's 768 transistors leave the
matrix, and the CLK-edge stops traced above no longer arise in the whole circuit. The options were chosen
again against a reference run at reltol=1e-4 with a 0.1 ns maximum step, on the hi bench (tt, 1.08 V, 6 us,
start-up clamp in place) and the gap bench (tt, nominal sample). Each run had one core of an 8-core machine
that carried five to eight runs at once (2026-12-23, schematic). The tolerances were set well inside every
row's margin: 2 mV on vout_v and ripple_mv, 0.2 % on eff_pct, 10 mV on margins and stress figures, 0.05 ns on
gap_ns.

========================================  =========  ==========  =========  =========  ========  ==========  ===============
options (gear, rshunt=1e12, xtrtol=7)     CPU s      CPU s/us    vout_v     ripple_mv  eff_pct   vgs_max_v   well_margin_v
========================================  =========  ==========  =========  =========  ========  ==========  ===============
reltol=1e-4, maximum step 0.1 ns (ref.)   1220       203         1.99350    24.88      79.516    1.2913      -0.0241
reltol=1e-3, maximum step 0.1 ns          675        113         1.99340    24.93      79.475    1.2912      -0.0263
reltol=1e-3, maximum step 0.2 ns          581        97          1.99400    24.73      79.521    1.2916      -0.0263
========================================  =========  ==========  =========  =========  ========  ==========  ===============

=========================================  ==========  ==========  ========
gap bench, tt, nominal sample              length      CPU s       gap_ns
=========================================  ==========  ==========  ========
reltol=1e-4, maximum step 0.1 ns (ref.)    0.3 us      67          1.6290
reltol=1e-3, maximum step 0.1 ns           0.3 us      38          1.6151
reltol=1e-3, maximum step 0.1 ns           0.2 us      26          1.6151
reltol=1e-3, maximum step 0.1 ns           0.15 us     18          1.6116
reltol=1e-3, maximum step 0.2 ns           0.3 us      33          1.5740
=========================================  ==========  ==========  ========

At tt the 0.2 ns limit was the cheapest setting within the tolerances, but at ff_cold it stopped with a time
step too small in three benches: hi at 1.32 V at 3.33 us (the 1 : 10 periods, a segment a gate turning off while
its plate rose), lo at 1.32 V at 0.93 us (just after the reset release), and ramp at 5.26 us. Each stop was
repeatable, and the log showed the kit's r3_cmc resistors of td_por passing their voltage limits during the
failed iterations, as in the stops traced above. The idle command's deck of the logic alone, as kit-cell
transistors, also stopped at tt with the 0.2 ns limit. The hi bench at ff_cold and 1.32 V ran to the end with the
0.1 ns limit (vout_v 2.4752 V, ripple_mv 29.8, vgs_max_v 1.525 V). Every whole-circuit bench, the gap bench
and both logic benches therefore run at reltol=1e-3 with a 0.1 ns maximum step. The one exception is the
whole-circuit deck of the idle bench, which runs at tt alone and ran to the end there at 0.2 ns (iin 28.83 uA
against 28.89 uA at 0.1 ns).

The gap bench was shortened to 0.15 us (50 ns to settle, then two periods). At tt it gave 1.6116 ns against
1.6151 ns with 0.2 us and 100 ns to settle, and 1.6151 ns with 0.3 us; at ff_cold 1.3923 ns against 1.3888 ns
with 0.2 us (nominal sample, reltol=1e-3, 0.1 ns). A sample costs 18 CPU s against 26 s and 38 s. A lo run (tt, 1.08 V, 12 us) with the 0.2 ns limit took 568 CPU s, 47 s a simulated microsecond,
because the pump switches at 2 MHz once the start-up sequence has ended.

Cost in CI
----------

The first .ci/run with every whole-circuit row judged (clean clone, empty HOME, 8 cores, 2026-12-24, commit
bb883df) took 3825 s, with 27,655 CPU s of user time, and ended in SIGNOFF OPEN with every built row met. Each
run had one core, and its time below is the time from its deck being written to its waveform being written.

==================================  =========  ============  =====================
bench                               length     s a run       s a simulated us
==================================  =========  ============  =====================
hi (12 runs)                        6 us       749 to 908    125 to 151
lo (8 runs)                         12 us      822 to 1118   68 to 93
ramp (4 runs)                       10 us      925 to 1023   93 to 102
idle, whole circuit, 0.1 ns         12 us      888           74
idle, logic as kit cells            7 us       768           110
logic_cells (4 runs)                5.7 us     617 to 665    108 to 117
gap (120 samples)                   0.15 us    17 a sample
==================================  =========  ============  =====================

The signoff run submits its runs in the order of the specification's rows, so the idle bench starts after the
gap samples and ended the run about 15 minutes after them. The lo and idle runs were then cut to 11 us with a
two-period window, and the idle bench's whole-circuit deck, which runs at tt alone, went to a 0.2 ns limit.
Read from the waveforms of that run, the lo window at 11 us drifts by 0.64 mV at most between its halves (ss_cold,
1.08 V), and its output moves by 0.4 mV or less against the 12 us, four-period figure.

The second .ci/run, with those cuts (clean clone, empty HOME, 8 cores, 2026-12-24, commit f98b3ca), took 3796 s
and 28,259 CPU s of user time, against 3825 s before. The lo runs ended sooner, but the tail did not move: the
idle bench's deck of the logic alone and the four logic_cells runs, all kit-cell transistors at about 110 s a
simulated microsecond, still start after the gap samples and take 11 to 13 minutes. The sign-off run is
therefore about 3 minutes over its 60-minute bound. Shortening the logic decks, or the start-up sequence they
must run through, is what is left to cut.

The start-up sequence was then halved to 16 + 16 CLK periods (design review, D2), and hi went to 4.8 us, lo and
idle to 9.4 us, the idle logic deck to 4.6 us and logic_cells to 4.1 us. The third .ci/run (clean clone, empty
HOME, 8 cores, 2026-12-24, commit 93772a5) took 3912 s and ended in SIGNOFF OPEN with every built row met. Its
runs took 30,050 s in all, summed over the run times below (each ngspice run has one core; user time was not
recorded for this run).

==================================  =========  ============  =====================
bench                               length     s a run       s a simulated us
==================================  =========  ============  =====================
hi (12 runs)                        4.8 us     759 to 971    158 to 202
lo (8 runs)                         9.4 us     906 to 1022   96 to 109
ramp (4 runs)                       10 us      1462 to 1539  146 to 154
idle, whole circuit, 0.2 ns         9.4 us     531           56
idle, logic as kit cells            4.6 us     572           124
logic_cells (4 runs)                4.1 us     500 to 514    122 to 125
gap (120 samples)                   0.15 us    18 to 37 a sample
==================================  =========  ============  =====================

The machine ran slower than in the runs above. The unchanged hi deck of commit f98b3ca (6 us, tt, 1.08 V), run
again beside the new one on the same machine just before this CI run, took 914 s against 714 s in the second
.ci/run, and the new 4.8 us deck took 777 s, 15 % less. The idle bench started at 3315 s, after the last gap
sample, and its logic deck ended the run 572 s later.


Third choice of step control
----------------------------

With the sequence halved, the run was still over its bound. While the pump switches, the step limit does not
set the cost: a gap sample at tt took 7808 Newton iterations at 0.1 ns and 7802 at 1 ns, with 2064 and 979
accepted points. So the tolerance was loosened once more and checked against a reference run at reltol=1e-4
with the 0.1 ns step limit. The hi bench (tt, 1.08 V, 4.8 us) and one
mismatch sample of the gap bench (tt, sample 1) were run on 2026-12-24 from the decks of the third .ci/run
(schematic). The tolerances are those of the first choice.

========================================  =========  =========  =========  ========  ==========  ===============
hi bench, tt, 1.08 V, 4.8 us              CPU s      vout_v     ripple_mv  eff_pct   vgs_max_v   well_margin_v
========================================  =========  =========  =========  ========  ==========  ===============
reltol=1e-4 (reference)                   1486       1.99360    24.338     79.545    1.2913      -0.0240
reltol=1e-3                               716        1.99346    24.372     79.513    1.2912      -0.0271
reltol=2e-3                               586        1.99326    24.364     79.476    1.2917      -0.0297
========================================  =========  =========  =========  ========  ==========  ===============

=========================================  ==========  ========
gap bench, tt, sample 1, 0.15 us           CPU s       gap_ns
=========================================  ==========  ========
reltol=1e-4 (reference)                    57          1.6813
reltol=1e-3                                24          1.6667
reltol=2e-3                                19          1.6457
=========================================  ==========  ========

The reltol=1e-3 row of the hi bench gives the figures of the third .ci/run. Its CPU time is that of a run with
trtol=10 beside the reltol=2e-3 run, which gave exactly the same figures as the default: with XSPICE devices in
the circuit, ngspice sets trtol to xtrtol (7) for the whole run, so trtol is not a setting these benches can
use. In the gap bench, which has no XSPICE device, trtol=10 saved 11 % and moved gap_ns by 0.017 ns.

At ff_cold, where the 0.2 ns limit had stopped, reltol=2e-3 ran to the end in every run tried: hi at 1.32 V
(4.8 us: vout_v 2.4752 V, ripple_mv 29.72, vgs_max_v 1.5255 V, well_margin_v -0.0955 V, against 2.4752 V, 29.81,
1.5253 V and -0.0894 V at reltol=1e-3), lo at 1.32 V through its first 3 us (past the point where 0.2 ns had
stopped, 0.93 us), and ramp through 10 us (well_margin_v -0.0745 V against -0.0683 V, vgs_max_v 1.3176 V against
1.3135 V). logic_cells ran to the end at the four corners with no failure, and its input current moved by 2.1 %
at most. The idle bench at tt read 38.12 uA against 37.99 uA. Side by side on the same machine, reltol=2e-3 took
18 % less CPU time than reltol=1e-3 in hi at tt, 16 % in hi at ff_cold, 21 % in lo and 8 % in ramp; the kit-cell
logic decks, which spend most of their steps at the 0.1 ns limit, gained nothing.

A 1 ns limit in the idle bench's whole-circuit deck stopped at 0.98 us at tt, just after the reset release, so
that deck keeps 0.2 ns. The idle bench's logic deck was cut to 3.8 us, where its ck is divided from 2.7 us on:
its current over the last two periods read 8.7808 uA against 8.7802 uA at 4.6 us.

The fourth .ci/run, at reltol=2e-3 with the idle logic deck at 3.8 us (clean clone, empty HOME, 8 cores,
2026-12-24, commit 094bfb2), took 2978 s and 22,660 CPU s of user time, and ended in SIGNOFF OPEN with every
built row met. No run stopped.

==================================  =========  ============  =====================
bench                               length     s a run       s a simulated us
==================================  =========  ============  =====================
hi (12 runs)                        4.8 us     612 to 693    128 to 144
lo (8 runs)                         9.4 us     767 to 884    82 to 94
ramp (4 runs)                       10 us      989 to 1091   99 to 109
idle, whole circuit, 0.2 ns         9.4 us     407           43
idle, logic as kit cells            3.8 us     397           104
logic_cells (4 runs)                4.1 us     419 to 427    102 to 104
gap (120 samples)                   0.15 us    13 to 23 a sample
==================================  =========  ============  =====================

The machine ran faster than in the third run: the ramp runs, which the tolerance change sped by about 8 %, took
about 30 % less time. The idle bench started at 2534 s and ended the run 408 s later. The run is within its
60-minute bound by about 10 minutes, and not within the 30 minutes that CI aims at.

Extracted core in CI
--------------------

With td_switches, td_wellpump and td_lshift simulated from their extracted layouts, the CI run at 28cf018
took 4755 s. Each hi run took 646 to 881 s, each lo run 873 to 1024 s and each ramp run about 1350 s or more.
Magic writes one device a drawn finger, which doubled the PSP instances of a run, so the benches take the
netlists with parallel fingers merged (hi at tt: 11 minutes against 29 with Magic's own netlist, on a loaded
machine). One gap sample (ss_hot, sample 8) found no operating point at the bench's .ic state: gmin and source
stepping failed, and the transient operating point stopped with a time step too small. The enable latches of
td_driver and td_lshift are closed at that state and were left to the solver. A shunt of 1 fF on every node
let the sample run but loaded the starved stages of td_nonoverlap and moved the gap, so the gap deck has no
shunt option and holds each latch at its state instead. All 120 samples then find their operating point
and run to the end (Gap bench operating point).

Cost table
----------

The sign-off run is held to about 250 simulated microseconds of transistor-level simulation with the model's
block runs (about 240 without them), counted from the decks, with CPU seconds recorded beside them because the machines differ by about 30 %. Three changes brought
the whole-circuit decks down to it. Every whole-circuit deck but the ramp bench ramps the supply in 0.2 us
in place of 1 us, so the reset releases about 0.7 us sooner. range_ctrl runs the full width at the clk rate
for 5 periods after the clamp opens, whatever RANGE says, so the low range starts near its own level rather
than rising from VIN at 2 MHz. Every window is no longer than the settled rule needs: hi measures its last
10 periods in place of 20, and range reads its low-range level over the one period before RANGE rises.

===================================  ====  ===============  ==============  ==============================================
bench                                runs  simulated, each  simulated, all  CPU s a run, measured
===================================  ====  ===============  ==============  ==============================================
hi                                   12    4.3 us           51.6 us         347 (ss_cold, 1.08 V), 412 (ff_cold, 1.32 V) at 3.5 us
lo                                   8     5.5 us           44 us           375 (ss_cold, 1.08 V), 331 (ff_cold, 1.32 V)
ramp                                 4     10 us            40 us           about 1350 in CI at 28cf018, not run here
range                                4     5.2 us           20.8 us         417 (ss_cold, 1.08 V), 415 (ff_cold, 1.32 V)
transients, steps in RANGE high      2     7.0 us           14 us           885, 933 wall (ss_cold, ff_cold)
brownout, steps in RANGE low         2     10.4 us          20.8 us         917, 951 wall (ss_cold, ff_cold)
idle, whole circuit and logic cells  1     7 + 3.3 us       10.3 us         289 + 333 (tt)
logic_cells                          4     3.1 us           12.4 us         316 (tt), 305 (ss_cold)
gap                                  120   0.15 us          18 us           13 to 23 a sample in CI at 094bfb2
hi at 1.2 V, logic cells             4     2.3 us           9.2 us          518 wall (tt, 2.4 us deck, shared core)
total, whole circuit and logic                              241.1 us
model block runs, hi at 1.08 V       4     0.63 us          2.5 us          38 to 44 a set
model bench, 1.08 and 1.2 V          8     0.63 us          5.0 us          38 to 44 a set
planted model fault, 1.08 V          4     0.63 us          2.5 us          the same
total                                                       251.1 us
===================================  ====  ===============  ==============  ==============================================

The measured runs had one core each of an 8-core machine that carried other runs, on 2026-12-24, with
td_switches, td_wellpump and td_lshift from their merged extracted netlists and the other blocks from their
schematics. CPU seconds are user time, except the hi and lo references at ss_cold and the idle decks, which
are timed from the deck being written to the waveform being written, as in the CI tables above. Before the cuts the same count came to about 252 us without the transients and the hi bench's
logic runs.

Each cut was compared with a reference run of the deck before the cuts, with every block in the same state,
on the same machine. The tolerances are those of the step-control choices above: 2 mV on vout_v and
ripple_mv, 0.2 % on eff_pct and 10 mV on margins and stress.

=====================  ============================  ========================  ========================
bench and point        figures                       reference (CPU s)         cut (CPU s)
=====================  ============================  ========================  ========================
hi, ss_cold, 1.08 V    vout_v, ripple_mv, eff_pct    1.9621, 34.150, 76.669    1.9621, 34.157, 76.666
..                     vgs_max_v, well_margin_v      1.2516, -0.0167 (404)     1.3029, -0.0167 (347)
hi, ff_cold, 1.32 V    vout_v, ripple_mv, eff_pct    2.4719, 32.499, 74.661    2.4719, 32.501, 74.661
..                     vgs_max_v, well_margin_v      1.4731, -0.0872 (521)     1.6414, -0.0872 (412)
lo, ss_cold, 1.08 V    vout_v, ripple_mv             2.0142, 20.02             2.0147, 19.51
..                     well_margin_v, clamp_margin   -0.0549, -0.2021 (534)    -0.0330, -0.2186 (375)
range, ss_cold, 1.08   vout_min_v                    1.9265                    1.9416
..                     vgs_max_v, well_margin_v      1.2522, -0.0549 (557)     1.3034, -0.0330 (417)
idle, tt               iin_ua, circuit and logic     31.83 + 8.78 (368 + 391)  31.64 + 9.18 (289 + 333)
..                     well_margin_v                 -0.0844                   -0.0610
=====================  ============================  ========================  ========================

Every output, ripple and efficiency figure is within its tolerance. The figures taken over the whole run
moved because the supply ramp is shorter, not because the run is: the well pump's thin-oxide pair and the
clamp well are stressed harder at the start, and the series-PMOS well margin improves
(doc/failures/short_supply_ramp.rst). The reference's vout_min_v in the range bench is VOUT still rising from start-up
when RANGE rose at 5 us (the low range had reached only 1.93 V). The sag after the load step, which the row
is meant to hold, is 1.9416 V in both runs (at 6.77 and 4.47 us).

The fast start leaves VOUT 7 mV below its low-range level at ss_cold and 1.08 V, and 20 mV above it at
ff_cold and 1.32 V, where the lo bench settles slowest. A 4.5 us lo run there was refused (the halves of its
window differed by 2.07 mV), so lo runs 5.5 us: there its halves differ by 0.65 mV (vout_v 2.5028 V,
ripple_mv 24.38, well_margin_v -0.0967 V, clamp_margin_v -0.1818 V). At ss_cold and 1.08 V a window ending at
4.5 us in the 5.5 us run reads within 0.3 mV of the reference.

In the idle bench the input current at no load falls for several microseconds after VOUT has settled within
the 2 mV rule: the reference's whole-circuit deck read 32.43 uA at 9 us and 31.83 uA at 9.4 us. With the fast
start the same current is reached about 2.5 us sooner, and the whole-circuit deck runs 7 us, where it reads
31.64 uA. The logic deck ends 1.15 us after its clock is divided, against 1.4 us before. It reads 0.40 uA more
than the reference, about the share of the one flip-flop that the fast start adds (18 against 17, each
clocked at 20 MHz).

The hi bench keeps a 1 us supply ramp
-------------------------------------

The first clean-clone run with the cuts (.ci/run, 8 cores, 2026-12-25, commit e004911) took 3226 s of wall
time and 20,984 CPU s of user time, and ended in SIGNOFF FAIL on two rows of the hi bench. On the 0.2 us ramp
the well pump's thin-oxide pair is stressed at the first lift: vgs_hi read 1.656 V at tt and 1.665 V at ss_hot
(1.32 V), against 1.65 V, and 1.47 V at ff_cold on the 1 us ramp before the cut. The cut also moved vgs_max_v by
far more than the 10 mV allowed to a cut, so hi went back to a 1 us ramp and a 4.3 us run, which keeps its
10-period window at the same distance from the clamp opening. The logic's kit-cell deck of the hi command
stopped with a time step too small at ff_cold (0.28 us on the 0.2 us ramp, 1.93 us on the 1 us ramp) while its
outputs carried no load. Loaded as in the logic_cells deck, it ran to the end at ff_cold outside signoff, but
in the next clean-clone run (commit 4c667d0) it stopped the same way at tt, at 1.93 us. It now follows the
logic_cells deck whole (ideal supply, reset from a source through 1 kohm, loaded outputs, no step limit), which
ran to the end at the four corners in both runs; the stop itself was not traced. The other decks keep the 0.2 us
ramp, whose stress read 1.630 V in the range bench at 1.32 V.

Time from each deck being written to its waveform being written in that run:

==================================  =========  ============
bench                               runs       s a run
==================================  =========  ============
hi, 0.2 us ramp, 3.5 us             12         387 to 537
lo                                  8          400 to 481
ramp                                4          912 to 1010
range                               4          534 to 573
transients                          2          1416 to 1443
idle, both decks                    1          403
logic_cells                         4          338 to 363
gap                                 120        9 to 18 a sample
==================================  =========  ============

The two transients runs started about 29 minutes into the run, after the locked rows' runs, and ended it.

The model's block runs (benches/model, six decks, 0.63 us simulated in all) took 38 to 44 CPU
s a set at each of the four corners, at 1.08 V and 1.2 V, in the model bench run by hand on 2026-12-25. The hi
command runs one set beside its whole-circuit deck at 1.08 V, and the model bench two sets a corner, so the
model adds about 500 CPU s to a sign-off run, and its planted fault about 160 more, but little wall time, as
the sets run beside longer runs.

The supply transients in two decks
----------------------------------

The next clean-clone run (.ci/run, 8 cores, 2026-12-25, commit 32b263c) ended in SIGNOFF OPEN and took 4109 s
of wall time and 24,276 CPU s of user time, while the machine also carried other simulation work: each of its
runs had about 60 % of a core for its first 13 minutes. Time from each deck being written to its waveform being
written:

==================================  =========  ============  =====================
bench                               runs       s a run       started, minutes in
==================================  =========  ============  =====================
hi, 1 us ramp, 4.3 us               12         670 to 830    0 and 12 to 14
lo                                  8          490 to 760    0 and 24
ramp                                4          1070 to 1180  24 to 26
gap                                 120        short         33 to 41
idle, both decks                    1          445           41
transients, 14.8 us                 2          1590, 1620    41
logic_cells                         4          400 to 420    41 to 43
range                               4          570 to 610    45 to 49
==================================  =========  ============  =====================

The transients runs set the tail. Split into two decks of 7.0 and 10.4 us that run side by side, each took about
15 minutes (Two decks, doc/failures/well_rail_supply_steps.rst), at the cost of 2.6 us more a corner for the
brownout deck's own start-up.

Cost in CI with the model and the logic flow
--------------------------------------------

The clean-clone run at b7fadf1 (.ci/run, 8 cores, 2026-12-25, no other work on the machine) ended in SIGNOFF
OPEN with aux_ramp its only failure, and took 3474 s of wall time for `make check` and 24,991 CPU s of user
time. Its decks came to 251.1 simulated microseconds with the model's block runs and its planted fault, and
7.2 us more in the drawn blocks' rows. Time from each deck being written to its waveform being written, and
when each bench's runs started and ended, in minutes from the start of the main configuration's spec:

==================================  =========  ============  =============  ==========
bench                               runs       s a run       first start    last end
==================================  =========  ============  =============  ==========
hi, with block runs or logic deck   12         444 to 661    0              19.5
lo                                  8          450 to 504    0              26.5
ramp                                4          991 to 1081   18.9           37.5
gap                                 120        12 to 20      25.8           33.8
idle, both decks                    1          442           33.7           41.0
brownout                            2          953 to 958    33.8           49.8
transients                          2          891 to 899    35.5           50.6
logic_cells                         4          353 to 377    35.8           46.9
range                               4          526 to 590    41.9           56.4
model                               8          29 to 35      49.6           51.2
==================================  =========  ============  =============  ==========

The range runs, which start after the logic_cells runs in the order of the rows, now end the run. The three
drawn blocks' configurations and the build took the rest of the wall time.

The next clean-clone run (commit 2788fe5, the same decks, layout script rewritten with an identical GDS) gave the
same figures, ended in SIGNOFF OPEN on aux_ramp alone, and took 2951 s of wall time for `make check` and
21,403 CPU s of user time: the same work about 15 % faster, as machines differ from run to run.

The clean-clone run at 895eaab, which changed only documents, gave the same datasheet table and ended in SIGNOFF
OPEN on aux_ramp alone. It took 3797 s of wall time for `make check` and 27,475 CPU s of user time, 28 % more CPU
time than at 2788fe5 for the same decks, and so ran over the 60 minutes. The main configuration's spec took
3687 s of it. The run at ac27052, which also prints the pending list, gave the same table and took 3559 s of
wall time and 25,913 CPU s. The bench timings of these two runs were not read.
