Output still settling in the measured window of the hi bench
============================================================

The hi bench ramps VIN in 1 us and measures the last 20 periods of a 6 us run. In runs at tt and 1.08 V
(schematic), the reset released at 1.10 us, the main pump started at 2.83 us and the full width at 4.43 us. With the 1 mA load the 1 : 10 segments hold VOUT near 0.19 V, where the level shifters have no supply,
so VOUT averaged 1.97 V only from about 5.0 to 5.25 us. The window from 5.0 to 6.0 us then read a ripple of 81 mV, although
the settled ripple was 24 mV, and the output read 1.988 V against 1.992 V settled.

The reset now releases about 0.2 us earlier (power-on reset note). The start-up sequence itself, 32 periods of
well pump and 32 of the 1 : 10 segments, is kept.
