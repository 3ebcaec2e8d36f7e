Divider
-------

Operating point of the TSPC stages
    The first prescaler deck at ff (-40 C) stopped in the operating point
    with "timestep too small" once an instance ran with mc low. The dynamic
    nodes of the TSPC flops float in either clock phase and, at the cold
    corner, only sub-threshold leakage ties them. A shunt conductance
    (``rshunt``), a larger ``gmin`` and more gmin steps did not help. The
    divider bench therefore starts its transients with ``uic``, and any deck
    that holds the prescaler or div64 needs the same or an initial condition
    on the dynamic nodes.

Simulation time
    The first transient of all five ratios at 4.5 GHz with a 2 ps step took
    324 CPU seconds at tt, against about 180 s for the whole bench. ngspice
    took about 126 time points per input cycle, and a larger step bound cuts
    them almost in proportion. The bench now uses a 4 ps bound and stops
    once the last checked period has ended. The counter flops lost their
    keepers and the count bits are read from the slave nodes, which took
    the counters from 98 to 70 devices. They are clocked at 500 MHz or more
    whenever the prescaler runs, like the dynamic prescaler itself. The
    whole bench still takes 290 to 313 CPU seconds a corner, so it stays
    over its budget.

Convergence of div64 at ff
    With a 4 ps step the div64 deck at ff stopped with "timestep too small"
    at the input node within the first two input cycles, with or without
    ``uic`` settling time before the first edge. A larger ``itl4``, ``gmin``
    or ``rshunt`` did not help. A 3 ps step runs through at 4.5 and 6.5 GHz,
    so the div64 runs use it.

Convergence of the divider decks at ff
    The run of all five ratios at 6.5 GHz at ff stopped with "timestep too
    small" at a divider input node. A 3 ps step got through, but with eight
    times the Newton iterations per time point. A smaller ``chgtol``
    (1e-16 C) got through this deck and then failed the tt deck at 16 ns.
    A load of three wire capacitors on each driver output, standing for the
    clock route from the ring tap, ran the failing deck through at the
    normal iteration count, and every bench deck now carries it.

Test frequency below the ring's reach
    The count check ran at a fixed 6.5 GHz from an ideal pulse, while the
    ring reaches 12.5 GHz at band 0 and the top of the control window at
    ff, and band search visits that band. The bench now first runs the
    regulator, ring and ring tap at band 0 with vctrl at vdd - 0.17 V, with
    the loads of the vco bench, and measures ckdiv. It then clocks the
    divider from ckdiv and div64 from ckdcc of the same ring and tap. One
    divider counts all five ratios in turn, with start held low for eight
    input cycles while the ratio changes, so the ring tap sees the load of
    one prescaler as in the product. The 4.5 GHz check with the pulse and
    inverter driver stays. The prescaler, counters and div64 needed no
    change (results below).

Start of the ring count deck
    The count deck holds the dynamic logic and needs ``uic``, and without
    it the operating point at ff failed at the regulator bias node. From
    rest the regulator took more than 3 ns to bring vreg up, and the tap
    inputs settle through 1 Mohm and 16 fF. The deck therefore sets the
    regulator nodes and the tap inputs to their mean levels in the
    frequency run. Even then vreg dips as the ring starts, and at ff the
    ring ran at 5.5 GHz for about 6 ns before it reached 12.5 GHz. The counts
    now begin at 8 ns, and the bench fails if ckdiv runs more than 1% away
    from the measured frequency while any ratio is counted.

Operating point of the frequency deck at ff
    With the splitter input stage and wire loads as stand-ins on the taps,
    the frequency deck at ff stopped with "timestep too small" at the
    regulator bias node, in the operating point or 0.2 ns into the
    transient. Method, step (2 and 2.5 ps) and band sources made no
    difference. The deck with the loads of the vco bench runs through, so
    the frequency deck uses them, and the count deck carries the real
    divider, div64 and the splitter input stage.

Simulation time with the ring
    The ring count run holds about 290 devices for some 540 input cycles.
    With a 3 ps step bound it took 184 s at ff, 211 s at tt and 264 s at
    ss, where the ring is slowest and the run longest, and the whole bench
    took 447 s at ss. The step bound is now 1/40 of the ring period and at
    most 4 ps. This leaves ff at 2 ps and moves tt to 3.07 ps, and it
    brought the ss count run to 215 s and the whole bench to 386 s, still
    a little over its budget. The whole bench now takes 306 s at tt. The
    4.5 GHz count run (about 90 to 130 s) and the 4.5 GHz div64 run (about
    40 s) are unchanged.

Results
    All five ratios count right at the highest ring frequency and at
    4.5 GHz, and div64 counts 64 in all checked periods, at every corner.
    The ring reached 12.53 GHz at ff, 8.15 GHz at tt and 5.27 GHz at ss
    in the frequency run of ``python3 benches/divider.py --corner C``
    (transistors with wire loads). The prescaler and div64 needed no
    change.
