# Layout: the extracted core simulated several times slower than the schematic

**Seen.** The levels bench on the first extracted core ran past 7 minutes at tt, against 3 minutes
on the schematic.

**Cause.** The bottom-plate drivers were drawn finger by finger (235 NMOS and 235 PMOS fingers of
one unit stub each). Magic extracts every finger as a device, where the schematic's m = 117 is one
device evaluation; the flat netlist had ~700 MOSFETs.

**Fix.** Each driver group is drawn as single-finger devices of up to 16 unit stubs (W = 16 x 0.42
or 16 x 0.84 um); LVS sums parallel devices, so they match the schematic's m. The netlist has 224
MOSFETs.
