# Core: converter offset missed 2 LSB (mean + 3 sigma) with the first comparator load

**Seen.** Offset bench, tt, 30 mismatch samples: offset_lsb from -1.90 to +1.37, sigma 0.714 LSB,
3 sigma about the mean 2.17 LSB against the 2 LSB row.

**Cause.** Comparator mismatch runs (12 seeds, delay at 2.8 mV/ns) gave 3.2 mV per comparator,
against the plan's 2.6 mV for the pair of them. Removing one device pair's mismatch at a time
(the kit's mult parameter) showed the lvt mirror load (W/L 2/2, 10.89 mV.um per device in the kit)
~2.9 mV and the input pair (5/2) ~1.7 mV. The load's input-referred offset is
sigma(dVt_p) * gm_p/gm_n, which in strong inversion goes as 1/L alone.

**Fix.** Load W/L 0.6/4 (as long and narrow as the pair's headroom at 1.71 V allows), pair 8/2.5,
bleeder 1/2: 1.5 mV per comparator in the same runs. Cost: the comparator's delay in the core rose
from 12.2 to 17.3 ns at ss (14.3 to 18.6 at tt, 16.1 to 20.1 at ff), over the 15 ns budget at ss
(equal in both converters, so it cancels in the residue; it eats ~2 ns of the slow corner's 50 ns
timing margin). A first long-load trial (W/L 2/8) slowed the mirror to 35 ns and was dropped.

**Result.** Offset bench, tt, 30 mismatch samples with atilev_phase driving the core: sigma 0.394
LSB, mean ~+0.09 LSB (nominal run +0.058), mean + 3 sigma 1.27 LSB, extremes of the band -1.10 and
+1.27 LSB: the 2 LSB row and the plan's 1.6 LSB hold on the schematic.
