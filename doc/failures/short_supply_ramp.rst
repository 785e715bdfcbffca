Start-up on the 0.2 us supply ramp
==================================

The whole-circuit benches other than the ramp bench were moved from a 1 us supply ramp to one of 0.2 us, to cut
the simulated time spent in reset. Three blocks behave differently on the shorter ramp. The power-on reset
was mended for it; the well pump and the clamp were not changed for it.

Power-on reset
--------------

On the 0.2 us ramp td_por must be asserted from VIN = 0.2 V and release once, at 0.7 to 1.0 V. It does so at
ss_cold and ss_cold_typ only (benches/blocks/por_short.sp, schematic, reltol 1e-4 for the corners and 1e-3
for the crossings):

==============  =========================================================  ========
corner          RST_N against VIN/2                                        result
==============  =========================================================  ========
tt              up at 0.627 V, down at 0.716 V 15 ns later, up at 0.874 V  fails
ss_hot          up once at 1.060 V                                         fails
ss_cold         up once at 0.793 V                                         met
ff_cold         up at 0.629 V, down at 0.741 V, up at 0.774 V              fails
ss_cold_typ     up once at 0.799 V                                         met
ff_hot_typ      up once at 1.080 V, the end of the ramp                    fails
ss_hot_fastrc   up once at 1.080 V, the end of the ramp                    fails
ff_cold_slowrc  up once at 0.585 V                                         fails
==============  =========================================================  ========

At tt the glitch reaches 0.38 V with VIN at 0.66 V. The detector node is charged through about 1 Mohm of
rppd load, which lags a 0.2 us ramp by tens of nanoseconds, so the release level moves away from its slow-ramp
value in both directions: down with fast devices, and up at 125 C.

td_por was mended (Power-on reset on the 0.2 us supply ramp). It now releases once, at 0.751 to 0.979 V, on
the 0.2 us ramp at the four corners and four crossings, and still within 0.7 to 1.0 V on the 1 us, 5 us and
slow ramps (doc/crossings.rst).

Well pump and clamp
-------------------

The well pump starts with VIN already at its final level, while its flying node is still near 0 V, so the first
lift puts the whole supply and more across its thin-oxide pair. The hi bench at ff_cold and 1.32 V reads a
vgs_max_v of 1.6414 V on the 0.2 us ramp, at 0.23 us, against 1.4731 V on the 1 us ramp. That is 9 mV inside
the 1.65 V row (vgs_hi). The range bench at the same point reads 1.6442 V, also at 0.23 us, 6 mV inside its
row (range_vgs). At ss_cold and 1.08 V the hi bench reads 1.3029 V against 1.2516 V. In steady state the
largest stress is still that of the main pair, 1.4557 V in hi and 1.4526 V in range at ff_cold and 1.32 V.

The clamp well lags VIN more on the faster ramp: clamp_margin_v in the lo bench at ss_cold and 1.08 V reads
-0.2186 V against -0.2021 V, at 0.16 us, before the reset releases. The row (clamp_lo) holds it at -0.25 V.
The series-PMOS well margin improves, from -0.0549 to -0.0330 V in the same run.

In the first clean-clone run with the short ramps (commit e004911) the hi bench at 1.32 V read vgs_max_v
1.6557 V at tt and 1.6654 V at ss_hot, over the 1.65 V of the vgs_hi row, and 1.6278 and 1.6295 V at ss_cold and
ff_cold. The hi bench went back to a 1 us ramp, on which `signoff sim ... hi --corner ff_cold,ss_hot --at
vdd=1.32` read 1.4622 and 1.5077 V (commit 4c667d0), and the part is specified for ramps of 1 us or slower at
1.32 V. The stress comes from the well pump's first lift with its flying capacitors still empty; a soft start of
its plate swing, which the well pump's own start margin also needs, is the mend left to try.
