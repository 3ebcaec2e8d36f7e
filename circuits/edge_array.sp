* ----------------------------------------------------------------------------
* edge_array.sp  7-bit switched-capacitor edge-delay array
* ----------------------------------------------------------------------------
.subckt edge_array vdcc vss in c0 c1 c2 c3 c4 c5 c6 ib out

* bias mirror
Nbd1     ib   ib   bt   vdcc pmos_lvt l=20n nfin=8     $ stack of two 8-fin devices: 10 uA at low density
Nbd2     bt   ib   vdcc vdcc pmos_lvt l=20n nfin=8     $ same
Cb       ib   vdcc {1p*cspread}                        $ holds the mirror gate against kickback from the ramps

* input buffer
Nia_n    a1   in   vss  vss  nmos_lvt l=20n nfin=4     $ 4 fins: light load on the converter
Nia_p    a1   in   vdcc vdcc pmos_lvt l=20n nfin=5     $ 5 fins: rise equal to fall
Nib_n    a2   a1   vss  vss  nmos_lvt l=20n nfin=24    $ 24 fins: drives the first ramp stage
Nib_p    a2   a1   vdcc vdcc pmos_lvt l=20n nfin=30    $ 30 fins: same

* ramp stage 1
* The mirror, cutoff and start devices share the headroom above the trip.
* Lvt switches of 96 fins left the mirror about 50 mV at ss, where it gave 51% of
* its current at the trip, so the switches are wide slvt devices.
Nm1a     s1a  ib   vdcc vdcc pmos_lvt l=20n nfin=576  $ 72 times the diode: 0.56 mA at 4.5 GHz, tt
Nm1b     s1b  ib   s1a  vdcc pmos_lvt l=20n nfin=576  $ same
Nc1      s1   z1   s1b  vdcc pmos_slvt l=20n nfin=192 $ slvt 192 fins: stops the ramp past the trip, 60 mV drop at ss
Ns1      x1   a2   s1   vdcc pmos_slvt l=20n nfin=192 $ slvt 192 fins: starts the ramp, 80 mV drop at the trip at ss
Nr1      x1   a2   vss  vss  nmos_lvt l=20n nfin=96   $ resets the ramp node

* stage 1 switched loads
C1_0     x1   m1_0  {1.5f*cspread}
Nw1_0    m1_0  on1_0  vss  vss  nmos_slvt l=20n nfin=2   $ 2 fins: same RC as every cell
C1_1     x1   m1_1  {3f*cspread}
Nw1_1    m1_1  on1_1  vss  vss  nmos_slvt l=20n nfin=4   $ 4 fins: same RC as every cell
C1_2     x1   m1_2  {6f*cspread}
Nw1_2    m1_2  on1_2  vss  vss  nmos_slvt l=20n nfin=8   $ 8 fins: same RC as every cell
C1_3_0   x1   m1_3_0  {12f*cspread}
Nw1_3_0  m1_3_0  on1_3  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_4_0   x1   m1_4_0  {12f*cspread}
Nw1_4_0  m1_4_0  on1_4  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_4_1   x1   m1_4_1  {12f*cspread}
Nw1_4_1  m1_4_1  on1_4  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_5_0   x1   m1_5_0  {12f*cspread}
Nw1_5_0  m1_5_0  on1_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_5_1   x1   m1_5_1  {12f*cspread}
Nw1_5_1  m1_5_1  on1_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_5_2   x1   m1_5_2  {12f*cspread}
Nw1_5_2  m1_5_2  on1_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_5_3   x1   m1_5_3  {12f*cspread}
Nw1_5_3  m1_5_3  on1_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_0   x1   m1_6_0  {12f*cspread}
Nw1_6_0  m1_6_0  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_1   x1   m1_6_1  {12f*cspread}
Nw1_6_1  m1_6_1  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_2   x1   m1_6_2  {12f*cspread}
Nw1_6_2  m1_6_2  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_3   x1   m1_6_3  {12f*cspread}
Nw1_6_3  m1_6_3  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_4   x1   m1_6_4  {12f*cspread}
Nw1_6_4  m1_6_4  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_5   x1   m1_6_5  {12f*cspread}
Nw1_6_5  m1_6_5  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_6   x1   m1_6_6  {12f*cspread}
Nw1_6_6  m1_6_6  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C1_6_7   x1   m1_6_7  {12f*cspread}
Nw1_6_7  m1_6_7  on1_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell

* stage 1 restore
Ny1_n    y1   x1   vss  vss  nmos_lvt l=20n nfin=12    $ 12 fins: trip low on the ramp
Ny1_p    y1   x1   vdcc vdcc pmos_lvt l=20n nfin=6     $ 6 fins: half the NMOS for the low trip
Nz1_n    z1   y1   vss  vss  nmos_lvt l=20n nfin=24    $ 24 fins: drives stage 2 and the cutoff
Nz1_p    z1   y1   vdcc vdcc pmos_lvt l=20n nfin=30    $ 30 fins: rise equal to fall

* ramp stage 2
Nm2a     s2a  ib   vdcc vdcc pmos_lvt l=20n nfin=576  $ 72 times the diode: 0.56 mA at 4.5 GHz, tt
Nm2b     s2b  ib   s2a  vdcc pmos_lvt l=20n nfin=576  $ same
Nc2      s2   z2   s2b  vdcc pmos_slvt l=20n nfin=192 $ slvt 192 fins: stops the ramp past the trip, 60 mV drop at ss
Ns2      x2   z1   s2   vdcc pmos_slvt l=20n nfin=192 $ slvt 192 fins: starts the ramp, 80 mV drop at the trip at ss
Nr2      x2   z1   vss  vss  nmos_lvt l=20n nfin=96   $ resets the ramp node

* stage 2 switched loads
C2_0     x2   m2_0  {1.5f*cspread}
Nw2_0    m2_0  on2_0  vss  vss  nmos_slvt l=20n nfin=2   $ 2 fins: same RC as every cell
C2_1     x2   m2_1  {3f*cspread}
Nw2_1    m2_1  on2_1  vss  vss  nmos_slvt l=20n nfin=4   $ 4 fins: same RC as every cell
C2_2     x2   m2_2  {6f*cspread}
Nw2_2    m2_2  on2_2  vss  vss  nmos_slvt l=20n nfin=8   $ 8 fins: same RC as every cell
C2_3_0   x2   m2_3_0  {12f*cspread}
Nw2_3_0  m2_3_0  on2_3  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_4_0   x2   m2_4_0  {12f*cspread}
Nw2_4_0  m2_4_0  on2_4  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_4_1   x2   m2_4_1  {12f*cspread}
Nw2_4_1  m2_4_1  on2_4  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_5_0   x2   m2_5_0  {12f*cspread}
Nw2_5_0  m2_5_0  on2_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_5_1   x2   m2_5_1  {12f*cspread}
Nw2_5_1  m2_5_1  on2_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_5_2   x2   m2_5_2  {12f*cspread}
Nw2_5_2  m2_5_2  on2_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_5_3   x2   m2_5_3  {12f*cspread}
Nw2_5_3  m2_5_3  on2_5  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_0   x2   m2_6_0  {12f*cspread}
Nw2_6_0  m2_6_0  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_1   x2   m2_6_1  {12f*cspread}
Nw2_6_1  m2_6_1  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_2   x2   m2_6_2  {12f*cspread}
Nw2_6_2  m2_6_2  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_3   x2   m2_6_3  {12f*cspread}
Nw2_6_3  m2_6_3  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_4   x2   m2_6_4  {12f*cspread}
Nw2_6_4  m2_6_4  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_5   x2   m2_6_5  {12f*cspread}
Nw2_6_5  m2_6_5  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_6   x2   m2_6_6  {12f*cspread}
Nw2_6_6  m2_6_6  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell
C2_6_7   x2   m2_6_7  {12f*cspread}
Nw2_6_7  m2_6_7  on2_6  vss  vss  nmos_slvt l=20n nfin=16 $ 16 fins: same RC as every cell

* stage 2 restore
Ny2_n    y2   x2   vss  vss  nmos_lvt l=20n nfin=8     $ 8 fins: trip low on the ramp
Ny2_p    y2   x2   vdcc vdcc pmos_lvt l=20n nfin=4     $ 4 fins: half the NMOS for the low trip
Nz2_n    z2   y2   vss  vss  nmos_lvt l=20n nfin=12    $ 12 fins: drives the cutoff
Nz2_p    z2   y2   vdcc vdcc pmos_lvt l=20n nfin=15    $ 15 fins: rise equal to fall
No_n     out  y2   vss  vss  nmos_lvt l=20n nfin=6     $ 6 fins: drives the buffer input
No_p     out  y2   vdcc vdcc pmos_lvt l=20n nfin=8     $ 8 fins: rise equal to fall

* stage 2 latch clock
* The pull-up halves of the stage 2 latches take their clock from z1 through
* this inverter, not from y1. On y1, the latches that flip at a code change
* slowed the trip edge and lengthened the stage 1 delay of that one period.
Nyl_n    yl   z1   vss  vss  nmos_lvt l=20n nfin=6     $ 6 fins: drives 36 fins of latch gates
Nyl_p    yl   z1   vdcc vdcc pmos_lvt l=20n nfin=8     $ 8 fins: rise equal to fall

* code register clock
* The register releases about 30 ps after stage 1 has closed its latches for
* a ramp, while stage 2 is still ramping on its old code. Stage 2 takes the new
* code when its own latches open and stage 1 at the next reset, so both edges of
* the next output period move together.
Nk1_n    k1    a1    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: delay stage
Nk1_p    k1    a1    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nk2_n    k2    k1    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: delay stage
Nk2_p    k2    k1    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nk3_n    ckrb  k2    vss   vss   nmos_lvt l=20n nfin=6  $ 6 fins: drives the next stage and 28 gates
Nk3_p    ckrb  k2    vdcc  vdcc  pmos_lvt l=20n nfin=8  $ same
Nk4_n    ckr   ckrb  vss   vss   nmos_lvt l=20n nfin=8  $ 8 fins: drives 28 gates of 2 to 4 fins
Nk4_p    ckr   ckrb  vdcc  vdcc  pmos_lvt l=20n nfin=10 $ same

* code register
* Master open while ckr is low, slave open while it is high. Each held node is
* dynamic for at most half a period, and its 1 GOhm bleeder only sets its DC
* value for the operating point.
Ngm0_n  c0    ckrb  qm0   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm0_p  c0    ckr   qm0   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim0_n  qmb0  qm0   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim0_p  qmb0  qm0   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm0     qm0   c0    {1g*rspread}
Ngs0_n  qmb0  ckr   qs0   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs0_p  qmb0  ckrb  qs0   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis0_n  ra0   qs0   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the hold register
Nis0_p  ra0   qs0   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs0     qs0   qmb0  {1g*rspread}

Ngm1_n  c1    ckrb  qm1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm1_p  c1    ckr   qm1   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim1_n  qmb1  qm1   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim1_p  qmb1  qm1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm1     qm1   c1    {1g*rspread}
Ngs1_n  qmb1  ckr   qs1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs1_p  qmb1  ckrb  qs1   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis1_n  ra1   qs1   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the hold register
Nis1_p  ra1   qs1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs1     qs1   qmb1  {1g*rspread}

Ngm2_n  c2    ckrb  qm2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm2_p  c2    ckr   qm2   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim2_n  qmb2  qm2   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim2_p  qmb2  qm2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm2     qm2   c2    {1g*rspread}
Ngs2_n  qmb2  ckr   qs2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs2_p  qmb2  ckrb  qs2   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis2_n  ra2   qs2   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the hold register
Nis2_p  ra2   qs2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs2     qs2   qmb2  {1g*rspread}

Ngm3_n  c3    ckrb  qm3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm3_p  c3    ckr   qm3   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim3_n  qmb3  qm3   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim3_p  qmb3  qm3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm3     qm3   c3    {1g*rspread}
Ngs3_n  qmb3  ckr   qs3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs3_p  qmb3  ckrb  qs3   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis3_n  ra3   qs3   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the hold register
Nis3_p  ra3   qs3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs3     qs3   qmb3  {1g*rspread}

Ngm4_n  c4    ckrb  qm4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm4_p  c4    ckr   qm4   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim4_n  qmb4  qm4   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim4_p  qmb4  qm4   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm4     qm4   c4    {1g*rspread}
Ngs4_n  qmb4  ckr   qs4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs4_p  qmb4  ckrb  qs4   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis4_n  ra4   qs4   vss   vss   nmos_lvt l=20n nfin=3  $ 3 fins: drives the hold register
Nis4_p  ra4   qs4   vdcc  vdcc  pmos_lvt l=20n nfin=3  $ same
Rs4     qs4   qmb4  {1g*rspread}

Ngm5_n  c5    ckrb  qm5   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm5_p  c5    ckr   qm5   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim5_n  qmb5  qm5   vss   vss   nmos_lvt l=20n nfin=3  $ 3 fins: drives the slave gate
Nim5_p  qmb5  qm5   vdcc  vdcc  pmos_lvt l=20n nfin=3  $ same
Rm5     qm5   c5    {1g*rspread}
Ngs5_n  qmb5  ckr   qs5   vss   nmos_lvt l=20n nfin=3  $ 3 fins: slave gate
Ngs5_p  qmb5  ckrb  qs5   vdcc  pmos_lvt l=20n nfin=3  $ same
Nis5_n  ra5   qs5   vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives the hold register
Nis5_p  ra5   qs5   vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same
Rs5     qs5   qmb5  {1g*rspread}

Ngm6_n  c6    ckrb  qm6   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm6_p  c6    ckr   qm6   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim6_n  qmb6  qm6   vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives the slave gate
Nim6_p  qmb6  qm6   vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same
Rm6     qm6   c6    {1g*rspread}
Ngs6_n  qmb6  ckr   qs6   vss   nmos_lvt l=20n nfin=4  $ 4 fins: slave gate
Ngs6_p  qmb6  ckrb  qs6   vdcc  pmos_lvt l=20n nfin=4  $ same
Nis6_n  ra6   qs6   vss   vss   nmos_lvt l=20n nfin=8  $ 8 fins: drives the hold register
Nis6_p  ra6   qs6   vdcc  vdcc  pmos_lvt l=20n nfin=8  $ same
Rs6     qs6   qmb6  {1g*rspread}

* code hold register
* The input register takes the code bus on every clock edge and can take a mixed
* code when the bus changes at that edge. The hold register takes the input
* register only while it equals the bus, which a mixed code cannot do one period
* later, so the latches only ever see whole codes. When the bus changes, both
* registers hold the same code, so a select that switches at the clock edge
* leaves the hold register unchanged.
Nbn0_n  cn0   c0    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bus complement for the compare
Nbn0_p  cn0   c0    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nan0_n  ran0  ra0   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: register complement for the compare
Nan0_p  ran0  ra0   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nea0_n  ra0   c0    eq0   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is high
Nea0_p  ra0   cn0   eq0   vdcc  pmos_lvt l=20n nfin=2  $ same
Neb0_n  ran0  cn0   eq0   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is low
Neb0_p  ran0  c0    eq0   vdcc  pmos_lvt l=20n nfin=2  $ same
Nbn1_n  cn1   c1    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bus complement for the compare
Nbn1_p  cn1   c1    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nan1_n  ran1  ra1   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: register complement for the compare
Nan1_p  ran1  ra1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nea1_n  ra1   c1    eq1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is high
Nea1_p  ra1   cn1   eq1   vdcc  pmos_lvt l=20n nfin=2  $ same
Neb1_n  ran1  cn1   eq1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is low
Neb1_p  ran1  c1    eq1   vdcc  pmos_lvt l=20n nfin=2  $ same
Nbn2_n  cn2   c2    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bus complement for the compare
Nbn2_p  cn2   c2    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nan2_n  ran2  ra2   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: register complement for the compare
Nan2_p  ran2  ra2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nea2_n  ra2   c2    eq2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is high
Nea2_p  ra2   cn2   eq2   vdcc  pmos_lvt l=20n nfin=2  $ same
Neb2_n  ran2  cn2   eq2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is low
Neb2_p  ran2  c2    eq2   vdcc  pmos_lvt l=20n nfin=2  $ same
Nbn3_n  cn3   c3    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bus complement for the compare
Nbn3_p  cn3   c3    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nan3_n  ran3  ra3   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: register complement for the compare
Nan3_p  ran3  ra3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nea3_n  ra3   c3    eq3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is high
Nea3_p  ra3   cn3   eq3   vdcc  pmos_lvt l=20n nfin=2  $ same
Neb3_n  ran3  cn3   eq3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is low
Neb3_p  ran3  c3    eq3   vdcc  pmos_lvt l=20n nfin=2  $ same
Nbn4_n  cn4   c4    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bus complement for the compare
Nbn4_p  cn4   c4    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nan4_n  ran4  ra4   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: register complement for the compare
Nan4_p  ran4  ra4   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nea4_n  ra4   c4    eq4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is high
Nea4_p  ra4   cn4   eq4   vdcc  pmos_lvt l=20n nfin=2  $ same
Neb4_n  ran4  cn4   eq4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is low
Neb4_p  ran4  c4    eq4   vdcc  pmos_lvt l=20n nfin=2  $ same
Nbn5_n  cn5   c5    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bus complement for the compare
Nbn5_p  cn5   c5    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nan5_n  ran5  ra5   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: register complement for the compare
Nan5_p  ran5  ra5   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nea5_n  ra5   c5    eq5   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is high
Nea5_p  ra5   cn5   eq5   vdcc  pmos_lvt l=20n nfin=2  $ same
Neb5_n  ran5  cn5   eq5   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is low
Neb5_p  ran5  c5    eq5   vdcc  pmos_lvt l=20n nfin=2  $ same
Nbn6_n  cn6   c6    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bus complement for the compare
Nbn6_p  cn6   c6    vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nan6_n  ran6  ra6   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: register complement for the compare
Nan6_p  ran6  ra6   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nea6_n  ra6   c6    eq6   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is high
Nea6_p  ra6   cn6   eq6   vdcc  pmos_lvt l=20n nfin=2  $ same
Neb6_n  ran6  cn6   eq6   vss   nmos_lvt l=20n nfin=2  $ 2 fins: bit equal when the bus is low
Neb6_p  ran6  c6    eq6   vdcc  pmos_lvt l=20n nfin=2  $ same
Nsa0_n   sa1   eq0   vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: four-high stack
Nsa1_n   sa2   eq1   sa1   vss   nmos_lvt l=20n nfin=4  $ same
Nsa2_n   sa3   eq2   sa2   vss   nmos_lvt l=20n nfin=4  $ same
Nsa3_n   na    eq3   sa3   vss   nmos_lvt l=20n nfin=4  $ same
Nsa0_p   na    eq0   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ 2 fins: one of four in parallel
Nsa1_p   na    eq1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nsa2_p   na    eq2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nsa3_p   na    eq3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nsb4_n   sb1   eq4   vss   vss   nmos_lvt l=20n nfin=3  $ 3 fins: three-high stack
Nsb5_n   sb2   eq5   sb1   vss   nmos_lvt l=20n nfin=3  $ same
Nsb6_n   nb    eq6   sb2   vss   nmos_lvt l=20n nfin=3  $ same
Nsb4_p   nb    eq4   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ 2 fins: one of three in parallel
Nsb5_p   nb    eq5   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nsb6_p   nb    eq6   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Nsc_n1   sel   na    vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: select high when every bit is equal
Nsc_n2   sel   nb    vss   vss   nmos_lvt l=20n nfin=2  $ same
Nsc_p1   sc1   na    vdcc  vdcc  pmos_lvt l=20n nfin=4  $ 4 fins: two-high stack
Nsc_p2   sel   nb    sc1   vdcc  pmos_lvt l=20n nfin=4  $ same
Nsd_n    selb  sel   vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives 14 mux gates
Nsd_p    selb  sel   vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same
Nse_n    sels  selb  vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives 14 mux gates
Nse_p    sels  selb  vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same

Nxa0_n  ra0   sels  d0    vss   nmos_lvt l=20n nfin=2  $ 2 fins: takes the input register
Nxa0_p  ra0   selb  d0    vdcc  pmos_lvt l=20n nfin=2  $ same
Nxb0_n  r0    selb  d0    vss   nmos_lvt l=20n nfin=2  $ 2 fins: holds its own code
Nxb0_p  r0    sels  d0    vdcc  pmos_lvt l=20n nfin=2  $ same
Nhm0_n  d0    ckrb  hm0   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Nhm0_p  d0    ckr   hm0   vdcc  pmos_lvt l=20n nfin=2  $ same
Nhi0_n  hmb0  hm0   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nhi0_p  hmb0  hm0   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhm0    hm0   d0    {1g*rspread}
Nhs0_n  hmb0  ckr   hs0   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Nhs0_p  hmb0  ckrb  hs0   vdcc  pmos_lvt l=20n nfin=2  $ same
Nho0_n  r0    hs0   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nho0_p  r0    hs0   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhs0    hs0   hmb0  {1g*rspread}

Nxa1_n  ra1   sels  d1    vss   nmos_lvt l=20n nfin=2  $ 2 fins: takes the input register
Nxa1_p  ra1   selb  d1    vdcc  pmos_lvt l=20n nfin=2  $ same
Nxb1_n  r1    selb  d1    vss   nmos_lvt l=20n nfin=2  $ 2 fins: holds its own code
Nxb1_p  r1    sels  d1    vdcc  pmos_lvt l=20n nfin=2  $ same
Nhm1_n  d1    ckrb  hm1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Nhm1_p  d1    ckr   hm1   vdcc  pmos_lvt l=20n nfin=2  $ same
Nhi1_n  hmb1  hm1   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nhi1_p  hmb1  hm1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhm1    hm1   d1    {1g*rspread}
Nhs1_n  hmb1  ckr   hs1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Nhs1_p  hmb1  ckrb  hs1   vdcc  pmos_lvt l=20n nfin=2  $ same
Nho1_n  r1    hs1   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nho1_p  r1    hs1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhs1    hs1   hmb1  {1g*rspread}

Nxa2_n  ra2   sels  d2    vss   nmos_lvt l=20n nfin=2  $ 2 fins: takes the input register
Nxa2_p  ra2   selb  d2    vdcc  pmos_lvt l=20n nfin=2  $ same
Nxb2_n  r2    selb  d2    vss   nmos_lvt l=20n nfin=2  $ 2 fins: holds its own code
Nxb2_p  r2    sels  d2    vdcc  pmos_lvt l=20n nfin=2  $ same
Nhm2_n  d2    ckrb  hm2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Nhm2_p  d2    ckr   hm2   vdcc  pmos_lvt l=20n nfin=2  $ same
Nhi2_n  hmb2  hm2   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nhi2_p  hmb2  hm2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhm2    hm2   d2    {1g*rspread}
Nhs2_n  hmb2  ckr   hs2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Nhs2_p  hmb2  ckrb  hs2   vdcc  pmos_lvt l=20n nfin=2  $ same
Nho2_n  r2    hs2   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nho2_p  r2    hs2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhs2    hs2   hmb2  {1g*rspread}

Nxa3_n  ra3   sels  d3    vss   nmos_lvt l=20n nfin=2  $ 2 fins: takes the input register
Nxa3_p  ra3   selb  d3    vdcc  pmos_lvt l=20n nfin=2  $ same
Nxb3_n  r3    selb  d3    vss   nmos_lvt l=20n nfin=2  $ 2 fins: holds its own code
Nxb3_p  r3    sels  d3    vdcc  pmos_lvt l=20n nfin=2  $ same
Nhm3_n  d3    ckrb  hm3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Nhm3_p  d3    ckr   hm3   vdcc  pmos_lvt l=20n nfin=2  $ same
Nhi3_n  hmb3  hm3   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nhi3_p  hmb3  hm3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhm3    hm3   d3    {1g*rspread}
Nhs3_n  hmb3  ckr   hs3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Nhs3_p  hmb3  ckrb  hs3   vdcc  pmos_lvt l=20n nfin=2  $ same
Nho3_n  r3    hs3   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nho3_p  r3    hs3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhs3    hs3   hmb3  {1g*rspread}

Nxa4_n  ra4   sels  d4    vss   nmos_lvt l=20n nfin=2  $ 2 fins: takes the input register
Nxa4_p  ra4   selb  d4    vdcc  pmos_lvt l=20n nfin=2  $ same
Nxb4_n  r4    selb  d4    vss   nmos_lvt l=20n nfin=2  $ 2 fins: holds its own code
Nxb4_p  r4    sels  d4    vdcc  pmos_lvt l=20n nfin=2  $ same
Nhm4_n  d4    ckrb  hm4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Nhm4_p  d4    ckr   hm4   vdcc  pmos_lvt l=20n nfin=2  $ same
Nhi4_n  hmb4  hm4   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nhi4_p  hmb4  hm4   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhm4    hm4   d4    {1g*rspread}
Nhs4_n  hmb4  ckr   hs4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Nhs4_p  hmb4  ckrb  hs4   vdcc  pmos_lvt l=20n nfin=2  $ same
Nho4_n  r4    hs4   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nho4_p  r4    hs4   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhs4    hs4   hmb4  {1g*rspread}

Nxa5_n  ra5   sels  d5    vss   nmos_lvt l=20n nfin=2  $ 2 fins: takes the input register
Nxa5_p  ra5   selb  d5    vdcc  pmos_lvt l=20n nfin=2  $ same
Nxb5_n  r5    selb  d5    vss   nmos_lvt l=20n nfin=2  $ 2 fins: holds its own code
Nxb5_p  r5    sels  d5    vdcc  pmos_lvt l=20n nfin=2  $ same
Nhm5_n  d5    ckrb  hm5   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Nhm5_p  d5    ckr   hm5   vdcc  pmos_lvt l=20n nfin=2  $ same
Nhi5_n  hmb5  hm5   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nhi5_p  hmb5  hm5   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhm5    hm5   d5    {1g*rspread}
Nhs5_n  hmb5  ckr   hs5   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Nhs5_p  hmb5  ckrb  hs5   vdcc  pmos_lvt l=20n nfin=2  $ same
Nho5_n  r5    hs5   vss   vss   nmos_lvt l=20n nfin=3  $ 3 fins: drives its latch gates
Nho5_p  r5    hs5   vdcc  vdcc  pmos_lvt l=20n nfin=3  $ same
Rhs5    hs5   hmb5  {1g*rspread}

Nxa6_n  ra6   sels  d6    vss   nmos_lvt l=20n nfin=2  $ 2 fins: takes the input register
Nxa6_p  ra6   selb  d6    vdcc  pmos_lvt l=20n nfin=2  $ same
Nxb6_n  r6    selb  d6    vss   nmos_lvt l=20n nfin=2  $ 2 fins: holds its own code
Nxb6_p  r6    sels  d6    vdcc  pmos_lvt l=20n nfin=2  $ same
Nhm6_n  d6    ckrb  hm6   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Nhm6_p  d6    ckr   hm6   vdcc  pmos_lvt l=20n nfin=2  $ same
Nhi6_n  hmb6  hm6   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nhi6_p  hmb6  hm6   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rhm6    hm6   d6    {1g*rspread}
Nhs6_n  hmb6  ckr   hs6   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Nhs6_p  hmb6  ckrb  hs6   vdcc  pmos_lvt l=20n nfin=2  $ same
Nho6_n  r6    hs6   vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives its latch gates
Nho6_p  r6    hs6   vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same
Rhs6    hs6   hmb6  {1g*rspread}

* code latches
* Each stage takes a new code only while its ramp node is held in reset, so a code
* never changes under a ramp in flight and the open cells always leave with their
* node at 0. The 1 GOhm bleeders only give the held nodes a DC value for the
* operating point. A static inverter after each latch drives the switch gates,
* because a held gate of an open cell was lifted by up to 0.15 V through its
* switch's drain overlap during the ramp, more on the wide cells, so the carries
* stepped short.
Ncb0_n   cb0   r0   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb0_p   cb0   r0   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb1_n   cb1   r1   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb1_p   cb1   r1   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb2_n   cb2   r2   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb2_p   cb2   r2   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb3_n   cb3   r3   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb3_p   cb3   r3   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb4_n   cb4   r4   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb4_p   cb4   r4   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb5_n   cb5   r5   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb5_p   cb5   r5   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb6_n   cb6   r6   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb6_p   cb6   r6   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Nl1_0_n1 lt1_0 a2   l1_0n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl1_0_n2 l1_0n r0   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_0_p1 lt1_0 a1   l1_0p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_0_p2 l1_0p r0   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_0    lt1_0 cb0   {1g*rspread}
Ng1_0_n  on1_0 lt1_0  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng1_0_p  on1_0 lt1_0  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_1_n1 lt1_1 a2   l1_1n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl1_1_n2 l1_1n r1   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_1_p1 lt1_1 a1   l1_1p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_1_p2 l1_1p r1   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_1    lt1_1 cb1   {1g*rspread}
Ng1_1_n  on1_1 lt1_1  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng1_1_p  on1_1 lt1_1  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_2_n1 lt1_2 a2   l1_2n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl1_2_n2 l1_2n r2   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_2_p1 lt1_2 a1   l1_2p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_2_p2 l1_2p r2   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_2    lt1_2 cb2   {1g*rspread}
Ng1_2_n  on1_2 lt1_2  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng1_2_p  on1_2 lt1_2  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_3_n1 lt1_3 a2   l1_3n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl1_3_n2 l1_3n r3   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_3_p1 lt1_3 a1   l1_3p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_3_p2 l1_3p r3   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_3    lt1_3 cb3   {1g*rspread}
Ng1_3_n  on1_3 lt1_3  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng1_3_p  on1_3 lt1_3  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_4_n1 lt1_4 a2   l1_4n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl1_4_n2 l1_4n r4   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_4_p1 lt1_4 a1   l1_4p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_4_p2 l1_4p r4   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_4    lt1_4 cb4   {1g*rspread}
Ng1_4_n  on1_4 lt1_4  vss  vss  nmos_lvt l=20n nfin=4    $ 4 fins: holds its switch gates and settles them in the reset phase
Ng1_4_p  on1_4 lt1_4  vdcc vdcc pmos_lvt l=20n nfin=4    $ same
Nl1_5_n1 lt1_5 a2   l1_5n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl1_5_n2 l1_5n r5   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_5_p1 lt1_5 a1   l1_5p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_5_p2 l1_5p r5   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_5    lt1_5 cb5   {1g*rspread}
Ng1_5_n  on1_5 lt1_5  vss  vss  nmos_lvt l=20n nfin=8    $ 8 fins: holds its switch gates and settles them in the reset phase
Ng1_5_p  on1_5 lt1_5  vdcc vdcc pmos_lvt l=20n nfin=8    $ same
Nl1_6_n1 lt1_6 a2   l1_6n vss  nmos_lvt l=20n nfin=4    $ 4 fins: drives its switch-gate inverter
Nl1_6_n2 l1_6n r6   vss  vss  nmos_lvt l=20n nfin=4    $ same
Nl1_6_p1 lt1_6 a1   l1_6p vdcc pmos_lvt l=20n nfin=4    $ same
Nl1_6_p2 l1_6p r6   vdcc vdcc pmos_lvt l=20n nfin=4    $ same
Rl1_6    lt1_6 cb6   {1g*rspread}
Ng1_6_n  on1_6 lt1_6  vss  vss  nmos_lvt l=20n nfin=16   $ 16 fins: holds its switch gates and settles them in the reset phase
Ng1_6_p  on1_6 lt1_6  vdcc vdcc pmos_lvt l=20n nfin=16   $ same
Nl2_0_n1 lt2_0 z1   l2_0n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl2_0_n2 l2_0n cb0   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_0_p1 lt2_0 yl   l2_0p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_0_p2 l2_0p cb0   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_0    lt2_0 r0   {1g*rspread}
Ng2_0_n  on2_0 lt2_0  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng2_0_p  on2_0 lt2_0  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_1_n1 lt2_1 z1   l2_1n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl2_1_n2 l2_1n cb1   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_1_p1 lt2_1 yl   l2_1p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_1_p2 l2_1p cb1   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_1    lt2_1 r1   {1g*rspread}
Ng2_1_n  on2_1 lt2_1  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng2_1_p  on2_1 lt2_1  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_2_n1 lt2_2 z1   l2_2n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl2_2_n2 l2_2n cb2   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_2_p1 lt2_2 yl   l2_2p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_2_p2 l2_2p cb2   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_2    lt2_2 r2   {1g*rspread}
Ng2_2_n  on2_2 lt2_2  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng2_2_p  on2_2 lt2_2  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_3_n1 lt2_3 z1   l2_3n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl2_3_n2 l2_3n cb3   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_3_p1 lt2_3 yl   l2_3p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_3_p2 l2_3p cb3   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_3    lt2_3 r3   {1g*rspread}
Ng2_3_n  on2_3 lt2_3  vss  vss  nmos_lvt l=20n nfin=2    $ 2 fins: holds its switch gates and settles them in the reset phase
Ng2_3_p  on2_3 lt2_3  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_4_n1 lt2_4 z1   l2_4n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl2_4_n2 l2_4n cb4   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_4_p1 lt2_4 yl   l2_4p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_4_p2 l2_4p cb4   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_4    lt2_4 r4   {1g*rspread}
Ng2_4_n  on2_4 lt2_4  vss  vss  nmos_lvt l=20n nfin=4    $ 4 fins: holds its switch gates and settles them in the reset phase
Ng2_4_p  on2_4 lt2_4  vdcc vdcc pmos_lvt l=20n nfin=4    $ same
Nl2_5_n1 lt2_5 z1   l2_5n vss  nmos_lvt l=20n nfin=2    $ 2 fins: drives its switch-gate inverter
Nl2_5_n2 l2_5n cb5   vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_5_p1 lt2_5 yl   l2_5p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_5_p2 l2_5p cb5   vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_5    lt2_5 r5   {1g*rspread}
Ng2_5_n  on2_5 lt2_5  vss  vss  nmos_lvt l=20n nfin=8    $ 8 fins: holds its switch gates and settles them in the reset phase
Ng2_5_p  on2_5 lt2_5  vdcc vdcc pmos_lvt l=20n nfin=8    $ same
Nl2_6_n1 lt2_6 z1   l2_6n vss  nmos_lvt l=20n nfin=4    $ 4 fins: drives its switch-gate inverter
Nl2_6_n2 l2_6n cb6   vss  vss  nmos_lvt l=20n nfin=4    $ same
Nl2_6_p1 lt2_6 yl   l2_6p vdcc pmos_lvt l=20n nfin=4    $ same
Nl2_6_p2 l2_6p cb6   vdcc vdcc pmos_lvt l=20n nfin=4    $ same
Rl2_6    lt2_6 r6   {1g*rspread}
Ng2_6_n  on2_6 lt2_6  vss  vss  nmos_lvt l=20n nfin=16   $ 16 fins: holds its switch gates and settles them in the reset phase
Ng2_6_p  on2_6 lt2_6  vdcc vdcc pmos_lvt l=20n nfin=16   $ same

* wire loads
* Each switched net carries wire in proportion to its capacitor, as matched routing
* would draw it. An open cell still loads the ramp through its net's wire. With one
* wire a net, a carry into the segment bits left two more nets open and stepped
* long, so every open cell now keeps the same share of its capacitor.
Cw_bt       bt       vss {cwire}
Cw_a1       a1       vss {cwire}
Cw_a2       a2       vss {cwire}
Cw_s1a      s1a      vss {cwire}
Cw_s1b      s1b      vss {cwire}
Cw_s1       s1       vss {cwire}
Cw_x1       x1       vss {cwire}
Cw_y1       y1       vss {cwire}
Cw_z1       z1       vss {cwire}
Cw_s2a      s2a      vss {cwire}
Cw_s2b      s2b      vss {cwire}
Cw_s2       s2       vss {cwire}
Cw_x2       x2       vss {cwire}
Cw_y2       y2       vss {cwire}
Cw_z2       z2       vss {cwire}
Cw_yl       yl       vss {cwire}
Cw_out      out      vss {cwire}
Cw_m1_0     m1_0     vss {cwire}
Cw_m1_1     m1_1     vss {2*cwire}
Cw_m1_2     m1_2     vss {4*cwire}
Cw_m1_3_0   m1_3_0   vss {8*cwire}
Cw_m1_4_0   m1_4_0   vss {8*cwire}
Cw_m1_4_1   m1_4_1   vss {8*cwire}
Cw_m1_5_0   m1_5_0   vss {8*cwire}
Cw_m1_5_1   m1_5_1   vss {8*cwire}
Cw_m1_5_2   m1_5_2   vss {8*cwire}
Cw_m1_5_3   m1_5_3   vss {8*cwire}
Cw_m1_6_0   m1_6_0   vss {8*cwire}
Cw_m1_6_1   m1_6_1   vss {8*cwire}
Cw_m1_6_2   m1_6_2   vss {8*cwire}
Cw_m1_6_3   m1_6_3   vss {8*cwire}
Cw_m1_6_4   m1_6_4   vss {8*cwire}
Cw_m1_6_5   m1_6_5   vss {8*cwire}
Cw_m1_6_6   m1_6_6   vss {8*cwire}
Cw_m1_6_7   m1_6_7   vss {8*cwire}
Cw_m2_0     m2_0     vss {cwire}
Cw_m2_1     m2_1     vss {2*cwire}
Cw_m2_2     m2_2     vss {4*cwire}
Cw_m2_3_0   m2_3_0   vss {8*cwire}
Cw_m2_4_0   m2_4_0   vss {8*cwire}
Cw_m2_4_1   m2_4_1   vss {8*cwire}
Cw_m2_5_0   m2_5_0   vss {8*cwire}
Cw_m2_5_1   m2_5_1   vss {8*cwire}
Cw_m2_5_2   m2_5_2   vss {8*cwire}
Cw_m2_5_3   m2_5_3   vss {8*cwire}
Cw_m2_6_0   m2_6_0   vss {8*cwire}
Cw_m2_6_1   m2_6_1   vss {8*cwire}
Cw_m2_6_2   m2_6_2   vss {8*cwire}
Cw_m2_6_3   m2_6_3   vss {8*cwire}
Cw_m2_6_4   m2_6_4   vss {8*cwire}
Cw_m2_6_5   m2_6_5   vss {8*cwire}
Cw_m2_6_6   m2_6_6   vss {8*cwire}
Cw_m2_6_7   m2_6_7   vss {8*cwire}
Cw_cb0      cb0      vss {cwire}
Cw_cb1      cb1      vss {cwire}
Cw_cb2      cb2      vss {cwire}
Cw_cb3      cb3      vss {cwire}
Cw_cb4      cb4      vss {cwire}
Cw_cb5      cb5      vss {cwire}
Cw_cb6      cb6      vss {cwire}
Cw_on1_0    on1_0    vss {cwire}
Cw_l1_0n    l1_0n    vss {cwire}
Cw_l1_0p    l1_0p    vss {cwire}
Cw_on1_1    on1_1    vss {cwire}
Cw_l1_1n    l1_1n    vss {cwire}
Cw_l1_1p    l1_1p    vss {cwire}
Cw_on1_2    on1_2    vss {cwire}
Cw_l1_2n    l1_2n    vss {cwire}
Cw_l1_2p    l1_2p    vss {cwire}
Cw_on1_3    on1_3    vss {cwire}
Cw_l1_3n    l1_3n    vss {cwire}
Cw_l1_3p    l1_3p    vss {cwire}
Cw_on1_4    on1_4    vss {cwire}
Cw_l1_4n    l1_4n    vss {cwire}
Cw_l1_4p    l1_4p    vss {cwire}
Cw_on1_5    on1_5    vss {cwire}
Cw_l1_5n    l1_5n    vss {cwire}
Cw_l1_5p    l1_5p    vss {cwire}
Cw_on1_6    on1_6    vss {cwire}
Cw_l1_6n    l1_6n    vss {cwire}
Cw_l1_6p    l1_6p    vss {cwire}
Cw_on2_0    on2_0    vss {cwire}
Cw_l2_0n    l2_0n    vss {cwire}
Cw_l2_0p    l2_0p    vss {cwire}
Cw_on2_1    on2_1    vss {cwire}
Cw_l2_1n    l2_1n    vss {cwire}
Cw_l2_1p    l2_1p    vss {cwire}
Cw_on2_2    on2_2    vss {cwire}
Cw_l2_2n    l2_2n    vss {cwire}
Cw_l2_2p    l2_2p    vss {cwire}
Cw_on2_3    on2_3    vss {cwire}
Cw_l2_3n    l2_3n    vss {cwire}
Cw_l2_3p    l2_3p    vss {cwire}
Cw_on2_4    on2_4    vss {cwire}
Cw_l2_4n    l2_4n    vss {cwire}
Cw_l2_4p    l2_4p    vss {cwire}
Cw_on2_5    on2_5    vss {cwire}
Cw_l2_5n    l2_5n    vss {cwire}
Cw_l2_5p    l2_5p    vss {cwire}
Cw_on2_6    on2_6    vss {cwire}
Cw_l2_6n    l2_6n    vss {cwire}
Cw_l2_6p    l2_6p    vss {cwire}
Cw_lt1_0    lt1_0    vss {cwire}
Cw_lt1_1    lt1_1    vss {cwire}
Cw_lt1_2    lt1_2    vss {cwire}
Cw_lt1_3    lt1_3    vss {cwire}
Cw_lt1_4    lt1_4    vss {cwire}
Cw_lt1_5    lt1_5    vss {cwire}
Cw_lt1_6    lt1_6    vss {cwire}
Cw_lt2_0    lt2_0    vss {cwire}
Cw_lt2_1    lt2_1    vss {cwire}
Cw_lt2_2    lt2_2    vss {cwire}
Cw_lt2_3    lt2_3    vss {cwire}
Cw_lt2_4    lt2_4    vss {cwire}
Cw_lt2_5    lt2_5    vss {cwire}
Cw_lt2_6    lt2_6    vss {cwire}
Cw_k1       k1       vss {cwire}
Cw_k2       k2       vss {cwire}
Cw_ckrb     ckrb     vss {cwire}
Cw_ckr      ckr      vss {cwire}
Cw_qm0      qm0      vss {cwire}
Cw_qmb0     qmb0     vss {cwire}
Cw_qs0      qs0      vss {cwire}
Cw_r0       r0       vss {cwire}
Cw_qm1      qm1      vss {cwire}
Cw_qmb1     qmb1     vss {cwire}
Cw_qs1      qs1      vss {cwire}
Cw_r1       r1       vss {cwire}
Cw_qm2      qm2      vss {cwire}
Cw_qmb2     qmb2     vss {cwire}
Cw_qs2      qs2      vss {cwire}
Cw_r2       r2       vss {cwire}
Cw_qm3      qm3      vss {cwire}
Cw_qmb3     qmb3     vss {cwire}
Cw_qs3      qs3      vss {cwire}
Cw_r3       r3       vss {cwire}
Cw_qm4      qm4      vss {cwire}
Cw_qmb4     qmb4     vss {cwire}
Cw_qs4      qs4      vss {cwire}
Cw_r4       r4       vss {cwire}
Cw_qm5      qm5      vss {cwire}
Cw_qmb5     qmb5     vss {cwire}
Cw_qs5      qs5      vss {cwire}
Cw_r5       r5       vss {cwire}
Cw_qm6      qm6      vss {cwire}
Cw_qmb6     qmb6     vss {cwire}
Cw_qs6      qs6      vss {cwire}
Cw_r6       r6       vss {cwire}
Cw_ra0      ra0      vss {cwire}
Cw_cn0      cn0      vss {cwire}
Cw_ran0     ran0     vss {cwire}
Cw_eq0      eq0      vss {cwire}
Cw_d0       d0       vss {cwire}
Cw_hm0      hm0      vss {cwire}
Cw_hmb0     hmb0     vss {cwire}
Cw_hs0      hs0      vss {cwire}
Cw_ra1      ra1      vss {cwire}
Cw_cn1      cn1      vss {cwire}
Cw_ran1     ran1     vss {cwire}
Cw_eq1      eq1      vss {cwire}
Cw_d1       d1       vss {cwire}
Cw_hm1      hm1      vss {cwire}
Cw_hmb1     hmb1     vss {cwire}
Cw_hs1      hs1      vss {cwire}
Cw_ra2      ra2      vss {cwire}
Cw_cn2      cn2      vss {cwire}
Cw_ran2     ran2     vss {cwire}
Cw_eq2      eq2      vss {cwire}
Cw_d2       d2       vss {cwire}
Cw_hm2      hm2      vss {cwire}
Cw_hmb2     hmb2     vss {cwire}
Cw_hs2      hs2      vss {cwire}
Cw_ra3      ra3      vss {cwire}
Cw_cn3      cn3      vss {cwire}
Cw_ran3     ran3     vss {cwire}
Cw_eq3      eq3      vss {cwire}
Cw_d3       d3       vss {cwire}
Cw_hm3      hm3      vss {cwire}
Cw_hmb3     hmb3     vss {cwire}
Cw_hs3      hs3      vss {cwire}
Cw_ra4      ra4      vss {cwire}
Cw_cn4      cn4      vss {cwire}
Cw_ran4     ran4     vss {cwire}
Cw_eq4      eq4      vss {cwire}
Cw_d4       d4       vss {cwire}
Cw_hm4      hm4      vss {cwire}
Cw_hmb4     hmb4     vss {cwire}
Cw_hs4      hs4      vss {cwire}
Cw_ra5      ra5      vss {cwire}
Cw_cn5      cn5      vss {cwire}
Cw_ran5     ran5     vss {cwire}
Cw_eq5      eq5      vss {cwire}
Cw_d5       d5       vss {cwire}
Cw_hm5      hm5      vss {cwire}
Cw_hmb5     hmb5     vss {cwire}
Cw_hs5      hs5      vss {cwire}
Cw_ra6      ra6      vss {cwire}
Cw_cn6      cn6      vss {cwire}
Cw_ran6     ran6     vss {cwire}
Cw_eq6      eq6      vss {cwire}
Cw_d6       d6       vss {cwire}
Cw_hm6      hm6      vss {cwire}
Cw_hmb6     hmb6     vss {cwire}
Cw_hs6      hs6      vss {cwire}
Cw_sa1      sa1      vss {cwire}
Cw_sa2      sa2      vss {cwire}
Cw_sa3      sa3      vss {cwire}
Cw_na       na       vss {cwire}
Cw_sb1      sb1      vss {cwire}
Cw_sb2      sb2      vss {cwire}
Cw_nb       nb       vss {cwire}
Cw_sc1      sc1      vss {cwire}
Cw_sel      sel      vss {cwire}
Cw_selb     selb     vss {cwire}
Cw_sels     sels     vss {cwire}
.ends
