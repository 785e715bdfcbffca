# tensiondoubler

tensiondoubler is an integrated voltage doubler on IHP SG13G2 for a radio transceiver. It turns the 1.08 to
1.32 V core rail into a boosted rail of about twice that, which feeds the thick-oxide PA driver and the RF-switch
gate bias. Its main figure is 1.90 V delivered at 1 mA from a 1.08 V input.

The circuit is a two-phase Favrat doubler. A cross-coupled sg13_lv NMOS pair charges the flying capacitors from
VIN, and sg13_hv PMOS series switches deliver their top plates to the hold capacitor. Every capacitor is an
on-chip cap_cmim array. The n-wells of the series PMOS sit on one rail, NW, which a small auxiliary pump of its
own raises before the main pump starts and keeps at the highest potential of the circuit. The power switches,
the well pump and the gate level shifter are drawn, and the whole-circuit figures are taken on their
extracted layouts.

```
CLK ──► range_ctrl ──ck──► td_nonoverlap ──p1,p2──┬──► td_driver (x2) ──b1,b2──► td_caps: C1, C2 bottom plates
RANGE ─►  (logic)  ──en_main, en_full─────────────┤                               │ v1, v2
td_por ──rst_n──►          ──q1,q2────────────────┼──► td_lshift (x2) ──g1a..g2b──► td_switches ──► VOUT (td_caps: CH)
                   ──pre, rst_n───────────────────┼──► td_clamp ──────────────────► VOUT and NW held at VIN in start-up
                                                  └──► td_wellpump ──nw──────────► n-well of every series PMOS
```

## Ports

| Port | Type | Level | Function |
| --- | --- | --- | --- |
| VIN | supply | 1.08 to 1.32 V | core rail, the doubler's input |
| VSS | ground | 0 V | |
| VOUT | output | about 2 VIN | boosted rail, 1 mA (RANGE high) or 100 uA (RANGE low) |
| CLK | input | VIN | 20 MHz reference clock, 50 % duty |
| RANGE | input | VIN | asynchronous; high selects the full switch width at CLK, low a tenth of it at CLK/10 |

## Results

The datasheet (doc/datasheet.md) gives the operation, the characteristics table of every row at every corner,
the model's curves against load and clock frequency with transistor points, the ripple spectrum and the layout.

Every figure below comes from `signoff run` in .ci/run on a clean clone with an empty HOME (8 cores,
2026-12-25, commit b7fadf1, and again at 2788fe5 with the layout script rewritten and at 895eaab and ac27052 with
only documents and the printing of the pending list changed, all with the same figures), unless
it says otherwise. td_switches, td_wellpump and td_lshift were simulated
from their extracted layouts with the stand-in of Simulation views (pre_layout=1), td_caps, td_driver,
td_nonoverlap, td_por and td_clamp from their schematics, which have no layout yet (so signoff labels the rows
"schematic"), and the logic in Icarus behind kit buffers. The model's figures come from its block runs on the
same netlists. The supply of each figure is given where a row holds several. That run ended in SIGNOFF OPEN:
the one row that failed, aux_ramp, is on the pending list with its three recorded attempts. The three drawn
blocks' configurations ended in SIGNOFF PASS, and the four planted faults were caught.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| vout_hi, boost_hi_tt (1 mA, 1.08 V) | 1.90 V min | 1.987 V | 1.954 V | 1.953 V | 1.984 V |
| efficiency (1 mA, 1.2 V, logic's current counted) | 65 % min | 72.9 % | 73.0 % | 72.4 % | 72.2 % |
| eff_typical (stretch) | 75 % min | 72.9 % | | | |
| ripple_hi at 1.08 V | 50 mV max | 27.6 mV | 35.2 mV | 30.3 mV | 31.9 mV |
| ripple_hi at 1.32 V | 50 mV max | 29.0 mV | 34.9 mV | 31.0 mV | 34.1 mV |
| vgs_hi at 1.32 V (own row) | 1.65 V max | 1.51 V | 1.55 V | 1.51 V | 1.46 V |
| vout_lo, boost_lo_tt (100 uA, 1.08 V) | 1.90 V min | 2.027 V | 2.012 V | 2.008 V | 2.019 V |
| ripple_lo at 1.08 V | 50 mV max | 17.0 mV | 19.9 mV | 17.2 mV | 22.7 mV |
| ripple_lo at 1.32 V | 50 mV max | 19.3 mV | 21.8 mV | 19.2 mV | 25.2 mV |
| well_margin (ramp, 1.2 V) | -0.25 V min | -0.088 V | -0.071 V | -0.076 V | -0.107 V |
| startup (ramp, 1.2 V) | 1.90 V min | 2.232 V | 2.208 V | 2.203 V | 2.224 V |
| t90 (stretch) | 5 us max | 0.34 us | 0.82 us | 0.42 us | 0.24 us |
| gap, mean less 3 sigma of 30 samples | 0.5 ns min | 1.17 ns | 1.60 ns | 1.13 ns | 1.02 ns |
| iq_idle (no load, RANGE low) | 100 uA max | 49.2 uA | | | |
| vgs_ramp (own row) | 1.65 V max | 1.29 V | 1.29 V | 1.29 V | 1.31 V |
| clamp_ramp (own row) | -0.25 V min | -0.087 V | -0.116 V | -0.085 V | -0.092 V |
| clamp_lo, worst of 1.08 and 1.32 V (own row) | -0.25 V min | -0.120 V | -0.151 V | -0.128 V | -0.125 V |
| well_margin_lo, worst of 1.08 and 1.32 V (own row) | -0.25 V min | -0.130 V | -0.126 V | -0.127 V | -0.145 V |
| range_vout, RANGE changes at 1.08 V (own row) | 1.90 V min | | 1.933 V | | 1.963 V |
| range_vgs, RANGE changes at 1.32 V (own row) | 1.65 V max | | 1.630 V | | 1.630 V |
| range_well, RANGE changes at 1.32 V (own row) | -0.25 V min | | -0.126 V | | -0.145 V |
| transients_well, steps in RANGE high and dip, 1.08 V (own row) | -0.25 V min | | -0.228 V | | -0.245 V |
| transients_clamp (own row) | -0.25 V min | | -0.148 V | | -0.122 V |
| transients_vgs (own row) | 1.65 V max | | 1.424 V | | 1.442 V |
| transients_vout, 1 mA steps from 1.08 V (own row) | 1.90 V min | | 1.937 V | | 1.966 V |
| brownout_well, brown-out and steps in RANGE low, 1.08 V (own row) | -0.25 V min | | -0.229 V | | -0.242 V |
| brownout_clamp (own row) | -0.25 V min | | -0.202 V | | -0.216 V |
| brownout_vgs (own row) | 1.65 V max | | 1.441 V | | 1.436 V |
| logic_cells failures (own row) | 0 max | 0 | 0 | 0 | 0 |
| aux_ramp, pending (own row) | -0.25 V min | -0.344 V | -0.410 V | -0.322 V | -0.348 V |
| model_agreement, err_mv (1 mA, 1.08 V) | 30 mV max | 0.13 mV | 5.85 mV | 1.52 mV | 1.11 mV |
| model_vout_hi, model (1 mA, 1.08 V, own row) | 1.90 V min | 1.987 V | 1.960 V | 1.955 V | 1.983 V |
| model_vout_lo, model (100 uA, 1.08 V, own row) | 1.90 V min | 2.019 V | 2.004 V | 1.999 V | 2.008 V |
| model_rout_hi, model (1.08 V, own row) | 175 ohm max | 146.0 ohm | 169.9 ohm | 173.9 ohm | 148.8 ohm |
| model_rout_lo, model (1.08 V, own row) | 1800 ohm max | 1320 ohm | 1462 ohm | 1504 ohm | 1419 ohm |
| model_ripple_hi, model (1 mA, 1.2 V, own row) | 50 mV max | 23.5 mV | 27.9 mV | 24.9 mV | 29.6 mV |
| model_ripple_lo, model (100 uA, 1.2 V, own row) | 50 mV max | 17.4 mV | 19.7 mV | 17.3 mV | 23.3 mV |
| model_efficiency, model (1 mA, 1.2 V, own row) | 65 % min | 73.3 % | 73.5 % | 72.8 % | 72.5 % |
| logic_bench, failures (Icarus, RTL and gates) | 0 max | 0 | | | |
| logic_reset, unknown outputs after reset | 0 max | 0 | | | |
| flow_setup, slow corner, 5 % derate | 0 ns min | 12.10 ns | | | |
| flow_hold, fast corner, 5 % derate | 0 ns min | 0.091 ns | | | |
| flow_route, violations | 0 max | 0 | | | |

The gap figures are lower than with Magic's own device setting, because the level shifters carry the model's
overlap capacitance again: at tt the mean of the 30 samples is 1.53 ns with a sigma of 0.12 ns. iq_idle is the
sum of 40.0 uA drawn by the whole circuit and 9.2 uA drawn by the logic's kit cells under the same stimulus.
About 8 uA of the rise from 40.6 uA at the last landing comes from the VOUT check and the hold path of td_clamp
(Supply transients), whose bias currents flow from VOUT and NW. aux_ramp stands on the pending list
(doc/failures/wellpump_aux_margin.rst). The logic and flow rows are figures of commands that no corner bears
on, recorded once. The model rows of the project's own hold the model's own figures at each corner, and its
output impedance at ss_hot is within 1.1 ohm of the 175 ohm budget. The start-up at ss_cold is plotted below
(ramp bench of the CI run at 32b263c, the same decks and circuit, drawn by tensiondoubler/plot_ramp.py).

![Start-up ramp at ss_cold](doc/plots/startup_ss_cold.png)

The last two clean-clone runs, at 895eaab and ac27052, gave the datasheet table of the run at 2788fe5 unchanged.
They took 3797 s (63:17) and 3559 s (59:19) of wall time for `make check`, and 27,475 s and 25,913 s of user
time, on 8 cores with no other work started on the machine. The same decks and simulated time took 2951 s
(49:11) and 21,403 s of user time at 2788fe5, which gave every figure of the run at b7fadf1 unchanged, so the
60 minutes hold on some machines and not on others. The run at
b7fadf1 took 3474 s of wall time (57:54) for `make check` and 24,991 s of user time on 8 cores, on a
machine that carried no other work, within the 60 minutes that the sign-off run must stay within. Its
transistor-level decks came to 241.1 simulated microseconds of whole-circuit and logic simulation, 7.6 us of the
model's block runs (one set beside each hi run at 1.08 V and two a corner in the model bench) and 2.5 us more
for the planted model fault, 251.1 us in all, and 7.2 us in the drawn blocks' rows (the cost table of the
simulator note, doc/failures/simulator_timestep.rst). The run before it, at 32b263c, took 4109 s and 24,276 s of
user time on a machine that also carried other simulation work, and its single transients deck of 14.8 us set
the tail: it started 41 minutes in and ran 27 minutes. The transients are therefore two decks that run side by
side, the steps in RANGE high with the dip (7.0 us) and the brown-out with the steps in RANGE low (10.4 us),
whose worse figure reads within 2 mV of the single deck's at ss_cold and ff_cold (Supply transients). In the
run at b7fadf1 the range runs, which start after the logic_cells runs, ended the run.

The limits are the specification's. Rows not met yet, and the parts not built yet, are listed in
signoff/pending with their reasons. `make check` prints the whole list before the sign-off runs, and
`signoff run` prints the reason beside each failure that a row of it names.

## Use

| Command | What it does |
| --- | --- |
| `make` | builds both views of the logic and the drawn blocks, runs the typical benches (hi, lo, idle, ramp, range, gap, logic_cells, transients, brownout), then prints their figures |
| `make check` | builds from source, runs the tests, prints signoff/pending, then `signoff run` on each configuration in signoff/ |
| `make sim BENCH=hi CORNER=ss_cold` | one bench of the sign-off configuration at one corner |
| `make block BENCH=clamp_tran CORNER=ss_cold` | one block bench of benches/blocks at one corner |
| `make layout` | draws td_switches, td_wellpump and td_lshift into build/layout |
| `make extracted` | extracts the drawn blocks and merges their fingers, for the whole-circuit benches |
| `make plots` | redraws the layout pictures in doc/plots |
| `make tables` | regenerates the device tables in tables/ from kit sweeps |
| `make flow` | runs the kit's stock OpenROAD flow on range_ctrl in build/flow and prints its slack and violations |
| `make sweeps` | runs the model at the four corners and whole-circuit points at tt, and writes doc/sweeps.rst and its plots (outside CI, about an hour of CPU for the points); it ends in an error while any point fails, and the record lists that point |
| `make datasheet RUNS=folder RUN_NAME=name` | writes the datasheet's characteristics table from the named sign-off runs |
| `make ramp-plot RAMP_RUN=folder CORNER=corner` | draws the start-up plot of the datasheet from a ramp run |

`make check` is the test command, and .ci/run calls it after installing what it uses. The crossings of
doc/crossings.rst are run by hand with `signoff sim benches/blocks/crossings.toml BENCH --corner CROSSING`.

The project needs these tools on the machine: ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with
read_slang, Magic, Netgen and KLayout (through `signoff`), the IHP SG13G2 PDK under PDK_ROOT, Python 3 with
the packages of requirements.txt, and `signoff`, the sign-off command that judges every row of the
specification and the drawn blocks' DRC and LVS. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which is not a
sign-off.

## Layout

td_switches, td_wellpump and td_lshift are drawn by layout/draw.py, a gdstk script of about 1,010 lines that
reads every device's size from the block's schematic and writes build/layout/CELL.gds (`make layout`). No GDS is
committed. Every transistor of the three blocks is drawn by one device primitive, which places the active area,
a contact column on each diffusion, the gate fingers with their contacted heads and the p+ implant. The blocks
also share the primitives for tie and guard rings, vias and labels. Each block adds its own metal to the
device (gate bars and Metal2 bands in td_switches, channel stubs in td_lshift, pins in td_wellpump), and each
block's placements and wires are written out in its drawing function or as data. The level shifter's strips are listed row by row with the Metal3 track of every net
and the column of every Metal4 link between its two channels, and the well pump's elements are listed in the
order of their rows with one channel track a net. Each block has a configuration of kind analog of its own in
signoff/, which runs the kit's KLayout DRC, LVS (Magic and netgen), the extraction, and one row from a short
block bench at the four corners on the extracted netlist.

| Block | Area | Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| td_switches | 2,896 um2 | switch_ron: largest on-resistance of a switch at full width, with its wiring resistance | 22 ohm max | 13.3 ohm | 15.6 ohm | 20.4 ohm | 9.1 ohm |
| td_wellpump | 28,991 um2 | wellpump_nw: 2 VIN less NW after 16 periods at 20 MHz, unloaded | 50 mV max | 27.5 mV | 28.7 mV | 27.5 mV | 36.4 mV |
| td_lshift | 2,680 um2 | lshift_delay: IN to GA and GB into 90 and 780 fF, VH at 2 VIN less 0.2 V | 1.5 ns max | 0.89 ns | 1.29 ns | 1.45 ns | 0.60 ns |

These figures come from `signoff run` of the three block configurations at cd799dd, each on the block's
extracted layout, and every block passed DRC and LVS there. The extraction adds 541 fF of wiring capacitance to
td_switches, 481 fF to td_wellpump and 157 fF to td_lshift. The td_switches configuration also plants two
faults in a copy of the project, and both were caught: the pair's gate buses drawn with V1 and V2 exchanged
fail LVS, and the pair given half its width in the schematic (which the layout follows) fails switch_ron.

The cross-coupled NMOS pair of td_switches is drawn common-centroid in two rows, and the two series switches
are mirror images about the block's centre line, each with its segment a fingers spread evenly among its
segment b fingers and its V1 or V2 straps placed as the mirror image of the other's. The well pump's pairs are
interdigitated (NMOS, ABBA) and common-centroid (PMOS, AABBBBAA), with its flying capacitors over them. The level
shifter's pairs share a diffusion strip, fingers in ABBA order where a device has several and side by side
(AB) where each has one, so its single-finger pairs are not common-centroid. Every thick-oxide well has its own
tie ring inside a substrate guard ring, and each thin-oxide PMOS sits in a separate well on VIN.

![td_switches](doc/plots/layout_td_switches.png)
![td_wellpump](doc/plots/layout_td_wellpump.png)
![td_lshift](doc/plots/layout_td_lshift.png)

The pictures are drawn by tensiondoubler/plot_layout.py from the GDS (`make plots`).

## Simulation views

The whole-circuit benches (hi, lo, idle, ramp, range, transients, brownout) run every analog block as transistors. The
logic runs as its synthesised gate-level netlist in Icarus inside the same ngspice run (d_cosim), behind a kit
buffer at transistor level on every input and output (blocks/range_ctrl_cosim.spice). The same netlist as
kit-cell transistors is checked at every corner by the logic_cells bench, which runs reset, the start-up
sequence and a RANGE change through it and counts every output that differs from the expected one. The
kit-cell netlist is written by tensiondoubler/logic_netlist.py from Yosys's JSON, because Yosys's own
write_spice gives no supply pins and orders the cell pins differently from the kit's subcircuits.

td_switches, td_wellpump and td_lshift are simulated from their layouts in these benches and in the gap bench:
Magic's capacitance-only extraction of each drawn block, with the parallel fingers of each device merged back
into one multi-finger device by tensiondoubler/merge_fingers.py (`make extracted`), because one PSP instance a
finger doubled the cost of a run. td_caps, td_driver, td_nonoverlap, td_por and td_clamp have no layout yet.
They are simulated from their schematics with estimated wire loads, and the top level keeps estimated loads for
the wiring between blocks. That is why signoff labels every whole-circuit row "schematic", and the sign-off log
names these five blocks under each row.

The extraction gives wiring capacitance only, and signoff writes the extracted devices with the kit's
post-layout setting (pre_layout=0), which drops the model's gate overlap and fringe capacitance. A
capacitance-only extraction does not add that back: a 480 um switch shows 525 fF of gate extracted against
720 fF on the schematic (switches_ron.sp at tt). The merged netlists therefore set pre_layout=1 on every drawn
device, which counts the model's overlap and fringe capacitance on top of the extracted wiring and is the
conservative view. This stand-in stays on the pending list as a tool item. The three views of hi at tt and
1.2 V, each from `signoff sim` of the hi deck at commit a0ad814 (before the shorter decks, the circuit alone):

| View | vout_v | ripple_mv | eff_pct |
| --- | --- | --- | --- |
| schematic (`--schematic`) | 2.2368 V | 27.35 | 75.56 % |
| Magic's extraction, pre_layout=0 | 2.2400 V | 26.95 | 76.50 % |
| the stand-in, pre_layout=1 (every bench) | 2.2320 V | 28.20 | 73.22 % |

The stand-in reads below the schematic because the drawn blocks lose their estimated wire loads once drawn and
the extracted wiring is larger. The switch row of td_switches is taken with resistance extraction as well,
which adds 0.55 ohm to a series PMOS and 1.3 ohm to an NMOS of the pair at ss_hot, so the whole-circuit benches
leave out that much wiring resistance. The level shifter's row loads its outputs with the schematic's gate
capacitance.

Every bench runs at reltol=2e-3 with gear integration and a 0.1 ns step limit. That choice was compared with
reference runs at reltol=1e-4 on the hi and gap benches at tt. A 0.2 ns limit, which is cheaper at tt, stopped
with a time step too small at ff_cold, and so did a 1 ns limit in the idle bench at tt
(doc/failures/simulator_timestep.rst). The idle bench, which runs at tt alone, keeps 0.2 ns in its
whole-circuit deck. The gap deck sets no shunt option: it holds every enable latch of td_driver and td_lshift
at its state for the operating point and checks that each latch node exists
(doc/failures/gap_operating_point.rst).

The whole-circuit decks ramp the supply from 0 V in 0.2 us, which shortens the time spent in reset, except the
ramp bench (the specification's 5 us) and hi (1 us). On a 0.2 us ramp the well pump's thin-oxide pair is
stressed at its first lift, while its flying capacitors are still empty: the hi bench read 1.656 V at tt and
1.665 V at ss_hot at 1.32 V against the 1.65 V of the vgs_hi row, and 1.46 to 1.51 V on the 1 us ramp
(doc/failures/short_supply_ramp.rst). The part is therefore specified for supply ramps of 1 us or slower at
1.32 V; at 1.08 V (transients) and in the range bench at 1.32 V the 0.2 us ramp read 1.44 and 1.63 V.

Icarus draws no supply current, so the logic's own current is added from its kit cells. The hi bench is a
command (tensiondoubler/hi.py) that runs the whole circuit at every supply and, at 1.2 V, the logic's kit cells
beside it under the same CLK, reset and RANGE (benches/hi_logic.sp). eff_pct counts the input power of both.
The idle bench does the same for the no-load current.

## Model

tensiondoubler/model.py gives the output impedance in the slow- and fast-switching limits and between them,
the output at any load and clock, the ripple, the input current and efficiency, and the ripple spectrum at the
pump frequency and its harmonics, in both ranges. Its parameters come from six short block runs at the corner
and supply (benches/model, run by tensiondoubler/model_blocks.py on the same netlists as the whole circuit):
switch and driver on-resistance, flying and hold capacitance, top- and bottom-plate parasitics, gate and level
shifter charge per period, static currents and the dead times. The hi command runs one set beside its
whole-circuit deck at 1.08 V and prints err_mv, the model's output at 1 mA less the same run's vout_v, which
the specification holds to 30 mV. The model bench runs the block runs and the model alone at each corner, for
rows of the project's own on the model's output, impedance, ripple and efficiency, and a planted fault (the
flying capacitors at half their size) fails its impedance row. `make sweeps` carries the long load and clock
sweeps with transistor points beside them (doc/sweeps.rst). The model's equations and its known limits are in
doc/failures/model_limits.rst. In `signoff sim` runs of the hi bench at 1.08 V (commit 5ec398c) err_mv was 0.13,
5.85, 1.52 and 1.11 mV at tt, ss_cold, ss_hot and ff_cold.

## Logic verification

Besides its kit-cell bench (logic_cells), range_ctrl has a self-checking testbench around a reference model of
its sequence and a reset test, both run in Icarus on the RTL and on the gate-level netlist by the logic
command, and it goes through the kit's stock OpenROAD flow by one script (tensiondoubler/flow.py, settings in
flow/) at the slow and fast corners with a 5 % derate. doc/logic.rst describes the stimulus and the checks. In
`signoff sim` runs at commit 48980b0 the bench counted 0 failures in 122,068 comparisons on each view, the reset
test left no output unknown, and the routed logic had 12.10 ns of setup slack at the slow corner, 0.091 ns of
hold slack at the fast corner, and no routing, DRC or antenna violation. A planted fault, a clock select that
changes on any falling CLK edge, made the bench count 5748 failures on a patched copy.

## Start-up and range changes

While the power-on reset is asserted, every phase is low, td_clamp holds NW at VIN through a thick-oxide
switch, and the output clamp connects VOUT to VIN, so the level shifters have a supply before any main plate
moves. After the reset releases, the clock runs at the CLK rate for 16 periods with only the well pump
switching, so NW reaches about 2 VIN. The main pump then runs on its 1 : 10 segments for 16 more periods into
the clamped output, which charges the flying capacitors to VIN and keeps the thin-oxide pair within 1.65 V.
Then pre falls, the clamp opens, and the full width runs at the CLK rate for 5 more periods whatever RANGE
says, so that the low range starts near its own level. After that the width and rate follow RANGE. The output
clamp sits in a well of its own, tied to VIN while it conducts and to NW once it is open, because with its
bulk on NW at 2 VIN it could not carry the load (doc/failures/clamp_body_effect.rst).

RANGE is synchronised to CLK. The range bench starts up with RANGE low at 100 uA, raises RANGE at 2.7 us, steps
the load to 1 mA 1 us later, returns it to 100 uA after 0.8 us and lowers RANGE 100 ns after that.
In the CI run at e004911 the pump rate changed 0.18 us after RANGE rose and 0.38 us after it fell. The
least VOUT after the rise was 1.933 V at ss_cold and 1.963 V at ff_cold (1.08 V), with thin-oxide stress at
most 1.630 V and a well margin of -0.145 V or better at 1.32 V. So the load may step to 1 mA 1 us after RANGE rises, and must be back at 100 uA or less before
RANGE falls.

The power-on reset releases between 0.7 and 1.0 V on supply ramps from 1 us to 5 us and on a slow ramp, and
falls back between 0.57 and 0.73 V, at the four corners and at the crossings of the specification's ranges that
the corners leave out (doc/crossings.rst). On a 0.2 us ramp with fast devices at 125 C it releases above 1.0 V,
near the top of the ramp. It was mended twice: for fast devices at 125 C, and for the 0.2 us ramp of the
whole-circuit benches, on which it released three times at tt (doc/failures/por_short_ramp.rst).

## Supply transients

The well pump's reservoir returns to VIN, so NW follows the supply from 0 V up before any switch conducts. A
fall of VIN pulls NW down with it while VOUT keeps its charge, so td_clamp holds NW at VOUT through a PMOS
switch whenever NW falls about 25 mV below it. In a reset, the well precharge, the output clamp and the clamp
well's tie to VIN close only once VOUT is within a PMOS threshold of VIN, so a brown-out does not tie NW to a
low VIN while VOUT is still high (doc/failures/well_rail_supply_steps.rst).

The part holds supply steps of 0.24 V within 1.08 to 1.32 V, both ways and in both ranges, at slews up to
0.24 V in 20 ns. A fall below the power-on reset's fall-back level resets the part, which then starts up again
under load, and a dip to 0.8 V with the pump running does not reset it. Two decks show this from a base supply
of 1.08 V. The transients deck steps VIN by 0.24 V in 20 ns and at 0.24 V a microsecond, both ways, in RANGE
high at 1 mA, then dips it to 0.8 V. The brownout deck takes VIN to 0.4 V and back with the pump running at
1 mA, lowers RANGE and the load to 100 uA during the reset, and after the new start-up makes the same steps in
RANGE low at no load. Its measurement refuses the run unless RST_N fell in the brown-out. Both decks hold the
well, clamp and stress rows of the project's own at ss_cold and ff_cold.

In the runs of the two decks at commit ae19b73 (`signoff sim` at ss_cold and ff_cold, 1.08 V) the 20 ns step up
at 1 mA was the worst case of the well rail, -0.228 V at ss_cold and -0.245 V at ff_cold against -0.25 V, so
0.24 V in 20 ns is the fastest slew stated and holds with little margin. The brown-out gave -0.229 and
-0.242 V. The least clamp margin was -0.202 and -0.216 V, both in the brownout deck, and the largest thin-oxide
stress 1.441 and 1.442 V. VOUT stayed at 1.937 V or more (ss_cold) and 1.966 V or more (ff_cold) through the
1 mA steps, and was back at 1.941 and 2.000 V under 100 uA at the end of the new start-up after the brown-out.
The dip to 0.8 V with the pump running and 1 mA drawn took VOUT to 1.09 V at ss_cold and 1.37 V at ff_cold,
without a reset, and VOUT rose again with the supply. The supply range is 1.08 to 1.32 V, so the part holds no
output figure during such a dip.

## Repository

| Folder | Contents |
| --- | --- |
| blocks/ | one SPICE subcircuit a leaf block, the top level that wires them, and the mixed-signal view of the logic |
| rtl/ | range_ctrl.sv, the synchroniser, start-up sequencer, clamp control, divider and clock select |
| flow/ | the Yosys script that maps range_ctrl to kit cells, and the settings, constraints and report script of the stock OpenROAD flow |
| layout/ | draw.py, the gdstk script of the three drawn blocks, and the extraction configuration |
| benches/ | whole-circuit decks (hi, lo, idle, ramp, range, transients, brownout), the logic decks of the hi and idle commands, the gap and logic_cells decks; the model's block decks in benches/model/, the logic's testbenches in benches/logic/, the sweep decks in benches/sweeps/, block benches and the crossings configuration in benches/blocks/ |
| tensiondoubler/ | measurements, the model and its block runs, the hi and idle command benches and the deck composition they share, the logic bench and flow commands, the logic check, device tables, logic netlist writer, finger merge, sweeps, the datasheet table and plots |
| signoff/ | the sign-off configuration, one configuration a drawn block, the locked limits and corners, and the pending list |
| tables/ | gm/ID, on-resistance, gate capacitance and delay tables, generated by tensiondoubler/tables.py |
| tests/ | pytest of the measurements, the model, the hi and idle commands, the logic bench and flow commands, the logic check, the finger merge, the sweeps and the datasheet table, on cases in tests/cases/; planted faults in tests/faults/ |
| doc/ | datasheet, design review table, logic verification, sweeps, crossings, design failure notes and plots |
