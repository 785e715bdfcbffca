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
     - 0.914 V
     - 0.731 V
     - 0.900 V
     - 0.727 V
   * - td_por, por_ramp
     - release on the 1 us ramp, 0.7 to 1.0 V
     - 0.916 V
     - 0.814 V
     - 0.984 V
     - 0.709 V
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
1 us ramp once VIN passed about 0.26 V. It was mended (doc/failures/por_fast_hot.rst) and the figures above
are those of the mended block, which also meets its window at the four corners (0.769 to 0.895 V on the slow
ramp). The mended block releases lower at the slow extremes, so td_clamp's drop at the release grew: 563 mV at
ff_cold_slowrc (release 0.734 V) and 262 mV at the ss_cold corner (release 0.911 V), against 150 mV. That
target is listed as pending. The clamp's start-up duty is judged in the whole circuit by the ramp bench's
rows. td_nonoverlap's longest phase interval is 5.30 ns at ss_cold_typ, and 5.61 ns at the ss_cold corner
itself, against its 5 ns target. The gap row, the binding figure of the phases, is met with margin, and
the miss is listed as pending.

The clamp and POR benches were run with the mended td_por. The first-crossing release measures of por_ramp
and clamp_tran fired at ff_hot_typ while VIN was a few tens of mV, where RST_N sits near VIN/2 whatever its
state, so both benches now also search from VIN = 0.2 V (clamp_tran only from there).
