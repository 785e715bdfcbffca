Crossings
=========

The four sign-off corners pair slow devices with the low supply and fast devices with the high supply and the
cold end, and every extreme takes the lower MIM capacitance. The specification's ranges allow other
combinations, so each block's shortest bench was run once, outside CI, at four crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VIN
     - Temperature
     - Resistors, MIM
   * - ss_cold_typ
     - ss
     - 1.08 V
     - -40 C
     - typical
   * - ff_hot_typ
     - ff
     - 1.08 V
     - 125 C
     - typical
   * - ss_hot_fastrc
     - ss
     - 1.08 V
     - 125 C
     - fast (bcs)
   * - ff_cold_slowrc
     - ff
     - 1.32 V
     - -40 C
     - slow (wcs)

The crossings are defined in benches/blocks/crossings.toml, and every figure below comes from
`signoff sim benches/blocks/crossings.toml BENCH --corner CROSSING` on 2026-12-24 at reltol 1e-3. The drawn
blocks (td_switches, td_wellpump, td_lshift) ran on their extracted layouts, td_switches with its wiring
resistance, and the other blocks on their schematics. td_caps has no bench of its own: its spread is the MIM
corner, which every other bench takes.

Results
-------

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure, target
     - ss_cold_typ
     - ff_hot_typ
     - ss_hot_fastrc
     - ff_cold_slowrc
   * - td_switches, switches_row
     - largest on-resistance, 22 ohm max
     - 15.6 ohm
     - 14.9 ohm
     - 20.4 ohm
     - 9.1 ohm
   * - td_lshift, lshift_row
     - largest delay into 90 and 780 fF, 1.5 ns max
     - 1.29 ns
     - 1.01 ns
     - 1.45 ns
     - 0.60 ns
   * - td_wellpump, wellpump_row
     - 2 VIN less NW after 16 periods, 50 mV max
     - 27.0 mV
     - 24.6 mV
     - 27.6 mV
     - 28.8 mV
   * - td_driver, driver_ron
     - pull-up and pull-down at full width, 22 ohm max
     - 18.8, 13.5 ohm
     - 14.3, 15.2 ohm
     - 21.6, 17.0 ohm
     - 9.8, 8.8 ohm
   * - td_nonoverlap, nonoverlap_tran
     - shortest interval, 1.5 ns min
     - 3.15 ns
     - 2.15 ns
     - 2.46 ns
     - 2.18 ns
   * - td_nonoverlap, nonoverlap_tran
     - longest of the six phase intervals, 5 ns max
     - 5.30 ns
     - 3.45 ns
     - 4.18 ns
     - 3.40 ns
   * - td_por, por_ramp
     - release on the slow ramp, 0.7 to 1.0 V
     - 0.915 V
     - 0.719 V
     - 0.897 V
     - 0.727 V
   * - td_por, por_ramp
     - release on the 1 us ramp, 0.7 to 1.0 V
     - 0.934 V
     - 0.796 V
     - 0.988 V
     - 0.707 V
   * - td_por, por_short
     - release on the 0.2 us ramp, once, 0.7 to 1.0 V
     - 0.935 V
     - 0.979 V
     - 0.971 V
     - 0.751 V
   * - td_por, por_ramp
     - fall-back on the slow ramp, 0.45 V min
     - 0.731 V
     - 0.567 V
     - 0.694 V
     - 0.584 V
   * - td_por, por_ramp
     - supply current, 3 uA max
     - 1.73 uA
     - 2.04 uA
     - 2.27 uA
     - 1.69 uA
   * - td_clamp, clamp_tran
     - VOUT below VIN at 1 mA at the reset release, 150 mV max
     - 98.6 mV
     - 59.4 mV
     - 57.0 mV
     - 563 mV
   * - range_ctrl, logic_cells
     - outputs that differ from the expected ones, 0 max
     - 0
     - 0
     - 0
     - 0

td_por first failed at ff_hot_typ: it released at 0.613 V on the slow ramp and never asserted the reset on the
1 us ramp once VIN passed about 0.26 V. It was mended (doc/failures/por_fast_hot.rst), and mended again for the
0.2 us ramp as described below. The block as first mended also met its window at the four corners (0.769 to
0.895 V on the slow ramp). The mended block releases lower at the slow extremes, so td_clamp's drop at the release grew: 563 mV at
ff_cold_slowrc (release 0.734 V) and 262 mV at the ss_cold corner (release 0.911 V), against 150 mV. That
target is listed as pending. The clamp's start-up duty is judged in the whole circuit by the ramp bench's
rows. td_nonoverlap's longest phase interval is 5.30 ns at ss_cold_typ, and 5.61 ns at the ss_cold corner
itself, against its 5 ns target. The gap row, the binding figure of the phases, is met with margin, and
the miss is listed as pending.

The clamp and POR benches were run with the mended td_por. The first-crossing release measures of por_ramp
and clamp_tran fired at ff_hot_typ while VIN was a few tens of mV, where RST_N sits near VIN/2 whatever its
state, so both benches now also search from VIN = 0.2 V (clamp_tran only from there).

The whole-circuit benches other than the ramp bench ramp the supply in 0.2 us, and td_por was run on that ramp
as well (por_short.sp, which reads RST_N against VIN/2 from VIN = 0.2 V). As first run it released once within
its window only at ss_cold_typ and at the ss_cold corner. It was mended (doc/failures/por_short_ramp.rst), and the
td_por rows above are those of the mended block. The figures before and after, at the four corners (reltol 1e-4)
and the four crossings (reltol 1e-3), with the 1 us and 5 us figures searched from VIN = 0.2 V:

==============  =====================  ========  ========  =========  ==========  =========  =========
Point           0.2 us before          0.2 us    1 us      5 us       slow ramp   fall-back  current
==============  =====================  ========  ========  =========  ==========  =========  =========
tt              0.627 V, twice more    0.834 V   0.822 to  0.825 to   0.803 to    0.641 to   1.79 uA
                                                 0.835 V   0.831 V    0.802 V     0.638 V
ss_cold         0.793 V                0.927 V   0.899 to  0.920 to   0.895 to    0.718 to   1.52 uA
                                                 0.910 V   0.930 V    0.896 V     0.713 V
ss_hot          1.060 V                0.879 V   0.861 to  0.831 to   0.804 to    0.625 to   1.65 uA
                                                 0.867 V   0.835 V    0.802 V     0.622 V
ff_cold         0.629 V, twice more    0.789 V   0.800 to  0.795 to   0.769 V     0.619 to   2.26 uA
                                                 0.812 V   0.801 V                0.617 V
ss_cold_typ     0.799 V                0.935 V   0.916 to  0.937 to   0.914 to    0.735 to   1.73 uA
                                                 0.934 V   0.946 V    0.915 V     0.731 V
ff_hot_typ      1.080 V                0.979 V   0.814 to  0.755 to   0.731 to    0.575 to   2.04 uA
                                                 0.796 V   0.746 V    0.719 V     0.567 V
ss_hot_fastrc   1.080 V                0.971 V   0.984 to  0.927 to   0.900 to    0.697 to   2.27 uA
                                                 0.988 V   0.928 V    0.897 V     0.694 V
ff_cold_slowrc  0.585 V                0.751 V   0.709 to  0.727 to   0.727 V     0.587 to   1.69 uA
                                                 0.707 V   0.738 V                0.584 V
==============  =====================  ========  ========  =========  ==========  =========  =========

Every release on the 0.2 us ramp is now a single one, and the current did not change. The thinnest margins are
ff_cold_slowrc (0.707 V) and ss_hot_fastrc (0.988 V) on the 1 us ramp, as before the change, and ff_hot_typ
(0.979 V) on the 0.2 us ramp. The slow-ramp output edges are slower than before (6.2 to 20 ns rise, 20 to 48 ns
fall), as described in the note. td_clamp's drop at the release and clamp_startup depend on the release level
and were not rerun with the mended block.

ff_hot_typ is the only point here with fast devices at 125 C, and it runs at 1.08 V with typical passives. The
0.2 us ramp was not run there at the higher supplies or with the fast corner's own passives, so the 0.2 us row
bounds the release only at the points listed (README, Start-up and range changes).
