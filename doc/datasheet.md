# tensiondoubler datasheet

tensiondoubler is an integrated voltage doubler on IHP SG13G2 for a radio transceiver. It turns the 1.08 to
1.32 V core rail into a boosted rail of about twice that, which feeds the thick-oxide PA driver and the RF-switch
gate bias. It delivers 1.90 V or more at 1 mA from a 1.08 V input at every corner, and needs no external
component.

The circuit is a two-phase Favrat doubler. A cross-coupled sg13_lv NMOS pair charges two 200 pF flying
capacitors from VIN, and sg13_hv PMOS series switches deliver their top plates to a 600 pF hold capacitor.
Every capacitor is an on-chip cap_cmim array. The n-wells of the series PMOS sit on one rail, NW, which a small
auxiliary pump raises before the main pump starts and keeps at the highest potential of the circuit. With RANGE
high the full switch width runs at the CLK rate for loads up to 1 mA. With RANGE low one tenth of the width runs
at a tenth of the CLK rate for loads up to 100 uA, for receive-only and sleep states.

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
| RANGE | input | VIN | asynchronous; high selects the full switch width at the CLK rate, low one tenth of it at CLK/10 |

## Operating conditions

| Condition | Value |
| --- | --- |
| Supply VIN | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| CLK | 20 MHz, 50 % duty, 0 to VIN |
| Load, RANGE high | 1 mA or less |
| Load, RANGE low | 100 uA or less |
| Supply ramp from 0 V | 1 us or slower at 1.32 V, 5 us specified |
| Supply steps within 1.08 to 1.32 V | 0.24 V, both ways, in 20 ns or slower |
| External components | none |

The characteristics were simulated with CLK driven through 200 ohm with 1 ns edges, RANGE through 1 kohm and VIN
through 0.5 ohm. The load is a current sink with 0.2 V of compliance and no added capacitance.

## Operation

### Start-up

While the power-on reset is asserted, every phase is low, td_clamp holds NW at VIN, and the output clamp
connects VOUT to VIN, so the level shifters have a supply before any main plate moves. The reset releases
between 0.7 and 1.0 V of VIN. The clock then runs at the CLK rate for 16 periods with only the well pump
switching, which raises NW to about 2 VIN. The main pump runs on its 1 : 10 segments for 16 more periods into
the clamped output, which charges the flying capacitors to VIN. Then the clamp opens, and the full width runs
at the CLK rate for 5 more periods whatever RANGE says, so that the low range starts near its own level. After
that the width and rate follow RANGE. At 20 MHz the sequence takes 1.85 us from the reset release.

At 1.32 V the supply must ramp from 0 V in 1 us or more. On a 0.2 us ramp to 1.32 V the well pump's thin-oxide
pair reached 1.656 V at its first lift (hi bench at tt, CI run at e004911), above the 1.65 V allowed, while the
1 us ramp gave 1.46 to 1.51 V (doc/failures/short_supply_ramp.rst). On a 0.2 us ramp to 1.08 V the pair stayed
at 1.44 V.

The plots below show the specification's start-up case, a ramp of VIN from 0 to 1.2 V in 5 us with RANGE high
and 1 mA drawn, at ss_cold, where the output settles last, and at ff_cold, where the well margin is least. The
lower panel is NW less the highest terminal of the series PMOS (v1, v2 and VOUT). They are drawn by
tensiondoubler/plot_ramp.py from the ramp bench of the CI run at 32b263c (`make ramp-plot`).

![Start-up at ss_cold](plots/startup_ss_cold.png)

![Start-up at ff_cold](plots/startup_ff_cold.png)

### RANGE changes

RANGE is synchronised to CLK, and each switch segment joins or leaves only while its own phase is off. In the
CI run at e004911 the pump rate changed 0.18 us after RANGE rose and 0.38 us after it fell. The load may step
to 1 mA 1 us after RANGE rises, and must be back at 100 uA or less before RANGE falls.

### Supply changes and brown-out

The part holds steps of 0.24 V within 1.08 to 1.32 V, both ways and in both ranges, at slews up to 0.24 V in
20 ns. This is the fastest slew stated in each range. It was simulated in RANGE high at 1 mA and in RANGE low at
no load, and at ss_cold the well margin came to -0.230 V against the -0.25 V limit (CI run at e004911). When
VIN falls, td_clamp holds NW at VOUT whenever NW falls about 25 mV below it, because VOUT keeps its charge.

A fall of VIN below the reset's fall-back level (0.57 to 0.73 V) resets the part, which then starts up again
under load. A dip to 0.8 V with the pump running does not reset it, and VOUT then follows the supply (1.09 V at
ss_cold with 1 mA drawn). No output figure holds during such a dip, since it lies outside the supply range.

## Electrical characteristics

Each row holds at every corner at which a figure is given, with the limit of the specification or of the
project's own row. The corners are tt (1.2 V, 25 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C), and the extremes take the kit's lower MIM capacitance. A row's conditions set VIN
where it differs from the corner's own. A blank cell is a corner at which the row is not specified.

The source "schematic, core extracted" means transistors throughout: td_switches, td_wellpump and td_lshift
from their extracted layouts with the kit's gate overlap capacitance restored, and td_caps, td_driver,
td_nonoverlap, td_por and td_clamp from their schematics with estimated wire loads. The logic runs in Icarus
inside the same simulation, and the efficiency counts the current of its kit cells, simulated beside it.

<!-- electrical characteristics: generated by tensiondoubler/datasheet_table.py, edit the generator -->
<!-- end of electrical characteristics -->

The table is written by tensiondoubler/datasheet_table.py from the spec/values.csv and report.json of the named
sign-off run of every configuration in signoff/ (`make datasheet RUNS=folder RUN_NAME=name`).

## Typical performance

The curves below come from the model at each corner, and the points from whole-circuit runs at tt and 1.08 V
with the core extracted. doc/sweeps.rst names the run of every point, lists the points that failed, and gives
the model's figure beside each one (`make sweeps`). The efficiency of these points leaves out the logic's own
current (about 8 uA), because the logic runs in Icarus there without its kit cells beside it.

![Output and efficiency against load](plots/sweep_load.png)

![Output impedance against clock frequency](plots/sweep_impedance.png)

![Ripple spectrum at 1 mA](plots/sweep_spectrum.png)

## Layout and area

td_switches, td_wellpump and td_lshift are drawn and pass the kit's DRC and LVS. td_caps, td_driver,
td_nonoverlap, td_por and td_clamp are not drawn yet.

| Block | Area |
| --- | --- |
| td_switches | 2,896 um2 |
| td_wellpump | 28,991 um2 |
| td_lshift | 2,680 um2 |

These areas come from the CI run at 32b263c, which passed DRC and LVS on all three blocks.

<!-- area: generated by tensiondoubler/datasheet_table.py, edit the generator -->
<!-- end of area -->

![td_switches](plots/layout_td_switches.png)
![td_wellpump](plots/layout_td_wellpump.png)
![td_lshift](plots/layout_td_lshift.png)
