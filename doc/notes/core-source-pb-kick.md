# Core: switching the source's cascode gate kicked the shared PB line

**Seen.** Levels bench, tt: LSB_t came out 2.43 ns against the expected ~3.34 ns; the ramps rose at
~3.85 mV/ns, not ~2.8. Probing the bias lines: PB fell from 0.494 V to 0.423 V at each CHG rise and
recovered over hundreds of ns; PC rose ~20 mV.

**Cause.** With the cascode PUC off (its gate at VDD) the PU units have nowhere to send their
current, so their common drain rises to VDD and they sit in triode with a full channel under the
gate. At CHG the drain falls ~0.35 V and the units go into saturation: their gate-drain charge is
pulled out of PB, whose only drive is ~1/gm of the reference (~1 MOhm). 6 units of W*L 67.6 um^2
moved PB by 70 mV: the current rose ~35% and decayed back during the ramp.

**Fix.** A dump cascode (lvt, 3 units) beside each PUC takes the current to VSS while CHG is low
(gate at PC then, at VDD while CHG), so the PU units stay saturated at a fixed drain voltage; the
charging path keeps no series switch (DR-4). LSB_t is now 3.23 / 3.99 / 2.61 ns at tt / ss / ff.
Cost: the sources run all the time, 2 x 3 uA x 1.8 V ~ 11 uW in place of ~5.5 uW (the plan's
charging share was 6 uW); the core draws ~12.1 uA from VDD while charging and ~12.7 uA idle.
