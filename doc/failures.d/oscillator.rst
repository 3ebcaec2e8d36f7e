Oscillator path (reg, ring, ring_tap)
-------------------------------------

Ring too slow in its first sizing
   Two stacked SLVT devices of 64 fins with 150 fF on each node ran at 2.0 GHz
   with an ideal 0.53 V supply at tt, band 0. The stacked devices carry about
   half the current of single ones. The devices went to 192 fins (216 for the
   PMOS), which gave 7.7 GHz with 80 fF fixed load in the same check.

Bench aborted with a time step too small
   Transients stopped within a nanosecond, reporting nodes such as ib or n2.
   The load inverters of the bench had outputs with no capacitance at all.
   Each load output now carries 1 fF and the runs finish.

Regulator dropout at the top of the window
   With a 160-fin LVT pass device and a 100 uA OTA, vreg reached only 0.470 V
   for vctrl = 0.53 V at tt, because the pass gate cannot fall below the tail
   node of the NMOS pair, which sits near 0.3 V there. The pass device became
   256 SLVT fins, the tail 200 uA and the pair 48 fins. vreg is now 0.524 V at
   vctrl = 0.53 V and 0.256 V at 0.25 V (tt, band 0), and 0.489 V at
   vctrl = 0.495 V at ss and 105 C.

Range at the slow corner against the prescaler at the fast one
   With 80 fF of fixed load and 8 fF tap capacitors the highest frequency was
   6.46 GHz at tt (before the regulator fix), close to 4.7 GHz by estimate at
   ss. With 50 fF and 4 fF taps it was 9.74 GHz at tt, which the prescaler
   would have to follow at ff. 85 fF gave 4.65 GHz at ss and 105 C, 3% over
   range_high. 70 fF gives 5.27 GHz there, 8.15 GHz at tt and 12.5 GHz at ff
   and -40 C (``benches/vco.py``, transistors with wire loads). The prescaler
   has to divide 12.5 GHz at ff, as band search visits band 0.

Tap glitches on slow edges at ss and -40 C
   At vctrl = 0.25 V the ring runs at 0.34 to 0.74 GHz at ss and -40 C, with
   slow edges. The first taps (4 fF coupling, 200 kOhm feedback) gave extra
   edges on ckdiv in bands 13 to 15, because the input droops back to the
   trip point within a half period and the first inverter's gate-drain
   capacitance kicks its input back across it. With 16 fF and 1 MOhm the
   droop time is 17 ns and the kick a quarter as large, and every band gives
   clean edges. Through the series capacitor the ring node sees about 1 fF of
   tap input, an estimate that was not simulated on its own.

Time step too small at the end of a run
   Runs whose stop time was a whole number of steps ended with a time step too
   small at the last point, after all the data had been written. Each run now
   stops 0.213 ns past its last segment. Steps of 5 and 8 ps also failed at
   some points (ff at -40 C, vctrl = 0.32 V), so no level runs with a step
   above 3 ps.

Oscillator gain above the loop's assumption
   The loop was planned for 5 to 15 GHz/V. The ring is tuned by its supply
   alone, and near the window centre (0.39 V at tt) the SLVT devices work
   about 0.14 V above their threshold of 0.25 V (extrapolated from the drain
   current of one device), so the frequency rises by about 5% for each 10 mV.
   At 4.0 GHz the gain is 20.3 GHz/V at tt, 15.4 GHz/V at ss and 105 C,
   22.1 GHz/V at ff and -40 C and 16.0 GHz/V at ff and 105 C. It falls
   towards the top of the window, where the devices are further above
   threshold. The block was left as it is. A regulator gain below one or a
   vmid near the top of the window would lower the gain, and both are
   decisions for the loop.
