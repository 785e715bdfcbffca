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

The figures come from one `signoff run` of .ci/run on a clean clone, started on 2026-12-23 with a 150-minute
limit on a run, and stopped before it finished (the lo runs at 1.32 V at ss_cold and ss_hot, and the idle, ramp and gap
benches were not finished or not reached). Each is from the transistor schematic (no block is drawn yet), with the
logic as synthesised kit cells. The gap row comes from the later .ci/run described under Use. A dash marks a run that stopped with a time step too small.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| vout_hi, boost_hi_tt (1 mA, 1.08 V) | 1.90 V min | 1.993 V | 1.925 V | 1.956 V | 1.994 V |
| vout_lo, boost_lo_tt (100 uA, 1.08 V) | 1.90 V min | 2.026 V | 2.008 V | 2.004 V | 2.021 V |
| efficiency (1 mA, 1.2 V) | 65 % min | 78.7 % | 78.3 % | 77.9 % | - |
| ripple_hi at 1.08 V | 50 mV max | 31.6 mV | 310 mV | 45.0 mV | 28.4 mV |
| ripple_hi at 1.32 V | 50 mV max | - | - | 27.0 mV | - |
| ripple_lo at 1.08 V | 50 mV max | 19.5 mV | 28.7 mV | 22.4 mV | 21.1 mV |
| ripple_lo at 1.32 V | 50 mV max | 17.9 mV | not finished | not finished | - |
| vgs_hi (1.32 V) | 1.65 V max | - | - | 1.42 V | - |
| iq_idle (no load, RANGE low), from `signoff sim ... idle --corner tt` | 100 uA max | 37.4 uA | | | |
| vgs_max_v of the hi bench at 1.2 V | | 1.29 V | 1.29 V | 1.29 V | - |
| gap, mean less 3 sigma of 30 samples (0.3 us gap bench), from the .ci/run of 4919 s | 0.5 ns min | 1.28 ns | 1.87 ns | 1.32 ns | 1.12 ns |

The 310 mV at ss_cold is the output still rising from start-up through the measured window (the settled
ripple there is 32 mV). Figures of the ramp bench are still to come.

The limits are the specification's. Rows not met yet, and the parts not built yet, are listed in
signoff/pending with their measured figures, and `signoff run` prints them.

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

Every bench runs at reltol=1e-3 with gear integration and a 0.1 ns step limit. That choice was compared with
reference runs at reltol=1e-4 on the hi and gap benches at tt, and a 0.2 ns limit, which is cheaper at tt,
stopped with a time step too small at ff_cold (doc/failures/simulator_timestep.rst). The idle bench, which runs
at tt alone, keeps 0.2 ns in its whole-circuit deck.

The logic's own supply current is missing from the whole-circuit figures, because Icarus draws none. The
logic_cells bench measures it at 20 MHz: 8.3 uA at tt and 11.6 uA at ff_cold (signoff sim of 2026-12-24,
schematic, reltol=1e-3). In the hi bench this is about 0.4 % of the input current at 1 mA, so eff_pct reads
about 0.3 points high. The idle bench adds it: it runs the logic's kit cells under the same stimulus and
reports the sum.

## Start-up and range changes

While the power-on reset is asserted, every phase is low, td_clamp holds NW at VIN through a thick-oxide
switch, and the output clamp connects VOUT to VIN, so the level shifters have a supply before any main plate
moves. After the reset releases, the clock runs at the CLK rate for 32 periods with only the well pump
switching, so NW reaches about 2 VIN. The main pump then runs on its 1 : 10 segments for 32 more periods into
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
