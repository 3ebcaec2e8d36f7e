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
