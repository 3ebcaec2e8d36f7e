Corrector front end
-------------------

The notes below come from ``benches/dcc_front.py`` and from short
characterisation decks of single inverters and of the amplifier's operating
point, all on transistors with wire loads.

Tail currents short at 0.55 V
   With 16-fin pairs and 32- and 24-fin tails the duty amplifier ran 136 uA
   in stage 1 and 90 uA in stage 2 against 300 and 220 uA. The tails sat at
   0.2 V of drain voltage and the pairs lacked overdrive. Doubling the pair
   and tail fins gave 270 and 180 uA, which is enough at 4.5 GHz.

Splitter input trip
   An slvt pull-down with an lvt pull-up put the trip at 0.23 V, far under
   vdd/2, and the splitter added 2.2% of duty at tt. An rvt pull-down with
   an slvt pull-up moves the trip to 0.34 V. A sweep of five sizings at tt,
   ss and ff chose 5 and 5 fins, which balance the rise and fall of the
   internal node. The splitter now adds +0.09% at tt, -0.22% at ss and
   +0.20% at ff. The trip cannot follow vdd/2 over corners, because the
   splitter runs on the fixed vdcc.

Level converter trip
   Equal slvt inverters trip at 0.27 V while the amplifier output sits at
   0.36 V, and the converter added 3.1% of duty at tt. Rvt pull-downs raise
   the trip. A 3-fin keeper latched hard enough to raise the trim gain at
   the output from 8 to 24% per volt at ff, so the keeper stays at 2 fins.
   Of four pull-up sizings, 6 fins centre the error over corners at -0.63%
   (ss), +0.01% (tt) and +0.86% (ff). The rest follows the output common
   mode of the amplifier, which moves with rspread while the bench bias
   stays at 10 uA. This is not fixed.

Operating point at the slow corner
   Decks with five to seven paths did not converge to an operating point at
   ss (NaN after gmin and source stepping). Skipping the first Newton
   iteration fixed one deck and broke another. The bench now starts from
   rest with uic and leaves six settling cycles unmeasured. At tt the duties
   at zero trim agreed with an operating-point start within 0.001%.

Trim gain
   A 13 kOhm degeneration gave 9.2% duty per volt at 4 GHz. The level
   converter roughly doubles the amplifier's trim, through the keeper, so
   raising the resistor alone (27, 33 and 50 kOhm) did not reach the target.
   Cutting the stage 1 edge capacitor from 12 to 7 fF brought it to 5.5% per
   volt at tt, 6.5% at ss and 5.3% at ff, at 4 GHz.
