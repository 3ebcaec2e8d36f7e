Whole sign-off run
------------------

Loop runs starved by the other benches
   With the monitor bench in sign-off, its seven cases side by side, the
   sign-off starts more simulations than the machine has cores. A fair-share
   count of the measured CPU figures gave the loop at ff about 32 minutes of
   wall time and the loop at tt about 29, past the 30 minutes a bench corner,
   because each loop run would get a share of a core while up to 14
   simulations ran at once. Eight copies of one loop settling deck run side
   by side each took 63 to 72 s against 69 s alone, so the cores themselves
   do not slow under load, and the loss is the sharing alone. The vco, spur,
   divider, refstop, model and monitor benches now lower their own
   scheduling priority (nice 10), so the loop runs keep a core each. In the
   whole run on 5b29f05 the loop corners took 14.8 (tt), 11.0 (ss) and 14.6
   (ff) minutes of wall time, the monitor corners 13.9, 13.2 and 13.1, and
   the whole run 21.4 minutes. Two later whole runs took 18.5 minutes
   (ecb4929, documents alone changed) and 19.4 minutes (d4d2f84, with the
   monitor's settled start), and the run on 37050ad, with the duty SAR back
   in the loop deck, 18.0 minutes, with the monitor at tt its longest corner
   at 12.9 minutes.

CPU rate of the machine
   The loop bench at tt took 1446 CPU-seconds and 23.3 minutes of wall time
   run alone, with four other simulations on the 8 cores, and 931 and 828
   CPU-seconds (14.8 and 13.4 minutes) in two whole runs one and two hours
   later, with the same figures to six digits. The earlier whole runs of the
   same decks took about twice the CPU. A whole-run time is therefore given
   with the run that made it, and the benches print their time points and
   Newton iterations, which do not move with the machine.

Whole run after the junction geometry
   The whole run of ``.ci/run`` on aabcabe, the first with junction geometry
   on every device, the bias block in every deck, the regulator's
   compensation and the pump's second stages, ended in SIGNOFF FAIL after
   about 30 minutes. The monitor bench found no operating point for its
   settling run at ff and -40 C (KLU; gmin and source stepping failed at
   the bias block's enable node), and at ss its 3.5 GHz walk reached 64.92%
   at code 106, short of 65%, while at 4.5 GHz the hold register took codes
   out of order ten times (R4-9), which bent the steps to 0.03 and 0.85%.
   The refstop bench at ss found 4.5 GHz beyond its highest level (4.38 GHz
   at two steps above the window's centre). The divider fault's patch no
   longer applied, since the device lines it names had gained their
   junction geometry. The settling run now uses the default solver, the
   code crossing and ramp bias were repaired (R4-9, R4-13), the refstop
   levels reach three steps above the centre, and the patch was rebuilt on
   the new lines.

Time-out and a missing cell after the corrector repairs
   The whole run of ``.ci/run`` on c2639b9 ended in SIGNOFF FAIL after about
   48 minutes. pulse_det at tt and ss passed its 15-minute time-out (ff took
   14.7 minutes for 942 CPU-seconds), since its two workers shared the 8
   cores with duty_cmp and trim, all started 20 to 25 minutes into the run.
   The extremes bench stopped at every corner on an unknown subcircuit,
   duty_cp, which its decks place but its cell list lacked, so its pending
   row held no figure. duty_cmp, pulse_det and trim now time out at 30
   minutes a corner, and extremes lists duty_cp. The run on 8babdcf ended
   in SIGNOFF OPEN after 51.1 minutes, over the 50-minute budget, with
   extremes losing 240, 192 and 96 edges at tt, ss and ff.

   Attempts at the 50-minute budget
      The sign-off starts the benches in the order of the rows that name them.
      With the project's rows reordered to start duty_cmp, pulse_det, trim,
      extremes, crossing and refstop ahead of the short benches (run on
      55115a7), a list schedule of the earlier run's corner times gave 43
      minutes of benches, but the run took 53.0 minutes and its benches
      printed 384 CPU-minutes against 358, with more long simulations sharing
      the cores at once. The order was restored. A 10 ps bound on the duty_cmp
      run, which holds 502 thousand points at 2 ps, stopped with a time step
      too small at 34 ns at tt (node xbias.enb), so that bound stays at 2 ps.
      pulse_det went from a 1 ps to a 2 ps bound, which in runs of the bench
      alone (transistors with wire loads) gave the same flags and steadiness
      in all 74 cases at every corner as the 1 ps runs of 55115a7's whole run,
      detector power within 0.25%, and 560 thousand time points against 977
      thousand (10.0 CPU-minutes alone at tt against 17.6 in the whole run).
      In two cases at tt and 4.5 GHz (a swallow at the transfer and a normal
      run at d = 111 ps) the waveforms of lost, the detector's internal
      latches and the stimulus at 1 and 2 ps overlay, with every 0.35 V
      crossing within 0.14 ps.
