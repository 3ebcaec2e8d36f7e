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

The table below gives every figure that the last runs produced, with the
bench and corner that made it and its source. "Transistors" means the
schematic with wire loads; "transistors with logic" means the duty SAR ran
through d_cosim in the same ngspice run. Rows that are not met or not built
yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Corner | Source and run |
|---|---|---|---|---|
| range_low | ≤ 3.5 GHz | 0.36 to 1.89 GHz | tt, ss, ff at −40 and 105 °C (ff −40 °C in a separate bench run) | transistors, vco bench, sign-off run |
| range_high | ≥ 4.5 GHz | 5.27 to 12.51 GHz | as above | transistors, vco bench, sign-off run |
| band_overlap | ≥ 3% | 97.3 to 150% | as above | transistors, vco bench, sign-off run |
| ref_spur | ≤ −35 dBc | −83.0, −75.7, −71.3 dBc | tt, ss, ff (ff in a separate bench run) | transistors, spur bench, sign-off run |
| lock_tt_phase | ≤ 10 ps | 1.65 ps | tt | transistors with logic, loop bench, sign-off run |
| lock_tt_freq | ≤ 100 ppm | 1.09 ppm | tt | transistors with logic, loop bench, sign-off run |
| power | ≤ 20 mW | 2.06 mW | tt | transistors with logic, loop bench, sign-off run |
| divider_count (own) | 0 | 0 at 8.15, 5.27 and 12.53 GHz and at 4.5 GHz | tt, ss, ff | transistors, divider bench, sign-off run |
| refstop_watchdog (own) | ≥ 8 edges | 9, 13, 5 (unmet at ff) | tt, ss, ff | transistors, refstop bench, sign-off run |
| duty_low, duty_high | 48 to 52% | 50.53 and 50.34% | tt, nominal devices | transistors with logic, `benches/dcc.py` (not in sign-off) |

The sign-off run's loop bench at tt started from band 4, pump code 3 and
vctrl at 0.388 V with a 90 ps phase error at the detector. The error stayed
under 10 ps from 52 ns after the first compare and was 1.5 to 1.7 ps over
the last ten of its 50 reference cycles. The frequency error is taken on the
ring tap's clock ahead of the corrector. The corrector started from reset in
the same run, and its SAR was still searching at the end of the 200 ns run,
so the output duty there (18.8%) is not a corrected figure. In the same run
the output kept one edge for each ring edge.

At ss the loop locked to 2.3 ps in the sign-off run, but the corrector's
search drove the edge array to codes where the output stops, and that
version of the bench stopped on the missing output before it printed. The
bench now prints the loop's figures and the count of lost output edges. At
ff the bench's first short run found no divided edge within 7 ns of start,
so the ff loop did not run. The vco and spur runs at ff found no operating
point in the sign-off run. Both benches now put 1 TΩ from every node to
ground, and their ff figures above come from runs of the benches alone
after that change.

The rows of the model (cold start, jitter, bandwidth, phase margin and the
model's agreement), the monitor rows, the ripple row, the loop at ss and ff,
and the logic's bench, reset test and flow are not met or not built yet.
They stand in `signoff/pending` with their reasons.

## Running

Everything runs from the project root of a fresh clone. The tools needed are
ngspice 45 with OSDI, Icarus Verilog 13, GNU make, Python 3.11 with the
packages in `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command.

The main job is the closed loop on transistors at the typical corner. It
prints the phase error at each reference edge and the loop's figures:

    make loop

The tests (pytest for the measurements and bench helpers, and the duty SAR's
self-checking bench in Icarus) run with:

    make test

`.ci/run` installs the Python packages, builds the logic, runs `make test`
and then `signoff run signoff/pll.toml` whole. The block benches run with
`make blocks`, and `make behavioural` closes the loop on behavioural blocks.

## Sign-off

`signoff` judges the project against the specification's limits, which are
kept in the locked `signoff/pll.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. Until every row is met, the run ends in
`SIGNOFF OPEN`, with each open item in `signoff/pending` and its reason.

The last whole CI run on a clean clone took 50 minutes of wall time on 8 cores, and the loop bench took 38 CPU-minutes a corner of it.

## Documents

The datasheet is `doc/datasheet.rst`. The design review of the plan and the
cases that cover it are in `doc/design_review.rst`, and every design failure
met so far is in `doc/failures.rst`.
