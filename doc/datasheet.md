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
between 0.7 and 1.0 V of VIN on supply ramps of 1 us or slower, and above 1.0 V, near the top of the ramp, on
a 0.2 us ramp with fast devices at 125 C. The clock then runs at the CLK rate for 16 periods with only the
well pump switching, which raises NW to about 2 VIN. The main pump runs on its 1 : 10 segments for 16 more
periods into the clamped output, which charges the flying capacitors to VIN. Then the clamp opens, and the
full width runs at the CLK rate for 5 more periods whatever RANGE says, so that the low range starts near its
own level. After that the width and rate follow RANGE. At 20 MHz the sequence takes 1.85 us from the reset
release.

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

RANGE is synchronised to CLK, and each switch segment joins or leaves only while its own phase is off. The pump
rate changes 0.18 us after RANGE rises and 0.38 us after it falls (range bench, CI run at 32b263c). The load may
step to 1 mA 1 us after RANGE rises, and must be back at 100 uA or less before RANGE falls. The range rows of the
table below hold the output and the margins through both changes with that timing.

### Supply changes and brown-out

The part holds steps of 0.24 V within 1.08 to 1.32 V, both ways and in both ranges, at slews up to 0.24 V in
20 ns. This is the fastest slew stated in each range. The transients bench steps VIN at that slew and at 0.24 V
a microsecond in RANGE high at 1 mA, and the brownout bench does the same in RANGE low at no load. The 20 ns step
up at 1 mA is the worst case of the well rail, which holds with little margin (transients rows of the table).
When VIN falls, VOUT keeps its charge, and td_clamp holds NW at VOUT whenever NW falls about 25 mV below it.

A fall of VIN below the reset's fall-back level (0.57 to 0.73 V) resets the part, which then starts up again
under load. A dip to 0.8 V with the pump running does not reset it, and VOUT then follows the supply (1.09 V at
ss_cold and 1.37 V at ff_cold with 1 mA drawn, CI run at 32b263c). No output figure holds during such a dip,
since it lies outside the supply range.

## Electrical characteristics

The table gives every row of the sign-off configurations at every corner, with the limit of the specification
or of the project's own row. Each figure is the worst of the row's runs at that corner, and a figure outside its
limit is marked missed. Stretch rows gate nothing. The corners are tt (1.2 V, 25 C), ss_hot (1.08 V, 125 C),
ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), and the extremes take the kit's lower MIM capacitance. A
row's conditions set VIN where it differs from the corner's own. A blank cell is a corner at which the row is
not specified. Rows not met yet and parts not built yet stand on the pending list (signoff/pending) with their
reasons, among them aux_ramp (doc/failures/wellpump_aux_margin.rst).

The source "schematic, core extracted" means transistors throughout: td_switches, td_wellpump and td_lshift
from their extracted layouts with the kit's gate overlap capacitance restored, and td_caps, td_driver,
td_nonoverlap, td_por and td_clamp from their schematics with estimated wire loads. The logic runs in Icarus
inside the same simulation, and the efficiency counts the current of its kit cells, simulated beside it. The
block rows (switch_ron, wellpump_nw, lshift_delay) come from each drawn block alone on its extracted layout.

<!-- electrical characteristics: generated by tensiondoubler/datasheet_table.py, edit the generator -->
Generated from the sign-off run of .ci/run at commit 2788fe5, which ended in SIGNOFF OPEN for tensiondoubler, SIGNOFF PASS for td_lshift, SIGNOFF PASS for td_switches, SIGNOFF PASS for td_wellpump.

| Row | Parameter | Conditions | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| vout_hi | Output at 1 mA, RANGE high (20 MHz, full width), Vin 1.08 V | VIN 1.08 V | 1.9 V min | 1.987 | 1.953 | 1.954 | 1.984 | schematic, core extracted |
| vout_lo | Output at 100 uA, RANGE low (2 MHz, one tenth of the width), Vin 1.08 V | VIN 1.08 V | 1.9 V min | 2.027 | 2.008 | 2.012 | 2.019 | schematic, core extracted |
| efficiency | Efficiency at 1 mA, RANGE high, Vin 1.2 V | VIN 1.2 V | 65 % min | 72.9 | 72.4 | 73.0 | 72.2 | schematic, core extracted |
| ripple_hi | Output ripple peak to peak at 1 mA, RANGE high, over the supply range | VIN 1.08 V | 50 mV max | 27.6 | 30.3 | 35.2 | 31.9 | schematic, core extracted |
| ripple_hi | Output ripple peak to peak at 1 mA, RANGE high, over the supply range | VIN 1.32 V | 50 mV max | 29.0 | 31.0 | 34.9 | 34.1 | schematic, core extracted |
| ripple_lo | Output ripple peak to peak at 100 uA, RANGE low, over the supply range | VIN 1.08 V | 50 mV max | 17.0 | 17.2 | 19.9 | 22.7 | schematic, core extracted |
| ripple_lo | Output ripple peak to peak at 100 uA, RANGE low, over the supply range | VIN 1.32 V | 50 mV max | 19.3 | 19.2 | 21.8 | 25.2 | schematic, core extracted |
| well_margin | Least series-PMOS n-well potential less its source or drain, through a 5 us 0-to-1.2 V ramp at 1 mA, RANGE high, and 5 us after | VIN 1.2 V | -0.25 V min | -0.088 | -0.076 | -0.071 | -0.107 | schematic, core extracted |
| gap | Non-overlap gap at 20 MHz at the switch drive nodes, mean less three sigma under mismatch |  | 0.5 ns min | 1.17 | 1.13 | 1.60 | 1.02 | schematic, core extracted |
| iq_idle | No-load input current, RANGE low |  | 100 uA max | 49.2 |  |  |  | schematic, core extracted |
| model_agreement | Model output at 1 mA, RANGE high, Vin 1.08 V, against the transistors of the same hi run, absolute difference | VIN 1.08 V | 30 mV max | 0.1 | 1.5 | 5.9 | 1.1 | model against schematic, core extracted |
| t90 | Output reaches 90% of its final value after the 5 us ramp ends | VIN 1.2 V | 5 us max (stretch) | 0.34 | 0.42 | 0.82 | 0.24 | schematic, core extracted |
| eff_typical | Efficiency at 1 mA, RANGE high, Vin 1.2 V, typical | VIN 1.2 V | 75 % min (stretch) | 72.9 missed |  |  |  | schematic, core extracted |
| boost_hi_tt | Boosts at typical: output at 1 mA, RANGE high, Vin 1.08 V | VIN 1.08 V | 1.9 V min | 1.987 |  |  |  | schematic, core extracted |
| boost_lo_tt | Boosts at typical: output at 100 uA, RANGE low, Vin 1.08 V | VIN 1.08 V | 1.9 V min | 2.027 |  |  |  | schematic, core extracted |
| startup | Output at 1 mA at the end of the 5 us that follow the 0-to-1.2 V ramp, RANGE high | VIN 1.2 V | 1.9 V min | 2.232 | 2.203 | 2.208 | 2.224 | schematic, core extracted |
| logic_bench | Failures of the self-checking logic bench against its reference model |  | 0 max | 0 |  |  |  | logic in Icarus |
| logic_reset | Outputs still unknown after reset in Icarus |  | 0 max | 0 |  |  |  | logic in Icarus |
| flow_setup | Worst setup slack of the routed logic, slow corner, 5% derate |  | 0 ns min | 12.10 |  |  |  | routed logic |
| flow_hold | Worst hold slack of the routed logic, fast corner, 5% derate |  | 0 ns min | 0.09 |  |  |  | routed logic |
| flow_route | Routing and DRC violations of the routed logic |  | 0 max | 0 |  |  |  | routed logic |
| brownout_well | Least series-PMOS n-well potential less its source or drain through a brown-out, a new start-up and 0.24 V steps in RANGE low | VIN 1.08 V | -0.25 V min |  |  | -0.229 | -0.242 | schematic, core extracted |
| brownout_clamp | Least clamp-switch well potential less its source or drain through a brown-out, a new start-up and 0.24 V steps in RANGE low | VIN 1.08 V | -0.25 V min |  |  | -0.202 | -0.216 | schematic, core extracted |
| brownout_vgs | Largest thin-oxide \|VGS\|, \|VGD\| or \|VDS\| through a brown-out, a new start-up and 0.24 V steps in RANGE low | VIN 1.08 V | 1.65 V max |  |  | 1.441 | 1.436 | schematic, core extracted |
| transients_well | Least series-PMOS n-well potential less its source or drain through 0.24 V supply steps in RANGE high at 1 mA and a dip | VIN 1.08 V | -0.25 V min |  |  | -0.228 | -0.245 | schematic, core extracted |
| transients_clamp | Least clamp-switch well potential less its source or drain through 0.24 V supply steps in RANGE high at 1 mA and a dip | VIN 1.08 V | -0.25 V min |  |  | -0.148 | -0.122 | schematic, core extracted |
| transients_vgs | Largest thin-oxide \|VGS\|, \|VGD\| or \|VDS\| through 0.24 V supply steps in RANGE high at 1 mA and a dip | VIN 1.08 V | 1.65 V max |  |  | 1.424 | 1.442 | schematic, core extracted |
| transients_vout | Least VOUT at 1 mA, RANGE high, through 0.24 V supply steps from 1.08 V and back | VIN 1.08 V | 1.9 V min |  |  | 1.937 | 1.966 | schematic, core extracted |
| vgs_ramp | Largest thin-oxide \|VGS\| or \|VGD\| in the switches through the 0-to-1.2 V ramp and 5 us after | VIN 1.2 V | 1.65 V max | 1.294 | 1.286 | 1.287 | 1.312 | schematic, core extracted |
| vgs_hi | Largest thin-oxide \|VGS\| or \|VGD\| in the switches at 1 mA, RANGE high, Vin 1.32 V, from power-up | VIN 1.32 V | 1.65 V max | 1.512 | 1.508 | 1.553 | 1.462 | schematic, core extracted |
| aux_ramp | Least n-well potential of the well pump's own PMOS less their source or drain, through the 0-to-1.2 V ramp and 5 us after | VIN 1.2 V | -0.25 V min | -0.344 missed | -0.322 missed | -0.410 missed | -0.348 missed | schematic, core extracted |
| clamp_ramp | Least clamp-switch well potential less its source or drain, through the 0-to-1.2 V ramp and 5 us after | VIN 1.2 V | -0.25 V min | -0.087 | -0.085 | -0.116 | -0.092 | schematic, core extracted |
| clamp_lo | Least clamp-switch well potential less its source or drain, RANGE low, 100 uA, from power-up | VIN 1.08 V | -0.25 V min | -0.117 | -0.124 | -0.148 | -0.122 | schematic, core extracted |
| clamp_lo | Least clamp-switch well potential less its source or drain, RANGE low, 100 uA, from power-up | VIN 1.32 V | -0.25 V min | -0.120 | -0.128 | -0.151 | -0.125 | schematic, core extracted |
| well_margin_lo | Least series-PMOS n-well potential less its source or drain, RANGE low, 100 uA, from power-up | VIN 1.08 V | -0.25 V min | -0.074 | -0.068 | -0.064 | -0.090 | schematic, core extracted |
| well_margin_lo | Least series-PMOS n-well potential less its source or drain, RANGE low, 100 uA, from power-up | VIN 1.32 V | -0.25 V min | -0.130 | -0.127 | -0.126 | -0.145 | schematic, core extracted |
| logic_cells | Outputs of range_ctrl as kit-cell transistors differing from the expected ones through reset, start-up and a RANGE change |  | 0 max | 0 | 0 | 0 | 0 | logic as kit-cell transistors |
| range_vout | Least VOUT from the rise of RANGE to the end, through both changes, the load at 1 mA 1 us after the rise | VIN 1.08 V | 1.9 V min |  |  | 1.933 | 1.963 | schematic, core extracted |
| range_vgs | Largest thin-oxide \|VGS\|, \|VGD\| or \|VDS\| through both RANGE changes under load, from power-up | VIN 1.32 V | 1.65 V max |  |  | 1.630 | 1.630 | schematic, core extracted |
| range_well | Least series-PMOS n-well potential less its source or drain through both RANGE changes under load | VIN 1.32 V | -0.25 V min |  |  | -0.126 | -0.145 | schematic, core extracted |
| model_vout_hi | Model output at 1 mA, RANGE high, Vin 1.08 V | VIN 1.08 V | 1.9 V min | 1.987 | 1.955 | 1.960 | 1.983 | model, block runs with the core extracted |
| model_vout_lo | Model output at 100 uA, RANGE low, Vin 1.08 V | VIN 1.08 V | 1.9 V min | 2.019 | 1.999 | 2.004 | 2.008 | model, block runs with the core extracted |
| model_rout_hi | Model output impedance at 1 mA, RANGE high, Vin 1.08 V | VIN 1.08 V | 175 ohm max | 146.0 | 173.9 | 169.9 | 148.8 | model, block runs with the core extracted |
| model_rout_lo | Model output impedance at 100 uA, RANGE low, Vin 1.08 V | VIN 1.08 V | 1800 ohm max | 1320.1 | 1504.2 | 1461.6 | 1418.8 | model, block runs with the core extracted |
| model_ripple_hi | Model output ripple peak to peak at 1 mA, RANGE high, Vin 1.2 V | VIN 1.2 V | 50 mV max | 23.5 | 24.9 | 27.9 | 29.6 | model, block runs with the core extracted |
| model_ripple_lo | Model output ripple peak to peak at 100 uA, RANGE low, Vin 1.2 V | VIN 1.2 V | 50 mV max | 17.4 | 17.3 | 19.7 | 23.3 | model, block runs with the core extracted |
| model_efficiency | Model efficiency at 1 mA, RANGE high, Vin 1.2 V, without the logic's own current | VIN 1.2 V | 65 % min | 73.3 | 72.8 | 73.5 | 72.5 | model, block runs with the core extracted |
| lshift_delay | Largest delay from IN at VIN/2 to GA and GB at VH/2, both edges, VH at 2 VIN less 0.2 V, into 90 fF and 780 fF |  | 1.5 ns max | 0.89 | 1.45 | 1.29 | 0.60 | extracted layout |
| switch_ron | Largest on-resistance of a series PMOS (segments a and b) or a cross-coupled NMOS at full width |  | 22 ohm max | 13.3 | 20.4 | 15.6 | 9.1 | extracted layout |
| wellpump_nw | 2 VIN less NW of the unloaded well pump after 16 pump periods at 20 MHz |  | 50 mV max | 27.5 | 27.5 | 28.7 | 36.4 | extracted layout |
<!-- end of electrical characteristics -->

The table is written by tensiondoubler/datasheet_table.py from the spec/values.csv and report.json of the named
sign-off run of every configuration in signoff/ (`make datasheet RUNS=folder RUN_NAME=name`).

## Typical performance

The curves below come from the model at each corner, with its parameters from the model bench's block runs at
1.08 V, and the points from whole-circuit runs at tt and 1.08 V with the core extracted. doc/sweeps.rst names the
run of every point, lists the points that failed, and gives the model's figure beside each one (`make sweeps`).
The efficiency of these points leaves out the logic's own current (about 8 uA), because the logic runs in Icarus
there without its kit cells beside it. The model's output at 1 mA is held to 30 mV of the transistors at every
corner (model_agreement). Its ripple reads up to 7 mV below the transistors, and it has no line at odd multiples
of the clock, because it takes the two phases as equal (doc/failures/model_limits.rst).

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
The MIM capacitors cover 0.699 mm2 in total (td_caps 675,000 um2, td_clamp 2,720 um2, td_nonoverlap 12 um2, td_por 406 um2, td_wellpump 20,384 um2), which is 4.0 times the kit's recommended total MIM area per chip of 0.1748 mm2 (SG13G2 layout rules, rule MIM.gR). The area is counted from the schematics, each cap_cmim as its drawn width times its length.
<!-- end of area -->

![td_switches](plots/layout_td_switches.png)
![td_wellpump](plots/layout_td_wellpump.png)
![td_lshift](plots/layout_td_lshift.png)
