# Macro bench: nine minutes in the operating point, and latches left at their metastable point

Seen: in the signoff runs of the macro bench (ngspice in its hsa mode, as signoff sets it) the transient's
operating point failed its direct Newton solve within the default 100 iterations and went on to dynamic gmin
stepping: about 175 steps, about 525 s of each run at tt before the first timepoint. Run by hand without the
hsa setting, the same deck converged in 47 iterations, but to a state with every sense latch's SR pair at its
metastable point (q = qb = 0.86 V at tt), because the array's initial conditions set the cells and nothing set
the latches.

Cause: about 5,000 kit devices with 544 cell nodes pinned by .ic and every other node started at 0 V; the
cross-coupled pairs of the 17 sense latches have a balanced solution that Newton found first. Each Newton
iteration of the operating point with KLU took about 1 s, against about 25 ms for a transient iteration.

Fix: the generated start (scripts/array_start.py) also sets each sense latch's output pair (q low, qb high),
and the bench starts its transient from the initial conditions (`tran ... uic`), with the supplies at full
value from the first step; the five reset clocks before calibration settle every other node.
Probe of the first 0.3 us at tt, on a copy of the deck signoff wrote (three other simulations beside it):
- operating point with `itl1=500`: direct Newton converged in 117 iterations, 124 s of analysis;
- `uic`: no operating point, 152 accepted and 7 rejected timepoints, 11.5 s of analysis.
