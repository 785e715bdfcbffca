Level shifter too slow at ss_cold
=================================

The first cut of td_lshift delayed GB by 1.56 ns at ss_cold, against the 1.5 ns target. Four thin-oxide stages
ran ahead of the cross-coupled pairs, two of them only to match the segment b path, and the pairs (4 um NMOS,
0.6 um PMOS) pulled up slowly.

The pairs are now driven from one and two stages and are 1.5 to 3 times wider. GB takes 1.23 ns at ss_cold
(block bench lshift_tran.sp, schematic, VH = 2.16 V).

MIM capacitors from the thin-oxide inputs onto the pair nodes were tried to speed up the slow pull-up. They made
GB slower (1.62 ns), because the input drivers carried the extra load, and were removed.
