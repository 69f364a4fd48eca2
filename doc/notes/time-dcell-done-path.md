# Delay stage: the done path discharged X at the start of the stage

## What failed
After the shared-source change, stages in a scratch Vernier run sometimes fired at once: slow-line
taps s9, s10, s11 rose within 0.1 ns of each other, fast-line f2 and f3 at the same instant, and the
THERM codes were not thermometer codes.

## Cause
The path that pulls X to 0 once a stage is done was two series NMOS gated by NAB (= not (IN and
not OUT)) and IN. At the start of a stage IN rises while NAB is still high for one gate delay
(NAB falls only after the NAND sees IN), so both were on and X lost charge straight to VSS. How much
depended on edge rates and loads, so some stages tripped at once and others only ran short.

## Fix
Three series NMOS gated by NAB, OUT and IN: OUT is low for the whole timed ramp, so the path can
only conduct after the stage's output has risen and NAB has turned the cascode off; IN opens it at
reset, so the reset pull-up does not fight it. After the fix the slow line ran 4.2 ns a stage,
steady to within 0.1 ns over 14 stages (tt, W=5.2 source).
