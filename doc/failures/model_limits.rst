Model of the doubler and its limits
===================================

The model (tensiondoubler/model.py) takes its parameters from six block runs at the corner and supply
(benches/model, composed by tensiondoubler/model_blocks.py), 0.63 us of small blocks in all. The output
impedance is the root-sum-square of the slow-switching limit 1 / (2 f C), with C one flying capacitor, and the
fast-switching limit (T / 2) (R_c / t_c + R_d / t_d), where R_c is the cross-coupled NMOS and the driver pull-down,
R_d the driver pull-up and the series PMOS, t_c the plate phase and t_d the gate phase. The no-load output is
2 VIN less the share of the plate swing taken by the top-plate parasitic, and the current out of VOUT is the load
plus the gate charge of the level shifters and series PMOS and the static current of td_clamp. Efficiency is the
voltage efficiency times the current efficiency (DC to DC Power Conversion, Section III).

Agreement with the transistors
------------------------------

The hi command bench runs the block runs beside the whole circuit at 1.08 V and prints err_mv, the difference
between the model's output and the same run's vout_v at 1 mA, RANGE high. Each row is one `signoff sim` of the
hi bench at 1.08 V on the extracted core, with the code of commit 5ec398c.

=========  ===========  ==============  ========
corner     vout_v       model_vout_v    err_mv
=========  ===========  ==============  ========
tt         1.9872 V     1.9871 V        0.13
ss_cold    1.9540 V     1.9599 V        5.85
ss_hot     1.9534 V     1.9549 V        1.52
ff_cold    1.9838 V     1.9827 V        1.11
=========  ===========  ==============  ========

The model bench's own figures (extracted core for the three drawn blocks, the rest schematic):

=========  ==========  ==========  ========  ===========  ==========  =========  =========
corner     vout_hi_v   vout_lo_v   rout_ohm  rout_lo_ohm  ripple_mv   eff_pct    supply
=========  ==========  ==========  ========  ===========  ==========  =========  =========
tt         1.9871 V    2.0187 V    146.0     1320                                1.08 V
tt                                                        23.5        73.3 %     1.2 V
ss_cold    1.9599 V    2.0038 V    169.9     1462                                1.08 V
ss_cold                                                   27.9        73.5 %     1.2 V
ss_hot     1.9549 V    1.9994 V    173.9     1504                                1.08 V
ss_hot                                                    24.9        72.8 %     1.2 V
ff_cold    1.9827 V    2.0076 V    148.8     1419                                1.08 V
ff_cold                                                   29.6        72.5 %     1.2 V
=========  ==========  ==========  ========  ===========  ==========  =========  =========

A set of block runs took 38 to 44 CPU seconds at each corner and supply. The output impedance at ss_hot,
173.9 ohm, is within 1.1 ohm of the 175 ohm budget of the architecture, which model_rout_hi holds.

With each flying capacitor at half its size (tests/faults/flying_cap_half.patch, applied to a copy), the model
bench at tt and 1.08 V read rout_ohm 258.6 and vout_hi_v 1.853 V, so model_rout_hi, model_rout_lo,
model_vout_hi and model_vout_lo fail. In `signoff run --only faults` the patched copy failed model_rout_hi at
every corner, with 258.7 to 294.1 ohm. That command also runs every row of the configuration on the clean copy,
which takes hours on three cores, so it was stopped before its end.

Limits
------

- The logic's own current (about 8 uA at 20 MHz) is not in the model's input current, because range_ctrl as kit
  cells only runs after its start-up sequence, several microseconds in. The model's efficiency reads high by
  about 0.3 points for it.
- The resistances are taken with 50 mV across each switch at VOUT = 2 VIN - 0.15 V, and the level shifters'
  charge with VH at that VOUT. The operating point of a run with another load differs.
- The dead times come from td_nonoverlap at the 20 MHz clock and are used unchanged at CLK/10. The low range's
  driver charge comes from one 150 ns pulse, not from a 2 MHz run.
- The ripple is the waveform of the delivery through R_d into the flying and hold capacitors, which reduces to
  I t_dead / CH + I t_on / (C + CH) when R_d is small. It reads 5 to 7 mV below the hi bench at 1.08 V (22.7
  against 27.6 mV at tt, 28.4 against 35.2 mV at ss_cold), and the cause has not been traced.
- The model's phases are symmetric, so its ripple spectrum has no line at odd multiples of the clock.
- The root-sum-square is an approximation between the two limits, and the impedance treats the hold capacitor
  as stiff.
