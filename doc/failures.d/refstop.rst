Stopped reference (reg, refstop bench)
--------------------------------------

Ring supply follows vctrl down to nothing
   With the reference stopped in lock, the next fbclk edge sets dn and no
   reference edge clears it. At pump code 15 vctrl falls by about 0.3 V
   within a few ns and then towards 0 V as C1 discharges. The regulator
   followed vctrl with no lower limit. It cannot sink current, so vreg fell
   only as fast as the ring drew charge from its 20 pF, and the ring slowed
   without a floor: 25 ns after a step of vctrl to 0 V, vreg was 0.155 V and
   the ring ran at 227 MHz in band 2 at tt, still falling. The watchdog needs
   eight fbclk edges, which is 144 ring cycles at N = 18.

Regulator floor
   A second input device in parallel with the vctrl input of the OTA, with
   its gate at vfl, makes vreg follow the higher of vctrl and vfl. vfl is the
   gate voltage of a 10-fin SLVT NMOS diode carrying 5 uA mirrored from ib,
   so it moves with the threshold of the ring's SLVT devices. It is 0.173 V
   at tt, 0.211 V at ss and -40 C, 0.156 V at ss and 105 C, 0.187 V at ff and
   -40 C and 0.127 V at ff and 105 C (operating point of the diode alone).
   With vctrl at 0 V the ring settles near vreg = 0.183 V at tt and runs at
   430 MHz in band 2. With reg, ring and taps and vctrl held at 0 V for 25 ns
   the ring ran at 250 MHz in band 2 and 164 MHz in band 15 at ss and -40 C,
   and at 416 MHz and 249 MHz at ff and -40 C, the slowest cases. The ring
   with an ideal supply stops below about 0.19 V at ss and -40 C and below
   about 0.16 V at ff and -40 C, so a fixed floor low enough for the window
   would not keep it running cold.

Floor against the bottom of the control window
   The floor input takes a little current when vctrl is only some tens of mV
   above vfl. At vctrl = 0.25 V, vreg rose from 0.2558 V to 0.2583 V at tt
   (band 2, 1486 to 1532 MHz), from 0.2731 V to 0.2742 V at ss and -40 C and
   from 0.2553 V to 0.2573 V at ff and -40 C. These come from check runs of
   reg, ring and taps outside the benches. A diode of 8 fins, which would
   raise the floor by about 7 mV, was not tried in the ring runs.
   ``benches/vco.py`` at tt gave f_low 0.848 GHz (0.822 before the floor),
   f_high 8.150 GHz (8.149), overlap 126.4% (128.2%), gain 11.4 to 24.7 GHz/V
   (11.7 to 24.8) and band 4 at 0.3884 V for 4 GHz (unchanged).
   ``benches/reg_psrr.py`` at tt gave offset_low 8.3 mV (5.9), offset_top
   -6.6 mV (-6.6), gain at 300 MHz 0.28 dB (0.26) and supply rejection at
   100 MHz -48.6 dB (-49.0). The figures before the floor were measured from
   the waveforms of the tt runs of the same benches made just before the
   change. Only tt was run for both benches.

Transient operating point of the loop deck
   The operating point of the deck with the dynamic divider did not converge
   ("Transient op failed"). The bench now takes the operating point of the
   detector, pump, regulator, ring and taps with vctrl held, and starts the
   loop and divider runs with uic from those levels. At ff and -40 C that
   operating point also failed, and it converged only with a hint of 0.2 V
   on the ring nodes. A hint of 0.204 V failed, so the convergence there is
   fragile.

fbclk rose at the first step of a uic run
   With every node at 0 V the divider's output inverter raised fbclk at once,
   which set dn 5 ns before the first reference edge and pulled vctrl down by
   0.24 V. The output flop's internal node starts high and fbclk low.

Time step too small with an unloaded tap output
   A deck of regulator, ring and taps stopped at 0.4 to 2 ns with a time step
   too small at node ib at ff and -40 C, with the original regulator too. The
   ckdcc output of ring_tap carried only its wire capacitor. With the two
   load inverters of the vco bench on ckdcc the runs finish.

Run length against the CPU budget
   Steps of 10 ps stopped at 0.13 ns with a time step too small (node ibr),
   also with 10 fF on the bias inputs, so the loop run keeps 3 ps steps at
   about 8 ms a point. At the floor near 430 MHz, an fbclk period is 42 ns at
   tt, so eight edges need about 250 ns after the reference stops.

Eight edges in 200 ns at tt
   The first tt run of ``benches/refstop.py`` (transistors with wire loads,
   200 ns after the last reference edge, 568 CPU seconds) counted 8 fbclk
   edges after the last reference edge. One of them is the edge compared
   with that reference edge, 9 ps after it, so the bench now counts only
   edges later than half a reference period after it, which gives 7 in that
   run. The ring had settled at 429 MHz with vreg at 0.183 V and vctrl at
   10 mV, and the last fbclk periods were 42.0 ns. The run after the last
   reference edge became 300 ns, which was not yet run at tt.

Slow corner
   At ss and 105 C ``benches/refstop.py`` (300 ns after the last reference
   edge, 826 CPU seconds) chose band 0 at vctrl = 0.437 V for 4.5 GHz and
   counted 13 fbclk edges after the stop. vctrl fell to 12 mV and vreg to
   0.172 V, and the ring ran at no less than 637 MHz.

Fast corner, cold
   At ff and -40 C ``benches/refstop.py`` (300 ns after the last reference
   edge, 860 CPU seconds) chose band 12 at vctrl = 0.407 V and counted only
   5 fbclk edges after the stop. The ring did not stop. It settled at 201 MHz
   with vreg at 0.196 V, so fbclk periods were 89 to 90 ns and eight edges
   would need about 650 ns. The row misses at this corner with this run
   length. A higher floor or a longer run are the choices, and neither was
   tried.

Simulation time against the CPU budget
   The budget is 2 CPU-minutes a corner. ``python3 benches/refstop.py
   --corner tt`` on the version before this change took 1255 CPU seconds in
   five ngspice sessions, measured while other runs shared the machine. The
   table below gives each run of that measurement. The loop run alone took
   93% of it, with 99% of its steps at the 3 ps bound.

   ========  ========================  =====  ======  =====
   Run       Transient                 Bound  Points  CPU s
   ========  ========================  =====  ======  =====
   bands     42.2 ns from the op       3 ps   14192      30
   levels    17.2 ns from the op       3 ps   5782       12
   op        operating point           none   none      1.1
   prerun    22.2 ns, uic              3 ps   7439       42
   loop      313.4 ns, uic             3 ps   104547   1170
   ========  ========================  =====  ======  =====

Supplies at 0 V at the start of uic runs
   The prerun and the loop run set the nodes of the oscillator, detector
   and pump from their operating point, but not the source nodes. With
   ``uic`` those start at 0 V, so at the first step vdd rose by 0.7 V and
   the bias capacitor of the regulator, which ties ibr to vdd, lifted ibr
   to about 1 V (shown in a divider deck with the same regulator). Both
   runs now set every source node from time 0. With ibr settled the ring ran
   at speed sooner, and the first divided edge came at 3.48 ns instead of
   4.83 ns at tt.

Step bound
   A continuation of the loop run from the state of every node at 53 ns,
   with the ring close to its floor, stopped with "timestep too small" at 0.1 to
   1.7 ns with bounds of 10 and 40 ps (nodes ibr and ref). The divider
   notes give the same failure at 6 ps and above in other decks. With 4 ps,
   which is more than 50 points a cycle at 4.5 GHz, the prerun and the loop
   run finished at tt and ss and gave 9 and 13 edges, but each point took
   more Newton iterations (13.4 ms a point against 11.2 ms at 3 ps), so the
   loop run fell only from 1170 to 1043 CPU seconds at tt. At ff the prerun
   stopped with "timestep too small" at 0.2 ns (node ibr) with 4 ps and ran
   through with 3 ps, so both runs keep 3 ps. The prerun now stops half a
   period after the third divided edge can come.

Count taken from the floor period
   A run that stops once the ring has reached its floor, with the rest of
   the 300 ns counted in ring cycles at the floor period, would take about a
   quarter of the time. It was not used. The ring keeps slowing for the
   whole window (at tt its period rose from 2.319 ns 50 to 70 ns after the
   stop to 2.334 ns at the end), so a count from an earlier period is an
   upper bound, while the row is a minimum.

After the change
   The table below gives the runs of ``python3 benches/refstop.py --corner
   C`` after the change (transistors with wire loads, CPU seconds). The
   loop run at tt took 103965 points against 104547 before, and the prerun
   5436 against 7439. The same decks took up to 20% more CPU time per point
   than in the first measurement on the equally busy machine, so the saving
   of about 2% does not show in the CPU times.

   ============  =====  =====  =====
   Run           tt     ss     ff
   ============  =====  =====  =====
   bands          34.8   27.8   39.1
   levels         12.4    8.3   14.1
   op              1.0    0.7    6.0
   prerun         40.5   33.5   41.4
   loop           1419   1148   1272
   whole bench    1508   1218   1373
   ============  =====  =====  =====

   The counts did not move. They were 9 edges at tt, 13 at ss and 5 at ff,
   with the ring at no less than 428, 637 and 201 MHz and vreg at no less
   than 0.1825, 0.1721 and 0.1954 V. The bands chosen were 2, 0 and 12 at 0.391,
   0.437 and 0.407 V. The row stays unmet at ff.

Budget still missed after the first change
   The bench took 20 to 25 CPU-minutes a corner on the shared machine
   against 2. The 300 ns after the stop were about 104000 points of the
   366-device loop deck at the 3 ps bound, and 2 minutes would cover about
   30 ns of them.

Cause of the time step too small
   The failure does not need the loop. Three inverters of 2, 2 and 4 LVT
   fins with 1 fF on each output, driven by an ideal sine at 1.5 GHz,
   stopped with "timestep too small" at a 20 ps bound with trap and with
   gear integration, and one inverter driving the gate of a single NMOS
   stopped at 50 ps. With ``set ngdebug`` the node of the ideal source reads
   NaN from the first failed solve on, so the step cut to 1e-23 s never
   recovers. The transient loop in ngspice's dctran.c cuts the step by 8
   after a failed solve and starts the next solve from the last iterate, so
   one NaN iterate ends the run. In a copy of the tt card with
   ``igcmod = 0`` (a check only, the kit's card is unchanged) the chain ran
   at 20 ps and the gate load at 50 ps, so the NaN comes from the gate
   tunnelling current of BSIM-CMG. The iterate at which it appears was not
   traced. On the deck of regulator, ring and taps, ``gmin`` 1e-10, no
   ``rshunt``, ``itl4`` up to 100 and ``reltol`` 1e-4 did not remove it at
   20 ps. ``trtol`` 0.2 let the chain run at 20 ps and that deck at 10 ps,
   but not that deck at 20 ps or the loop deck at 10 ps. The failing step
   traced in the loop deck fell on a ckdiv edge, where the prescaler's
   dynamic nodes switch within one step. A run continued from the loop
   deck's state 25 ns into a run with the reference held low (tt) held 6 ps
   for 5 ns and stopped after 0.08 and 0.09 ns with 10 and 8 ps.

Continuing a run from its node voltages
   A run that starts with ``uic`` from every node voltage of another run
   does not continue it. The devices' internal nodes cannot take an initial
   condition and start at 0 V, and at the first step ckdiv jumped from
   0.70 V to 0.86 V and fbclk from 0 V to 0.23 V. Without ``uic`` the
   operating point holds every node at its value and solves the internal
   nodes, and the run continues without a step in any node.

Second change
   Three changes were made to the bench.

   * The band search measures bands 0 and 15 at the window centre, takes
     the period as linear in the band code to guess the band, and measures
     the guess and its neighbours. Since the frequency falls with the code,
     the nearest band is known once both its neighbours are measured. This
     takes 5 segments in two runs instead of 16, and chose the same bands
     (2, 0 and 12 at tt, ss and ff).
   * The prerun stops after the second divided edge, and the third
     reference edge follows at the period between the first two. At tt it
     came 0.7 ps before the third edge of the longer prerun.
   * The loop run ends 3 ns after the last reference edge and prints every
     node voltage. Later runs start from them through the operating point
     above, with a 6 ps bound. A run that ends in a time step too small is
     continued from its last accepted point at the next smaller bound (5, 4
     and 3 ps) for 20 ns, and each 20 ns that hold are followed by a run at
     the next larger bound, with at most 60 runs. At tt the 6 ps runs
     stopped twice, at 0.4 ns and 19 ns after their starts, and 5 ps held.
     At ss the 6 ps run held the whole window. At ff 6 ps stopped within
     0.2 to 7 ns, 5 ps within 0.5 to 20 ns and 4 ps held except at the
     first start, where the ring still ran at 4.5 GHz and 3 ps took the first
     20 ns.

   The figures did not move at any corner. The fbclk edges came within
   20 ps (tt), 12 ps (ss) and 34 ps (ff) of those of the single 3 ps run
   over 290 ns, vreg within 0.15 mV and vctrl within 0.6 mV over the
   window.

CPU after the second change
   The table below gives the CPU seconds of each part of ``python3
   benches/refstop.py --corner C`` (transistors with wire loads) before the
   second change (commit 7e0ad39) and after it, measured the same day on the
   shared machine. The tt figure before the change is the whole bench only.
   The ss run after the change was made before the step-up rule, which it
   never reached, since no run at ss stopped early.

   ==========================  ======  =====  ======  =====  ======  =====
   Part                        tt      tt     ss      ss     ff      ff
                               before  after  before  after  before  after
   ==========================  ======  =====  ======  =====  ======  =====
   band search                 \-      11.8   23.7    9.6    29.3    10.1
   levels                      \-      9.4    9.9     11.9   10.9    9.0
   operating point             \-      0.9    0.7     0.8    4.4     3.5
   prerun                      \-      21.6   28.8    21.5   31.6    15.9
   loop to 3 ns after stop     \-      71.8   1171.5  70.5   937.5   51.9
   runs after the stop         \-      496.0  \-      579.5  \-      720.8
   whole bench                 1073    612    1235    694    1014    811
   ==========================  ======  =====  ======  =====  ======  =====

   Before the change the loop run held the whole window. The count was 9 at
   tt, 13 at ss and 5 at ff before and after, with the ring at no less than
   0.428, 0.637 and 0.201 GHz. The same tt bench with the first form of the
   continuation (6 ps after every stop) took 781 CPU seconds earlier the
   same day, and the final bench took 693 at tt and 656 at ss with the same
   figures, so the CPU time of one deck moves by about 20% with the load of
   the machine.

Budget still missed after the second change
   The bench takes 10 to 14 CPU-minutes a corner against 2. The window
   after the stop is about 50000 points of the whole loop deck at 6 ps, and
   its cost is the device evaluations (92% of the time, about 3.8 Newton
   iterations a point). Bounds of 8 and 10 ps stopped within 0.1 ns at tt,
   so continued runs at those bounds would stop on most ckdiv edges. A cheaper window needs either a
   solver that restarts from the last accepted point within a run, or a
   model card on which the gate current stays finite at any iterate. Neither
   is in the bench's reach.

Lock point at the bottom of the window at ff
   Starting the ff case from a lock at N = 18 near the bottom of the control
   window was not run, because no lock point there is one the loop can sit
   at at -40 C. The band search selects the band with vc1 at the window
   centre, so at the temperature of the search the loop locks within about
   one band step of the centre (0.407 V in band 12 at ff and -40 C). In band
   12 with vctrl at the centre the ring ran at 4.497 GHz at -40 C and
   4.759 GHz at 105 C (ff, regulator, ring and taps on transistors with
   wire loads, ``band_frequencies`` of the bench), so a band chosen at a
   higher temperature locks higher, not lower, once the die cools to -40 C.
   A lock near 0.25 V at -40 C would need a band chosen colder than -40 C.
   The case stays at the lock point near the centre, and the row stays
   unmet at ff.

Third change
   Three changes were made to the bench, and the first changes what it
   measures.

   * The window after the last reference edge ends 300 ns after it, as
     before, or once the divider has made ten fbclk edges later than half
     a reference period after it, whichever comes first. The runs are
     checked every 40 ns, and once two edges are past, at the time where
     the last fbclk period puts the tenth. A count of 10 therefore means
     ten edges or more, and a count below 10 is always taken over the
     whole 300 ns, since the bench refuses a shorter run. The bench prints
     the window it ran as ``window_ns``. The lowest vctrl, vreg and ring
     frequency are taken over that window, so at ss they cover 198 ns
     instead of 300.
   * The run with ``uic`` ends 0.5 ns after the divider's start instead of
     3 ns after the last reference edge, so the three locked reference
     edges also run in continued runs at the 6 ps bound. Each continued
     run takes the reference from the point at which it starts.
   * After a time step too small the smaller bound holds for 2 ns instead
     of 20 ns, and the span doubles, up to 32 ns, each time the larger
     bound fails again within it.

Fixed span after a stop at ff
   With a fixed span of 2 ns at the smaller bound, ``python3
   benches/refstop.py --corner ff`` (commit 5a304dc) failed with "the run
   after the stop still stopped early after 100 continuations" and
   printed no figure. The 101 runs covered 257 ns after the start of the
   continued runs, and 51 of them ended in a time step too small, since 6 ps
   failed every 3 to 15 ns with the ring at its floor. With the doubling
   span the ff run took 63 continued runs, of which 32 ended that way.

Lock phase at 6 ps
   The bench now prints the largest phase error at the three reference
   edges as ``phase_error_max_ps``. The table below gives the phase error
   at each edge (fbclk less ref) in the runs before and after the change,
   which are named in the next table.

   ======  ======================  ======================
   Corner  Before (ps)             After (ps)
   ======  ======================  ======================
   tt      -2.08, 11.15, -1.89     0.97, 11.06, 3.97
   ss      -0.91, 6.70, 6.94       1.65, 11.24, 10.31
   ff      -2.76, 11.31, -0.90     -1.12, 8.27, 2.24
   ======  ======================  ======================

CPU after the third change
   The table below gives ``python3 benches/refstop.py --corner C``
   (transistors with wire loads) on commit 1f7a82b before the change and on
   commit 372c412 after it, each bench run by itself on the shared machine
   the same day, with up to five other ngspice runs beside it. At ss the
   run after the change was made on commit 5a304dc, which differs only in
   the span after a time step too small, and no ss run met one. Points are
   those of the loop runs, from the start to the end of the window. A
   whole run of ``.ci/run`` on a clean clone (commit 5e2a842), with
   the machine loaded by its own parallel runs, gave 870, 831 and 1046 CPU
   seconds for the bench and 9, 13 and 5 edges.

   =====================  ======  =====  ======  =====  ======  =====
   Figure                 tt      tt     ss      ss     ff      ff
                          before  after  before  after  before  after
   =====================  ======  =====  ======  =====  ======  =====
   fbclk edges            9       9      13      10     5       5
   window (ns)            300     300    300     198    300     300
   loop points            56536   52664  54478   35437  73370   66105
   continued runs         7       7      1       4      23      63
   CPU seconds            782     728    700     528    947     908
   =====================  ======  =====  ======  =====  ======  =====

   At tt after the change the parts took 13.8 (band search), 13.4
   (levels), 1.3 (operating point), 25.4 (prerun) and 673.8 CPU seconds
   (loop and window), and at ff 15.7, 12.8, 5.0, 22.2 and 852.2. The fbclk
   edges after the stop came within 30 ps of those before the change at
   every corner. At ss the tenth edge came 196.7 ns after the stop, where
   the run before the change counted 13 in 300 ns. At tt the ninth came at
   275.9 ns and the tenth would have come after the window, so the tt run
   is as long as before.

   ``signoff sim signoff/pll.toml refstop --corner C`` on commit bba2eb0,
   whose bench differs from the final one in one comment, gave the same
   figures, 9, 10 and 5 edges, in 821 (tt), 503 (ss) and 1167 CPU seconds
   (ff), with the tt and ff runs side by side on a more loaded machine.

Budget still missed after the third change
   The bench takes 9 to 15 CPU-minutes a corner against 2. The window is
   about 167 points a ns at the 6 ps bound, at 12 to 14 ms a point with 3.1
   Newton iterations, so 300 ns cost about 650 CPU seconds on their own.
   The checks below were made outside the bench, from the node voltages of
   the tt run before the change 63 ns after the stop, with the ring at its
   floor.

   * 6.5 ps held for 20 ns, with 7.5% fewer points than 6 ps, but a 60 ns
     run stopped after 23.7 ns. 7 ps stopped at 1.65 ns and 10 ps at
     0.51 ns, each at a ckdiv edge.
   * At 10 ps, ``itl4 = 4``, ``trtol = 1`` and the option ``sparse`` each
     stopped at the same point, and gear integration one step earlier.
     ``reltol = 3e-3`` with ``vntol = 1e-5`` at 6 ps left 3.1 iterations a
     point.
   * A 20 ps bound with a breakpoint every 4 ps from 60 ps before to
     140 ps after each ckdiv edge (the edges taken from the 6 ps run)
     stopped at 3.19 ns, between edges, after more points than 6 ps.
   * With the detector and pump left out, which is 200 of about 370
     devices in the deck, the same 4 ns at 6 ps took 3.9 CPU seconds
     against 8.5, so those two static blocks carry more than half of the
     window's cost.

   A bench of about 4 CPU-minutes needs a bound of about 20 ps in the window
   or fewer device evaluations a point. The first needs a gate current of
   the kit's card that stays finite at the iterates of a large step. The
   second would take the detector and pump off transistors after the stop,
   which the bench does not do, since every block of the deck stays on
   transistors.

Cost of a continued run and of a failed step
   A continued run of the whole loop deck from the node voltages at 48 ns
   after the start of the tt run (10 ns at 6 ps, 1675 points, 5269
   iterations) spent 0.05 s outside its transient, and its operating point
   took 3 iterations, so a further run costs little. A step that ends in a
   time step too small costs about 1400 iterations, since ngspice cuts the
   step 13 times down to its least and each solve from the NaN iterate runs
   to the iteration limit, which is never below 100. That is as much as
   about 2.7 ns at 6 ps. The CPU seconds of one deck varied by up to 1.8
   times from run to run on the shared machine, so the trials below are
   compared by their iterations.

Bound between the ring's edges
   With the ring at its floor (tt, 2.29 ns a period), ckdiv, ckdcc and the
   dummy tap's second inverter each switch in about 18 ps (10 to 90%) twice
   a period, one of them every 0.38 ns, while the tap inputs take about
   125 ps and the ring nodes about 400 ps. From the same start, a 20 ps
   bound stopped at the first ckdiv edge and, with breakpoints around the
   ckdiv edges only, at the first ckdcc edge, so every fast edge needs
   short steps. Breakpoints were placed as corners of the held reference,
   which stays at 0 V. ngspice cuts the step after a breakpoint to a tenth
   of the smaller of the last step and the gap to the next one, and lets it
   double after that. The table below gives trials over the same 10 or
   30 ns with the edge times of the 6 ps run (offsets in ps from each
   crossing of vdd/2, stops in ns from the start).

   ================================================  =====  ====  ================
   Breakpoints                                       Bound  ns    Iterations
   ================================================  =====  ====  ================
   none (6 ps run)                                   6 ps   30    15775
   none                                              20 ps  10    stopped at 0.55
   tap inputs -30 to 60 every 15                     20 ps  10    stopped at 6.3
   one at -10 before each tap input                  20 ps  10    stopped at 0.54
   -14, -4, 6; 20 to 68 after rising ckdiv           30 ps  10    2532
   the same                                          30 ps  30    stopped at 23.6
   the same                                          60 ps  10    stopped at 7.4
   -24 to 6; 20 to 68 after rising ckdiv             30 ps  10    stopped at 2.8
   the same                                          45 ps  10    stopped at 6.3
   the same with gear integration                    30 ps  10    stopped at 5.1
   -14, -4; 24 to 64 after rising ckdiv              30 ps  30    stopped at 2.8
   the same                                          20 ps  30    stopped at 0.55
   -14, -4, 6; falling ckdiv -24 to 26 every 10      30 ps  30    8027
   the same, rising ckdiv -24 to 66 every 10         30 ps  30    stopped at 1.67
   the same, rising ckdiv -14 to 66 every 10         30 ps  30    8363
   ================================================  =====  ====  ================

   Most stops came 5 to 15 ps after a ckdiv crossing, where the step had
   been cut by a breakpoint within the edge and had doubled again to 3 to
   5 ps, and a few came 30 ps after fbclk fell, in the detector. The 6 ps
   run takes every edge at 6 ps without a stop, with a ringing of 16 mV on
   ckdiv after it. Breakpoints every 10 ps through the ckdiv edge and its
   tail keep the steps below 4 ps there, and the last trial held 30 ns at
   half the iterations of the 6 ps run. The same trials from the state of
   a run at ff and -40 C with the ring at its floor (201 MHz), against a
   4 ps run of 21996 iterations over 30 ns (6 ps stopped at 5.0 ns), gave
   a stop at 14.9 ns with 20 to 68 ps after rising ckdiv, a stop at 5.0 ns
   with rising ckdiv from -24 ps, and 5569 iterations over the whole 30 ns
   with rising ckdiv from -14 to 66 ps every 10 ps.

Fourth change
   Once the ring has settled after the stop, the bench predicts each kind
   of fast edge (ckdiv, ckdcc and the dummy tap, rising and falling) from
   its own last three periods and their change, and runs four ring periods
   at a time at a 30 ps bound, with breakpoints at -14, -4 and 6 ps around
   each ckdcc and tap edge, and every 10 ps around each ckdiv edge, from
   -24 to 26 ps on a falling one and from -14 to 66 ps on a rising one,
   which covers fbclk and the detector. The ring counts as settled when the
   last edge of every kind came within 2 ps of where the ones before it put
   it, its period changes by no more than 0.2% a period, and the ckdiv
   period is 1 ns or more. Until then the runs after the stop are 8 ns long
   at 6 ps, as before. A run with breakpoints that ends in a time step too
   small is followed by 0.5 ns at 6 ps. The breakpoints also cover the
   0.213 ns that each run goes past its end, since two stops of the first
   bench run at tt came there. The measurement, the stop rule and the
   refusals are unchanged.

   A first form that took every kind of edge from the ckdiv period chose
   breakpoints at ss while the ring still slowed by 3% a period, and the
   falling edges came up to 70 ps before them. A form with breakpoints from
   -24 ps on rising ckdiv edges as well stopped 7 times in 206 ns at tt and
   twice in 44 ns at ff, each time within a rising ckdiv edge at a 2.5 ps
   step, where the form with 20 to 68 ps after it had held 244 ns at tt
   but stopped 7 times in 228 ns at ff.

CPU after the fourth change
   The table below gives ``python3 benches/refstop.py --corner C``
   (transistors with wire loads) before the change (commit 1606f15) and
   after it, each bench run by itself on the machine loaded by up to six
   other ngspice runs, the two forms run at about the same time. Points
   are those of the loop runs from the start to the end of the window. The
   same bench before the change took 652 CPU seconds at tt earlier the
   same day on a less loaded machine.

   ====================  ======  =====  ======  =====  ======  =====
   Figure                tt      tt     ss      ss     ff      ff
                         before  after  before  after  before  after
   ====================  ======  =====  ======  =====  ======  =====
   fbclk edges           9       9      10      10     5       5
   window (ns)           300     300    197.8   197.9  300     300
   loop points           52671   33565  35441   29837  66168   32062
   continued runs        7       37     4       34     63      49
   ns at 30 ps           0       227.6  0       97.8   0       228.3
   stops at 30 ps        0       0      0       3      0       7
   stops at 3 to 6 ps    2       1      0       0      32      12
   loop CPU seconds      792     478    520     484    830     569
   whole bench           857     537    574     540    893     639
   ====================  ======  =====  ======  =====  ======  =====

   The fbclk edges after the stop came within 42 ps (tt), 57 ps (ss) and
   7 ps (ff) of those before the change, and the lowest ring frequency
   was 0.4283, 0.6394 and 0.2013 GHz. The first run with breakpoints
   started 56 ns (tt), 73 ns (ss) and 63 ns (ff) after the last reference
   edge. The runs before it, and a few later ones whose edges missed the
   check, kept the 6 ps bound. At ss the ring runs at 639 MHz, so a fast
   edge comes every 0.26 ns and the window gains least.

Budget still missed after the fourth change
   The bench takes 9 to 11 CPU-minutes a corner on the loaded machine
   against 2. The window at the 30 ps bound takes 83 (tt) to 108 (ss)
   points a ns, with six fast edges a ring period each taking a few
   breakpoints, and the runs before the ring settles keep 167 points a ns
   for 56 to 73 ns after the stop. Larger bounds between the edges (45 and
   60 ps) stopped within 10 ns, and the stops that remain at ff come within
   rising ckdiv edges at steps of 2.5 to 3 ps.

No operating point at ff with junction geometry
   In the whole run on ef93380 the refstop bench at ff and -40 C stopped in
   its operating-point run (refstop_op_tm40: transient op failed, time step
   too small), after the band search had found band 11 at 0.4075 V for
   4.5 GHz. The run before the junction geometry reached the same point and
   counted 5 fbclk edges. Not repaired yet: the row stays pending at ff.
