Duty charge pump and window comparator
--------------------------------------

Pump nodes out of saturation
    The first pump used a 12 kOhm shift between the diode references and the
    cascode gates, and sources at 5 uA a fin. The 40 uA source sat at 0.09 V
    across it, in triode, so the source delivered less than the sink and the
    common mode fell to 0.20 V, past the reach of the feedback pair. The
    cascode shifts are now 0.15 V (NMOS) and 0.2 V (PMOS), and source, sink
    and cascodes run at 2.5 uA a fin.

Common mode over corners
    With the source at 40 uA against a 50 uA sink and a 20 uA feedback pair,
    the common mode settled at 0.24, 0.28 and 0.31 V at ss, tt and ff. The
    pair was saturated at ss. A version in which the feedback pair set the
    whole source current through two mirrors ended lower still (0.14 V at
    ss), because the source then sat in triode at its higher current. The
    source is now 45 uA (18 fins), which gave 0.28, 0.32 and 0.34 V at the
    end of a 25 ns run with an ideal 50% clock.

Ripple too large at ff
    With 24 kOhm between the pump node and the output, the ripple on
    vdp - vdn was 5.5 mV at ff, where resistors and capacitors are both 20%
    low. The resistor is now 33 kOhm, which gave 4.0 mV at ff.

Comparator run stopped on time step
    The comparator decks stopped with "timestep too small" at the first
    latch decision (or when the hold latch left its metastable starting
    point) whenever the step bound was 10 ps or more, and at ff even with
    5 ps. A shunt conductance, tighter tolerances, gear integration and
    turning off gate tunnelling in a copy of the model did not help. The
    decks now run with a 2 ps step, so the threshold staircase uses a 1 ns
    clock and a single comparator checks the hold at the 16 ns SAR clock.
    The threshold does not depend on the clock period, since the latch
    resets every cycle.

Slow gain drift in the open pump
    With 50.1% and 49.9% inputs held for 80 ns at tt, vdp - vdn diverged at
    about 11 mV/ns per % for the first 20 ns and about twice that between
    40 and 80 ns, while the common mode rose. No leak-limited settling was
    seen, so the direct-current gain is beyond what that run can show. The
    cause of the rising rate has not been found.

Common mode rose with the difference
    The common-mode pair sensed xp and xn on two PMOS gates. Their summed
    current grows with the square of the difference, so the loop lifted the
    common mode as the difference grew. In duty_sense with out and outb 10%
    apart it rose from 0.296 to 0.382 V at tt, 0.266 to 0.331 V at ss and
    0.312 to 0.437 V at ff while vdp - vdn ran out to +-0.43, +-0.36 and
    +-0.44 V. Two 2 MOhm resistors now average xp and xn onto one sensing
    gate. With the old 20 uA tail and a 55 uA sink the common mode crept
    down over 15 ns and settled near 0.25 V at tt. A 40 uA tail with a
    60 uA sink held 0.294 to 0.315 V at tt, 0.269 to 0.293 V at ss and 0.311
    to 0.334 V at ff, still about 15 mV low at ss. Sensing devices of 16
    fins moved ss down to 0.265 V, and an 80 uA tail with an 80 uA sink
    gave 0.292 V at tt and 0.265 V at ss, so neither stayed. A resistor on
    the reference gate equal to the sense resistors raised both corners by
    about 1.5 mV. The ss offset came from the source's headroom (0.12 V
    across the source and its enable device). Source cascodes of 32 fins
    lowered the source node and gave 0.299 to 0.321 V at tt, 0.281 to
    0.301 V at ss and 0.317 to 0.339 V at ff, of which 0.299 to 0.305,
    0.281 to 0.289 and 0.317 to 0.323 V while the difference stays inside
    +-0.25 V. Sink cascodes of 32 fins lowered
    the common mode by 6 mV at both corners and were put back to 20 fins.
    The rest of the rise, about 16 mV beyond +-0.3 V, comes from the sink
    cascode leaving saturation on the low node and is not fixed.

Window still follows the common mode
    The comparator itself was not changed. Its window is the ladder's
    difference only while the pump's common mode equals the ladder's
    midpoint, and the decision happens with the input devices near
    threshold, so a common mode 80 mV high still widens the window to about
    +-0.24 V and 0.45 V still gives no decision at all. Input and reference
    devices of pmos_slvt gave +0.238 V in place of +0.242 V at 0.38 V, and
    tails of 48 fins in place of 8 gave +0.230 V, so both were put back.
    With the held common mode the window is +-0.102 V at the ladder
    midpoint at tt, +-0.094 V at ss and +-0.106 V at ff, and +0.102 to
    +0.134 V at tt, +0.090 to +0.114 V at ss and +0.110 to +0.150 V at ff
    over the pump's whole held range.

Complement tap off by 0.7% of duty
    The tap took o1 through two small inverters while out passes two more
    stages into 100 fF. In duty_sense the duties of out and outb added to
    99.09 and 98.83% at 3.5 and 4.5 GHz at tt, 98.95 and 98.62% at ss and
    99.19 and 98.96% at ff. The tap now inverts out itself. Among lvt
    sizings from 2/2 to 8/9 fins, 4/5 fins gave +0.02% at tt but +0.37 to
    +0.48% at ss. An inverter AC-coupled through 20 fF with a 100 or
    300 kOhm feedback resistor trips at the mean of out, so with out at 47%
    the sums came out 0.5 to 4.5% low at tt. A second driver from o2 in
    parallel with the tap raised the sum by 0.4 to 1.9% at tt. slvt devices spread least between
    ss and ff, and 8/10 fins give -0.07 and -0.09% at tt, +0.08 and +0.11%
    at ss and -0.09 and -0.12% at ff at 3.5 and 4.5 GHz. The remaining spread of about 0.2%
    between ss and tt is the inverter's own trip point and delay against
    the slow edge of out, and no single ratio puts all corners inside
    +-0.1%.

Closed loop after the changes
    ``benches/dcc.py`` at tt and 4 GHz, from reset with the bias block and
    nominal devices, ended at 49.72% for a 34.78% input (code 101) and at
    49.97% for a 64.78% input (code 35), against 50.53% and 50.34% before.
    The pump's common mode sat at 0.308 V in both runs, vdp - vdn at
    -75 and +51 mV inside the window, and the duties of out and outb added
    to 99.85 and 99.86%. The 35% case still ends 0.28% under 50%, about
    0.2% more than the tap's sum explains. The cause was not looked into.
    The two runs took 6589 CPU seconds together.
