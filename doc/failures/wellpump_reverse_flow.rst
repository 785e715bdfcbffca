Well pump feeding back in the dead time
=======================================

With plain inverter drivers, both top plates of td_wellpump sat at VIN during the dead time between the plate
phases, so both PMOS switches returned charge from NW into the flying capacitors. NW settled 150 mV short of
2 VIN at any PMOS width, and the pump drew 79 uA.

Each bottom plate is now held up after its phase falls until the other phase rises, so the two top plates
cross together. An RC timer ends the hold after 11 to 15 ns, so every plate is low in reset. NW settles 21 to
30 mV short of 2 VIN, and the pump draws 21 to 32 uA at 20 MHz (block bench wellpump_tran.sp, schematic, tt,
ss_cold and ff_cold). The timer capacitor returns to VIN, because with it on VSS the timer node lagged the
supply ramp and lifted both plates to 0.5 V.
