Closed loop on transistors (loop bench)
---------------------------------------

The notes below come from ``benches/loop.py``, the whole ``pll_top`` deck on
transistors with wire loads and the duty SAR acting through d_cosim. Each
run is named by its corner.

Corrector starved from a start at rest
   The loop run started from ``uic`` with only vctrl, vc1, vreg and vdcc
   set. vref_dcc charged its 2 pF from the bias current and reached 0.28 V
   at 50 ns, vdcc sat at 0.26 to 0.48 V through the SAR search, out lost
   every edge from about 35 to 85 ns at tt, and the power row was measured
   with the corrector starved. The bench now finds the operating point of
   the analog blocks (bias, pump, filter, preset, regulator, ring, taps,
   reg_dcc and the corrector with its input held low and the duty pump in
   its reset state) and runs them for 10 ns with the ring started, vctrl
   held at its preset and the divider held. Every node of that run at its
   end becomes an ``.ic`` of the loop run, so the loop starts with every
   slow node settled and the ring running.

Whole deck has no operating point
   The deck of every analog block found no operating point. With the edge
   array in, Newton stopped on singular matrices at its code latches and
   switched loads, whose nodes float while the array's clock sits at mid
   level. The operating point is therefore taken with the corrector's input
   held low and without the edge array, which starts from rest inside the
   10 ns settling run. Even so the operating point at ss and ff fails on
   its own after gmin, source and transient stepping, at nodes that change
   from run to run (the bias start-up node, the pump's regulator gate, the
   preset buffer). At ss it is found from the typical corner's operating
   point as a starting guess. At ff and -40 C it was found neither alone,
   nor from the ff operating point at 25 C (which converges), nor from the
   typical one, nor from a chain of guesses at 0 and -20 C. The bench then
   starts the settling run from the first guess and runs it 20 ns, and
   prints ``start_source`` (2 for the corner's own operating point, 1 for
   one found from a guess, 0 for a guess).

Capacitors to the supply charged wrongly under uic
   Under ``uic`` ngspice charges every capacitor from the ``.ic`` values with
   the sources at zero. The pump's 2 pF regulator capacitor from its gate to
   vdd therefore started at 0.7 V, and the gate stood at 1.4 V when the
   supply came up. Every capacitor to vdd (the pump, both regulators' bias
   gates, the edge array's mirror) had the same error. The ``.ic`` list now
   holds vdd and every driven net at its value as well.

Time step too small above 4 ps
   At 5 ps the settling deck stopped with "timestep too small" within the
   first nanosecond, and so did the loop deck started from the settled
   state (at 0.56 ns, "cause unrecorded"). The settling deck holds no
   XSPICE part, so the co-simulation bridges are not the cause. A deck of
   bias, regulator, ring and ring tap alone stops at 5 ps with trap
   integration at an edge of the tap's output ckdcc, which a 6-fin inverter
   drives rail to rail within one step. Gear integration carries that deck
   but stops once reg_dcc is added. A tolerance of 50 on the truncation
   error, a relative tolerance of 5e-4, 40 iterations a time point and
   damped trap integration (xmu 0.4) all stopped in the same way. Every
   accepted step of these runs sits at the bound: the probe took 3725 points
   for 14 ns at 4 ps, so the BSIM-CMG devices add no truncation-error limit
   and the bound alone sets the cost. At 4.5 ps the loop deck at tt,
   started from the settled state, stopped at 5.7 ns ("cause unrecorded").
   The loop bench runs at 4 ps, which carried the settling, probe, loop and
   comparison runs at tt. At ss the loop run at 4 ps stopped at 55 ns (see
   below), and at ff the settling run stopped at 0.4 ns at 4 ps and at
   3.4 ns at 3 ps, so the bound that holds at ff is below 3 ps.

Loop probe at ff found no divided edge
   From rest the ring and its regulator took longer than the probe's 7 ns
   at ff. With the settled start the ring runs at its preset frequency from
   the first step, and the probe now waits two divided periods at the ring
   frequency that the settling run measured. At tt the first divided edge
   came 1.52 ns after start. At ff, with a 2 ps bound, the settling run
   started from the ff operating point at 25 C ran the ring at 4.006 GHz at
   the preset vctrl, and the first divided edge came 1.19 ns after start.
   vref_dcc and vdcc were still falling by about 0.45 mV/ns at the end of
   that 20 ns run, since the operating point at -40 C was never found, so
   the ff start is not settled. The ff loop run itself was not made.

Loop at tt with the settled start
   The run at tt (transistors with logic, 4 ps bound, 36 reference cycles)
   kept vdcc between 0.562 and 0.564 V and vref_dcc at 0.553 V from the first
   step to the end, and vreg at 0.391 V. out kept one edge for each ring edge
   over the whole run, through the SAR's steps from 64 to 96, 80 and 72. The
   phase error fell from 90 ps to 0.3 ps at 15 ns, rose to 31 ps at 47 ns
   and was 2.9 to 3.5 ps over the last ten cycles (23 ppm on the ring tap,
   2.06 mW). The second rise comes from the preset: the settling run put
   the ring at 3.996 GHz at the preset vctrl of 0.388 V, 0.1% under
   4 GHz, and the loop took vctrl to 0.3885 V.

Code step against a held code
   A second run at tt from the same settled start drove the code lines
   from sources through the same 1 kOhm and stepped them from 64 to 63, all
   seven lines at once, 4 ns after the first compared edge. Compared with
   the loop run, whose SAR still held 64, the first version moved the
   divided edges by 0.02 to 0.84 ps, but the two runs already differed by
   0.31 ps before the step. Without XSPICE parts ngspice keeps trtol at 7,
   while the loop run drops it to 1, so the two runs stepped differently.
   With trtol set to 1 in the comparison run as well, the runs agreed
   within 0.013 ps before the step, and over the eleven reference cycles
   after it the divided edges moved by at most 0.32 ps (one edge, the others
   0.13 ps or less). One tracking step at the 63 to 64 carry therefore moves
   the loop's phase by less than 1 ps at tt.

SAR out of reset only on its first clock at ss
   In the run at ss the code lines fell from their settled code 64 to 0
   within 0.1 ns of the start and stayed there until the first search step
   to 96 at 55 ns. The SAR's reset input was low from time zero, so the
   logic saw no edge of its asynchronous reset, and its code stayed unknown
   (read as 0) until a clock edge. At code 0 the edge array at ss passes no
   edge, and out stayed low through the whole run while the duty pump ran
   to its rails (vdp 0.67 V, vdn 0.03 V). The run then stopped at 55.4 ns
   with "timestep too small" at the 4 ps bound, on the sarclk edge where the
   code lines rose to 96. The bench now holds the reset input high for 1 ps
   and drops it, so the logic drives code 64 from the first steps. At tt the
   same run had read code 64 from the start.

Run cost over the budget
   The bench at tt took 2632 CPU-seconds (44 minutes) against the 18 of the
   budget: about 130 s for the operating point and settling run, 150 s for
   the probe, 2050 s for the loop run of 39295 points (52 ms a point) and
   295 s for a five-cycle comparison run. The comparison run of eleven
   cycles that gave the figure above took 617 s. The comparison deck, which
   has no co-simulation, cost 42 ms a point against 52 ms for the loop
   deck. These rates were taken with the machine's eight cores loaded by
   eight to ten processes. At 4 ps every step sits at the bound, so the
   cost follows the run length over the bound, and 5 ps does not hold.

Operating point lost after the pump and duty pump changes
   After the regulated pump and the duty pump's common-mode sense went in,
   the operating point of the settling deck failed at tt ("Transient op
   failed, timestep too small" after 230 s of gmin and source stepping),
   and the bench had no other start at tt, so it stopped. The same deck
   without the pump, or without the corrector, found its point in 4 s, and
   the whole deck with the two partial points as a nodeset failed again. At
   ss and ff even the deck without the pump failed. Where the whole point
   fails the bench now takes the point without the pump and lets the pump
   start from rest in a 40 ns settling run. At tt the pump's bias nodes
   then moved by less than 0.3 mV over the last 3 ns, and only the dump and
   regulation nodes of the disabled slices kept drifting, which the pump's
   own loops take over within 2 ns of enable. ff still has no start: its
   point failed at −40 °C, at 25 °C and without the pump.

Time step too small at tt after the pump change
   In a whole run of the sign-off configuration at tt, the loop run with
   the regulated pump and the 4 ps bound stopped at 78.2 ns with "timestep
   too small" (cause unrecorded by ngspice). The same bench at ss, at 3 ps,
   ran to its end and locked. The tt bound is now 3 ps, the one that
   locked tt in the first sign-off run.

Operating point by groups
   The whole settling deck still had no operating point at tt or ff, and the
   typical corner's point, which served ff as a guess, had failed too, so
   the ff loop had no start at all. Each failing try cost about 100 CPU
   seconds of gmin, source and transient stepping. The deck with vctrl held
   and the corrector's clock tied low falls apart into three groups that
   meet only at the bias lines: the oscillator (bias, regulator, ring and
   taps), the pump (bias, pump, filter and preset buffer) and the corrector
   (bias, reg_dcc and the corrector). Each group's point is now solved
   alone, and each bias line takes its value from the group that loads it.
   The oscillator converges at every corner. The pump fails at ff at the
   preset buffer's disabled stage, whose nodes sit between two off devices,
   and converges with 1 nS on every node (``rshunt`` of 1 GΩ in that
   operating point only). The corrector fails at ss and ff at the level
   converter's latch and converges with the latch led to the state that its
   low input sets, while at tt the same hint fails and the bare point
   converges, so each group tries its aids in turn. After the 10 ns settling
   run the slow nodes moved by at most 0.05 mV (tt), 0.55 mV (vdcc at ss)
   and 0.11 mV (vreg at ff) over its last 3 ns.

Run cost at the step bound
   ngspice lowers trtol to 1 in a deck with XSPICE parts. With ``set
   xtrtol=7`` the loop deck keeps the default of the block benches, which
   the model's figures come from. At tt and the 3 ps bound the loop part of
   the bench then took 1934 against 2028 CPU seconds with trtol 1 (26
   reference cycles, both runs at once on the shared machine), for 4.71
   against 4.92 ps of lock phase and 7.11 against 7.24% of model error. 98%
   of the 36 182 steps sat at the 3 ps bound, so the bound and the run
   length set the cost, at about 40 ms a point.

Step bound and the ring's frequency
   At 4.7 ps the settling run stopped at tt (2.5 ns) and ff (16 ps) with a
   time step too small on the bias block's enable node, a Newton failure
   that cut the step eight times over. At ss it ran, in 1012 CPU seconds
   for the loop part, but the ring at 4.7 ps ran 0.18% slow at the preset
   against the model's curve, and the phase error stalled near 27 ps from
   the fifth to the tenth compared edge and was still 14.8 ps at the 26th,
   for a lock phase of 21.1 ps. The integration error of the ring at a
   coarse step is a frequency offset that the loop must integrate away
   through R1·C1. The bench now moves vctrl and vc1 at the start by the
   settled ring's frequency error over the model's gain (0.37 to 0.48 mV),
   so the run is a phase step with little frequency error at any step.

Output stopped for 14 ns at the start at ff
   In the loop run at ff and 2 ps (band 15, pump code 2) out stayed high
   from 50 ps to 14 ns, the duty pump ran to its rails (vdp 0.01 V, vdn
   0.73 V) and out lost 47 ring edges over the run, while the ring and the
   divider ran on. At the first time point c6 read 0.20 V and c5 0.25 V
   against their settled 0.735 V and 0 V: the code lines carried no linear
   capacitance, so under ``uic`` their ``.ic`` did not hold, and the code
   register took a wrong code at the start. The co-simulation bridge also
   outputs 0 for its first picoseconds whatever the logic holds. A probe
   with the code held by sources showed the same, so the bridge alone was
   not the cause. The code lines now carry the code bus wire (10 fF each)
   behind the logic's 1 kΩ driver, the bridge's edges are 5 ps, and the
   cosim wrapper's first output event carries the reset code. The lines
   then held within 15 mV of their levels, but out at ff still went high at
   15 ps and lost 48 ring edges in the run at 2 ps (transistors with logic,
   ``benches/loop.py --corner ff``). The devices' internal drain nodes
   cannot be named in ``.ic`` ("IC on non-existent node"), so under ``uic``
   they start at 0 V: an inverter held at 0.735 V by ``.ic`` read −0.28 V at
   the first step, and without ``uic`` it held. A start without ``uic``, in
   which the operating point holds every listed node, failed for the
   settling run and the probe at ff ("Transient op failed"). The loop
   therefore starts under ``uic``, and at ff out loses about 56 ring edges
   in its first 14 ns, which ``out_missing_edges`` reports; the ring, the
   divider and the lock figures run on. Open.

Frequency row at ss over 20 reference cycles
   In the whole run of ``.ci/run`` at ss (4.7 ps, 20 reference cycles,
   transistors with logic) the loop locked to 4.12 ps but its ring ran
   100.7 ppm from 4 GHz over the last ten cycles, against 100 ppm. The
   secant move from the probe's two divided edges overshot: vctrl moved
   from 0.40363 to 0.40435 V and the ring then ran 0.18% fast (fbclk 7.2 ps
   earlier in the first cycle, which the pump does not see), so the phase
   error undershot to −9.7 ps and its tail was still rising by about
   0.3 ps a cycle at the end. The probe's first divided period follows the
   divider's start, which may not be a whole count of ring periods, so
   the secant is not a sound measure of the ring's gain. Attempts: the
   model's gain alone (ss, 26 cycles) left the ring 0.09% slow and the
   error stalled near 12 ps (11.2 ps, 82.9 ppm); the secant with 26 cycles
   before the edge array's switch change gave 1.62 ps and 28.1 ppm. The ss
   run now takes 26 cycles, and ``signoff sim signoff/pll.toml loop
   --corner ss`` gave 1.70 ps and 56.9 ppm with 16.4% of model
   error. The probe should still time the ring over later divided periods.

Ramp bias from rest at ff
   The settling run started the edge array and its ramp bias from rest, and
   the ramp bias had not settled after 10 ns. In a 30 ns settling run at ff
   and 3 ps (code 64 held) ibr, the array's mirror gate, rose from 0 to
   0.28 V over 18 ns and fell back to 0.258 V by 30 ns, and out stopped from
   18 to 21 ns, where the ramp current was too small for stage 1 to trip
   within half a period (its ramp peaked at 0.34 V). The loop run at ff took
   over ibr at 0.24 V still rising by 11 mV a ns, so out stayed high for its
   first 14 ns. The ramp bias now has an operating point of its own, with
   its switched capacitor as the mean conductance f*Cs from vdcc, its clock
   buffer left out and the array's bias diode alone, at the corrector's
   vdcc. With the forward path in the same point it failed at tt, so it is a
   fourth group. ibr then moved by -5.8 mV (ff), -3.8 mV (ss) and -5.2 mV
   (tt) over the last 3 ns of the settling run, where it moved by +33 mV at
   ff before, and
   the settling run prints the drift of ibr and of the sink's gate.

Step bound at ff
   The three runs at ff and 3 ps that stopped with a time step too small
   stopped at 13.9, 14.2 and 15.1 ns, each within a few ps of the first edge
   of out after the 14 ns in which it stayed high. With the ramp bias settled
   (above) the probe at 3 ps stopped at 2.3 ns with a singular matrix at a
   lock-window device's internal drain node. In the settling deck at tt and
   4.7 ps, which stops at 0.15 ns, the failure went away without the
   corrector and moved to 1.5 ns without its div64 and to 4.2 ns without its
   edge bias, each time with a singular matrix at the internal node of
   another device of the corrector, and trtol 1, ``rshunt`` of 1 GOhm in the
   transient and the Sparse solver instead of KLU did not remove it. The NaN
   is a hazard of each step across the deck's fastest edges rather than of
   one node, so the bound stays 2 ps at ff.

Probe on the ring tap's clock
   The probe took the ring's frequency from its first divided period, which
   follows the divider's start. At ff it read 4.00089 GHz at 0.40365 V where
   the ring tap's clock over the probe's last 6 ns read 3.99882 GHz, 517 ppm
   lower. The probe now times the tap clock from its first divided edge to
   its end. At ss (4.7 ps, 26 reference cycles, transistors with logic,
   cached model figures of the CI run of 5e2a842) the loop then locked to
   4.01 ps and 3.2 ppm with 15.0% of model error, against 1.70 ps and
   56.9 ppm before. The transistor error settled to its static offset of
   about 4 ps by the ninth compared edge with no undershoot, and moved by
   0.5 ps over edges 10 to 19. The same run cut at 20 cycles reads
   4.1 ps and 25 ppm, and cut at 18 cycles 99 ppm, so ss runs 20 cycles.
   At tt (3 ps, 18 cycles, same start) the loop locked to 0.56 ps and
   1.7 ppm with 10.1% of model error and no lost edge of out, in 1446
   CPU-seconds for the transistor runs, against 1.38 ps and 13.3 ppm over
   20 cycles in the CI run.

Two runs at ff
   At ff the whole settling run took 52 CPU-minutes at the 2 ps bound over
   30 reference cycles in the CI run of 5e2a842, over the 30 minutes a
   corner after which the specification's two-run form serves. The ff
   loop bench now runs a settling run with the ring and its regulator as a
   behavioural oscillator on the corner's tuning curve of the band behind
   the regulator's pole, and the divider behavioural, around the bias,
   detector, lock window, pump, filter and preset on transistors. Beside it
   runs the whole transistor deck with logic, started in lock with a 20 ps
   phase error over 11 reference cycles, which must show 16 ring periods in
   every divided period and a correction of the right sign, or the bench
   fails. The first settling run at 2 ps (30 cycles) undershot to 15.6 ps
   as the model does (the transistor loop undershot 6.4 ps) and its tail
   ran 106 ppm over the last ten cycles. It now runs 40 cycles at 3 ps (5 ps
   stopped it at 44.7 ns with a time step too small). The divider's output
   is gated until the start on a falling edge of the divider, since a gate
   that opened on a high output made a short first pulse that put the
   detector one edge out of step, and vctrl fell 45 mV when the pump came
   on. In ``python3 benches/loop.py --corner ff`` run alone the settling
   run locked to 2.71 ps and 37.9 ppm with 3.6% of model error. The locked
   run counted right, moved the error from 9.2 ps by 8.1 ps in three cycles
   with vctrl 0.03 mV higher, and gave 2.65 mW; out lost 2 ring edges in its first
   2.5 ns, against 49 over the first 14 ns before the ramp bias's start.
   The bench took 2383 CPU-seconds (227 of them the model part) and 28
   minutes of wall time, against 3094 CPU-seconds.

Loop with the larger edge array
   The edge array's gate drivers and code hold register took it from 198 to
   388 devices. The loop bench ran alone on both arrays side by side at
   each corner. At tt the figures stayed within 0.001 ps, 0.03 ppm and
   0.002% (0.62 ps, 2.0 ppm, 10.15%, 2.15 mW, out duty 49.72%), at ss too
   (4.01 ps, 25.6 ppm, 15.05%), and at ff the settling run's figures did
   not move while the locked run's out lost 5 ring edges at its start
   instead of 2. The probe of the same deck took 23% more CPU, and the
   whole bench 1959 against 1688 CPU-seconds at tt, 1432 against 1198 at
   ss and 2497 CPU-seconds at ff, with five runs sharing the machine.

Fifteen cycles at tt
   To shorten the tt run, the loop bench ran alone at tt over 15 reference
   cycles instead of 18. The error fell from 88.3 ps to 0.18 ps by the
   seventh compared edge, so the last ten cycles still held edge 5 (5.06
   ps) and the ring's settling, and lock_freq read 229.9 ppm against 100.
   The run took 1825 CPU-seconds with other runs on the machine. tt keeps
   18 cycles.

Larger bounds at tt
   The probe deck of the tt loop run (12.4 ns from the settled start) ran
   alone at other bounds. At 6 ps it stopped at 0.14 ns and at 5 ps at
   0.40 ns, each with a time step too small, where the uic start's
   internal drain nodes are still moving. At 4 ps it ran to its end with
   3127 time points against 4158 at 3 ps (14427 Newton iterations against
   17349), and its first divided edge came 1.5 ps later (3.48464 against
   3.48312 ns). A 1.5 ps shift is a quarter of the ps-level lock figures,
   so tt keeps its 3 ps bound.

Duty trim pair moving through the loop runs (open)
   In the whole run of ``.ci/run`` on c467932 the loop runs' vreg, vdcc,
   vref_dcc and vctrl stayed within 12, 2, 0.6 and 8 mV over each run, but
   the duty pump's trim pair (vdp, vdn), which the loop deck starts at its
   common mode with no difference, moved apart through the whole run: at
   tt from 0.295 V each to 0.409 and 0.217 V at the end, at ss to 0.370
   and 0.225 V, and at ff, in the locked run, vdn rose to 0.66 V and vdp
   fell to 0.05 V over the first 5 ns, where out lost its 5 edges, before
   both came back to 0.379 and 0.269 V. The trim pair was still moving at
   the end of every run, so the corrector's fast path had not settled while
   the lock and duty figures were taken. It is listed in signoff/pending as
   loop_trim_start until the pair starts from a settled level.

Loop deck without its duty SAR
   The loop waveforms of the whole run on ee3dd34 showed the code at 64
   through every loop run. The deck built by ``benches/loop.py`` had held
   no SAR instance since 1df40d5, where the line that placed it (the SAR
   through d_cosim, or the code drivers of the code-step run) was left out
   of the rewritten deck. The code lines then floated at their start levels
   on the code bus wire, so the loop figures of every whole run since came
   from the transistors without logic, and ``make codestep`` stepped no
   code. A scratch clone under a folder with capitals in its path also
   showed that ngspice lowers the case of a deck's string parameters, so
   the logic file of the monitor bench, and of the SAR once restored, did
   not load there. The SAR is back in the loop deck. Every deck now names
   its logic and clock files by a lower-case copy in its own run folder,
   and every run whose logic or input file did not load fails in
   ``model/spice.py``. With the SAR, the runs alone in such a folder gave
   0.62 ps, 1.60 ppm and 10.15% at tt, 4.03 ps, 26.0 ppm and 15.05% at ss,
   and at ff the same settling-run figures and a locked run with the right
   count and sign, against 0.62 ps, 1.97 ppm, 4.01 ps and 25.6 ppm without
   it. The SAR's first search step moves the code from 64 to 96 at about
   71 ns at tt and ss, inside the last ten reference cycles, and out lost
   no edge at tt and ss.
