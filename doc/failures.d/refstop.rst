Stopped reference (reg, refstop bench)
--------------------------------------

Ring supply follows vctrl down to nothing
   With the reference stopped in lock, the next fbclk edge sets dn and no
   reference edge clears it. At pump code 15 vctrl falls by about 0.3 V
   within a few ns and then towards 0 V as C1 discharges. The regulator
   followed vctrl with no lower limit. It cannot sink current, so vreg fell
   only as fast as the ring drew charge from its 20 pF, and the ring slowed
   without a floor: 25 ns after a step of vctrl to 0 V, vreg was 0.155 V and
   the ring ran at 227 MHz in band 2 at tt, still falling. The watchdog needs
   eight fbclk edges, which is 144 ring cycles at N = 18.

Regulator floor
   A second input device in parallel with the vctrl input of the OTA, with
   its gate at vfl, makes vreg follow the higher of vctrl and vfl. vfl is the
   gate voltage of a 10-fin SLVT NMOS diode carrying 5 uA mirrored from ib,
   so it moves with the threshold of the ring's SLVT devices. It is 0.173 V
   at tt, 0.211 V at ss and -40 C, 0.156 V at ss and 105 C, 0.187 V at ff and
   -40 C and 0.127 V at ff and 105 C (operating point of the diode alone).
   With vctrl at 0 V the ring settles near vreg = 0.183 V at tt and runs at
   430 MHz in band 2. With reg, ring and taps and vctrl held at 0 V for 25 ns
   the ring ran at 250 MHz in band 2 and 164 MHz in band 15 at ss and -40 C,
   and at 416 MHz and 249 MHz at ff and -40 C, the slowest cases. The ring
   with an ideal supply stops below about 0.19 V at ss and -40 C and below
   about 0.16 V at ff and -40 C, so a fixed floor low enough for the window
   would not keep it running cold.

Floor against the bottom of the control window
   The floor input takes a little current when vctrl is only some tens of mV
   above vfl. At vctrl = 0.25 V, vreg rose from 0.2558 V to 0.2583 V at tt
   (band 2, 1486 to 1532 MHz), from 0.2731 V to 0.2742 V at ss and -40 C and
   from 0.2553 V to 0.2573 V at ff and -40 C. These come from check runs of
   reg, ring and taps outside the benches. A diode of 8 fins, which would
   raise the floor by about 7 mV, was not tried in the ring runs.
   ``benches/vco.py`` at tt gave f_low 0.848 GHz (0.822 before the floor),
   f_high 8.150 GHz (8.149), overlap 126.4% (128.2%), gain 11.4 to 24.7 GHz/V
   (11.7 to 24.8) and band 4 at 0.3884 V for 4 GHz (unchanged).
   ``benches/reg_psrr.py`` at tt gave offset_low 8.3 mV (5.9), offset_top
   -6.6 mV (-6.6), gain at 300 MHz 0.28 dB (0.26) and supply rejection at
   100 MHz -48.6 dB (-49.0). The figures before the floor were measured from
   the waveforms of the tt runs of the same benches made just before the
   change. Only tt was run for both benches.

Transient operating point of the loop deck
   The operating point of the deck with the dynamic divider did not converge
   ("Transient op failed"). The bench now takes the operating point of the
   detector, pump, regulator, ring and taps with vctrl held, and starts the
   loop and divider runs with uic from those levels. At ff and -40 C that
   operating point also failed, and it converged only with a hint of 0.2 V
   on the ring nodes. A hint of 0.204 V failed, so the convergence there is
   fragile.

fbclk rose at the first step of a uic run
   With every node at 0 V the divider's output inverter raised fbclk at once,
   which set dn 5 ns before the first reference edge and pulled vctrl down by
   0.24 V. The output flop's internal node starts high and fbclk low.

Time step too small with an unloaded tap output
   A deck of regulator, ring and taps stopped at 0.4 to 2 ns with a time step
   too small at node ib at ff and -40 C, with the original regulator too. The
   ckdcc output of ring_tap carried only its wire capacitor. With the two
   load inverters of the vco bench on ckdcc the runs finish.

Run length against the CPU budget
   Steps of 10 ps stopped at 0.13 ns with a time step too small (node ibr),
   also with 10 fF on the bias inputs, so the loop run keeps 3 ps steps at
   about 8 ms a point. At the floor near 430 MHz, an fbclk period is 42 ns at
   tt, so eight edges need about 250 ns after the reference stops.

Eight edges in 200 ns at tt
   The first tt run of ``benches/refstop.py`` (transistors with wire loads,
   200 ns after the last reference edge, 568 CPU seconds) counted 8 fbclk
   edges after the last reference edge. One of them is the edge compared
   with that reference edge, 9 ps after it, so the bench now counts only
   edges later than half a reference period after it, which gives 7 in that
   run. The ring had settled at 429 MHz with vreg at 0.183 V and vctrl at
   10 mV, and the last fbclk periods were 42.0 ns. The run after the last
   reference edge became 300 ns, which was not yet run at tt.

Slow corner
   At ss and 105 C ``benches/refstop.py`` (300 ns after the last reference
   edge, 826 CPU seconds) chose band 0 at vctrl = 0.437 V for 4.5 GHz and
   counted 13 fbclk edges after the stop. vctrl fell to 12 mV and vreg to
   0.172 V, and the ring ran at no less than 637 MHz.

Fast corner, cold
   At ff and -40 C ``benches/refstop.py`` (300 ns after the last reference
   edge, 860 CPU seconds) chose band 12 at vctrl = 0.407 V and counted only
   5 fbclk edges after the stop. The ring did not stop. It settled at 201 MHz
   with vreg at 0.196 V, so fbclk periods were 89 to 90 ns and eight edges
   would need about 650 ns. The row misses at this corner with this run
   length. A higher floor or a longer run are the choices, and neither was
   tried.
