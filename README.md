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

Every figure below comes from one `signoff run` in .ci/run on a clean clone with an empty HOME (8 cores,
2026-12-24, commit 28cf018), unless it says otherwise. td_switches, td_wellpump and td_lshift were simulated
from their extracted layouts (the run folders' cells.spice hold the merged extracted netlists), the other
blocks from their schematics, and the logic in Icarus behind kit buffers. signoff labels these rows "schematic"
because the project supplies the extracted netlists itself (signoff/pending). The supply of each figure is
given where a row holds several.

That run ended in SIGNOFF FAIL, not OPEN: one of the 120 gap samples (ss_hot, sample 8) found no operating
point at the bench's initial state on the extracted core, and every other binding row that is built was met.
The gap deck now adds 1 fF from every node to ground (cshunt), with which all 30 samples at ss_hot and at
ff_cold ran (`signoff sim ... gap --samples 30`, commit after 28cf018): 1.68 ns at ss_hot and 1.34 ns at
ff_cold. The whole CI has not been run again with that change.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| vout_hi, boost_hi_tt (1 mA, 1.08 V) | 1.90 V min | 1.995 V | 1.962 V | 1.962 V | 1.992 V |
| vout_lo, boost_lo_tt (100 uA, 1.08 V) | 1.90 V min | 2.029 V | 2.014 V | 2.010 V | 2.020 V |
| efficiency (1 mA, 1.2 V) | 65 % min | 76.5 % | 76.5 % | 75.9 % | 76.0 % |
| ripple_hi at 1.08 V | 50 mV max | 26.5 mV | 34.2 mV | 29.2 mV | 30.7 mV |
| ripple_hi at 1.32 V | 50 mV max | 27.6 mV | 33.4 mV | 29.6 mV | 32.5 mV |
| ripple_lo at 1.08 V | 50 mV max | 17.5 mV | 20.0 mV | 17.6 mV | 22.9 mV |
| ripple_lo at 1.32 V | 50 mV max | 19.0 mV | 21.6 mV | 19.0 mV | 24.5 mV |
| well_margin (ramp, 1.2 V) | -0.25 V min | -0.051 V | -0.041 V | -0.042 V | -0.073 V |
| startup (ramp, 1.2 V) | 1.90 V min | 2.240 V | 2.217 V | 2.212 V | 2.233 V |
| t90 (stretch) | 5 us max | 0.34 us | 0.77 us | 0.42 us | 0.19 us |
| gap, mean less 3 sigma of 30 samples (see below) | 0.5 ns min | | | 1.68 ns | 1.34 ns |
| iq_idle (no load, RANGE low) | 100 uA max | 40.6 uA | | | |
| eff_typical (stretch) | 75 % min | 76.5 % | | | |
| vgs_ramp (own row) | 1.65 V max | 1.30 V | 1.29 V | 1.29 V | 1.32 V |
| vgs_hi at 1.32 V (own row) | 1.65 V max | 1.52 V | 1.56 V | 1.52 V | 1.47 V |
| clamp_ramp (own row) | -0.25 V min | -0.143 V | -0.190 V | -0.134 V | -0.151 V |
| clamp_lo, worst of 1.08 and 1.32 V (own row) | -0.25 V min | -0.159 V | -0.204 V | -0.159 V | -0.165 V |
| well_margin_lo, worst of 1.08 and 1.32 V (own row) | -0.25 V min | -0.080 V | -0.088 V | -0.069 V | -0.086 V |
| range_vout, RANGE changes at 1.08 V (own row) | 1.90 V min | | 1.927 V | | 1.964 V |
| range_vgs, RANGE changes at 1.32 V (own row) | 1.65 V max | | 1.56 V | | 1.47 V |
| range_well, RANGE changes at 1.32 V (own row) | -0.25 V min | | -0.088 V | | -0.086 V |
| logic_cells failures (own row) | 0 max | 0 | 0 | 0 | 0 |
| aux_ramp, pending (own row) | -0.25 V min | -0.349 V | -0.413 V | -0.327 V | -0.345 V |

iq_idle is the sum of 31.8 uA drawn by the whole circuit and 8.8 uA drawn by the logic's kit cells under the
same stimulus. aux_ramp stands on the pending list (doc/failures/wellpump_aux_margin.rst). At tt the hi bench
reads 1.992 V at 1 mA and 1.08 V and 75.6 % efficiency at 1.2 V on the schematic (signoff sim with
--schematic at the same state of the work tree), against 1.995 V and 76.5 % on the extracted core above, and
the extracted figure is optimistic in gate charge (Simulation views). The start-up at ss_cold is plotted below
(ramp bench, from the schematic before the core was drawn, drawn by tensiondoubler/plot_ramp.py).

![Start-up ramp at ss_cold](doc/plots/ramp_ss_cold.png)

The run took 4755 s of wall time (1:19:15) and 32,745 s of user time, over the 60 minutes that the sign-off run
must stay within on 8 cores, and is on the pending list. Against the run before the core was drawn, each hi
run took 646 to 881 s, each lo run 873 to 1024 s and each ramp run about 1350 s or more, 15 to 30 % longer,
and the four range runs were added at the end of the queue, where they formed the last 20 minutes.

The limits are the specification's. Rows not met yet, and the parts not built yet, are listed in
signoff/pending with their reasons, and `signoff run` prints them.

## Use

| Command | What it does |
| --- | --- |
| `make` | builds both views of the logic and the drawn blocks, runs the typical benches (hi, lo, idle, ramp, range, gap, logic_cells), then prints their figures |
| `make check` | builds from source, runs the tests, then `signoff run` on each configuration in signoff/ |
| `make sim BENCH=hi CORNER=ss_cold` | one bench of the sign-off configuration at one corner |
| `make block BENCH=clamp_tran CORNER=ss_cold` | one block bench of benches/blocks at one corner |
| `make layout` | draws td_switches, td_wellpump and td_lshift into build/layout |
| `make extracted` | extracts the drawn blocks and merges their fingers, for the whole-circuit benches |
| `make plots` | redraws the layout pictures in doc/plots |
| `make tables` | regenerates the device tables in tables/ from kit sweeps |

`make check` is the test command, and .ci/run calls it after installing what it uses. The crossings of
doc/crossings.rst are run by hand with `signoff sim benches/blocks/crossings.toml BENCH --corner CROSSING`.

The project needs these tools on the machine: ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with
read_slang, Magic, Netgen and KLayout (through `signoff`), the IHP SG13G2 PDK under PDK_ROOT, Python 3 with
the packages of requirements.txt, and `signoff`, the sign-off command that judges every row of the
specification and the drawn blocks' DRC and LVS. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which is not a
sign-off.

## Layout

td_switches, td_wellpump and td_lshift are drawn by layout/draw.py, a gdstk script that reads every device's
size from the block's schematic and writes build/layout/CELL.gds (`make layout`). No GDS is committed. Each
block has a configuration of kind analog of its own in signoff/, which runs the kit's KLayout DRC, LVS
(Magic and netgen), the extraction, and one row from a short block bench at the four corners on the
extracted netlist.

| Block | Area | Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| td_switches | 2,896 um2 | switch_ron: largest on-resistance of a switch at full width, with its wiring resistance | 22 ohm max | 13.3 ohm | 15.6 ohm | 20.4 ohm | 9.1 ohm |
| td_wellpump | 28,991 um2 | wellpump_nw: 2 VIN less NW after 16 periods at 20 MHz, unloaded | 50 mV max | 27.5 mV | 28.7 mV | 27.5 mV | 36.4 mV |
| td_lshift | 2,680 um2 | lshift_delay: IN to GA and GB into 90 and 780 fF, VH at 2 VIN less 0.2 V | 1.5 ns max | 0.89 ns | 1.29 ns | 1.45 ns | 0.60 ns |

These figures come from the same CI run as the results above, each on the block's extracted layout, and every
block passed DRC and LVS there. The extraction adds 541 fF of wiring capacitance to td_switches, 481 fF to
td_wellpump and 157 fF to td_lshift. The td_switches configuration also plants two faults in a copy of the
project, and both were caught: the pair's gate buses drawn with V1 and V2 exchanged fail LVS, and the pair
given half its width in the schematic (which the layout follows) fails switch_ron.

The cross-coupled NMOS pair of td_switches is drawn common-centroid in two rows, and the two series switches
are mirror images about the block's centre line, each with its segment a fingers spread evenly among its
segment b fingers. The well pump's pairs are interdigitated (NMOS) and common-centroid (PMOS), with its
flying capacitors over them, and the level shifter's pairs are common-centroid. Every thick-oxide well has
its own tie ring inside a substrate guard ring, and each thin-oxide PMOS sits in a separate well on VIN.

![td_switches](doc/plots/layout_td_switches.png)
![td_wellpump](doc/plots/layout_td_wellpump.png)
![td_lshift](doc/plots/layout_td_lshift.png)

The pictures are drawn by tensiondoubler/plot_layout.py from the GDS (`make plots`).

## Simulation views

The whole-circuit benches (hi, lo, idle, ramp, range) run every analog block as transistors. The logic runs as its
synthesised gate-level netlist in Icarus inside the same ngspice run (d_cosim), behind a kit buffer at
transistor level on every input and output (blocks/range_ctrl_cosim.spice). The same netlist as kit-cell
transistors is checked at every corner by the logic_cells bench, which runs reset, the start-up sequence and
a RANGE change through it and counts every output that differs from the expected one. The kit-cell netlist
is written by tensiondoubler/logic_netlist.py from Yosys's JSON, because Yosys's own write_spice gives no
supply pins and orders the cell pins differently from the kit's subcircuits.

In these benches and in the gap bench, td_switches, td_wellpump and td_lshift are simulated from their layouts: Magic's
capacitance-only extraction of each drawn block, with the parallel fingers of each device merged back into
one multi-finger device by tensiondoubler/merge_fingers.py (`make extracted`), because one PSP instance a
finger doubled the cost of a run. The merge sums each finger's junction areas on the net where it has them,
and at tt hi reads within 0.6 mV (VOUT) and 0.12 points (efficiency) of Magic's own netlist. The other blocks
are simulated from their schematics with estimated wire loads, and the top level keeps estimated loads for
the wiring between blocks. The sign-off log names the blocks that were simulated from their SPICE netlists.

The extraction gives wiring capacitance only. The switch row of td_switches is taken with resistance
extraction as well, which adds 0.55 ohm to a series PMOS and 1.3 ohm to an NMOS of the pair at ss_hot, so the
whole-circuit benches leave out that much wiring resistance. The extracted devices are also simulated with
the kit's post-layout setting, which drops the model's gate overlap and fringe capacitance, and the
capacitance-only extraction does not add it back: a 480 um switch shows 525 fF of gate extracted against
720 fF on the schematic (switches_ron.sp at tt). The extracted figures are therefore slightly optimistic in
gate charge, and this is on the pending list. The level shifter's row loads its outputs with the schematic's
gate capacitance.

Every bench runs at reltol=2e-3 with gear integration and a 0.1 ns step limit. That choice was compared with
reference runs at reltol=1e-4 on the hi and gap benches at tt. A 0.2 ns limit, which is cheaper at tt, stopped
with a time step too small at ff_cold, and so did a 1 ns limit in the idle bench at tt
(doc/failures/simulator_timestep.rst). The idle bench, which runs at tt alone, keeps 0.2 ns in its
whole-circuit deck.

The logic's own supply current is missing from the whole-circuit figures, because Icarus draws none. The
logic_cells bench measures it at 20 MHz: 8.0 uA at tt, 5.9 uA at ss_cold, 6.4 uA at ss_hot and 11.1 uA at
ff_cold (the CI run at 094bfb2, schematic). In the hi bench at 1.2 V this is about 0.35 % of the input current at
1 mA, so eff_pct reads about 0.3 points high. The idle bench adds it: it runs the logic's kit cells under the same stimulus and
reports the sum.

## Start-up and range changes

While the power-on reset is asserted, every phase is low, td_clamp holds NW at VIN through a thick-oxide
switch, and the output clamp connects VOUT to VIN, so the level shifters have a supply before any main plate
moves. After the reset releases, the clock runs at the CLK rate for 16 periods with only the well pump
switching, so NW reaches about 2 VIN. The main pump then runs on its 1 : 10 segments for 16 more periods into
the clamped output, which charges the flying capacitors to VIN and keeps the thin-oxide pair within 1.65 V.
Then pre falls, the clamp opens, and the width and rate follow RANGE. The output clamp sits in a well of its
own, tied to VIN while it conducts and to NW once it is open, because with its bulk on NW at 2 VIN it could
not carry the load (doc/failures/clamp_body_effect.rst).

RANGE is synchronised to CLK. The range bench starts up with RANGE low at 100 uA, raises RANGE at 5 us, steps
the load to 1 mA 1 us later, returns it to 100 uA after 0.8 us and lowers RANGE 100 ns after that. In the CI run
above the pump rate changed 0.18 to 0.38 us after RANGE rose and 0.38 us after it fell, and the least VOUT after
the rise was 1.927 V at ss_cold and 1.964 V at ff_cold (1.08 V), with thin-oxide stress at most 1.56 V and a
well margin of -0.088 V or better at 1.32 V. So the load may step to 1 mA 1 us after RANGE rises, and must be
back at 100 uA or less before RANGE falls.

The blocks' shortest benches were also run at the crossings of the specification's ranges that the corners
leave out (doc/crossings.rst). The power-on reset failed with fast devices at 125 C and was mended.

## Repository

| Folder | Contents |
| --- | --- |
| blocks/ | one SPICE subcircuit a leaf block, the top level that wires them, and the mixed-signal view of the logic |
| rtl/ | range_ctrl.sv, the synchroniser, start-up sequencer, clamp control, divider and clock select |
| flow/ | the Yosys script that maps range_ctrl to kit cells |
| layout/ | draw.py, the gdstk script of the three drawn blocks, and the extraction configuration |
| benches/ | whole-circuit decks (hi, lo, idle, ramp, range), the gap and logic_cells decks; block benches and the crossings configuration in benches/blocks/ |
| tensiondoubler/ | measurements, the idle command bench, the logic check, device tables, logic netlist writer, finger merge, plots |
| signoff/ | the sign-off configuration, one configuration a drawn block, the locked limits and corners, and the pending list |
| tables/ | gm/ID, on-resistance, gate capacitance and delay tables, generated by tensiondoubler/tables.py |
| tests/ | pytest of the measurements, the idle command, the logic check and the finger merge, on cases in tests/cases/; planted faults in tests/faults/ |
| doc/ | design review table, crossings, design failure notes and plots |
