<!-- ---------------------------------------------------------------------- -->
<!-- README.md  4 GHz clock PLL with duty-cycle corrector                    -->
<!-- ---------------------------------------------------------------------- -->

# 4 GHz clock PLL with duty-cycle corrector

This IP is the clock source for the write-strobe and clock path of an 8 Gb/s
DRAM PHY on the ASAP7 predictive FinFET kit. It multiplies a 250 MHz
reference by N = 14 to 18 (3.5 to 4.5 GHz) and corrects the output duty
cycle to 50%, because the DRAM samples on both edges. The SAR code of the
corrector is read out as a duty monitor. Supply is 0.7 V ±5% and the
temperature range is −40 to 105 °C.

A static tri-state PFD drives a current-steering charge pump into a passive
second-order filter. The filter voltage is the reference of a regulator that
supplies a three-stage inverter ring with a 4-bit capacitor band bank. A TSPC
4/5 prescaler and a pulse-swallow counter close the loop. The ring clock then
passes through a mixed-mode corrector: a duty amplifier with an analog trim
pair (fast path) and a 7-bit edge array set by a SAR (slow path), followed by
the output buffer into 100 fF. The edge array's ramp current comes from a
switched-capacitor reference clocked by the ring, so its step is a fixed
share of the period. The control logic `pll_ctrl` sequences start-up (band
search, gain calibration, lock, duty search), watches lock and the
reference, and holds the register block.

```
 ref ──► pfd ──► cp ──► lf ──vctrl──► reg ──vreg──► ring + band bank ──► ring_tap
          ▲                                                            │      │
          └──────── fbclk ◄── pscnt ◄── prescaler ◄──── ckdiv ─────────┘      │ ckdcc
                                                                              ▼
   reg_dcc ─vdcc─► dcc_split ─► duty_amp ─► level_conv ─► edge_array ─► outbuf ─► out
                                  ▲ vdp/vdn     edge_bias ──►▲ code[6:0]     │
                                  └──── duty_cp ◄──── out, outb ◄────────────┘
                    div64 (ckdcc/64) ─► duty_cmp ─► up/dn ─► pll_ctrl (duty SAR)
```

## Results

The table below gives every row's figure at each corner, with the bench
that made it and its source. "Transistors" means the schematic with wire
loads; "transistors with logic" means the duty SAR ran through d_cosim in
the same ngspice run; "model" means the sampled loop model on block figures
that the same bench run measured at that corner. Figures come from a whole
sign-off run of the configuration on a clean clone unless the row says
otherwise. Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| range_low (−40 / 105 °C) | ≤ 3.5 GHz | 0.54 / 1.23 | 0.35 / 0.81 | 0.84 / 1.85 | transistors, vco bench over vctrl from 0.25 V to vdd − 0.17 V; the logic accepts a band only between its frequencies at vlo and vhi, a narrower span |
| range_high (−40 / 105 °C) | ≥ 4.5 GHz | 8.26 / 7.44 | 5.50 / 5.10 | 11.76 / 10.41 | transistors, vco bench, span as above |
| band_overlap (−40 / 105 °C) | ≥ 3% | 150.8 / 99.5 | 150.0 / 98.5 | 150.4 / 99.9 | transistors, vco bench, span as above |
| ref_spur | ≤ −35 dBc | −74.8 | −72.0 | −78.3 | transistors, spur bench. The spur bench left ngspice's largest time step at its default, which smooths the ripple on vctrl, so these figures understate the spur |
| cold_start | ≤ 4 µs | 2.47 | 2.59 | 2.43 | model, model bench with pll_ctrl in Icarus |
| jitter (estimate) | ≤ 5 ps | 2.54 | 2.95 | 2.57 | model, model bench (stretch 3.5 ps at tt, met) |
| bandwidth_min | ≥ 8 MHz | 15.6 | 15.0 | 13.1 | model, model bench |
| bandwidth_max | ≤ 25 MHz | 16.3 | 17.8 | 14.4 | model, model bench |
| phase_margin | ≥ 50° | 62.2 | 59.2 | 60.3 | model, model bench |
| lock_tt_phase, lock_phase | ≤ 10 ps | 2.59 | 4.90 | 1.20 (settling run) | transistors with logic, loop bench (tt 3 ps, ss 4.7 ps bound); at ff the two-run form's settling run, behavioural ring and divider around the detector, pump, filter and bias on transistors |
| lock_tt_freq, lock_freq | ≤ 100 ppm | 23.9 | 42.1 | 35.9 (settling run) | as above, on the ring tap's clock |
| power | ≤ 20 mW | 2.23 | (2.04) | (2.65, locked run) | transistors with logic, loop bench; judged at tt only |
| model_agreement | ≤ 20% | 10.09 | 14.48 | 5.96 (settling run) | model against the loop bench's run at the corner |
| duty_low, duty_high | 48 to 52% | 49.72 and 49.97 | | | transistors with logic, `benches/dcc.py` before edge_bias, nominal devices (not in sign-off) |
| monitor rows | 0 reversals, 0.3 to 1.5% | 0, 0.373 to 0.518 | 0, 0.374 to 0.595 | 0, 0.388 to 0.539 | transistors with logic, monitor bench at 3.5 and 4.5 GHz, and at tt also 4 GHz with mismatch seed 1 |
| ripple_jitter | ≤ 5 ps | not built | | | |
| logic_failures, logic_cases | 0, ≥ 8 | 0 of 22 | | | logic bench, cocotb and Icarus with the model |
| reset_unknowns, reset_outputs | 0, ≥ 20 | 0 of 39 | | | reset test in Icarus |
| flow rows | | not built | | | |
| divider_count (own) | 0 | 0 | 0 | 0 | transistors, divider bench |
| refstop_watchdog (own) | ≥ 8 edges | 9 | 10 | no operating point (unmet) | transistors, refstop bench |
| reg_phase_margin (own, −40 and 105 °C) | ≥ 55° | 72.5 | 74.6 | 69.4 | transistors, regulator bench, bands 0 and 15 over the window |
| reg_bandwidth (own) | ≥ 300 MHz | 952 | 564 | 1553 | transistors, regulator bench, window's centre |
| reg_rejection (own, 100 MHz) | ≤ −36 dB | −47.6 | −50.2 | −43.9 | transistors, regulator bench, window's centre |
| reg_dcc_phase_margin (own) | ≥ 55° | 74.0 | 68.4 | 76.0 | transistors, regulator bench |
| pump_window, pump_mismatch (own, −40, 105 °C and the corner's) | ≤ 7%, ≤ 3% | 2.28, 1.33 | 1.78, 1.33 | 3.08, 1.62 | transistors, pump bench fed by the bias block |
| crossing margins (own: strobe setup / hold, register setup / hold) | ≥ 7 ps | 203 / 16.1, 176 / 37.0 | 193 / 25.0, 154 / 55.9 | 206 / 13.4, 184 / 30.0 | transistors, crossing bench, 3.5 to 4.5 GHz, trim pair at both ends |
| ramp_bias_ratio, ramp_bias_tracking (own) | ≤ 5%, ≤ 2% | 1.79, 0.66 | 1.95, 1.50 | 3.94, 0.66 | transistors, edge_bias bench, −40, 105 °C and the corner's |

The loop bench first characterises the blocks at the corner as the model
bench does, and runs `pll_ctrl` against the model from reset to ready at
N = 16, which gives the band, the pump code and the lock vctrl of the
transistor run. Every node then starts from the operating points of four
groups of blocks (oscillator, pump, corrector, and the edge array's ramp
bias with its switched capacitor as its mean conductance) and a 10 ns
settling run. vctrl is moved by the settled ring's frequency error, and
again by the secant of a probe that times the ring tap's clock, so the run
is a phase step of about 90 ps at the detector with little frequency error.
At tt (18 reference cycles, 3 ps bound) and ss (20 cycles, 4.7 ps) the
whole transistor deck with logic runs from that step (16.0 and 11.4
CPU-minutes in the whole run on ef93380). The
duty SAR's first search step moves the code from 64 to 96 at about 71 ns,
inside the last ten reference cycles.
At ff an earlier whole run took 52 CPU-minutes at its 2 ps bound, over the
30 minutes a corner after
which the specification's two-run form serves: a settling run of 40 cycles
with the ring, its regulator and the divider behavioural, fitted to the
corner's tuning curve, around the detector, pump, filter and bias on
transistors, and beside it 11 cycles of the whole transistor deck started
in lock with a 20 ps phase error, which must count 16 ring periods in each
divided period and correct with the right sign. Each figure names its run
in the bench's output. The model, started from the same phase and
first-cycle frequency, is compared with the run's phase error edge by edge.
The frequency error is taken on the ring tap's clock ahead of the
corrector.

The model rows come from the model bench, which measures the tuning curve
of every band, the pump current of every code over the control window, the
filter, the preset levels, the lock window, the loop delay and the
regulator pole at the corner, runs `pll_ctrl` in Icarus against the sampled
loop from reset to ready at N = 14 to 18, and takes crossover and margin
with the band and pump code that the logic chose. The jitter is an estimate
from the ring's impulse sensitivity function (20 charge kicks in one
transient) and `.noise` of the ring, regulator, R1 and pump at their
operating points, with stated reference, divider and corrector floors. It
is not a measured random jitter.

## Running

Everything runs from the project root of a fresh clone. The tools needed are
ngspice 45 with OSDI, Icarus Verilog 13, GNU make, Python 3.11 with the
packages in `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command.

The main job is the closed loop on transistors at the typical corner. It
prints the phase error at each reference edge and the loop's figures:

    make loop

The tests (pytest for the measurements, the model's equations and bench
helpers, the duty SAR's self-checking bench and the reset test of
`pll_ctrl` in Icarus) run with:

    make test

`.ci/run` installs the Python packages (cocotb among them), builds the
logic, runs `make test` and then `signoff run signoff/pll.toml` whole. The
logic bench runs with `make logic`, the block benches with `make blocks`,
the monitor bench with `make monitor`, the loop with one code step of the
corrector against the held code with `make codestep`, and `make
behavioural` closes the loop on behavioural blocks. Every bench prints its
CPU seconds, and those that run ngspice also print the time points and
Newton iterations of all their runs, read from ngspice's `rusage`.

## Sign-off

`signoff` judges the project against the specification's limits, which are
kept in the locked `signoff/pll.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. Until every row is met, the run ends in
`SIGNOFF OPEN`, with each open item in `signoff/pending` and its reason.

A whole run of `.ci/run` on a clean clone (commit ef93380, cloned
into a folder with capitals in its path, with an empty HOME) ended in
`SIGNOFF OPEN` with exit 0 after 32.5 minutes of wall time on 8 cores, over
the 30 minutes that the specification aims at (listed as ci_cpu_budget) and
within the 50-minute budget; its first 10 minutes shared the cores with a
loop run and two monitor runs outside it. Every row of the results table
marked as a sign-off figure comes from that run, and the three faults were
caught. Its benches printed 176.5 CPU-minutes, 2.32 million time points and
7.74 million Newton iterations, and the faults 13.3 CPU-minutes. The
largest bench corners were the monitor at tt (23.8 CPU-minutes, its three
cases side by side), the loop at ff (19.9, its two runs side by side) and
at tt (16.0), and the monitor at ff (16.7). The benches other than the loop
lower their own scheduling priority, because the sign-off starts more
simulations than there are cores, and the loop runs, which are the
longest, then keep a core each.

The whole run on 8babdcf, with the duty comparator, lost-pulse detector,
trim and extremes benches in sign-off, ended in `SIGNOFF OPEN`
with exit 0 after 51.1 minutes of wall time on 8 cores, over the 50-minute
budget (listed as ci_cpu_budget). Its benches printed 358 CPU-minutes. The
largest bench corners were the monitor at tt (22.8 CPU-minutes), the loop
at ff (22.3), duty_cmp (18.1 to 18.4 a corner, a single run of 502
thousand time points at its 2 ps bound) and pulse_det (16.4 to 17.1, at a
1 ps bound). pulse_det now runs at the 2 ps bound of the other corrector
benches, and `doc/failures.rst` gives its comparison with the 1 ps bound.
The whole run on f7eaaa0, with pulse_det at that bound, ended in `SIGNOFF
OPEN` with exit 0 after 46.3 minutes of wall time on 8 cores, within the
50-minute budget and over the 30-minute aim. Its benches printed 328
CPU-minutes, pulse_det 10.1 to 10.6 a corner. The run on ac31b89, whose
changes from f7eaaa0 are documents and two renamed constants, ended the same
way after 57.9 minutes with the same 6.22 million time points, its benches
printing 411 CPU-minutes (the loop at tt 1302 CPU-seconds against 991), so
the 50-minute budget is not met reliably on this machine.

CPU seconds are not a stable measure here. The loop bench at tt took 1446
CPU-seconds run alone earlier on the same day, and 738 to 931 in three
whole runs, with nearly the same time points, and an earlier whole run of
the same decks without the monitor took 43 minutes and about 190
CPU-minutes on 8 cores. The benches therefore print their time points and
Newton iterations beside their CPU time. At rates 2.2 times slower, as seen
between machines, the benches of the run on 8babdcf would need about 790
CPU-minutes, so the
transistor sign-off does not fit within CI's 120 minutes on a 2-core
machine.

## Documents

The datasheet is `doc/datasheet.rst`. The design review of the plan and the
cases that cover it are in `doc/design_review.rst`, and every design failure
met so far is in `doc/failures.rst`.
