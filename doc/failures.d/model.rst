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
