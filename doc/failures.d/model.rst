Loop model and its characterisation
-----------------------------------

The model bench missed its CPU budget of about 4 minutes a corner. The first
whole run at tt took 365 s, of which the characterisation took about 290 s.
The pump currents were first taken as one operating point a code, level and
direction (62 s), and a dc sweep of the output for each code and direction
gave the same currents in 23 s. The lock window runs took 124 s at a 4 ps
largest step, and 99 s at 6 ps. The window sweep then went from 5 ps steps
over 18 cycles to 7.5 ps steps over 14 cycles, and the regulator step run
from 5 to 3.5 ns after the step. With two jitter estimates (the N of the
lowest crossover and the N of the highest ring gain) the bench then took
383 s at tt, 387 s at ss and 456 s at ff. Of these the characterisation took
255, 253 and 305 s, the five cold starts 26 to 30 s and the jitter estimates
101 to 124 s. The budget is still missed, mostly by the four tuning decks
(about 115 s at tt), the lock window (about 70 s) and the jitter estimates.

The runs were then trimmed to what their figures need, each checked
against the earlier run at tt. The lowest tuning level now runs 3 ns
segments at a 5 ps largest step and the highest 1.2 ns segments, and the
lock window sweep stops at 40 ps after 16 cycles, as the widest window (ss)
is 34 ps. The jitter estimate kicks the ring 20 times in place of 30, runs
the detector once for both cases and starts its .noise sweeps at 1 MHz. The
regulator step run starts at a 1.9 ps step, which finishes at all three
corners, so tt and ff no longer repeat it. The lowest tuning level stops
with a time step too small near 1.6 ns at ff with a 5 ps step, and runs
again at 4 ps. The bench then took 292 s at tt, 283 s at ss and 317 s at
ff (characterisation 199 to 224 s, cold starts 28 to 29 s, jitter 56 to
65 s). Against the earlier runs every row figure moved by less than 0.05%
at tt, 0.2% at ss and 0.3% at ff, and the ring's jitter share by 0.5 to 3%. The middle tuning levels were also
shortened at first (1.5 and 1.2 ns segments), which moved their
frequencies by up to 0.08% and Kvco at N = 14 by 0.16%. That was enough for
the logic to choose pump code 3 in place of 2 at N = 14, so the lowest
crossover rose from 14.8 to 15.9 MHz and the narrow jitter case was lost.
The middle levels keep their runs. The budget of 4 minutes is still
missed by 40 to 80 s, mostly by the lock window sweeps (60 s) and the
pump dc sweeps (20 to 25 s), whose operating point needs gmin stepping in
each of its 32 sweeps.

A lock window deck with a largest step of 20 ps or more stops with a time
step too small at node refi, first in the supply ramp and, with
breakpoints every 5 ps through the ramp, at the first reference edge,
so its step stays at 6 ps.

The lock window deck stopped with a time step too small at the reference
driver (node refi) with a largest step of 9, 10 and 11 ps, so it runs at
6 ps, with 5.5 and 6.5 ps as repeats. The regulator step run stopped the
same way at its very last point. It now stops 0.213 ns past its last point,
as the vco bench does, and repeats with 1.9 and 2.1 ps steps.

With the bias block's pump sink in place of the ideal 10 uA source, the pump
current of every code falls by 11 to 15% at tt, and by up to 19.5% at ss,
from the middle to the top of the control window. This is outside the pump's
7% target. The model takes each code's current at the lock vctrl from these
measured curves, so the crossover and phase margin carry the loss.
