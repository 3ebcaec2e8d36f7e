Jitter estimate
---------------

Scattered sensitivity from one global fit
   The first phase-step fit took every ring edge of the kicked transient at
   once, with a cubic drift and one step a kick. Its residual was 20 fs, yet
   kicks at nearly the same phase gave Gamma values up to 0.2 apart at tt,
   and a finer time step (400 points a cycle) left them unchanged. The drift
   of the ring's frequency over 27 ns is not a cubic, so each step took up
   part of it. Each step now comes from the edges between its neighbouring
   kicks alone, with a quadratic drift. The residual fell to 4.5 fs and
   Gamma became a smooth curve (tt, band 4, N = 16).

Noise analysis aborted without an error
   A .noise whose input source had no AC value stopped with "ac input not
   found", yet ngspice finished and printed its end mark. Every input source
   now carries ``ac 1``, and a missing or unreadable noise file fails the
   estimate.

Noise spectrum read from the wrong plot
   ngspice numbers its plots across analyses, so in a deck that ran three
   operating points first, the first noise spectrum was ``noise3`` and the
   read of ``noise1`` failed. The noise analysis now runs first in the
   regulator and pump decks.

Detector operating point at -40 C
   The detector deck stopped at ff with "Transient op failed" because its
   latches have no unique operating point. The supply now ramps from zero
   with ``uic``, as in the pump bench.

Edge array check against a drifting baseline
   The first check of the edge array and buffer compared each kicked cycle
   with six clean cycles before the kicks. The path's delay still rose by
   about 5 fs a cycle after 3 ns (tt, code 64), so kicks with no effect read
   as shifts of up to 114 fs. Every kicked cycle now has a clean cycle on
   either side, and its shift is taken against their mean.

Edge array check at the slow corner
   At ss the path's delay is 223 ps, close to a period, and a kick on the
   first ramp node near the input edge also moved the next cycle's output
   edge, so the clean cycles either side of that kick differed by 376 fs.
   Kicks now come every third cycle, and each kicked cycle is compared with
   the clean cycles before it and two after it.

Ring transient read as stopped short
   With 20 kicks the ring transient's stop time, written with seven
   digits, fell below the computed stop by more than the check's tolerance,
   and a run that had finished was refused. The stop time is now written
   with ten digits. Twenty kicks give Gamma_rms and the free ring's jitter
   within 0.2% of thirty (tt, band 1, N = 18).
