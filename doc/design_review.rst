.. ----------------------------------------------------------------------------
.. design_review.rst  review findings against the plan
.. ----------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below was shown with a failing case.
The plan was then changed, and no limit of the specification was eased. A
second review of the plan added the cases R2-1 to R2-4. The last column names
the test or run that covers each finding, and says so plainly where that part
is not built yet.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - R1 = 2.4 kΩ, C1 = 27 pF at +20% spread puts the filter pole at
       53 MHz, and the margin at an 18 MHz crossover is 49.4°.
     - high
     - R1 = 1.2 kΩ, C1 = 54 pF, C2 = 0.9 pF (pole 150 MHz at tt, 104 MHz
       at ss).
     - phase_margin row (model bench, not built yet; listed in
       signoff/pending).
   * - DR2
     - An 80 µA top pump code gives 7.1 MHz at N = 18, 5 GHz/V and
       rspread 1.2, under the 8 MHz floor.
     - high
     - icp[3:0] spans 40 to 320 µA in 16 geometric steps.
     - pump bench, 43 and 345 µA at the lowest and highest code at tt;
       bandwidth rows (model, not built yet).
   * - DR3
     - R1 = 2.4 kΩ adds 1.7 ps at ss, over its 1.2 ps jitter share.
     - medium
     - R1 halved with C1 doubled.
     - jitter row (model, not built yet).
   * - DR4
     - A resistive preset through R1 leaves 25% of the step after eight
       cycles, so the gain reads 13 to 50% low.
     - high
     - preset block with a unity-gain buffer on C1, and 64-cycle counts.
     - preset bench, vc1 within 0.35 mV of each level 32 ns after a step
       at every corner.
   * - DR5
     - A 32-cycle count resolves 3.1%, so a 3% frequency error is declared
       locked.
     - high
     - band decisions from the count and the edge order after a
       synchronous start; lock judged by lock_win over 64 cycles.
     - pump bench prints the lock_win window (50 ps at tt, 95 ps at ss,
       30 ps at ff); logic bench cases not built yet.
   * - DR6
     - A stopped reference leaves dn set and the ring slews down while
       ready stays high.
     - high
     - fbclk-domain watchdog raises lol and disables the pump.
     - logic bench case (pll_ctrl not built yet).
   * - DR7
     - A sign comparator makes the SAR cycle by one LSB around a residual
       of 0.4 LSB.
     - high
     - window comparator with a ±1 LSB dead band, held code as the
       readout, toggle handshake to refclk.
     - duty SAR self-checking bench (0.4 LSB dead-band case in both signs);
       monitor bench not built yet.
   * - DR8
     - One starving device per bit reverses at the 63 to 64 carry under
       mismatch.
     - high
     - binary weights set by matched switched loads on one starving
       current.
     - edge bench with a mismatch seed (no reversal at tt); monitor rows
       not built yet.
   * - DR9
     - With div64 on the corrector output an extreme code stops sarclk.
     - medium
     - div64 runs from ckdcc, ahead of the corrector.
     - sarclk bench: sarclk kept its count through codes 0 and 127 at
       4.5 GHz at tt and ss.
   * - DR10
     - LOCK has no exit, so an unreachable band hangs the sequence.
     - medium
     - LOCK timeout, retry, cal_fail, and NDIV writes restart.
     - logic bench cases (pll_ctrl not built yet).
   * - DR11
     - Plain gates on vdd in the corrector add 3.6 to 4.8 ps of ripple
       jitter.
     - high
     - forward path on vdcc from reg_dcc; only the last buffer stages on
       vdd.
     - ripple_paths bench prints each path's share (3.6 ps in all at tt);
       the ripple row stays pending.
   * - DR12
     - Corrector and monitor sweeps from reset overran the CI time.
     - high
     - a CPU budget a bench; monitor transfer stepped through DUTY_OVR.
     - CPU time printed by every bench.
   * - L1
     - The regulator's input pair cannot follow 0.15 to 0.515 V at
       0.665 V.
     - low
     - control window 0.25 V to vdd − 0.17 V with an SLVT NMOS pair.
     - vco bench sweeps the whole window through reg at every corner.
   * - L2
     - Band search runs the ring far above 4.5 GHz at ff.
     - low
     - the prescaler must divide up to the highest band frequency.
     - divider_count row, counted at the ring's highest frequency (12.5 GHz
       at ff).
   * - L3
     - The duty search alone takes 183 ns at 3.5 GHz.
     - low
     - DUTY state budget of 0.3 µs.
     - cold_start row (model, not built yet).
   * - R2-1
     - No bench makes the transistor divider swallow a pulse, so an mc
       path too slow at ss would lock N = 18 at 4.0 GHz unseen.
     - high
     - a divider bench that checks the count for every N from 14 to 18.
     - divider_count row of signoff/pll.toml at every corner, and a planted
       fault whose modulus control never rises.
   * - R2-2
     - Skewed code bits at the 63 to 64 step show 127 to the array for a
       moment and distort a pulse.
     - medium
     - retime the decoded controls inside the edge array.
     - code latches in the edge array remove most of the glitch; a skew
       across a latch's closing edge still shows, listed in
       signoff/pending.
   * - R2-3
     - A stopped reference pulls vctrl to 0 V and the ring stops before
       the watchdog counts eight fbclk edges.
     - high
     - a vreg floor that tracks the ring's threshold and keeps the ring and
       divider running.
     - refstop_watchdog row; met at ss, pending at tt and ff.
   * - R2-4
     - A 71 µA preset buffer needs 180 ns to move C1 by 0.2 V at ss, so the
       gain reads 25% low.
     - high
     - a preset buffer that slews over 0.5 mA while active.
     - preset bench, 23 ns from vlo to vhi within 2 mV at ss.
