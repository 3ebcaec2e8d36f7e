.. ----------------------------------------------------------------------------
.. datasheet.rst  4 GHz clock PLL with duty-cycle corrector
.. ----------------------------------------------------------------------------

==============================================================
4 GHz clock PLL with duty-cycle corrector, ASAP7 (pre-layout)
==============================================================

1. Description
==============

The IP multiplies a 250 MHz reference by an integer N of 14 to 18 and
delivers a 3.5 to 4.5 GHz clock with a corrected duty cycle into a 100 fF
load. It is built for the write-strobe and clock path of an 8 Gb/s DRAM PHY.
Every block is a hand-written transistor subcircuit on the ASAP7 predictive
FinFET models. Resistors and capacitors are ideal with a ±20% spread over
corners, and every local net carries a wire capacitance. No block is drawn,
so every figure below comes from schematics with wire loads.

The loop is a charge-pump PLL. The filter voltage vctrl is the reference of
a regulator whose output vreg supplies a three-stage inverter ring. The ring
has a 4-bit switched-capacitor band bank, and a band bit set to 1 adds
capacitance, so band 0 is the fastest. The corrector runs on its own
regulated rail vdcc of 0.55 V. Its fast path is a trim pair in the duty
amplifier, steered by a differential duty charge pump on the final output.
Its slow path is a 7-bit edge array set by a SAR, which searches in binary
from code 64 after reset and then tracks by one code when the window
comparator leaves its dead band. The SAR code is the duty monitor's readout.

2. Ports
========

The top level ``pll_top`` has the ports below. The control inputs are CMOS
levels from the control logic, active high.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5%
   * - ref
     - in
     - 250 MHz reference
   * - out, outb
     - out
     - corrected clock into 100 fF, and its complement tap
   * - bias_en, reg_en, pump_en, dcc_en
     - in
     - block enables
   * - start
     - in
     - synchronous start of the feedback counter
   * - psel0, psel1
     - in
     - filter preset: off, vlo, vmid, vhi
   * - b0 to b3
     - in
     - band code
   * - icp0 to icp3
     - in
     - pump current code, 40.6 to 317 µA at tt
   * - p0 to p2, s0, s1
     - in
     - N = 4P + S, with P = 3 or 4 and S = 0 to 3
   * - c0 to c6
     - in
     - edge-array code from the duty SAR
   * - fbclk, sarclk
     - out
     - divided clock and ring clock / 64 for the logic
   * - phase_ok, cmp_up, cmp_dn
     - out
     - lock window and duty comparator decisions
   * - vctrl
     - out
     - filter voltage, for test

The bias block's current outputs differ from the first plan, which had one
output for the whole corrector. It has one 10 µA sink for each consumer
(pump, regulator, corrector regulator, preset, duty amplifier, edge array
and duty pump).

3. Control logic
================

The control logic ``pll_ctrl`` runs on the reference clock, with the duty
SAR on sarclk and the reference watchdog on fbclk. Each clock domain
releases its reset synchronously, and every output has a defined value
from reset. After reset the logic enables the blocks and runs the start-up
sequence without any register access, at N = 16.

The start-up sequence has the states below. The times are reference cycles
of 4 ns.

.. list-table::
   :header-rows: 1

   * - State
     - Action
     - Cycles
   * - BIAS
     - bias, regulators and ring enabled, vc1 preset to vmid
     - 64
   * - BAND
     - binary search of the band with vc1 at vmid, each trial 8 cycles
       of settling, a 32-cycle fbclk count and 8 cycles of drain; an
       equal count is decided by the order of the last fbclk and
       reference edges
     - 4 × 48
   * - GAIN
     - fbclk counted over 64 cycles at vlo and at vhi; the pump code is
       read from the count difference
     - 2 × 72
   * - LOCK
     - preset released and pump enabled; lock after 64 cycles with
       phase_ok; a timeout of 500 cycles repeats BAND once, then raises
       cal_fail
     - 64 to 500
   * - DUTY
     - corrector enabled, binary search from code 64, then tracking; a
       timeout of 238 cycles enters READY with dcc_done low
     - up to 238
   * - READY
     - lock monitored
     -

The pump code follows from the gain measurement alone. With a count
difference D over 64 cycles between vlo and vhi, the gain is
Kvco = D·N·fref / (64·(vhi − vlo)), and the code is chosen so that
Icp·R1·Kvco / (2πN) is near 14 MHz, in which N cancels. In READY, loss of
lock is raised when the 256-cycle count misses N by more than one or
phase_ok fails on four cycles in a row. The watchdog on fbclk raises lol,
clears ready and disables the pump after eight fbclk edges with no
reference edge. With auto_relock set, loss of lock restarts BAND. A write
to NDIV restarts the sequence at BAND.

The register block is a synchronous 8-bit interface on the reference
clock. Its map is given below.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Contents
     - Reset
   * - 0
     - CTRL
     - enable, auto_relock, dcc_enable, dcc_hold (bits 0 to 3)
     - 0x07
   * - 1
     - NDIV
     - N, 14 to 18; other values are refused and flagged
     - 16
   * - 2
     - BAND
     - band[3:0], override enable (bit 4)
     - 0x08
   * - 3
     - ICP
     - icp[3:0], override enable (bit 4)
     - 0x03
   * - 4
     - STATUS
     - ready, lock, lol (sticky, cleared by writing 1), cal_fail,
       dcc_done, write refused (sticky, bit 5, cleared by writing 1),
       dcc_lost (sticky, bit 6: the duty SAR stepped back from a code at
       which out lost pulses; the SAR holds its flag until it is disabled,
       so a written 1 clears the bit once the corrector has restarted; the
       sequence goes on)
     - 0
   * - 5
     - BAND_RD
     - selected band (bits 0 to 3), pump code read from the gain (bits 4
       to 7); read only
     - 0x38
   * - 6
     - DUTY
     - code[6:0], the duty monitor readout; read only
     - 64
   * - 7
     - DUTY_OVR
     - override code (bits 0 to 6) and enable (bit 7), for
       characterisation; the code applied is held within the SAR's code
       range (CODE_MIN to CODE_MAX, now 29 to 108) and any bound that a
       lost pulse set, and the register reads back as written
     - 0

A write to a read-only register is refused and sets the refused flag. The
logic bench (``benches/logic.py``) drives ``pll_ctrl`` in Icarus through
cocotb, with the sampled loop model of section 4 closing its loops at
typical block figures, and runs 25 cases, among them cold starts at N = 14
and 18, an unreachable band, a LOCK timeout with its retry, a stopped
reference, NDIV writes in and out of range, reset in every state, a duty
residual inside the dead band and DUTY_OVR. The reset test holds every
input at X and checks all 41 output bits after reset. Both results are in
section 5.

4. Loop model
=============

The sampled model (``model/loop.py``) advances the loop one reference
cycle at a time. The detector and pump deliver a charge equal to the pump
current times the phase error, the filter (R1 in series with C1, shunt C2)
is integrated exactly over the pulse and the rest of the cycle, the
regulator is one pole, and the ring's frequency follows its measured
tuning curve for the selected band. Crossover and phase margin come from
the continuous-time open-loop gain with the half-period sampling delay,
the loop delay and the regulator pole. Every parameter is measured at the
corner in the same bench run (``benches/model.py``): the tuning curve of
each band, the pump current of each code over the control window, R1, C1
and C2 with their spread, the preset levels, the lock window, the loop
delay and the regulator pole. The band and pump code at each N are the
ones that ``pll_ctrl`` selects in a cold start against the model.

The figures below come from the model bench in a whole run of ``.ci/run``
on a clean clone made before the devices carried junction geometry, on
schematics with wire loads. They are model figures. The README's results
table gives the figures of a later whole run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - cold start, largest over N = 14 to 18
     - 2.46 µs
     - 2.56 µs
     - 2.41 µs
     - ≤ 4 µs
   * - crossover, least over N
     - 14.8 MHz
     - 15.1 MHz
     - 13.3 MHz
     - ≥ 8 MHz
   * - crossover, greatest over N
     - 16.3 MHz
     - 17.3 MHz
     - 14.7 MHz
     - ≤ 25 MHz
   * - phase margin, least over N
     - 62.5°
     - 60.3°
     - 60.5°
     - ≥ 50°
   * - integrated jitter, 1 to 100 MHz (estimate)
     - 2.48 ps
     - 2.74 ps
     - 2.25 ps
     - ≤ 5 ps

The loop bench compares the model with the transistor deck. It
characterises the blocks at the corner, takes the band, pump code and lock
vctrl from ``pll_ctrl``'s cold start against that model, and runs the model
from the transistor run's first phase error and the ring frequency of its
first cycle, which the pump does not see. The largest difference of the
two phase errors, edge by edge, was 10.15% and 15.05% of the step at tt
and ss, and 3.63% at ff in the two-run form's settling run, in the whole run
of ``.ci/run`` on commit c467932 (row limit 20%). The model
undershoots further than the transistors (about −10.5 against −0.6 ps at
tt), and the transistor loop keeps a static error under 1 ps at tt and near 4 ps at ss
that the model, without pump mismatch, lacks.

Integrated jitter is an estimate from simulated sensitivities and device
noise, not a measured random jitter. The ring's impulse sensitivity
function comes from 20 small charge kicks in one transient, and the noise
of the ring devices, the regulator with its bias, R1 and the pump from
``.noise`` at the cycle's operating points. The reference floor
(−150 dBc/Hz), the divider (−155 dBc/Hz) and the corrector with the buffer
(−132.5 dBc/Hz) are stated figures. The bench evaluates the N with the
lowest crossover and the N with the highest gain and prints the larger.
The shares at tt are given below, in ps rms.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - Plan
   * - ring
     - 0.76
     - 2.5
   * - regulator and bias
     - 1.67
     - 1.5
   * - R1
     - 1.41
     - 1.2
   * - pump and detector
     - 0.84
     - 1.2
   * - reference and divider
     - 0.16 and 0.09
     - 0.5
   * - corrector and buffer
     - 0.15
     - 1.0

5. Results
==========

The table below gives the specification's rows at the typical corner, from
an earlier whole run of ``.ci/run`` on a clean clone (commit 37050ad). The
README's results table gives the figures of a later whole run (commit
ef93380). The loop bench runs the whole transistor deck of ``pll_top`` with the duty SAR
acting through d_cosim, from the band, pump code and vctrl that
``pll_ctrl`` reaches against the model characterised in the same bench run.
The README gives every row at ss and ff.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source
   * - range_low
     - ≤ 3.5 GHz
     - 0.56 GHz (−40 °C), 1.25 GHz (105 °C)
     - vco bench, transistors, over vctrl from 0.25 V to vdd − 0.17 V. The
       logic accepts a band only between its frequencies at vlo and vhi, a
       narrower span
   * - range_high
     - ≥ 4.5 GHz
     - 8.70 GHz (−40 °C), 7.79 GHz (105 °C)
     - vco bench, transistors, span as above
   * - band_overlap
     - ≥ 3%
     - 150.0% (−40 °C), 98.8% (105 °C)
     - vco bench, transistors, span as above
   * - ref_spur
     - ≤ −35 dBc
     - −82.6 dBc
     - spur bench, transistors. The spur bench left ngspice's largest time
       step at its default, which smooths the ripple on vctrl, so this
       figure understates the spur
   * - cold_start
     - ≤ 4 µs
     - 2.46 µs
     - model bench, model with pll_ctrl
   * - jitter
     - ≤ 5 ps (3.5 ps stretch)
     - 2.48 ps, estimate
     - model bench, model
   * - bandwidth_min, bandwidth_max
     - 8 to 25 MHz
     - 14.8 to 16.3 MHz
     - model bench, model
   * - phase_margin
     - ≥ 50°
     - 62.5°
     - model bench, model
   * - lock_tt_phase
     - ≤ 10 ps
     - 0.62 ps
     - loop bench, transistors with logic
   * - lock_tt_freq
     - ≤ 100 ppm
     - 1.60 ppm, on the ring tap's clock
     - loop bench, transistors with logic
   * - power
     - ≤ 20 mW
     - 2.15 mW
     - loop bench, transistors with logic
   * - model_agreement
     - ≤ 20%
     - 10.15%
     - loop bench, model against transistors with logic
   * - monitor_reversals, monitor_step_min, monitor_step_max
     - 0, 0.3 to 1.5%
     - 0, 0.410 to 0.565%
     - monitor bench, transistors with logic
   * - logic_failures, logic_cases
     - 0, ≥ 8
     - 0 of 22
     - logic bench, cocotb and Icarus with the model
   * - reset_unknowns, reset_outputs
     - 0, ≥ 20
     - 0 of 39
     - reset test, Icarus
   * - duty_low, duty_high
     - 48 to 52%
     - 49.72% and 49.97%, nominal devices only, before edge_bias
     - dcc bench (make target), transistors with logic

Kvco near lock is 19 to 24 GHz/V at tt, above the 5 to 15 GHz/V that the
plan assumed, so the logic picks pump codes 2 and 3 (about 50 to 60 µA)
for a crossover near 15 MHz. The power figure is well under the plan's
budget because the ring runs near 0.39 V.

6. Block figures
================

The block benches run outside sign-off with ``make blocks`` (``CORNER=tt``,
``ss`` or ``ff``). Every figure in the table below comes from those benches
on schematics with wire loads, run at the corner's own temperature while the
blocks were designed. The duty and ripple benches used 10 µA sinks and a
0.55 V vdcc source in place of the bias block where the table says so.
These figures were taken before the devices carried junction geometry and
before the pump and regulator benches took the bias block; the pump,
regulator, crossing and ramp bias figures of the whole run on ef93380
(transistors with wire loads) are in the README's results table, and this
table has not been rerun.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
   * - pump
     - current at code 0 / 15, up, window's low end (µA)
     - 40.3 / 314
     - 39.6 / 304
     - 41.6 / 326
   * - pump
     - worst deviation over the window, every code (%)
     - 2.2
     - 2.9
     - 3.0
   * - pump
     - up/down mismatch over the window (%)
     - 1.3
     - 1.8
     - 2.1
   * - pump
     - net current 2 ns after enable, code 3 (µA)
     - −0.13
     - +0.60
     - −0.14
   * - pump
     - lock_win window, up / down (ps)
     - 22.5 / 20
     - 35 / 32.5
     - 12.5 / 12.5
   * - preset
     - vc1 error 32 ns after a step, worst (mV)
     - 0.22
     - 0.33
     - 0.30
   * - preset
     - settling from vlo to vhi within 2 mV (ns)
     - 12.3
     - 23.0
     - 6.3
   * - bias
     - pump reference sink (µA)
     - 10.26
     - 8.96
     - 11.10
   * - bias
     - vdcc under a 2 mA load (V)
     - 0.557
     - 0.528
     - 0.554
   * - divider
     - wrong counts, N = 14 to 18, at the highest ring frequency
     - 0 at 8.15 GHz
     - 0 at 5.27 GHz
     - 0 at 12.53 GHz
   * - dcc_front
     - trim gain at 4 GHz, 3.5 / 4.5 GHz (% per V)
     - 4.78 / 6.17
     - 5.62 / 7.25
     - 4.50 / 5.81
   * - duty_sense
     - comparator window at the ladder's common mode (mV)
     - +102 / −102
     - +94 / −94
     - +106 / −106
   * - duty_sense
     - duty pump common mode over its whole difference (V)
     - 0.299 to 0.321
     - 0.281 to 0.301
     - 0.317 to 0.339
   * - duty_sense
     - out plus outb duty at 3.5 / 4.5 GHz (%)
     - 99.93 / 99.91
     - 100.08 / 100.11
     - 99.91 / 99.88
   * - edge
     - step min / max at 4 GHz before edge_bias (% of duty)
     - 0.343 / 0.545
     - 0.406 / 4.67 (codes lost)
     - 0.199 / 0.428
   * - monitor
     - step min / max over 35 to 65% at 3.5 GHz (%)
     - 0.451 / 0.530
     - 0.337 / 0.498
     - 0.404 / 0.572
   * - monitor
     - step min / max over 35 to 65% at 4.5 GHz (%)
     - 0.445 / 0.565
     - 0.337 / 0.591
     - 0.412 / 0.593
   * - ripple_paths
     - ring / forward / last stages, 20 mV at 100 MHz (ps pp)
     - 2.37 / 0.80 / 0.43
     - 3.32 / 0.50 / 0.82
     - 2.01 / 0.39 / 0.16
   * - sarclk
     - sarclk stopped through codes 0 and 127 at 4.5 GHz
     - no
     - no
     - run failed (time step)
   * - refstop
     - fbclk edges after the reference stops (run length)
     - 9 (300 ns)
     - 10 (stops at the tenth edge, 198 ns)
     - 5 (300 ns)
   * - dcc
     - corrected duty for 34.8 / 64.8% input at 4 GHz, from reset (%)
     - 49.72 / 49.97
     - not run
     - not run

The ripple_paths figures were taken before the regulator gained its floor.
The dcc cases ran with the bias block and reg_dcc, at nominal devices only,
before edge_bias went in. The monitor figures come from the monitor bench in
two whole runs (commits d4d2f84 and 37050ad, the same figures). The bench runs the array with gate
drivers after the code latches, switched-net wire in proportion to each
capacitor and the code hold register (transistors with the duty SAR in
d_cosim). Each code was held three periods through the SAR's override, with
its logic clock from an event source, at the 2 ps bound and 50% input. The
run starts from the levels of a 30 ns run of the whole forward path at code
0, which every node holds for the operating point, so the ramp mirror gate
and vdcc moved by at most 1.1 and 0.2 mV over any walk. No case gave a
reversal. At tt the case with mismatch seed 1 at 4 GHz gave steps of 0.410
to 0.529% over codes 31 to 98. Its offsets are drawn device by device over
the netlist that the run gets, which in sign-off holds the bench's own cells
alone, so it is another die than the seed 1 of the bench run outside
sign-off on every circuit. Before the settled start the main run began under
uic, and the low end of every transfer was bent by the mirror gate's
recovery (largest steps 0.674 to 0.842%, see the design failures). Against
the same bench with the logic clock as a PWL source, the duties of a case
moved by up to 0.11% (tt, 4.5 GHz), mostly by a common offset, and the steps
by up to 0.07% at ss and 4.5 GHz, where the code bus also changed 1 ps
earlier against the code register's edge. The refstop figures come from the
refstop bench run alone, whose run now ends at the tenth counted fbclk edge,
in the form with the 30 ps bound between the ring's edges (the ss run ended
197.9 ns after the stop).

7. Bench CPU time
=================

Every bench prints its own CPU time, and each bench that runs ngspice also
prints the time points and Newton iterations of all its runs, read from
ngspice's ``rusage``. The table below gives the CPU seconds and time points
of one run at a corner on one core, against the budget a corner of the
plan. The sign-off benches' figures come from an earlier whole run of
``.ci/run`` on a clean clone (commit 37050ad), on 8 cores shared by its own
parallel runs. The others come from runs of the benches alone in earlier
work, on a machine shared with other runs. CPU seconds are not a stable
measure: the loop bench at tt took 1446 CPU-seconds run alone on the same
machine on the same day and 738 to 931 in three whole runs, with the same
time points.

.. list-table::
   :header-rows: 1

   * - Bench
     - In sign-off
     - CPU a corner (s)
     - Time points a corner
     - Budget (s)
   * - vco (each temperature)
     - yes
     - 51 to 62
     - 60 939 to 66 653
     - 180 (both)
   * - spur
     - yes
     - 70 to 84
     - 23 508 to 23 518
     - 180
   * - divider
     - yes
     - 49 to 52
     - 12 121 to 12 295
     - 180
   * - refstop
     - yes
     - 197 (tt), 174 (ss), 208 (ff)
     - 48 364, 42 201, 40 589
     - 180
   * - model
     - yes
     - 96 to 109
     - 86 876 to 92 305
     - 180
   * - loop
     - yes
     - 738 (tt), 541 (ss), 960 (ff, two runs)
     - 84 218, 74 158, 155 974
     - 1500
   * - monitor
     - yes
     - 1280 (tt, three cases), 712 (ss), 868 (ff)
     - 176 376, 109 777, 119 753
     - 720
   * - logic (once)
     - yes
     - 24
     - no ngspice run
     - 60
   * - reset (once)
     - yes
     - 0.2
     - no ngspice run
     - 60
   * - pump
     - no
     - 248 to 262
     - not recorded
     -
   * - duty_sense
     - no
     - 372 to 504
     - not recorded
     -
   * - dcc (one case)
     - no
     - about 3300
     - not recorded
     -

In that run the faults took 526 CPU seconds (divider 157, model 334, logic
35), the benches 111.9 CPU-minutes and the test step about 0.3, and the
whole run 18.0 minutes of wall time, within the 30 minutes aimed at. The
longest bench corners were the monitor at tt (12.9 minutes of wall time, its
three cases side by side), the loop at ff (12.8, its two runs side by side)
and the loop at tt (12.3). The vco, spur, divider, refstop, model and
monitor benches lower their own scheduling priority, because the sign-off
starts more simulations than the machine has cores, and the loop runs, the
longest, then keep a core each. The monitor bench is over its budget at tt
and ff, and refstop at tt and ff just over its own, as ``signoff/pending``
states. The monitor's settled start (a 30 ns run of the whole forward path)
added a fifth to a quarter to its time points. The loop rate seen earlier on
the same day would stretch the whole run to about 28 minutes, and an earlier
whole run of the same decks without the monitor printed 2 to 2.6 times the
CPU time of the runs here (about 190 CPU-minutes in 43 minutes), so at such
rates the whole run would take 36 to 47 minutes, within the 50-minute budget
of the project but over the 30 aimed at.

8. Open items
=============

Every row of the specification that is not met or not built yet stands in
``signoff/pending`` with its reason, and CI prints that list. The corrector
rows over corners and mismatch, the ripple row and the logic's flow are not
built yet. The watchdog count at ff is 5 edges against 8. The monitor
bench runs over its CPU budget at tt and ff. At ff the loop rows come
from the two-run form's settling run with a behavioural oscillator, and in
its locked transistor run out loses 5 ring edges in one gap over its first
3.3 ns, where the devices' internal drain nodes start at 0 V under
``uic``.
