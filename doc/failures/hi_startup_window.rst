Output still settling in the measured window of the hi bench
============================================================

The hi bench ramps VIN in 1 us and measures the last 20 periods of a 6 us run. In runs at tt and 1.08 V
(schematic), the reset released at 1.10 us, the main pump started at 2.83 us and the full width at 4.43 us. With the 1 mA load the 1 : 10 segments hold VOUT near 0.19 V, where the level shifters have no supply,
so VOUT averaged 1.97 V only from about 5.0 to 5.25 us. The window from 5.0 to 6.0 us then read a ripple of 81 mV, although
the settled ripple was 24 mV, and the output read 1.988 V against 1.992 V settled.

The reset now releases about 0.2 us earlier (power-on reset note). The start-up sequence itself, 32 periods of
well pump and 32 of the 1 : 10 segments, is kept.

With the faster reset, the full width started at about 4.25 us in the CI run of 2026-12-23 (schematic, 1.08 V)
at every corner, and the output then rose from about 0.2 V at a nearly constant slope. It averaged 1.95 V by
5.0 us at tt, but only 1.83 V by 5.25 us and 1.945 V by 5.5 us at ss_cold. The window therefore read 310 mV of
ripple at ss_cold, against 32 mV settled, and 31.6 mV at tt.

The rise is slow because the level shifters run from VOUT. Near 0.2 V they cannot turn the series PMOS off, so
both top plates stay connected to the output and charge flows from the lifted plate to the other one. The
output gains speed only as VOUT lifts the shifters' supply. Two fixes are open: a precharge switch from VIN to
VOUT that holds the output near VIN through the start-up and is turned off by a shifter of its own once the full
width runs, or a shifter supply taken from NW during start-up, which needs a larger well pump. Neither has been
simulated yet.

Fix
---

The first of the two fixes was built as td_clamp. The output clamp holds VOUT near VIN from the reset until
the start-up sequence ends, so the level shifters have a supply before the first main plate moves, and the
full width starts from VIN. In the hi bench at ss_cold and 1.08 V the window now reads 1.959 V and 37.6 mV of
ripple, and it passes the settled-window rule (signoff sim of 2026-12-24, schematic, reltol=1e-3, 0.1 ns).

The start-up sequence was later halved to 16 periods of well pump and 16 of the 1 : 10 segments (design review,
D2). The full width now starts about 1.6 us sooner, and the hi run ends at 4.8 us. In the hi bench at ss_cold and
1.08 V the output was within 1 mV of its settled value from 3.6 us, and the window from 3.8 to 4.8 us read
1.959 V and 32.2 mV of ripple (signoff sim of 2026-12-24, schematic).
