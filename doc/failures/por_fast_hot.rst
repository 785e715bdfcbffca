Power-on reset with fast devices at 125 C
=========================================

At the crossing of fast devices with 125 C and the 1.08 V supply (ff_hot_typ in benches/blocks/crossings.toml),
the sense device of td_por carried its trip current at a VGS of only 0.29 V, so the reset released at 0.613 V
on the slow supply ramp, against a window of 0.7 to 1.0 V. On the 1 us ramp the detector node, charged through
about 1 Mohm, lagged below a first inverter that switched at about half of VIN, so the chain came up released
at VIN of about 0.26 V and stayed released: no reset at all. The four sign-off corners did not show it.

The first inverter is now skewed (2/0.13 NMOS against a 0.3/8 PMOS) so that it trips near the NMOS threshold,
which falls with temperature as the sense device's does, and it holds the chain asserted from VIN of about
0.2 V on fast ramps. The sense device is 2/16 in place of 1/16, the divider has 16 units (6/14 asserted, 8/16
released), and a capacitive divider (384 fF from VIN, 150 fF to VSS) keeps the sense node on its ratio while
VIN ramps in 1 us. The block releases at 0.727 to 0.914 V on the slow ramp and 0.709 to 0.984 V on the 1 us
ramp at the four corners and four crossings, with 140 to 203 mV of hysteresis and 1.52 to 2.27 uA
(por_ramp.sp, schematic). The thinnest margins are at ff_cold_slowrc (0.709 V on the 1 us ramp) and
ss_hot_fastrc (0.984 V on the 1 us ramp). Mismatch was not simulated.

The bench's first-crossing measures (release_v1, release_v5) can fire while VIN is a few tens of mV, where no
stage has gain and RST_N sits near VIN/2 whatever its state. At ff_hot_typ release_v5 reads 0.040 V for a
release that happens at 0.755 V. The bench also takes the first release after VIN passes 0.2 V
(release_floor_v1, release_floor_v5) and checks that RST_N stayed low from there (early_high1, early_high5).

With the coupling capacitors listed ahead of the detector in the netlist, ngspice stopped with a time step too
small at ff_cold at the fall-back edge. Listed last, the same devices run at every corner, so the file keeps
them last.
