Divider
=======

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
