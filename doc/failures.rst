.. ----------------------------------------------------------------------------
.. failures.rst  design failures with their causes and fixes
.. ----------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, its cause and the fix. Every attempt at a
missed limit says what was changed and what it gave. The notes are kept a
block a file and gathered here.

Closed loop
-----------

Behavioural loop slipped cycles from its start
   The first behavioural deck started its reference a nanosecond after the
   first divided edge, so the detector pumped down for a whole cycle before
   the first compare. The loop then took 200 ns to settle and slipped cycles
   when Kvco was raised to the measured 20 GHz/V. The reference now starts
   100 ps ahead of the first divided edge, and the loop settles under 10 ps
   within 50 ns (``make behavioural``, model of XSPICE blocks).

Whole deck found no operating point
   The transistor deck of ``pll_top`` stopped with NaN on every node in its
   operating point, and later with a singular matrix at an internal node of
   the preset buffer. The run now starts from ``uic`` with the filter, vreg
   and vdcc set by ``.ic``, and ``rshunt`` of 1 TΩ on every node (0.4 pA at
   vc1).

Time step too small above 3 ps
   With a step bound of 5 ps the whole deck stopped with "timestep too
   small" at 1.65 ns at tt, with no cause recorded, and with 4 ps it ran. Gear
   integration failed sooner. The loop bench uses 3 ps, which is also under
   the 50 points a cycle needed for frequency at 4 GHz.

Detector state left by start-up pumped charge
   The first divided edge after ``start`` set dn while the reference was
   still held off, so the pump would have discharged the filter for several
   nanoseconds. The pump is now enabled half a reference cycle after the
   first compared edges.

.. include:: failures.d/oscillator.rst
.. include:: failures.d/bias_preset.rst
.. include:: failures.d/pump.rst
.. include:: failures.d/divider.rst
.. include:: failures.d/dcc_front.rst
.. include:: failures.d/edge_array.rst
.. include:: failures.d/duty_sense.rst
.. include:: failures.d/duty_sar.rst
.. include:: failures.d/dcc_loop.rst
.. include:: failures.d/refstop.rst
.. include:: failures.d/benches_dr9_dr11.rst
