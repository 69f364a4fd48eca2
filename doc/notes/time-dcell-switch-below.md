# Delay stage, second cut: the switch below the starved source kicked NB

## What was seen
Scratch chain of 8 stages (NU W=0.8 L=1, lc=2, tt) with the switch between NU's source and VSS
(NU's drain on X): NB fell by 24 mV during the run and the stage delay rose from 2.06 to 2.33
LSB_t along the chain (W=1.2: 1.53 to 1.98). With the switch between X and NU's drain, the same
chain read 1.47..1.56 LSB_t with NB within +7 / -6 mV.

## Cause
With the switch below, NU's source floats up to ~0.3 V while idle (NU's subthreshold current
charges it). At each start the switch pulls it to 0 V, and the step couples through NU's Cgs into
NB (down); the source then stays at 0 V until reset, so the kicks add up stage after stage faster
than the bias line restores NB.

## Fix
Switch above the source (X - SW - S - NU - VSS): idle, S sits at 0 V; S follows X up and back
down within each stage, so each stage's net charge into NB is ~0 once it is done.
