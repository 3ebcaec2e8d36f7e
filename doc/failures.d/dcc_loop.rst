Corrector closed loop (dcc bench)
---------------------------------

The notes below come from ``benches/dcc.py``, the ``dcc`` parent on
transistors with wire loads, reg_dcc on the bias block, a 100 fF load and the
duty SAR acting through d_cosim. Each run is named by its case and corner.

No operating point for the whole deck
   The deck did not reach an operating point at tt, with the bias block or
   with a 0.55 V reference and 10 uA sinks in its place. Gmin and source
   stepping both ended in NaN. The run now starts from rest with ``uic``,
   with vdcc and vref_dcc set to 0.55 V. Without the second value vref_dcc
   climbed at about 5.6 mV/ns, since the bias charges its 2 pF with about
   10 uA, and vdcc followed it down. With both set, vdcc settled within 5 ns.

Run stopped at a SAR clock edge
   The first 4 GHz run at 65% and a 3 ps step stopped at 257 ns with
   "Timestep too small" on the output bridge of the logic, at the sarclk edge
   where the last search bit was decided. The duty comparator's own bench
   stopped in the same way at its latch decisions at a 5 ps step or more and
   ran at 2 ps, so this bench now runs at 2 ps. That costs about half as much
   CPU again.

Search ends a few codes from the target
   At tt and 4 GHz the search went 64, 96, 112, 104, 108, 106, 105 and 104
   for 35% (a 3 ps run) and 64, 32, 48, 40, 36, 38, 39 and 38 for 65% (a
   2 ps run), with done 256 ns after reset in both. At codes 36 to 39,
   vdp - vdn sat between -0.15 and -0.25 V, outside the intended window of
   0.1 V, yet three of those decisions read none, so the trial bits were
   kept. Both runs then held their code to 350 ns with vdp - vdn at -0.22
   to -0.23 V and no decision, and ended at 50.53% and 50.34%.

Comparator window follows the pump's common mode
   In both runs the pump's common mode sat at 0.375 V while the code was
   held, not at 0.30 V. A deck of duty_cmp alone, with
   vdp - vdn stepped from -0.34 to +0.34 V in 20 mV steps at a 1 ns clock,
   gave a window of +-0.10 V at a common mode of 0.30 V, +-0.25 V at 0.38 V
   and no decision at all at 0.45 V at tt. At ss the same three points gave
   +-0.12 V, +-0.26 V and none, and at ff +-0.10 V, -0.22 to +0.24 V and
   none. Each latch adds the currents of two PMOS inputs, one on the pump
   and one on the ladder, so the threshold holds only near the ladder's
   midpoint.

Pump range and common mode at large differences
   A deck of duty_cp alone, with out and outb from drivers into 100 fF and
   their high times 1.9% apart, ramped vdp - vdn to +-0.29 V within 40 ns
   and stopped there, while the common mode rose from 0.30 to 0.375 V at
   tt. The same deck stopped at +-0.22 V with the common mode at 0.31 V at
   ss, and at +-0.30 V with the common mode at 0.43 V at ff. The
   common-mode pair senses xp and xn through two PMOS devices, whose summed
   current probably rises with the difference, so the loop would lift the
   common mode as the difference grows. That cause was not checked apart. With the trim at 5.5% duty a volt, 0.29 V
   holds only 1.6% of duty, and at that common mode the comparator needs
   0.25 V before it asks the SAR for a step. The two leave the output up to
   about 1% of duty from the pump's null without a tracking step, where the
   window was meant to hold 0.55%. A deck of duty_cp and duty_cmp together
   at ff, clocked every 16 ns, decided correctly on every clock for out and
   outb 4% and 10% apart (the pump stood at +-0.35 and +-0.44 V, common mode
   0.44 V). It was not run with the two 2% apart, where the pump alone
   stopped at +-0.30 V and 0.43 V, between the measured points at which the
   window was +-0.23 V and at which it held no decision.

Output and tap duties do not add to one
   In the 35% run the output duty was 50.53% and the complement tap 48.58%,
   which sum to 99.1% (99.0% in the 65% run). The pump sets the high times of out and outb equal,
   so even a settled analog path aims the output about 0.45% below 50%.
