# tensiondoubler

tensiondoubler is an integrated voltage doubler on IHP SG13G2 for a radio transceiver. It turns the 1.08 to
1.32 V core rail into a boosted rail of about twice that, which feeds the thick-oxide PA driver and the RF-switch
gate bias. Its main figure is 1.90 V delivered at 1 mA from a 1.08 V input.

The circuit is a two-phase Favrat doubler. A cross-coupled sg13_lv NMOS pair charges the flying capacitors from
VIN, and sg13_hv PMOS series switches deliver their top plates to the hold capacitor. Every capacitor is an
on-chip cap_cmim array. The n-wells of the series PMOS sit on one rail, NW, which a small auxiliary pump of its
own raises before the main pump starts and keeps at the highest potential of the circuit.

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
2026-12-24, commit 094bfb2), which ended in SIGNOFF OPEN: every row that is built was met, and the six rows
whose parts are not built yet (the model, the logic bench and reset test, the flow) stand on the pending list.
Each figure is from the transistor schematic, with the logic in Icarus behind kit buffers (no block is drawn
yet). The supply of each figure is given where a row holds several.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| vout_hi, boost_hi_tt (1 mA, 1.08 V) | 1.90 V min | 1.993 V | 1.958 V | 1.957 V | 1.993 V |
| vout_lo, boost_lo_tt (100 uA, 1.08 V) | 1.90 V min | 2.027 V | 2.013 V | 2.007 V | 2.020 V |
| efficiency (1 mA, 1.2 V) | 65 % min | 78.8 % | 78.8 % | 78.1 % | 78.3 % |
| ripple_hi at 1.08 V | 50 mV max | 24.4 mV | 32.2 mV | 27.1 mV | 28.3 mV |
| ripple_hi at 1.32 V | 50 mV max | 25.0 mV | 30.7 mV | 26.9 mV | 29.7 mV |
| ripple_lo at 1.08 V | 50 mV max | 15.8 mV | 18.1 mV | 15.6 mV | 21.4 mV |
| ripple_lo at 1.32 V | 50 mV max | 18.1 mV | 20.2 mV | 17.9 mV | 23.1 mV |
| well_margin (ramp, 1.2 V) | -0.25 V min | -0.058 V | -0.043 V | -0.049 V | -0.074 V |
| startup (ramp, 1.2 V) | 1.90 V min | 2.240 V | 2.216 V | 2.209 V | 2.235 V |
| t90 (stretch) | 5 us max | 0.54 us | 1.02 us | 0.62 us | 0.29 us |
| gap, mean less 3 sigma of 30 samples | 0.5 ns min | 1.24 ns | 1.88 ns | 1.32 ns | 1.05 ns |
| iq_idle (no load, RANGE low) | 100 uA max | 38.1 uA | | | |
| eff_typical (stretch) | 75 % min | 78.8 % | | | |
| vgs_ramp (own row) | 1.65 V max | 1.30 V | 1.29 V | 1.29 V | 1.32 V |
| vgs_hi at 1.32 V (own row) | 1.65 V max | 1.57 V | 1.58 V | 1.56 V | 1.53 V |
| clamp_ramp (own row) | -0.25 V min | -0.143 V | -0.190 V | -0.134 V | -0.151 V |
| clamp_lo, worst of 1.08 and 1.32 V (own row) | -0.25 V min | -0.159 V | -0.204 V | -0.159 V | -0.165 V |
| well_margin_lo, worst of 1.08 and 1.32 V (own row) | -0.25 V min | -0.084 V | -0.098 V | -0.075 V | -0.091 V |
| logic_cells failures (own row) | 0 max | 0 | 0 | 0 | 0 |
| aux_margin_v of the ramp bench (recorded) | | -0.369 V | -0.409 V | -0.355 V | -0.357 V |

iq_idle is the sum of 29.3 uA drawn by the whole circuit and 8.8 uA drawn by the logic's kit cells under the
same stimulus. The least ripple margin is 17.8 mV (ripple_hi at ss_cold and 1.08 V), so the hold capacitor was
not enlarged. The well pump's own PMOS margin (aux_margin_v) read -0.49 V in the first circuit, which had no
start-up clamp, and now reads -0.36 to -0.41 V. The start-up at ss_cold is plotted below (ramp bench, from the
schematic, drawn by tensiondoubler/plot_ramp.py from a signoff sim with the present start-up sequence at
reltol=1e-3; its well_margin_v at ss_cold, -0.041 V, is within 3 mV of the CI run's).

![Start-up ramp at ss_cold](doc/plots/ramp_ss_cold.png)

The run took 2978 s of wall time and 378 CPU minutes (22,660 s of user time), within the 60 minutes that the
sign-off run must stay within on 8 cores. The machine's speed varies: the run before, at commit 93772a5 with
reltol=1e-3, took 3912 s, and its ramp runs took 1462 to 1539 s against 989 to 1091 s here, although the
tolerance change saves only about 8 % in that bench (doc/failures/simulator_timestep.rst gives the cost of each
bench).

The limits are the specification's. Rows not met yet, and the parts not built yet, are listed in
signoff/pending with their reasons, and `signoff run` prints them.

## Use

| Command | What it does |
| --- | --- |
| `make` | builds both views of the logic and runs the typical benches (hi, lo, idle, ramp, gap), then prints their figures |
| `make check` | builds from source, runs the tests, then `signoff run` on each configuration in signoff/ |
| `make sim BENCH=hi CORNER=ss_cold` | one bench of the sign-off configuration at one corner |
| `make block BENCH=clamp_tran CORNER=ss_cold` | one block bench of benches/blocks at one corner |
| `make tables` | regenerates the device tables in tables/ from kit sweeps |

`make check` is the test command, and .ci/run calls it after installing what it uses.

The project needs these tools on the machine: ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with
read_slang, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`,
the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which is not a sign-off.

## Simulation views

The whole-circuit benches (hi, lo, idle, ramp) run every analog block as transistors. The logic runs as its
synthesised gate-level netlist in Icarus inside the same ngspice run (d_cosim), behind a kit buffer at
transistor level on every input and output (blocks/range_ctrl_cosim.spice). The same netlist as kit-cell
transistors is checked at every corner by the logic_cells bench, which runs reset, the start-up sequence and
a RANGE change through it and counts every output that differs from the expected one. The kit-cell netlist
is written by tensiondoubler/logic_netlist.py from Yosys's JSON, because Yosys's own write_spice gives no
supply pins and orders the cell pins differently from the kit's subcircuits.

Every bench runs at reltol=2e-3 with gear integration and a 0.1 ns step limit. That choice was compared with
reference runs at reltol=1e-4 on the hi and gap benches at tt. A 0.2 ns limit, which is cheaper at tt, stopped
with a time step too small at ff_cold, and so did a 1 ns limit in the idle bench at tt
(doc/failures/simulator_timestep.rst). The idle bench, which runs at tt alone, keeps 0.2 ns in its
whole-circuit deck.

The logic's own supply current is missing from the whole-circuit figures, because Icarus draws none. The
logic_cells bench measures it at 20 MHz: 8.0 uA at tt, 5.9 uA at ss_cold, 6.4 uA at ss_hot and 11.1 uA at
ff_cold (the CI run above, schematic). In the hi bench at 1.2 V this is about 0.35 % of the input current at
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

RANGE is synchronised to CLK. A rise of RANGE takes effect within about 12 CLK periods (0.6 us at 20 MHz), so
the load must stay at 100 uA or less until 1 us after RANGE rises, and must be back at 100 uA or less before
RANGE falls. These waits come from analysis; the transistor bench of both changes is not built yet.

## Repository

| Folder | Contents |
| --- | --- |
| blocks/ | one SPICE subcircuit a leaf block, the top level that wires them, and the mixed-signal view of the logic |
| rtl/ | range_ctrl.sv, the synchroniser, start-up sequencer, clamp control, divider and clock select |
| flow/ | the Yosys script that maps range_ctrl to kit cells |
| benches/ | whole-circuit decks (hi, lo, idle, ramp), the gap and logic_cells decks; block benches in benches/blocks/ |
| tensiondoubler/ | measurements, the idle command bench, the logic check, device tables, logic netlist writer, plots |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| tables/ | gm/ID, on-resistance, gate capacitance and delay tables, generated by tensiondoubler/tables.py |
| tests/ | pytest of the measurements, the idle command and the logic check, on cases in tests/cases/ |
| doc/ | design review table, design failure notes and plots |
