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
the output buffer into 100 fF.

```
 ref ──► pfd ──► cp ──► lf ──vctrl──► reg ──vreg──► ring + band bank ──► ring_tap
          ▲                                                            │      │
          └──────── fbclk ◄── pscnt ◄── prescaler ◄──── ckdiv ─────────┘      │ ckdcc
                                                                              ▼
   reg_dcc ─vdcc─► dcc_split ─► duty_amp ─► level_conv ─► edge_array ─► outbuf ─► out
                                  ▲ vdp/vdn                  ▲ code[6:0]     │
                                  └──── duty_cp ◄──── out, outb ◄────────────┘
                    div64 (ckdcc/64) ─► duty_cmp ─► up/dn ─► duty SAR (logic)
```

## Results

The table below gives every figure that the last runs produced, with the
bench and corner that made it and its source. "Transistors" means the
schematic with wire loads; "transistors with logic" means the duty SAR ran
through d_cosim in the same ngspice run. Rows that are not met or not built
yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Corner | Source and run |
|---|---|---|---|---|
| range_low | ≤ 3.5 GHz | 0.56 to 1.25 GHz | tt at −40 and 105 °C | transistors, vco bench under `signoff sim` |
| range_high | ≥ 4.5 GHz | 7.79 to 8.70 GHz | tt at −40 and 105 °C | transistors, vco bench under `signoff sim` |
| band_overlap | ≥ 3% | 98.8 to 150% | tt at −40 and 105 °C | transistors, vco bench under `signoff sim` |
| ref_spur | ≤ −35 dBc | −83.0 dBc | tt | transistors, spur bench under `signoff sim` |
| lock_tt_phase | ≤ 10 ps | 1.65 ps | tt | transistors with logic, loop bench (200 ns) |
| lock_tt_freq | ≤ 100 ppm | 2.7 ppm (from fbclk) | tt | transistors with logic, loop bench (200 ns) |
| power | ≤ 20 mW | 2.08 mW | tt | transistors with logic, loop bench (200 ns) |
| divider_count (own) | 0 | 0 at 8.15 GHz and 4.5 GHz | tt | transistors, divider bench under `signoff sim` |
| refstop_watchdog (own) | ≥ 8 edges | 9 | tt | transistors, refstop bench under `signoff sim` |
| duty_low, duty_high | 48 to 52% | 50.53 and 50.34% | tt, nominal devices | transistors with logic, `benches/dcc.py` (not in sign-off) |

The loop run behind the lock rows started from band 4, pump code 3 and
vctrl at 0.388 V with a 90 ps phase error at the detector. The error
stayed under 10 ps from 52 ns after the first compare, and it was 1.5 to
1.7 ps over the last ten cycles.
The corrector started from reset in the same run, and its SAR was still
searching at the end, so the output duty there (32%) is not a corrected
figure. That run took its frequency error on `out`, where a code step of the
SAR moves the edges by about 2 ps and read as 333 ppm. The bench now takes
the frequency on the ring tap's clock ahead of the corrector. The 2.7 ppm in
the table is the mean fbclk period of the same run over the last ten cycles,
and the sign-off run replaces it with the figure on the ring tap.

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

The last whole CI run on a clean clone took CIMIN minutes of wall time on 8 cores.

## Documents

The datasheet is `doc/datasheet.rst`. The design review of the plan and the
cases that cover it are in `doc/design_review.rst`, and every design failure
met so far is in `doc/failures.rst`.
