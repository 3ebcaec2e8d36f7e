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

Budget still missed
   The bench takes 20 to 25 CPU-minutes a corner on the shared machine
   against 2. The 300 ns after the stop are about 104000 points of the
   366-device loop deck at the 3 ps bound that converges, and 2 minutes
   would cover about 30 ns of them. Meeting the budget needs a shorter
   window or a count from the floor period with a proven bound on how far
   the ring still slows. Neither was done.
