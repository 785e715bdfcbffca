Clock generator stages too slow
===============================

The first cut of td_nonoverlap gave 5.5 to 7.1 ns between successive phase edges at tt, so each gate phase was
on for only about 11 ns of the 25 ns half period. The delay of a current-starved stage was set less by its
13.5 fF timing capacitor than by the Schmitt input and the junctions of the starving devices, charged by about
2.5 uA.

The starving devices now carry about four times the diode current (twice the width at half the length), and
the timing capacitor is 6 fF. A stage takes 1.9 ns at ff_cold, 2.3 to 3.8 ns at tt and 3.3 to 5.6 ns at
ss_cold (block bench nonoverlap_tran.sp, schematic). The bias branch draws 10.6 uA at ff_cold.
