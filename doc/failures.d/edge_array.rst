Edge array and output buffer
----------------------------

The notes below come from transistor runs of the schematic with wire loads
(``benches/edge.py`` and shorter runs of the same deck with fewer codes).

Ramp cut short by the opposite input edge
  A first version with 2 fF units, a 0.48 mA starving current and no cutoff
  took about 110 ps to reach the trip at code 64. The ramp of the second stage
  was reset before it tripped, so the output stopped toggling at every code.
  The ramp current was raised to 0.64 mA, the trip inverter was made NMOS-heavy
  and a cutoff PMOS, driven from the stage output, now stops each ramp just past
  the trip. The reset then starts near the trip, so the reset edge no longer
  grows with the load and takes none of the step.

Window of each ramp
  Each ramp runs only while its input sits in one phase, so its delay must stay
  below about half a period. With 2 fF units and 0.85 mA the code range grew
  past that window at codes 124 to 127 at 4 GHz, and the 28 ps pulse at code 0
  shrank to 9 ps through the buffer. The unit was set back to 1.5 fF with
  0.64 mA, which gives an LSB of about 0.55% and clean pulses at both ends at
  4 GHz and tt.

Carry steps and wire load
  Every switched net carries its own wire capacitor, so a carry that opens the
  three low binary nets and closes one segment cell loses two wire loads. The
  upper four bits are built from equal 8-unit cells, so every carry costs the
  same two wire loads. At 1.5 fF units this leaves the carry steps at about
  0.75 of the mean step at tt and 0.6 at ss.

Code latches too weak for their switch gates
  The first latches had 2 fins for every bit. The top bit drives 128 fins of
  switch gates and did not settle within the reset phase, so cells were left
  half on. The range shrank and the carry 63 to 64 reversed (-0.33%). Each
  latch is now sized with the fins it drives (2 to 16 fins).

No operating point at -40 C
  At ff (-40 C), and at tt moved to -40 C, the operating point failed with NaN
  on every node. The held latch outputs have no DC path when their latch is
  closed, and cold leakage is too small for gmin stepping to define them. A
  start from zero (``uic``) ran, but the bias gate then took more than 10 ns to
  settle and the first codes of the sweep were wrong. Each latch output now
  has a 1 GOhm bleeder to its data level, which sets the DC value and has no
  effect within a clock phase. The operating point then converges at -40 C at
  ff and tt.

Kickback on the mirror gate
  The mirror drains swing by about 0.5 V each time a ramp starts. With 200 fF on
  the mirror gate, the gate moved by several millivolts each cycle and, at ff,
  settled well away from its DC value under a start from zero. The gate
  capacitor is now 1 pF.

Ramp window at ss
  At ss (105 C) with the 10 uA bias of the bench, the mid-range step is about
  0.75% and the steps grow to nearly 5% toward both ends, where the longer ramp
  no longer fits in its half period. With a 0.64 mA ramp current, 62 codes lost
  their pulses at 4 GHz. Raising the current to 0.77 mA left 53 codes lost. This
  is not solved.

Step window over corners (open)
  With a 0.77 mA ramp current, the nominal device at tt and 4 GHz steps by 0.34
  to 0.55% (mean 0.48%) with no reversal and keeps its pulses at codes 0 and 127.
  At ff (-40 C) the mean step falls to 0.33% and the carries to 0.20 to 0.25%,
  below the 0.3% floor. At ss (105 C) 53 codes lose their pulses. The spread of
  the step between ss and ff is about 2.2 to 1, while the window allows 5 to 1,
  but the carry loss of two wire loads and the ramp window at ss leave no room.
  At tt the step falls to 0.19% at 3.5 GHz, and at 4.5 GHz six codes at the
  ends lose their pulses. All runs used the bench's fixed 10 uA bias.

Skewed code bits (open)
  With the top bit 20 ps early or late against the others, the steps 63 to 64
  and back were run at eight clock phases, 32 steps in all, at tt and 4 GHz.
  In 14 steps every pulse stayed within 0.3% of the settled duties of the two
  codes (47.5 and 47.8%). In the other 18, one or two pulses next to the step
  were off by up to 11% of duty. The latches keep skewed bits away from a ramp
  in flight, but a skew that straddles a latch's closing edge is still taken
  for one cycle, so the hazard is not removed.
