Well pump slow to start at ss_cold
==================================

At ss_cold NW was 85 mV short of 2 VIN after 16 periods. The PMOS held each rising top plate near NW, which
left the NMOS pair about 0.6 V of gate drive to charge the other plate, so the bootstrap took about 10
periods. The PMOS switches were widened from 10 to 20 um, the plate pull-down made stronger, and a thin-oxide
NMOS diode precharges NW to about VIN less a threshold in reset. NW is now 34 mV short after 16 periods at
ss_cold, and the least margin of the well pump's own PMOS at start-up improved from about -1.0 V to -0.55 V
(block bench wellpump_tran.sp, schematic). A wider NMOS pair (4 to 8 um) was tried and conducted while the
plates crossed, costing 10 to 20 mV of NW, so 2 um was kept.
