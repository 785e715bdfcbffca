Clock generator stages too slow
===============================

The first cut of td_nonoverlap gave 5.5 to 7.1 ns between successive phase edges at tt, so each gate phase was
on for only about 11 ns of the 25 ns half period. The delay of a current-starved stage was set less by its
13.5 fF timing capacitor than by the Schmitt input and the junctions of the starving devices, charged by about
2.5 uA.

The starving devices now carry about four times the diode current (twice the width at half the length), and
the timing capacitor is 6 fF. A stage takes 1.9 ns at ff_cold, 2.3 to 3.8 ns at tt and 3.3 to 5.6 ns at
ss_cold (block bench nonoverlap_tran.sp, schematic). The bias branch draws 10.6 uA at ff_cold.

Dead time at ss_cold
--------------------

The plan's target for td_nonoverlap is a longest phase interval of 5 ns or less at ss_cold with every interval
1.5 ns or more at ff_cold. The block as built reads 5.61 ns at ss_cold and 1.87 ns at ff_cold, so a uniform
speed-up of 11 % would meet both. Four changes were tried, each in `signoff sim benches/blocks/blocks.toml
nonoverlap_tran --corner C` on the schematic at the four corners (2026-12-25, commit 7e92a44 with the one
change applied):

=========================================  ===================  ===================  =====================
change                                     longest, ss_cold     shortest, ff_cold    supply current, tt
=========================================  ===================  ===================  =====================
as built                                   5.609 ns             1.865 ns             22.8 uA
timing capacitor 3 fF in place of 6 fF     5.304 ns             1.748 ns             22.5 uA
timing capacitor 4 fF                      5.407 ns             1.788 ns             22.6 uA
starving PMOS 11 um in place of 8 um       6.204 ns             1.988 ns             23.3 uA
starving NMOS 2.75 um in place of 2 um     5.580 ns             1.531 ns             22.7 uA
=========================================  ===================  ===================  =====================

The three longest intervals (q1 to p1, p1 to p2 and p2 to q2, 4.3 to 5.6 ns at ss_cold) follow the falling CK
edge, and neither the timing capacitor nor the starving devices set them: a smaller capacitor moved them by
0.3 ns, a wider starving NMOS shortened only the intervals after the rising edge (3.30 to 2.66 ns) and took the
ff_cold minimum to 1.53 ns, and a wider starving PMOS made every interval longer through its drain capacitance.
The bias current varies by a factor of two over the corners (5.4 uA at ss_cold, 10.6 uA at ff_cold), which
sets the ratio of about 3 between the slowest and the fastest stage. A bias with less spread over the corners is
the remaining way, and the target stays on the pending list. The gap row, which binds the phases, is met at
every corner, and the model counts the dead time that the block has.
