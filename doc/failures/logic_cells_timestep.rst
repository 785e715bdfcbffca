Logic bench stopping at a clock edge
====================================

The first cut of the logic_cells bench ran its 5.7 us at the sign-off options (reltol=1e-4, gear, rshunt=1e12)
with a 0.5 ns maximum step, and stopped with "timestep too small" at 4.22 us, at a CLK edge, with clk named as the
node (tt, schematic). It is the stop described in "Whole-circuit runs stopping with a time step too small": a step that lands
across the clock edge of the flip-flops fails, and every shorter retry fails after it.

The maximum step in the .tran line is now 0.1 ns, and the bench runs to the end at tt with no failure. The run
took about 15 minutes on one core at reltol=1e-4. At the options that every bench now uses (reltol=1e-3, 0.1 ns)
it ran to the end at tt and ff_cold in about 9.5 minutes each, with no failure (signoff sim, schematic).

The same bench showed the kit-cell netlist without the pre port, because the netlist writer still held the port
list from before the clamp control was added to the logic. It now writes all seven ports and refuses a module
whose ports differ from them.

Since the start-up sequence was halved, the bench runs 4.1 us. At reltol=2e-3 it ran to the end at the four
corners with no failure (decks of the third .ci/run, 2026-12-24, schematic).
