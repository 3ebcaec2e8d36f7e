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
Nk3_n    ckrb  k2    vss   vss   nmos_lvt l=20n nfin=3  $ 3 fins: drives the next stage and 14 gates
Nk3_p    ckrb  k2    vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same
Nk4_n    ckr   ckrb  vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives 14 gates of 2 to 4 fins
Nk4_p    ckr   ckrb  vdcc  vdcc  pmos_lvt l=20n nfin=5  $ same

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
Nis0_n  r0    qs0   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nis0_p  r0    qs0   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs0     qs0   qmb0  {1g*rspread}

Ngm1_n  c1    ckrb  qm1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm1_p  c1    ckr   qm1   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim1_n  qmb1  qm1   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim1_p  qmb1  qm1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm1     qm1   c1    {1g*rspread}
Ngs1_n  qmb1  ckr   qs1   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs1_p  qmb1  ckrb  qs1   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis1_n  r1    qs1   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nis1_p  r1    qs1   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs1     qs1   qmb1  {1g*rspread}

Ngm2_n  c2    ckrb  qm2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm2_p  c2    ckr   qm2   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim2_n  qmb2  qm2   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim2_p  qmb2  qm2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm2     qm2   c2    {1g*rspread}
Ngs2_n  qmb2  ckr   qs2   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs2_p  qmb2  ckrb  qs2   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis2_n  r2    qs2   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nis2_p  r2    qs2   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs2     qs2   qmb2  {1g*rspread}

Ngm3_n  c3    ckrb  qm3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm3_p  c3    ckr   qm3   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim3_n  qmb3  qm3   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim3_p  qmb3  qm3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm3     qm3   c3    {1g*rspread}
Ngs3_n  qmb3  ckr   qs3   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs3_p  qmb3  ckrb  qs3   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis3_n  r3    qs3   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives its latch gates
Nis3_p  r3    qs3   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rs3     qs3   qmb3  {1g*rspread}

Ngm4_n  c4    ckrb  qm4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm4_p  c4    ckr   qm4   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim4_n  qmb4  qm4   vss   vss   nmos_lvt l=20n nfin=2  $ 2 fins: drives the slave gate
Nim4_p  qmb4  qm4   vdcc  vdcc  pmos_lvt l=20n nfin=2  $ same
Rm4     qm4   c4    {1g*rspread}
Ngs4_n  qmb4  ckr   qs4   vss   nmos_lvt l=20n nfin=2  $ 2 fins: slave gate
Ngs4_p  qmb4  ckrb  qs4   vdcc  pmos_lvt l=20n nfin=2  $ same
Nis4_n  r4    qs4   vss   vss   nmos_lvt l=20n nfin=3  $ 3 fins: drives its latch gates
Nis4_p  r4    qs4   vdcc  vdcc  pmos_lvt l=20n nfin=3  $ same
Rs4     qs4   qmb4  {1g*rspread}

Ngm5_n  c5    ckrb  qm5   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm5_p  c5    ckr   qm5   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim5_n  qmb5  qm5   vss   vss   nmos_lvt l=20n nfin=3  $ 3 fins: drives the slave gate
Nim5_p  qmb5  qm5   vdcc  vdcc  pmos_lvt l=20n nfin=3  $ same
Rm5     qm5   c5    {1g*rspread}
Ngs5_n  qmb5  ckr   qs5   vss   nmos_lvt l=20n nfin=3  $ 3 fins: slave gate
Ngs5_p  qmb5  ckrb  qs5   vdcc  pmos_lvt l=20n nfin=3  $ same
Nis5_n  r5    qs5   vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives its latch gates
Nis5_p  r5    qs5   vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same
Rs5     qs5   qmb5  {1g*rspread}

Ngm6_n  c6    ckrb  qm6   vss   nmos_lvt l=20n nfin=2  $ 2 fins: master gate
Ngm6_p  c6    ckr   qm6   vdcc  pmos_lvt l=20n nfin=2  $ same
Nim6_n  qmb6  qm6   vss   vss   nmos_lvt l=20n nfin=4  $ 4 fins: drives the slave gate
Nim6_p  qmb6  qm6   vdcc  vdcc  pmos_lvt l=20n nfin=4  $ same
Rm6     qm6   c6    {1g*rspread}
Ngs6_n  qmb6  ckr   qs6   vss   nmos_lvt l=20n nfin=4  $ 4 fins: slave gate
Ngs6_p  qmb6  ckrb  qs6   vdcc  pmos_lvt l=20n nfin=4  $ same
Nis6_n  r6    qs6   vss   vss   nmos_lvt l=20n nfin=8  $ 8 fins: drives its latch gates
Nis6_p  r6    qs6   vdcc  vdcc  pmos_lvt l=20n nfin=8  $ same
Rs6     qs6   qmb6  {1g*rspread}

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
* would draw it. An open cell still loads the ramp through its net's wire, and with
* one wire a net the carries into the segment bits lost two wire loads and stepped
* short, so every cell now loses the same share of its capacitor.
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
.ends
