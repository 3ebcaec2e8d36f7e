Bias, preset and corrector regulator
------------------------------------

Instance names
   The first bias netlist named its PMOS devices with a leading P. The kit's
   devices are OSDI models, so ngspice refused them. Every device now starts
   with N.

Corrector reference at the slow corner
   vref_dcc is the IR drop of a mirrored core current on top of a diode. At
   0.665 V the PMOS copy has only about 0.115 V across it and leaves
   saturation, so vref_dcc reads 0.533 V at ss against 0.553 V at tt and
   0.547 V at ff. A single wide PMOS in place of the stacked copy narrowed
   the spread to 10 mV but moved the ff and tt values apart, and it was not
   kept. The 20 mV shortfall at ss remains.

Preset buffer stuck at the rail
   The first buffer drove a push-pull inverter from the input stage through
   a follower, and a PWL with rounded time points held the select inputs at
   a wrong code. vc1 ran to vdd. The PWL now prints ten digits.

Preset offset from the output stage
   With the output inverter on the input stage's output, the stage had to
   move its output by 0.1 to 0.2 V away from its natural level to balance
   the inverter. Its gain of about 30 left 4 mV of offset at vhi. The output
   PMOS is now a scaled copy of the input stage load, and the class-A sink is
   a scaled copy of a replica fed from the diode side, so the output rests
   at the diode voltage. The offset fell below 1 mV at every level and
   corner.

Preset settling at the slow corner
   At ss the output PMOS stack has about 0.2 V of headroom near vhi, and the
   step from vlo to vhi took 33.5 ns to come within 2 mV. Widening the output
   copy from 12 to 16 times the load and the enable switch to 192 fins
   brought it to 22.7 ns. The step from vhi to vlo then took 29.3 ns, limited
   by the push-down device, and doubling that device to 96 fins brought it
   to 22.8 ns.

Preset leakage when off
   The follower that drives the push-down device stayed on when the buffer
   was off and lifted its gate to 0.27 V. 90 nA then flowed onto vc1 at ss.
   The follower now has its own enable. Stacked RVT enable switches still
   leaked 2 to 19 nA at 105 C, mostly through the SLVT output PMOS. The
   enable switches now tie the inner output nodes to vmid when off, which
   leaves the output devices a small drain voltage and a reverse gate drive.
   That gave 1.37 nA at ss with an LVT device next to vc1. An RVT device
   there gave 0.37 nA but slowed the step to vhi to 37.5 ns at ss, so the
   PMOS copy and its load were widened by a third to lower their current
   density. The leakage is now 0.51 nA at ss for vc1 = 0.48 V.

Preset operating point at -40 C
   The leakage operating point did not converge at ff, because the buffer
   input and the stacked nodes between off devices float. The input is now
   held low when off, and the leakage deck adds a 1 Tohm shunt on every
   node, which adds under 0.5 pA.

Regulator input pair in triode
   With an SLVT pair the tail sat at 0.31 V and the pair had 45 mV across
   it, so the OTA had a gain near one and vdcc sat 9 mV above vref_dcc. A
   stacked load made it worse and the loop lost control at 0.62 V. An LVT
   pair lowers the tail to 0.23 V and the offset to 2 to 5 mV. At ss the
   384-fin pass device could not carry 2 mA within the 0.13 V drop, and
   vdcc was 10 mV low. The pass device now has 512 fins and the decoupling
   200 pF, which gives -25 dB at 100 MHz at ss.
