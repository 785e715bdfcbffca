Design review
=============

The plan of the doubler was reviewed before design by readers who had no part in it and worked concrete cases
through it by hand. Nothing was simulated in that review. The table keeps each finding, how serious it was, what
was changed, and the bench or test that now shows it. Findings met later in design are listed after it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - 1
     - One phase edge fed both the plate driver and the level shifter. At ss_cold a 0.5 ns lag leaves the PMOS
       conducting while its plate falls, so about 10 pC a phase flows back from the hold capacitor and the output
       drops to about 1.87 V.
     - serious
     - The clock generator makes four phases, and each gate phase sits inside its own plate phase. The gap
       figure also times PMOS off to own plate falling and own plate up to PMOS on.
     - gap row (four corners, 30 mismatch samples); hi bench (vout_hi, efficiency)
   * - 2
     - Gates were timed at VOUT/2, but a thick-oxide PMOS conducts from about VOUT - 0.7 V.
     - minor
     - Every event is taken at the threshold that makes its interval shortest (10 % and 90 % of the plate swing,
       90 % of VOUT on a gate).
     - gap measurement tests on known edges; gap row
   * - 3
     - M1 and M2 see VGS = VOUT - VIN with VSB = VIN, so their overdrive is 0.1 to 0.2 V.
     - minor
     - Sized at that bias from the device tables.
     - hi bench at ss_cold
   * - 4
     - With empty capacitors a flying top plate falls below 0 V and meets the other plate at 2 VIN, so the
       thin-oxide pair sees up to 2.9 V.
     - serious
     - The first main periods run the 1 : 10 segments alone (32 in the plan, 16 since D2), every phase is low
       in reset, and vgs_max_v is held to 1.65 V.
     - vgs_ramp row (ramp bench, four corners); vgs_hi row (hi bench at 1.32 V)
   * - 5
     - With the clock stopped and one phase high, a well-pump flying node follows VIN while NW lags a diode
       drop, and the first well-pump edges forward-bias the well pump's own PMOS.
     - serious
     - Every phase is low in reset. The rest is inherent to a PMOS rectifying into the rail it creates, and a
       Schottky rectifier would leave NW 0.3 V low in steady state.
     - aux_margin_v, recorded by the ramp bench at four corners
   * - 6
     - Ripple at ff_cold and 1.32 V reached 47 to 52 mV with a 360 pF hold capacitor.
     - serious
     - CH raised to 600 pF.
     - ripple_hi and ripple_lo at 1.08 and 1.32 V, four corners
   * - 7
     - en_full switched at the ck edge, so segment b joined or left the end of the outgoing phase.
     - minor
     - The drivers and level shifters latch their enables while their own phase is off.
     - range bench, range_vout, range_vgs and range_well rows at ss_cold and ff_cold
   * - 8
     - A gap sample of the whole circuit with start-up took 65 to 90 s, so CI would run for 48 minutes.
     - serious
     - The gap bench leaves out the logic and start-up, starts the capacitors at their steady-state voltages
       and runs 0.15 us (50 ns to settle, then two periods), about 18 CPU s a sample.
     - CI wall time, recorded in the README
   * - 9
     - The output budget left out the level shifters' load on VOUT.
     - minor
     - Output impedance budget 175 ohm, switch targets 22 ohm.
     - vout_hi
   * - 10
     - The stated ripple basis gave 62.5 mV, not 35 mV.
     - minor
     - As finding 6.
     - as finding 6
   * - 11
     - 0.67 mm2 of MIM is four times the kit's recommended total per chip (MIM.gR), and only the well pump's MIM
       is drawn.
     - minor
     - Stated in the datasheet's area line.
     - datasheet

Findings of a second reading of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - 12
     - With VIN at 1.32 V, RANGE low and VOUT near 2.5 V, RANGE rises while the load steps to 1 mA. With RANGE
       synchronised to ck, still at 2 MHz, the pump keeps about 1.4 kohm of output impedance for 0.5 to 1 us,
       VOUT sags, each lifted flying capacitor loses about 0.7 V into CH, and the thin-oxide pair sees about
       2.0 V against 1.65 V.
     - serious
     - RANGE is synchronised to CLK, not ck, so the full width takes over within about 12 CLK periods. The
       load must stay at 100 uA or less until 1 us after RANGE rises, and fall back before RANGE falls.
     - range bench of both directions under load, rows range_vout at 1.08 V and range_vgs, range_well at
       1.32 V, each at ss_cold and ff_cold
   * - 13
     - The output, efficiency and model rows are bound on transistors with the extracted core, but the
       whole-circuit benches simulate the schematic blocks. Some 30 ohm of drawn wiring in each switch would
       move the output at 1.08 V from 1.95 to about 1.89 V unseen.
     - serious
     - The whole-circuit benches take the extracted td_switches, td_wellpump and td_lshift of the same run
       (signoff names the source of each run). The wiring capacitance is extracted, and the switch row takes
       the wiring resistance too (0.55 ohm on a series PMOS at ss_hot).
     - hi, lo, ramp, range and gap benches on the extracted core; switch_ron with resistance extraction

Findings on the first circuit
-----------------------------

The first circuit (schematic) was read as netlists and run in block benches and partial whole-circuit runs at
tt, and the revised plan was read again. These findings, and the fixes below, come from that round.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - 14
     - The whole circuit cost about 445 CPU seconds a simulated microsecond with the logic as transistors, not
       the 18 s first budgeted. A 6 us hi run took 50 to 100 CPU minutes, CI stopped every whole-circuit run at
       12 minutes, and no binding row but the gap was judged in CI. No ramp run had finished.
     - serious
     - The whole-circuit benches run the logic as its gate-level netlist in Icarus (d_cosim) behind kit buffers
       at every pin, and the kit-cell transistor netlist has a bench of its own at every corner. The step control
       was chosen against reference runs (simulator note). Run time limits guard hangs only.
     - CI wall time and CPU minutes in the README; boost_hi_tt and boost_lo_tt met in CI; logic_cells row at
       four corners
   * - 15
     - Under the 1 mA load the 1 : 10 periods held VOUT near 0.2 V, so the level shifters had no supply, both
       series switches conducted, and the full width started into an empty output. At ss_cold and 1.08 V the
       output was 1.83 V at 5.25 us, and ripple_hi read 310 mV.
     - serious
     - td_clamp holds VOUT near VIN from the reset until the start-up sequence ends (pre from range_ctrl).
     - ramp bench at four corners (startup, t90, vgs_ramp); hi windows refused unless settled
   * - 16
     - A block bench started with a bottom plate high and its top plate at 0 V drove v2 to -0.77 V at the first
       main fall, so M1 saw 2.08 V. Not confirmed on the whole circuit.
     - serious
     - The flying capacitors charge to VIN on the 1 : 10 periods into the clamped output.
     - vgs_hi at four corners; vgs_ramp
   * - 17
     - The hi window opened while VOUT still rose, so the output and ripple were start-up figures.
     - moderate
     - A window whose two halves differ in mean by more than 2 mV is refused, and the figure is not printed.
     - measurement tests on drifting cases; every hi, lo and idle run
   * - 18
     - vgs_max_v saw M1 and M2 only, while the well pump's thin-oxide pair reached 1.40 V at 1.2 V, tt.
     - moderate
     - vgs_max_v also covers the well pump's cross-coupled NMOS pair.
     - ramp and hi benches; measurement tests on overstress in both orders
   * - 19
     - Ripple at ss_hot and 1.08 V read 45 mV against the 35 mV budget, and the plan's worst case (ff_cold,
       1.32 V) never finished.
     - moderate
     - The ripple budget is taken from runs, not computed. CH is raised where the margin stays under 10 mV.
       The least margin read 12.3 mV (37.7 mV at ss_cold and 1.08 V, in CI), so CH stays at 600 pF.
     - ripple_hi and ripple_lo at both supplies, four corners
   * - 20
     - In reset NW sat a threshold below VIN, fed by an NMOS diode, while a first clamp drew VOUT to 0.87 V. The
       series-PMOS margin was -0.43 V, and the clamp's own source stood 0.58 V above its well.
     - serious
     - td_clamp precharges NW to VIN through a thick-oxide switch while the reset is asserted, and opens it when
       the reset ends. The thin-oxide diode is gone.
     - ramp and lo benches (well_margin_v, clamp_margin_v with a row of the project's own)
   * - 21
     - With RANGE low, VOUT rises from VIN at 2 MHz with a time constant of about 0.9 us once the clamp opens
       near 4.25 us, so a lo or idle window at 8 to 10 us drifts by 2 to 8 mV and would be refused.
     - serious
     - The lo and idle benches measure their last two periods and run long enough for VOUT to drift by less
       than 0.7 mV between the window's halves at every corner: 11 us with the first start-up sequence, 9.4 us
       since it was halved (D2).
     - lo and idle at every corner of their rows
   * - 22
     - The revised budget's arithmetic gave 240 CPU minutes for about 202 simulated microseconds at 83 s a
       microsecond, which is 279. The whole sign-off is about 450 CPU minutes, 57 minutes on 8 cores.
     - moderate
     - Budget restated. The sign-off run must stay under 60 minutes on 8 cores and aims at 30.
     - CI wall time and CPU minutes in the README. After D2 and D3 the run took 2978 s and 378 CPU minutes
   * - 23
     - With the logic in Icarus, the idle figure leaves out the logic's own current (about 8 uA at 20 MHz), so
       the binding row could not see it double.
     - moderate
     - idle is a command bench that adds the input current of the logic's kit cells under the same stimulus.
     - idle bench
   * - 24
     - A clamp sized at 1.08 V carries only about 0.65 mA at the 0.94 V reset release of ss_cold, so on a slow
       ramp VOUT would stay near 0.13 V.
     - moderate
     - The clamp is sized for 1 mA from the reset-release voltage up.
     - clamp block bench at ss_cold; ramp bench

Findings on the drawn core
--------------------------

The landed design (core drawn and extracted, every built row met in CI) was read as netlists, benches,
measurements, layout script and sign-off logs, and a few cases that no bench covered were simulated at tt on
the schematic blocks. The revision that answered them was read once more by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - 25
     - The well pump's 20 pF reservoir returned to VIN, so NW followed every fall of VIN while VOUT held. A
       step of VIN from 1.32 to 1.08 V in 20 ns (RANGE low, no load, tt) left a well margin of -0.227 V, and
       -0.220 V at ff_cold, with no room for the corners' own offsets or a larger step.
     - serious
     - The reservoir stays on VIN. td_clamp gets a hold path: a comparator supplied from VOUT, which takes only a
       gate from NW, closes a PMOS switch from VOUT into NW once NW falls about 25 mV below VOUT, so a fall of
       VIN takes NW down only until that switch closes (doc/failures/well_rail_supply_steps.rst).
     - brownout bench (RANGE low steps) and transients bench (RANGE high steps), brownout_well and
       transients_well rows at ss_cold and ff_cold
   * - 26
     - In a brown-out to 0.75 V with the output near 2.3 V, the reset-time pull-downs of td_clamp took their
       gate drive from VIN. The clamp gate fell only to 0.91 V in 230 ns while NW lost 0.86 V: well margin
       -0.45 V, and the clamp's well 0.42 V below its drain (tt, 1 mA).
     - serious
     - The reset-time pull-downs of the precharge and of the clamp sit in series with devices on a signal that
       stays low while VOUT is more than a PMOS threshold above VIN. In a brown-out these switches stay open,
       the clamp well stays on NW and NW stays at VOUT through the hold path.
     - brownout bench, brownout_well and brownout_clamp rows
   * - 27
     - The gap deck set a 1 fF shunt on every node after one mismatch sample found no operating point on the
       extracted core. The shunt loads the current-starved stages of td_nonoverlap and raised gap_ns from
       1.672 to 1.900 ns (ss_hot, nominal sample, schematic). The operating point failed because the enable
       latches of td_driver and td_lshift have two DC solutions at the deck's start state.
     - serious
     - No shunt option. The deck holds every enable latch at its state for the operating point, and reads
       each latch node back after the run, so a node missing from a netlist voids the run
       (doc/failures/gap_operating_point.rst).
     - gap row at four corners, 30 samples each, every sample solved
   * - 28
     - A pending row said that rows are labelled 'schematic' because the project supplies its own extracted
       netlists. signoff labels a row from the blocks it simulates without a layout (td_caps, td_driver,
       td_nonoverlap, td_por and td_clamp), so the label is right.
     - moderate
     - The row is removed, and the README names the drawn and the undrawn blocks of every figure.
     - signoff/pending; README
   * - 29
     - The extracted devices carry pre_layout=0, which drops the kit model's gate overlap and fringe
       capacitance that a capacitance-only extraction does not add back (525 against 720 fF of gate on a
       480 um switch), so the extracted efficiency read high.
     - moderate
     - The merged extracted netlists restore pre_layout=1, the conservative view. The tool row stays, and the
       README gives hi at tt in the three views.
     - hi at tt in the schematic, Magic's view and the stand-in (README)
   * - 30
     - Efficiency left out the logic's own supply current, about 8 uA at 20 MHz and 0.3 points.
     - moderate
     - hi is a command bench that runs the logic's kit cells at 1.2 V under the same CLK, reset and RANGE,
       and counts their input power in eff_pct.
     - efficiency and eff_typical rows; tests of tensiondoubler/hi.py
   * - 31
     - The sign-off run took 4755 s and 32,745 CPU s on 8 cores at one commit, and 3747 s and 25,254 CPU s
       on a faster machine for the same work, before the transients, the model and the logic flow were in it.
     - serious
     - Budget counted in simulated microseconds (about 250 with every bench), with CPU seconds and wall time
       recorded beside it. Supply ramps of 0.2 us outside the ramp bench, a fast start, windows as short as
       the settled rule allows.
     - cost table in doc/failures/simulator_timestep.rst; CI time in the README
   * - 32
     - layout/draw.py is 1331 lines with two channel routers, automatic placement of td_lshift and a
       placement framework for the well pump. The level shifter's single-finger pairs are drawn AB, not
       common-centroid as the README said.
     - moderate
     - Partly fixed. The track assignment, the placement of td_lshift from its nets and the well pump's
       placement classes are gone, and every channel track and link is written out as data, with the drawing
       unchanged. Every transistor is now drawn by one device primitive, again with the drawing unchanged.
       The script is still about 1,010 lines against about 500, so it stays pending. The README states the
       level shifter's pairs as drawn.
     - signoff/pending; DRC and LVS of every drawn block; layout line count
   * - 33
     - The well pump's own PMOS forward-bias 0.33 to 0.41 V at every power-up (aux_margin_v), after three
       recorded attempts.
     - moderate
     - Not fixed. Pending with its attempts (doc/failures/wellpump_aux_margin.rst). A soft start of the well
       pump's plate swing read -0.328 V at best at ss_cold, and a bulk switch gated by the plate drives met
       -0.25 V in the start-up bench but not in the well pump's block bench at ff_cold, so the well pump stays
       as built; a selector whose gate stays off at any well voltage is the way left.
     - aux_ramp row of the ramp bench
   * - 34
     - With the reservoir moved off VIN, NW would not follow the supply ramp below the switch thresholds
       (clamp margin -0.52 V on the ss_cold ramp with the reservoir on VSS).
     - serious
     - The whole reservoir stays on VIN, against the plan's share of 0.6 to 0.75. A share of 0.75 on VIN made NW
       lag a rising VIN by a quarter of the rise: -0.266 and -0.280 V on the 20 ns step up, and a clamp margin
       of -0.279 and -0.262 V on the 0.2 us start-up ramp (ss_cold and ff_cold). The hold path takes the falls
       that the share was meant to halve.
     - ramp bench (well_margin, clamp_ramp) at four corners; lo at 1.32 V with the short ramp
   * - 35
     - A reservoir on VOUT alone would lift NW about 0.4 V when the clamp opens, and the well pump's
       thin-oxide pair would see 1.6 to 1.7 V at ff_cold and 1.32 V.
     - serious
     - No part of the reservoir is returned to VOUT.
     - vgs_hi at 1.32 V; lo and idle
   * - 36
     - A rising step of 0.24 V lifts the next top plate by twice the step while NW must still be pumped up:
       -0.217 V (RANGE low, no load) and -0.219 V (RANGE high, 1 mA) for a 20 ns step at tt, and -0.170 V
       for 0.24 V a microsecond. A smaller share of the reservoir on VIN moves this the wrong way.
     - serious
     - The fastest slew stated is 0.24 V in 20 ns, both ways and in both ranges, and the transients bench
       (RANGE high) and the brownout bench (RANGE low) step at it and at 0.24 V a microsecond. The 20 ns step up at 1 mA is the worst case of the well rail and
       holds with little margin (README).
     - transients and brownout rows
   * - 37
     - The reset's fall-back level is about 0.53 to 0.77 V across the corners, so a dip to 0.75 V does not
       always reset. Where it does, the reset-time switches tie NW, the clamp well and VOUT to VIN, and gate
       drive from such a VIN cannot close them fast enough.
     - serious
     - The reset-time switches close only once VOUT is within a PMOS threshold of VIN (26). td_por was mended
       for the 0.2 us ramp, and falls back at 0.567 to 0.731 V at the corners and crossings. The transients
       bench dips to 0.8 V with the pump running, and the brownout bench takes VIN to 0.4 V, and its
       measurement refuses the run unless RST_N fell.
     - brownout bench (below the lowest fall-back level, refused unless RST_N fell); transients bench (a dip
       just above it with the pump running)
   * - 38
     - Costed run by run, the logic's kit cells in all 12 hi runs and a transients bench at all eight lo
       points would have come to about 40,000 CPU s.
     - serious
     - The logic's kit cells run in hi at 1.2 V only, the supply transients are two benches of their own at
       ss_cold and ff_cold, lo has a fast start, and the budget is restated from a cost table.
     - cost table in doc/failures/simulator_timestep.rst; CI time and CPU seconds in the README

Findings met in design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - D1
     - The clock generator had no enable, so with ck stopped low after reset one plate phase could sit high
       while the well pump and the main plates wait.
     - serious
     - td_nonoverlap takes an enable (rst_n) that holds all four phases low.
     - ramp bench (well_margin_v, aux_margin_v)
   * - D2
     - The sign-off run took 3796 s on 8 cores, over its 60-minute bound. The start-up sequence of 64 CLK
       periods was 3.2 us of every 6 us hi run, and the kit-cell logic decks that end the run spent as long in
       it. In the hi bench at ss_cold and 1.08 V, NW was within 10 mV of its final value 16 periods after the
       reset release, and the flying capacitors were within 12 mV of VIN after 16 periods on the 1 : 10
       segments.
     - moderate
     - Each part of the sequence is 16 CLK periods (count[4] in place of count[5]), which also brings the
       output up 1.6 us sooner. hi runs 4.8 us, lo and idle 9.4 us, logic_cells 4.1 us.
     - vgs_ramp, vgs_hi, well_margin, clamp_ramp, clamp_lo and logic_cells rows at four corners; CI wall time
       in the README
   * - D3
     - With the sequence halved, the sign-off run still took 3912 s, on a machine that ran the unchanged hi
       deck 28 % slower than in the run before. While the pump switches, the steps are set by the Newton and
       truncation tolerances rather than by the 0.1 ns limit.
     - moderate
     - Every bench runs at reltol=2e-3, within the tolerances of the reference runs at reltol=1e-4 on the hi
       and gap benches, and the idle bench's logic deck runs 3.8 us.
     - CI wall time in the README; step-control tables in the simulator note
   * - D4
     - The series PMOS, sized for 21 ohm at ss_cold, read 26.5 ohm at ss_hot, where the switch row must also
       hold.
     - serious
     - Each switch is 480 um (48 um in segment a, 432 um in segment b). The level shifter was resized for the
       larger gate (about 90 fF on GA and 780 fF on GB).
     - switch_ron and lshift_delay rows of the block configurations at four corners
   * - D5
     - The first extraction of td_lshift read 1.85 ns at ss_hot against 1.5 ns, because its minimum input
       stages drove 13 to 19 fF of drawn wiring into both shifter pairs.
     - moderate
     - Input stages doubled, pair b and the GB buffer enlarged, the first buffer stage skewed, the wiring cut
       from 188 to 157 fF.
     - lshift_delay at four corners, extracted
   * - D6
     - With fast devices at 125 C and 1.08 V, a crossing that the corners leave out, td_por released at
       0.61 V on a slow ramp and not at all on a 1 us ramp, because its first inverter tripped near VIN/2
       while the detector node lagged below it.
     - serious
     - First inverter skewed to trip near the NMOS threshold, wider sense device, a 16-unit divider and a
       capacitive divider on the sense node. The clamp's drop at the lower release is listed as pending.
     - por_ramp at four corners and four crossings (doc/crossings.rst)
   * - D7
     - The whole-circuit benches with Magic's extracted core had twice the PSP instances of the schematic,
       one a drawn finger, and a hi run took about twice as long.
     - moderate
     - The benches take the extracted netlists with parallel fingers merged into multi-finger devices
       (tensiondoubler/merge_fingers.py), with their junction areas summed. hi at tt differs from Magic's own
       netlist by 0.6 mV in VOUT and 0.12 points in efficiency.
     - CI wall time in the README; tests of the merge
   * - D8
     - The well pump's own PMOS forward-biases at the first plate edges (aux_margin_v -0.36 to -0.41 V). A
       separate well with selectors met -0.25 V on the schematic but not on the extracted layout, where a
       floating top plate latched near VIN in reset.
     - moderate
     - Not fixed. Listed as pending with the figure of the circuit as built and its attempts
       (doc/failures/wellpump_aux_margin.rst).
     - aux_ramp row of the ramp bench
   * - D9
     - On the 0.2 us supply ramp of the shorter decks, td_por released three times at tt and ff_cold (first at
       0.63 V) and only at the end of the ramp with fast devices at 125 C, because its detector node lagged the
       ramp and a capacitor from the chain's output fed charge back into it.
     - serious
     - The feedback capacitor moved onto the sense node from RST_N, a capacitor on the detector node, a wider
       Schmitt pull-down. It now releases once, at 0.751 to 0.979 V, and its output edges on a slow ramp are
       slower (doc/failures/por_short_ramp.rst).
     - por_short at four corners and four crossings (doc/crossings.rst)
   * - D10
     - With the reset-time pull-downs of td_clamp in series with the VOUT check, the clamp well's tie to VIN
       closed later on the 0.2 us ramp, and the clamp well lagged VIN by a fifth of the ramp: clamp_margin_v
       -0.2526 V in lo at ss_cold and 1.32 V, against -0.25 V.
     - serious
     - The clamp well's capacitor to VIN raised from 1.9 to 4.06 pF, so the well follows the ramp more
       closely before its tie closes: -0.151 V at the same point. The larger well capacitance shares its
       charge with NW when the clamp opens, so lo's series-PMOS well margin there fell from -0.076 to -0.126 V.
     - clamp_lo, brownout_clamp and clamp_ramp rows
   * - D11
     - With the kit's overlap and fringe capacitance restored on the drawn devices and the logic's own current
       counted, efficiency at tt and 1.2 V reads about 73 %, below the 75 % stretch row (eff_typical).
     - moderate
     - Not fixed. The stretch row gates nothing and is printed with its figure. The binding 65 % row is met.
     - eff_typical (stretch)
   * - D12
     - On the 0.2 us supply ramp the well pump's thin-oxide pair reached 1.656 V at tt and 1.665 V at ss_hot
       in the hi bench at 1.32 V, against 1.65 V, at the well pump's first lift with its flying capacitors
       still empty.
     - serious
     - Not fixed in the circuit. hi ramps in 1 us (1.46 to 1.51 V), the part is specified for ramps of 1 us
       or slower at 1.32 V, and the case is listed as pending until a soft start of the well pump is built.
     - vgs_hi; signoff/pending
   * - D13
     - The hi command's kit-cell logic deck stopped with a time step too small at ff_cold while the logic's
       outputs carried no load.
     - moderate
     - The outputs are loaded with their next-stage gates and wiring, as in the logic_cells deck.
     - efficiency at ff_cold
   * - D14
     - The single transients bench of 14.8 us started 41 minutes into the clean-clone sign-off run at 32b263c,
       after the locked rows' runs, and ended it 27 minutes later, so the run took 68 minutes.
     - serious
     - Split into two decks that run side by side: the steps in RANGE high with the dip (7.0 us) and the
       brown-out with the steps in RANGE low (10.4 us, with a start-up of its own). Each takes about 15
       minutes, and the worse figure of the two reads within 2 mV of the single deck at ss_cold and ff_cold.
     - transients and brownout rows; CI time in the README
   * - D15
     - The model's ripple reads 5 to 7 mV below the hi bench at 1.08 V (22.7 against 27.6 mV at tt), and its
       efficiency leaves out the logic's own current, about 0.3 points.
     - minor
     - Not fixed; both are stated as limits of the model (doc/failures/model_limits.rst). The model's rows
       hold the specification's limits with room, and model_agreement binds its output.
     - model bench rows; model_agreement
   * - D16
     - td_por at ff and 125 C releases above 1.0 V, near the top of a 0.2 us ramp.
     - minor
     - Not fixed, since no requirement sets it. The window is stated for 1 us ramps or slower.
     - none in CI
