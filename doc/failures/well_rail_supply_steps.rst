Well rail through supply steps and brown-outs
=============================================

NW, the n-well of every series PMOS and of the clamp's switches, is driven by three paths. The well pump lifts
it to about 2 VIN. Its 20 pF reservoir returns to VIN, so NW follows the supply ramp before any switch
conducts. A hold path in td_clamp closes a PMOS switch from VOUT into NW whenever NW falls below VOUT, which
happens when VIN falls faster than VOUT or when the reset stops the well pump. In reset, the well precharge,
the output clamp and the clamp well's tie to VIN close only once VOUT is within a PMOS threshold of VIN.

Cause
-----

The reservoir on VIN pulls NW down with every fall of VIN, while VOUT at no load keeps its charge. The well
precharge, the clamp and the clamp well's tie to VIN closed as soon as the reset asserted, whatever VOUT was,
so a brown-out tied NW and the clamp well to a VIN far below VOUT. The transients bench (benches/transients.sp)
steps VIN by 0.24 V both ways in both ranges at 0.24 V in 20 ns and at 0.24 V a microsecond, dips it to 0.8 V
with the pump running, and takes it to 0.4 V and back through a reset and a new start-up. Today's circuit
missed the well row in the brown-out at ff_cold, and came within 30 mV of it on the 20 ns steps.

The least margins of each case, before any change (commit f2768bc with the bench added, schematic blocks and
the extracted core, `signoff sim signoff/tensiondoubler.toml transients --corner C --at vdd=1.08`, about 1200 s
for 14.8 us on one core):

.. list-table::
   :header-rows: 1

   * - Case
     - well, ss_cold
     - clamp, ss_cold
     - well, ff_cold
     - clamp, ff_cold
   * - start-up on a 0.2 us ramp
     - -0.017 V
     - -0.219 V
     - -0.039 V
     - -0.179 V
   * - RANGE high, 1 mA, up in 20 ns
     - -0.220 V
     - -0.009 V
     - -0.242 V
     - -0.008 V
   * - RANGE high, 1 mA, down in 20 ns
     - -0.078 V
     - -0.041 V
     - -0.078 V
     - -0.049 V
   * - dip to 0.8 V, pump running
     - -0.035 V
     - -0.016 V
     - -0.183 V
     - -0.018 V
   * - brown-out to 0.4 V and new start-up
     - -0.223 V
     - -0.217 V
     - -0.327 V
     - -0.184 V
   * - RANGE low, no load, up in 20 ns
     - -0.189 V
     - -0.003 V
     - -0.204 V
     - -0.003 V
   * - RANGE low, no load, down in 20 ns
     - -0.212 V
     - -0.200 V
     - -0.204 V
     - -0.197 V

The steps at 0.24 V a microsecond read -0.023 to -0.144 V. vgs_max_v read 1.475 V (ss_cold) and 1.465 V
(ff_cold), and the least VOUT after the steps at 1 mA 1.946 V and 1.975 V.

Attempts
--------

1. Reservoir split 3 : 1 between VIN and VSS, the hold path with a five-transistor comparator run from VOUT,
   and the reset-time switches gated by allow (VOUT within a threshold of VIN), with the clamp well's tie to
   VIN narrowed from 4 to 1 um so that it could not pull the well down ahead of VOUT. The comparator's output
   falls only to its tail, about 1 V below VOUT, which the switch's driver read as high: the hold switch stayed
   closed and tied NW to VOUT for good. The brown-out read -0.029 V (ss_cold) and -0.153 V (ff_cold), but the
   20 ns step up at 1 mA read -0.538 V and -0.529 V, because the lifted plates now rose above a well that sat
   at VOUT (commit e80a9a7, same command).
2. A second stage run from NW restores the comparator's swing, and the switch's gate logic works in the NW
   domain, so the switch stays open whenever NW leads (block bench wellpump_steps.sp at ss_cold: NW 2.378 V
   over VOUT 2.249 V at 1 mA and 1.2 V, where attempt 1 read 2.251 V). The brown-out and the falls were met,
   but well_margin_v read -0.266 V (ss_cold) and -0.280 V (ff_cold), both on the 20 ns step up at 1 mA, and
   clamp_margin_v -0.279 V and -0.262 V at the end of the 0.2 us start-up ramp, NW below VIN (commit 950d4c8;
   before the change NW stayed within 0.032 V of VIN there). With a quarter of the reservoir on VSS, NW lags a
   rising VIN by about a quarter of the rise until the well pump or the precharge catches up, and the lifted
   plates and VIN run ahead of it. The block bench wellpump_steps.sp had read only -0.041 V on the same ramp.
3. The whole reservoir back on VIN, with the hold path, the gated reset-time switches and the 1 um clamp well
   tie kept. The well rows were met (-0.229 V at ss_cold, -0.244 V at ff_cold, both on the 20 ns step up at 1
   mA as before the change), but the narrow tie left the clamp well 0.256 V below VIN at the end of the 0.2 us
   ramp at ss_cold (commit 950d4c8 with the reservoir on VIN, ff_cold -0.212 V).

Fix
---

The reservoir returns to VIN alone, as before. A fall of VIN takes NW down by nearly the whole step, but only
until the hold switch closes, a few nanoseconds after NW passes 25 mV below VOUT, so the falls read about the
same as before and the brown-out gains about 0.1 to 0.2 V. The plan's share of 0.6 to 0.75 on VIN was meant to
halve the fall, which the hold path now limits, and it cost 0.04 to 0.08 V on the rise and on the start-up
ramp.

The hold path in td_clamp compares NW with VOUT in a comparator supplied from VOUT, whose input pair takes only
a gate from NW. The wider input device on NW sets about 25 mV of offset, so the switch stays open while the
well pump leads, and it stays open whenever VOUT is within a threshold of VIN (start-up, the clamp closed),
where the comparator has no tail current. The reset-time pull-downs of the precharge and of the clamp are in
series with devices on allow, which is low while VOUT is more than a PMOS threshold above VIN. In a brown-out
the switches then stay open, the clamp well stays on NW, and NW stays at VOUT through the hold path.

After the change (commit 87a6aa7, same command, about 1100 s for each run):

.. list-table::
   :header-rows: 1

   * - Case
     - well, ss_cold
     - clamp, ss_cold
     - well, ff_cold
     - clamp, ff_cold
   * - start-up on a 0.2 us ramp
     - -0.024 V
     - -0.248 V
     - -0.041 V
     - -0.205 V
   * - RANGE high, 1 mA, up in 20 ns
     - -0.229 V
     - -0.009 V
     - -0.244 V
     - -0.008 V
   * - RANGE high, 1 mA, down in 20 ns
     - -0.081 V
     - -0.044 V
     - -0.081 V
     - -0.052 V
   * - dip to 0.8 V, pump running
     - -0.036 V
     - -0.016 V
     - -0.183 V
     - -0.018 V
   * - brown-out to 0.4 V and new start-up
     - -0.133 V
     - -0.125 V
     - -0.117 V
     - -0.091 V
   * - RANGE low, no load, up in 20 ns
     - -0.192 V
     - -0.006 V
     - -0.231 V
     - -0.006 V
   * - RANGE low, no load, down in 20 ns
     - -0.222 V
     - -0.209 V
     - -0.219 V
     - -0.210 V

vgs_max_v reads 1.477 V (ss_cold) and 1.468 V (ff_cold), and the least VOUT after the steps at 1 mA 1.946 V and
1.974 V. Two margins are left small. The 20 ns step up at 1 mA reads -0.244 V at ff_cold, as it did before the
change, because the lifted plates outrun the well pump, so 0.24 V in 20 ns is the fastest slew that the
datasheet can state. The clamp well reads -0.248 V at the end of the 0.2 us start-up ramp at ss_cold, 0.029 V
below the figure before the change, because the clamp's pull-down now passes through the device on allow.

The ramp bench at ss_cold reads well_margin_v -0.043 V, clamp_margin_v -0.195 V, vgs_max_v 1.291 V and
vout_end_v 2.217 V (before: -0.041, -0.190, 1.29 and 2.217 V in CI). The lo bench at 1.32 V and ss_cold reads
well_margin_v -0.096 V and clamp_margin_v -0.219 V (before, the worse of 1.08 and 1.32 V in CI: -0.088 and
-0.204 V). The block benches at ss_cold read, before
and after: clamp_startup.sp clamp margin -0.047 and -0.052 V, clamp well -0.189 and -0.194 V; clamp_tran.sp
-0.502 and -0.509 V (NW on VSS alone in that bench), clamp well -0.185 and -0.188 V; wellpump_steps.sp at 1.08
V, RANGE low and no load, NW less VOUT on the brown-out -0.580 and -0.157 V and on the 20 ns fall -0.248 and
-0.232 V.

Clamp well on the 0.2 us ramp
-----------------------------

With the reset's pull-downs in series with the device on allow, the clamp well's tie to VIN closes later on
the 0.2 us ramp, and the clamp well lagged VIN by about a fifth of the ramp through its own junctions. With the
fast start and the mended power-on reset merged, the lo bench at ss_cold read clamp_margin_v -0.2477 V at
1.08 V and -0.2526 V at 1.32 V, against the -0.25 V of the clamp_lo row, and the transients bench -0.2477 V at
ss_cold (`signoff sim ... lo --corner ss_cold --at vdd=1.08,1.32` and `... transients --corner ss_cold,ff_cold`,
commit 0f43018).

The clamp well's capacitor to VIN (XCW) was raised from 1.9 to 4.06 pF, so the well follows the ramp more
closely before the tie closes. The same runs then read clamp_margin_v -0.1476 and -0.1506 V in lo, and in the
transients bench well_margin_v -0.2295 V, clamp_margin_v -0.2021 V, vgs_max_v 1.4405 V and vout_min_v 1.937 V at
ss_cold, and -0.2448 V, -0.2165 V, 1.442 V and 1.966 V at ff_cold. The larger capacitor shares its charge with
NW when the clamp opens and the clamp well joins NW, so the series-PMOS well margin in lo fell from -0.035 to
-0.064 V at 1.08 V and from -0.076 to -0.126 V at 1.32 V.

Two decks
---------

The single deck of 14.8 us set the tail of the sign-off run (CI at 32b263c: it started 41 minutes in and ran
27 minutes), so its events are now split into two decks of their own that signoff runs side by side. The
transients deck keeps the steps in RANGE high at 1 mA and the dip (7.0 us). The brownout deck starts up in
RANGE high at 1 mA, browns out at 2.6 us, and then takes the new start-up and the steps in RANGE low at no load
as before (10.4 us). In `signoff sim` of each deck at ss_cold and ff_cold, 1.08 V, at commit ae19b73, on the
extracted core:

==========================  ====================  ====================  ====================
figure                      single deck (CI)      transients deck       brownout deck
==========================  ====================  ====================  ====================
well_margin_v, ss_cold      -0.2295 V             -0.2279 V             -0.2295 V
well_margin_v, ff_cold      -0.2448 V             -0.2448 V             -0.2418 V
clamp_margin_v, ss_cold     -0.2021 V             -0.1476 V             -0.2021 V
clamp_margin_v, ff_cold     -0.2165 V             -0.1219 V             -0.2165 V
vgs_max_v, ss_cold          1.4405 V              1.4245 V              1.4405 V
vgs_max_v, ff_cold          1.4420 V              1.4420 V              1.4355 V
vout_min_v, ss_cold         1.9370 V              1.9370 V
vout_min_v, ff_cold         1.9657 V              1.9657 V
==========================  ====================  ====================  ====================

The worse of the two decks reads within 2 mV of the single deck in every figure. The runs took 885 and 933 s
(transients) and 917 and 951 s (brownout) from deck to waveform, the four side by side on 8 cores.
