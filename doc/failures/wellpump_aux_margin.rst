Well pump's own PMOS forward-biased at start
============================================

The well pump's PMOS pair XP1/XP2 sits in NW, the rail it creates. In reset NW is precharged to VIN, while
the NMOS pair leaves both top plates near VIN less a threshold (0.81 V at ff_cold). The first plate edge lifts
a top plate by VIN in about 1.7 ns, but the pair conducts that charge into the 20 pF reservoir with a time
constant near 10 ns, so the top plate stands up to 0.65 V above NW and the drain junction of the PMOS conducts.
In the whole circuit aux_margin_v reads -0.36 to -0.41 V at the four corners (ramp bench, schematic, CI at
094bfb2), against the project's aim of -0.25 V. The series PMOS are not affected, because the main pump starts
only after NW has risen.

Attempts, each run on the schematic in the first 3.6 us of the block bench wellpump_tran.sp (reltol 1e-3) at
ff_cold, where the margin is worst. The margin is NW less the higher top plate over the first 1.5 us of
pumping, and the loss is 2 VIN less NW after 16 periods.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Margin at start
     - Loss after 16 periods
   * - as built
     - -0.648 V
     - 33.9 mV
   * - pair XP1/XP2 four times wider (80 um)
     - -0.498 V
     - 86.5 mV
   * - plate pull-up 3 um in place of 8 um (slower lift)
     - -0.534 V
     - 37.2 mV
   * - both of the above
     - -0.381 V
     - 105.5 mV
   * - reservoir halved (two units)
     - -0.648 V
     - 30.8 mV
   * - pair in a well of its own, held at the higher top plate by two cross-gated 2 um PMOS
     - -0.226 V (well less the higher top plate or NW)
     - not taken
   * - as above with the selectors gated by NW, and 20 kohm from NW to that well
     - -0.512 V
     - 34.9 mV
   * - cross-gated selectors with 20 kohm from NW to that well
     - -0.409 V
     - 36.4 mV

A wider pair or slower plates trade the start margin against the steady-state loss, which must stay under
50 mV. The separate well was then worked out further, with a series pair of 4 um PMOS that ties the well to NW
only while both top plates are low and 37 fF of MIM from the well to VIN so that it follows the supply ramp.
In the schematic start-up bench (clamp_startup.sp, 5 us ramp with td_por and td_clamp, 1 mA) it read -0.164 V
at tt, -0.229 V at ss_hot, -0.225 V at ss_cold and -0.163 V at ff_cold, where the circuit as built reads
-0.371 V at ff_cold. Drawn and extracted, it passed DRC and LVS and kept NW within 31 to 40 mV of 2 VIN, but
the start-up bench on its extracted netlist read -0.37 to -0.53 V, worse than the drawn circuit as built
(-0.38 V at ff_cold, -0.46 V at ss_cold in the same deck). In reset the top plates float, and the cross-gated
selectors conduct from the well into whichever plate is lower, so one plate latches near VIN (0.90 V against
0.37 V at ss_cold on the extracted netlist). Its first lift then goes far above NW before the pair conducts.
The schematic happened to sit on the other side of that latch. Selectors gated by the plate drives instead
came closest on the extracted netlist (-0.257 V on the ramp, -0.231 V at the first edges, ss_cold) but missed
at the other corners.

The well pump was kept as built, and aux_margin_v stays on the pending list with the figure of the circuit as
built.

Soft start on the extracted netlist
-----------------------------------

The next attempts edit a copy of the merged extracted netlist of td_wellpump (build/merged, layout at
b7fadf1) and run it in the start-up bench clamp_startup.sp with td_por, td_clamp and td_caps as schematics
(reltol 1e-4, gear). The steady state is taken from wellpump_row.sp on the same copy, as 2 VIN less NW after 16
periods unloaded, which must stay under 50 mV. The copy as built reads as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - aux_margin_v
     - Loss after 16 periods
   * - tt
     - -0.370 V
     - not run
   * - ss_hot
     - -0.396 V
     - not run
   * - ss_cold
     - -0.419 V
     - 34.7 mV
   * - ff_cold
     - -0.358 V
     - 40.0 mV

The waveforms of the ss_cold run show that the worst point is not the first plate edge. At the reset release
both top plates stand near 0.25 V, because the NMOS pair has no gate drive while VIN ramps, so the first lift
only reaches -0.24 V. The margin then stays between -0.30 and -0.42 V for six periods while NW climbs by about
60 mV a half period. During that climb the low top plate lags VIN by 0.2 to 0.3 V, so the pair's source-gate
voltage is about 0.65 V, close to the thick-oxide threshold at -40 C, and the drain junction carries part of
the charge into NW.

The soft start puts a 16 um sg13_lv_pmos header (2 fingers) between VIN and the pull-ups of both plate
inverters. Its gate sits on 152 fF of MIM and is pulled down once a period by a switched capacitor: a 0.5 um
NMOS gated by P1 shares the gate with a small MIM, and a second one gated by P2 empties that MIM. The table
gives the small MIM side, the header width and, for the last rows, a 0.5 um diode-connected PMOS from VIN that
holds the gate at the header's threshold in reset, with the 152 fF returned to VSS.

.. list-table::
   :header-rows: 1

   * - Variant (extracted copy)
     - aux_margin_v, ss_cold
     - Other corners
     - Loss after 16 periods
   * - 3 um MIM, 16 um header
     - -0.368 V
     - -0.291 V ff_cold
     - not run
   * - 4.5 um MIM, 16 um header
     - -0.339 V
     - -0.281 V ff_cold
     - not run
   * - 3 um MIM, 4 um header
     - -0.360 V
     -
     - not run
   * - 2 um MIM, 16 um header
     - -0.394 V
     -
     - not run
   * - 4.5 um MIM, 8 um header
     - -0.346 V
     -
     - not run
   * - 6 um MIM, 4 um header
     - -0.328 V
     - -0.259 V tt, -0.227 V ss_hot, -0.266 V ff_cold
     - 48.8 mV ss_cold, 43.2 mV ff_cold
   * - 3 um MIM, 16 um header, diode on a gate returned to VIN
     - -0.321 V
     -
     - not run
   * - 4.5 um MIM, 16 um header, diode on a gate returned to VIN
     - -0.302 V
     -
     - not run
   * - 3 um MIM, 16 um header, diode, gate returned to VSS
     - -0.307 V
     -
     - not run
   * - 4.5 um MIM, 16 um header, diode, gate returned to VSS
     - -0.289 V
     - -0.211 V tt, -0.231 V ff_cold
     - 843 mV ss_cold, 747 mV ff_cold

A smaller swing does not help as much as expected, because the plate swing is also the pair's gate drive. The
slower the ramp, the longer the pump climbs with a weak pair, and every slower variant read worse than a
faster one. The header also turns from weak to fully on within one or two periods, since its current rises
with the square of the gate overdrive. A diode from VIN does not preset the gate when the gate capacitor
returns to VIN, because the gate then follows VIN upwards and the diode only bounds it from below. With the
capacitor on VSS the diode holds the gate at the threshold, but it also recharges the gate between the steps,
so the header never turns fully on. That variant meets -0.25 V at tt and ff_cold only because NW never
reaches its level (1.55 V after 30 periods at ss_cold). None of the soft starts meets -0.25 V at ss_cold.

Thin-oxide pair on the extracted netlist
----------------------------------------

To test the weak-pair explanation, the same copy was run with XP1/XP2 as sg13_lv_pmos of the same width at
0.13 um. During the climb the margin then stays between -0.12 and -0.18 V, which confirms that the pair's drive
limits it there. In reset, however, the thin-oxide pair ties the higher floating top plate to NW (0.93 V
against 0.39 V for the other plate), and the first lift of that plate takes it 0.79 V above NW.

.. list-table::
   :header-rows: 1

   * - Variant (extracted copy)
     - aux_margin_v
     - Loss after 16 periods
   * - thin-oxide pair
     - -0.788 V ss_cold, -0.601 V ff_cold
     - 46.3 mV ff_cold
   * - thin-oxide pair, 6 um MIM, 4 um header
     - -0.412 V ss_cold
     - not run
   * - thin-oxide pair, 3 um MIM, 16 um header
     - -0.410 V ss_cold
     - not run
   * - thin-oxide pair, 3 um MIM, 16 um header, diode, gate on VIN
     - -0.398 V ss_cold
     - not run
   * - thin-oxide pair, 4.5 um MIM, 16 um header, diode, gate on VIN
     - -0.401 V ss_cold
     - not run
   * - thin-oxide pair, 3 um MIM, 16 um header, diode, gate on VSS
     - -0.375 V ss_cold
     - not run
   * - thin-oxide pair, 4.5 um MIM, 16 um header, diode, gate on VSS
     - -0.396 V ss_cold
     - not run

The thin-oxide pair was not checked against the 1.65 V stress limit of the ramp bench.

Bulk switch gated by the plate drives
-------------------------------------

The pair XP1/XP2 was then put in a well of its own, pair_well, on the extracted copy. Each top plate reaches
that well through two 2 um thick-oxide PMOS in series, one gated by the other top plate and one by the plate's
own drive (d1 or d2, which stays at VIN in reset), so the well can never conduct into a plate that is not
driven. A series pair of 4 um PMOS gated by both top plates ties the well to NW while both plates are low, and
37 fF of MIM from the well to VIN lets it follow the supply ramp. The margin is then the well less the highest
of x1, x2 and NW, the terminals of every device in it.

.. list-table::
   :header-rows: 1

   * - Corner (extracted copy)
     - Own-well margin
     - Own-well margin after the release
     - Loss after 16 periods
   * - tt
     - -0.149 V
     - not taken
     - not run
   * - ss_hot
     - -0.197 V
     - not taken
     - not run
   * - ss_cold
     - -0.206 V
     - -0.155 V
     - 41.2 mV
   * - ff_cold
     - -0.162 V
     - -0.153 V
     - 45.1 mV

The worst point at ss_cold now lies in the supply ramp, before the reset release, where the well trails NW
(VIN 0.54 V). The same circuit in the schematic of td_wellpump, in the same bench, reads -0.155 V at tt,
-0.149 V at ss_hot, -0.199 V at ss_cold and -0.161 V at ff_cold, and loses 26.7 mV (ss_cold) and 29.7 mV
(ff_cold) after 16 periods in wellpump_row.sp.
NW less the higher top plate, which the whole-circuit benches still report as aux_margin_v, reads -0.54 to
-0.75 V, but no junction sits between those two nodes any longer.

The block bench wellpump_tran.sp, where the phases start at full VIN after a 1 us ramp, is harder on it. The
margin there is the pair's well less the higher top plate or NW (NW less the higher top plate for the circuit
as built). The loss is taken after 16 periods at 20 MHz and in steady state at 2 MHz.

.. list-table::
   :header-rows: 1

   * - Circuit and corner
     - Margin at start
     - Margin in steady state
     - Loss after 16 periods
     - Loss at 2 MHz
   * - as built, schematic, ff_cold
     - -0.652 V
     - -0.018 V
     - 28.5 mV
     - 45.7 mV
   * - bulk switch, schematic, ff_cold
     - -0.318 V
     - -0.160 V
     - 34.5 mV
     - 50.8 mV
   * - bulk switch, schematic, ss_cold
     - -0.215 V
     - -0.045 V
     - 49.8 mV
     - 39.7 mV
   * - bulk switch, extracted copy, ff_cold
     - -0.307 V
     - -0.095 V
     - 49.4 mV
     - 65.7 mV
   * - bulk switch, extracted copy, ss_cold
     - -0.235 V
     - -0.042 V
     - 64.7 mV
     - 53.7 mV

The gate on d1 or d2 only blocks the selector while the well is near VIN. Once the well stands near 2 VIN, a
plate drive at VIN no longer turns its selector off, so a falling top plate draws the well below NW until the
other plate has risen. This costs margin in steady state and adds to the loss, and at ff_cold it leaves the
start in this bench at -0.31 V.

Whole circuit
-------------

With the bulk switch in the schematic of td_wellpump, the ramp bench on the schematic of every block at ss_cold
(0-to-1.2 V ramp in 5 us, RANGE high, 1 mA) read -0.215 V for the pair's well less the highest of x1, x2 and NW,
with the margin measured that way for the run. The well itself trails NW at the worst point, and it stays within
-0.187 V of the higher top plate. The same run read well_margin_v -0.066 V, clamp_margin_v -0.116 V, vgs_max_v
1.290 V, vout_end_v 2.214 V and t90_us 0.819 us. The other corners were not run.

Status
------

The bulk switch meets -0.25 V at every corner in the start-up bench, on the extracted copy and on the
schematic, but it misses at ff_cold in wellpump_tran.sp, and on the extracted copy it loses more than 50 mV
after 16 periods in that bench at ss_cold. Its selectors need a gate that stays off at any well voltage, for
example one taken from the other top plate through a level that follows NW. The product keeps the well pump as
built and drawn, so aux_margin_v is measured as before (NW less the higher top plate), and aux_ramp stays on
the pending list with the figure of the circuit as built.
