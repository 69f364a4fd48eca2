# Delay stage: a switched long-L mirror per stage shared its channel charge with the timed node

## What failed
The first delay stage was a current-starved inverter: X (one Cu MIM, ~12 fF with parasitics) pulled
up by a PMOS and pulled down through a switch NMOS (gate IN) in series with a starving mirror
NS = nfet_01v8 W=6 L=8 on NB (3 uA). In a 3-stage chain at tt the stage delay came out 0.13 ns
instead of ~3.3 ns: when IN rose, X fell from 1.8 V to 0.2 V within 0.2 ns.

Cause: idle, NS carries no current, so its drain sits at 0 V with the device in triode and its
whole channel formed. To carry current it must reach its saturation voltage, and the charge for
that (~100 fF of drain-side channel and junction, ~20 fC) came from X. A smaller mirror
(W=2 L=2) cut the drop to 0.56 V but still set ~15% of the delay by a charge that does not follow
the MIM, and 7 such stages switching one after another kicked NB by +25 mV (peak), which moves
every block on NB. Moving the switch below the mirror trades the drain step for a source step of
~0.3 V through Cgs: a larger kick on NB.

## Fix
One current source per delay line (atilev_dsrc: W=5.2 L=8, 2.6 uA), shared by all stages of the
line on a node M. Each stage joins X to M through a cascode N2 (lvt, W=1 L=0.5) whose gate is
driven to NC only while the stage is active (IN = 1 and output not yet risen), then X is pulled to
0. M stays at NC - Vgs(N2) ~0.3 V for the whole run, so no stage after the first shares charge
with M. The source's own start (once per line) is the same in every line and cancels where two
lines are compared.

## Second failure: the start kick decayed during the run
The source's gate first sat on a local RC copy of NB (~60 kOhm, ~1.5 pF). M's step at the start of
the line lifts that node through NS's channel, and the lift then decayed with ~90 ns while the
line ran: early stages ran faster than late ones, so the Vernier's fast line (7 stages) and slow
line (14) had different mean steps, and the first Vernier run gave thresholds of 0.5, 2.1, 3.3,
4.5, 4.7, 7.1, 6.9 LSB_t with non-thermometer codes (that run also had the stage fault of the
note on the done path). Fix: the gate node NBL is sampled, joined to NB by a switch while the
line is idle and held while it runs. The lift then stays constant for the run (a scale factor,
alike in every line) and returns when M falls back to 0 at the end of the line.
What remains: the first two or three stages after a line's start run fast (2.3 and 3.5 ns against
4.2 ns steady at tt, W=5.2: stage 1 takes M's start charge, and M and NBL settle over the next
two). It is alike in every line, so it cancels at the Vernier's taps; in the time subtractor the
gate stage sits fourth, after three settling stages, and is compared with the other line's third.

## Found on the way
With a regular-Vt cascode (W=1 L=0.5) M sat at 0.11 V at ss, 0 C, so the L=8 source left
saturation and the stage ran 18% slow against LSB_t there; the lvt cascode lifts M to ~0.2-0.3 V.
