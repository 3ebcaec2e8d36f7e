Detector, pump and lock window
------------------------------

The first pump had one dump node shared by both halves and a single-stage
unity-gain buffer with a 20 uA tail. With only one half switched to the output,
the idle current of the other half exceeded what the buffer could source or
sink, and the dump node fell to 0.07 V or rose to 0.63 V. The replica
matching amplifier took the dump node as its reference, so the down current
came out at half the up current at the top codes. Each half now dumps into its
own node, held at the output voltage by a shunt regulator (an OTA driving a
shunt device, with a 40 uA keep-alive current). The matching amplifier now
compares the replica against the output itself. The cost is that the idle pump
draws both steered currents from the supply, twice the pumped current.

Matching first set the up sources from the amplifier. Its NMOS input pair
cannot pull its output low enough at the top of the control window, so the
amplifier now sets the down sources (RVT devices, gate between 0.44 and 0.7 V)
and the up sources take a fixed mirror.

With a plain mirror the fine steps came out at 13, 13 and 9% instead of 15%,
because the mirror output drops as its shared drain node rises with current.
The fine-step fins went from 3 and 7 to 4 and 9, which gives steps of 11 to 17%.

The first lock window, four minimum inverters loaded with 0.5 fF, flagged
at 15 to 20 ps of phase error. The loads went to 1.1 fF, which moves the
window to 50 to 55 ps at tt.

ngspice stopped with a time step too small (2.5e-24 s) at a clock edge in
several decks with the pump or the lock window. It occurred with a maximum step
larger than the print step (1 ps and 10 ps), and with edges landing a whole
number of 2 ps steps after the previous edge. The benches now use equal print
and maximum steps, and the spur bench puts its clock edges 0.313 ps off the
step grid.

At ss the down current fell 13% short of the up current at 0.25 V and code
15. The matching amplifier had its output at the rail, because the one-fin
output switches dropped 0.14 V at 15 uA a fin. The down switches went to two
fins a unit, and the mismatch at ss came down to 2 to 3%. The up sources went
from five to eight fins a unit, which lowered the mismatch at tt to 1.5%.

At ss the fine steps still come out at 9 and 21% where 15% is meant. The
up sources see less drain voltage than their diode, and the difference grows
with the current, so the highest fine code falls short. This is not corrected.

At ff (-40 C) the operating point with the pump off failed, since the dump and
replica nodes then float on leakage alone. The pump bench adds a 1 Tohm shunt on
every node (0.7 pA) to its decks.

The lock window first reset its flag for the whole low half of the reference.
A down pulse, which starts before the rising reference edge, could then set
the flag only if it outlasted the release of that reset, a race against the
detector's own reset. The flag is now cleared by a pulse of three inverter
delays just after the sampling edge.

The first pump bench ran its operating points and both lock window decks at
once, three ngspice processes. The three runs now share a pool of two.

At ff the flag reset pulse of three minimum inverters lasted 8 ps, too short
to flip the flag latch, so phase_ok stayed low at every phase error. Each of
the three inverters now carries 1.1 fF. The lock window then reads 30 ps at
ff, 50 to 55 ps at tt and 95 ps at ss. The window follows the inverter delay
and is not held against the corners.

The lock window decks at ff failed their operating point, since the latches
have none that is unique. They now start from zero with the supplies ramped
over 100 ps, and the first cycle is not read.
