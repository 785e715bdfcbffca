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
     - The first 32 main periods run the 1 : 10 segments alone, every phase is low in reset, and vgs_max_v is
       held to 1.65 V.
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
       and runs 0.3 us (100 ns to settle, then four periods). The whole-circuit runs cost 45 to 100 minutes
       each, about 25 CPU hours in all, so CI stops each at 12 minutes and lists their rows as pending;
       ``make sweep`` allows them 150 minutes.
     - CI wall time, recorded in the README (still open: the whole-circuit rows are not judged in CI)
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

These cases were found by reading the plan, and neither has been simulated yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - 12
     - With VIN at 1.32 V, RANGE low and VOUT near 2.5 V, RANGE rises while the load steps to 1 mA. RANGE was
       synchronised to ck, still at 2 MHz, so for 0.5 to 1 us the pump keeps about 1.4 kohm of output
       impedance. VOUT falls towards 1.7 V, each lifted flying capacitor loses about 0.7 V into CH, and the
       thin-oxide pair sees about 2.0 V against 1.65 V.
     - serious
     - RANGE is synchronised to CLK, not ck, so the full width takes over within about 12 CLK periods. The
       load must stay at 100 uA or less until 1 us after RANGE rises, and fall back before RANGE falls.
     - a RANGE-change bench of both directions under load (VOUT, vgs_max_v, well_margin_v), not built yet
       (listed as pending)
   * - 13
     - The output, efficiency and model rows are bound on transistors with the extracted core, but the
       whole-circuit benches simulate the schematic blocks, and the rows read only the figure. Some 30 ohm of
       drawn wiring in each switch would move the output at 1.08 V from 1.95 to about 1.89 V unseen.
     - serious
     - The hi, lo and model benches must take the extracted td_switches, td_wellpump and td_lshift of the same
       run, fail if one is missing, and print the source with each figure. The layouts are not drawn yet.
     - not built yet (listed as pending)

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
   * - 14
     - The clock generator had no enable, so with ck stopped low after reset one plate phase could sit high
       while the well pump and the main plates wait.
     - serious
     - td_nonoverlap takes an enable (rst_n) that holds all four phases low.
     - ramp bench (well_margin_v, aux_margin_v)
