Level-shifter delay after extraction
====================================

With the wider series switches (780 fF on GB) the first extraction of td_lshift read 1.85 ns at ss_hot
against 1.5 ns, while the schematic read 1.38 ns. The input inverters were minimum-sized for their gate load
but also drove 13 to 19 fF of wiring on D and INB into both shifter pairs, and the pair-a nodes carried about
9 fF of wiring each. Upsizing the GB buffer alone stalled near 1.5 ns, since each thick-oxide stage costs
about 0.2 ns at ss_hot.

The input inverters and the segment b input gates were doubled, the pair-b devices enlarged, the first buffer
stage skewed to trip early on the slow pair pull-up, and the GB buffer raised to 80 and 60 um in its last
stage. Multi-finger inverters share one stub for gate and drain, and same-net gates in the pairs share a head,
which took the block's wiring from 187.6 to 156.9 fF. The row now reads 1.447 ns at ss_hot and 0.60 to 1.29 ns
at the other corners (signoff run of the td_lshift configuration, extracted layout).
