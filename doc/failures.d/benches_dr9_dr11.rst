SAR clock and ripple benches
----------------------------

Operating point of the whole corrector
   The first sarclk deck stopped in the transient operating point at tt
   ("Transient op failed, timestep too small"). The deck holds div64 and the
   latches of duty_cmp, whose dynamic nodes have no defined DC state. Both
   benches now start their transients from rest with ``uic``.

Time step too small in the sarclk run
   With a 4 ps step bound the sarclk run stopped at 39.7 ns, 5.7 ns after the
   step from code 0 to code 127, with ngspice reporting node ib_amp. The step
   bound went to 3 ps, as the vco bench found for the ring, and the run
   finishes.

Start of reg_dcc from rest
   reg_dcc carries 200 pF on vdcc, which its pass device would take tens of
   ns to charge from zero. The ripple deck sets vdcc to 0.55 V as an initial
   condition in both copies, so the regulators start near their working
   point and any remaining settling is common to the clean and the rippled
   copy.

Onset of the ripple inside the window
   In the first ripple runs the sine began at the start of the measuring
   window. The TIE difference then held the regulators' response to the
   onset, a decaying offset of about 0.2 ps in the forward path, and its
   peak-to-peak read 15 to 25% above the 100 MHz component alone. The ripple
   now starts 1 ns after time zero, two to three ns ahead of the window.

Phase dependence of the fitted line
   Over a few ripple periods the least-squares line through the edges tilts
   with the ripple's phase in the window, because a sine is not orthogonal
   to a ramp over whole periods. On a test sequence of four periods the
   peak-to-peak after the line alone read up to 15% high or low. The fit now
   carries the ripple tone and its second and third harmonics beside the
   line, and only the line is removed (``measure.tie`` with ``tone``). On
   the tt forward run this moved the three dcc figures by 0.02 to 0.11 ps.

Band search at ss
   The first band search at ss failed in band 0, because the ring taps bias
   themselves through 200 kOhm and ckdiv did not toggle before 3 ns. The
   search now waits 4 ns and the ring window starts at 5 ns.

Ripple shares over their budget at ss
   ``python3 benches/ripple_paths.py --corner ss`` (transistors with wire
   loads, ripple on each path in turn) gave 3.32 ps for the ring path against
   its 3.0 ps share and 0.82 ps for the last buffer stages against 0.7 ps.
   The forward path gave 0.50 ps, and the linear sum of 4.64 ps stays inside
   the 5 ps limit. At ss the ring reaches 4 GHz only in band 0 (0.404 V),
   and at ff only in band 15 (0.404 V). Neither block is changed here.

Output pulses at the extreme codes
   ``python3 benches/sarclk.py`` (transistors with wire loads, vdcc from
   reg_dcc, 4.5 GHz) stepped the code 64, 0, 127, 0, 64. sarclk kept 32 input
   edges in every half period at tt and ss. out did not. At tt it lost 14
   pulses, all within 2 ns after a step, and left 16 runts, and its
   narrowest high pulse was 9.4 ps. At ss out stopped for the whole of each extreme
   code, 390 pulses in all, and came back at code 64. A first tt run with an
   ideal 0.55 V vdcc lost 181 pulses, but its start-up still ran into the
   first code 0, so it does not compare directly. DR9 protects only the SAR clock from
   this, by taking div64 ahead of the corrector, so a step to an extreme code
   at N = 18 still stops the output clock.

Run time of the sarclk bench
   The deck holds the whole corrector, about 400 devices, for 115 ns at a
   3 ps bound, and took 547 CPU seconds at tt and 519 at ss. Holding each
   extreme code for two sarclk periods sets that length.

Time step too small at ff
   The sarclk run at ff stopped at 105.005 ns, 5 ps after the step from
   code 0 back to 64, with ngspice reporting node ib_reg, and the bench
   exited with an error. It was not run again, so the bench has no ff
   figures yet.
