Whole-circuit runs stopping with a time step too small
======================================================

With reltol=1e-3, and with either gear or trapezoidal integration, the whole-circuit benches stopped with
"timestep too small" at a CLK edge or at the first full-width plate edge, after 1.2 to 5.6 us of simulated time.
The node named was the supply node behind the 0.5 ohm source. Adding itl4=100, cshunt (1e-17 to 1e-15 F),
gmin=1e-10, or KLU moved the failure to another edge but did not remove it, and reltol=3e-4 failed as well.

Before the main pump starts, VOUT is near 0 V, so the level shifters have no supply and their inner nodes have
no DC path. The sign-off options are now reltol=1e-4 with gear integration and rshunt=1e12, which adds 1 pA per
volt to every node. With these, the lo bench ran past the edge where it had failed, and a full hi run at 1.08 V
completed, both at tt (schematic).

The cost is speed. A whole-circuit bench takes about 8 CPU minutes a simulated microsecond at reltol=1e-4, and
about 3 at reltol=1e-3, so one hi run takes about 47 minutes.
