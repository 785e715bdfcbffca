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
     - a RANGE-change bench, not built yet (listed as pending)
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
       (listed as pending)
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
