Duty SAR
--------

Stale comparator decisions
--------------------------
The window comparator latches on the rising sarclk edge, so the SAR reads on
each edge the decision taken one period earlier on the code before the last
change. A search that took that decision at once would judge every bit on the
previous trial code. The logic waits one SAR clock after each search step
(SEARCH_WAIT) and three after each tracking step (TRACK_WAIT), which also lets
the analog trim settle. With the planted bug ``duty_sar_search_no_wait`` the
bench fails its search cases and the co-simulation check prints ``cosim.ok =
0``. The search then ends 15 SAR clocks after the enable edge, 240 ns at
4 GHz and 274 ns at 3.5 GHz, inside the 0.3 us of the DUTY state. This
count comes from the logic bench and the co-simulation check, not from a
transistor run.

Bench blind to the wait parameters
----------------------------------
The first bench set SEARCH_WAIT and TRACK_WAIT on its instance, so a fault in
the module's defaults, which the co-simulation build uses, went unseen. The
bench now uses the defaults. A missing wait after an upward tracking step also
passed, because only a downward single step was checked. The single-step case
now runs in both directions, and a saturation case was added after a planted
wrap from 127 to 0 passed.

Icarus limits
-------------
Icarus 13 refused an enumerated state assigned through a conditional
expression, even with casts, so the override branch uses if and else. The
first bench crashed vvp at time zero with a queue and a dynamic-array task
argument, and the replacement unpacked array argument is not supported. The
bench keeps fixed arrays and passes the expected codes as a packed array.

Co-simulation set-up
--------------------
A path given as ``.param sar_vvp='...'`` is read as an expression and ngspice
stops on it. The wrapper reads the path from a string parameter in double
quotes. When that file is missing, d_cosim prints a warning and the run never
ends, so the check refuses a missing file before ngspice starts and fails on
the loader's warnings in the log.
