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
Nm1a     s1a  ib   vdcc vdcc pmos_lvt l=20n nfin=768  $ 96 times the diode: 0.77 mA ramp current
Nm1b     s1b  ib   s1a  vdcc pmos_lvt l=20n nfin=768  $ same
Nc1      s1   z1   s1b  vdcc pmos_lvt l=20n nfin=96   $ stops the ramp just past the trip
Ns1      x1   a2   s1   vdcc pmos_lvt l=20n nfin=96   $ starts the ramp with little drop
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
Nm2a     s2a  ib   vdcc vdcc pmos_lvt l=20n nfin=768  $ 96 times the diode: 0.77 mA ramp current
Nm2b     s2b  ib   s2a  vdcc pmos_lvt l=20n nfin=768  $ same
Nc2      s2   z2   s2b  vdcc pmos_lvt l=20n nfin=96   $ stops the ramp just past the trip
Ns2      x2   z1   s2   vdcc pmos_lvt l=20n nfin=96   $ starts the ramp with little drop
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

* code latches
* Each stage takes a new code only while its ramp node is held in reset, so skewed code
* bits never reach a ramp in flight and the open cells always leave with their node at 0.
* The 1 GOhm bleeders only give the held nodes a DC value for the operating point.
Ncb0_n   cb0   c0   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb0_p   cb0   c0   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb1_n   cb1   c1   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb1_p   cb1   c1   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb2_n   cb2   c2   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb2_p   cb2   c2   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb3_n   cb3   c3   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb3_p   cb3   c3   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb4_n   cb4   c4   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb4_p   cb4   c4   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb5_n   cb5   c5   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb5_p   cb5   c5   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Ncb6_n   cb6   c6   vss  vss  nmos_lvt l=20n nfin=2     $ 2 fins: static control
Ncb6_p   cb6   c6   vdcc vdcc pmos_lvt l=20n nfin=2     $ same
Nl1_0_n1 on1_0 a2   l1_0n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl1_0_n2 l1_0n cb0  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_0_p1 on1_0 a1   l1_0p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_0_p2 l1_0p cb0  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_0    on1_0 c0  {1g*rspread}
Nl1_1_n1 on1_1 a2   l1_1n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl1_1_n2 l1_1n cb1  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_1_p1 on1_1 a1   l1_1p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_1_p2 l1_1p cb1  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_1    on1_1 c1  {1g*rspread}
Nl1_2_n1 on1_2 a2   l1_2n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl1_2_n2 l1_2n cb2  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_2_p1 on1_2 a1   l1_2p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_2_p2 l1_2p cb2  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_2    on1_2 c2  {1g*rspread}
Nl1_3_n1 on1_3 a2   l1_3n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl1_3_n2 l1_3n cb3  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl1_3_p1 on1_3 a1   l1_3p vdcc pmos_lvt l=20n nfin=2    $ same
Nl1_3_p2 l1_3p cb3  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl1_3    on1_3 c3  {1g*rspread}
Nl1_4_n1 on1_4 a2   l1_4n vss  nmos_lvt l=20n nfin=4    $ 4 fins: settles its switch gates within the reset phase
Nl1_4_n2 l1_4n cb4  vss  vss  nmos_lvt l=20n nfin=4    $ same
Nl1_4_p1 on1_4 a1   l1_4p vdcc pmos_lvt l=20n nfin=4    $ same
Nl1_4_p2 l1_4p cb4  vdcc vdcc pmos_lvt l=20n nfin=4    $ same
Rl1_4    on1_4 c4  {1g*rspread}
Nl1_5_n1 on1_5 a2   l1_5n vss  nmos_lvt l=20n nfin=8    $ 8 fins: settles its switch gates within the reset phase
Nl1_5_n2 l1_5n cb5  vss  vss  nmos_lvt l=20n nfin=8    $ same
Nl1_5_p1 on1_5 a1   l1_5p vdcc pmos_lvt l=20n nfin=8    $ same
Nl1_5_p2 l1_5p cb5  vdcc vdcc pmos_lvt l=20n nfin=8    $ same
Rl1_5    on1_5 c5  {1g*rspread}
Nl1_6_n1 on1_6 a2   l1_6n vss  nmos_lvt l=20n nfin=16   $ 16 fins: settles its switch gates within the reset phase
Nl1_6_n2 l1_6n cb6  vss  vss  nmos_lvt l=20n nfin=16   $ same
Nl1_6_p1 on1_6 a1   l1_6p vdcc pmos_lvt l=20n nfin=16   $ same
Nl1_6_p2 l1_6p cb6  vdcc vdcc pmos_lvt l=20n nfin=16   $ same
Rl1_6    on1_6 c6  {1g*rspread}
Nl2_0_n1 on2_0 z1   l2_0n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl2_0_n2 l2_0n c0  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_0_p1 on2_0 y1   l2_0p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_0_p2 l2_0p c0  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_0    on2_0 cb0  {1g*rspread}
Nl2_1_n1 on2_1 z1   l2_1n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl2_1_n2 l2_1n c1  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_1_p1 on2_1 y1   l2_1p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_1_p2 l2_1p c1  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_1    on2_1 cb1  {1g*rspread}
Nl2_2_n1 on2_2 z1   l2_2n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl2_2_n2 l2_2n c2  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_2_p1 on2_2 y1   l2_2p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_2_p2 l2_2p c2  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_2    on2_2 cb2  {1g*rspread}
Nl2_3_n1 on2_3 z1   l2_3n vss  nmos_lvt l=20n nfin=2    $ 2 fins: settles its switch gates within the reset phase
Nl2_3_n2 l2_3n c3  vss  vss  nmos_lvt l=20n nfin=2    $ same
Nl2_3_p1 on2_3 y1   l2_3p vdcc pmos_lvt l=20n nfin=2    $ same
Nl2_3_p2 l2_3p c3  vdcc vdcc pmos_lvt l=20n nfin=2    $ same
Rl2_3    on2_3 cb3  {1g*rspread}
Nl2_4_n1 on2_4 z1   l2_4n vss  nmos_lvt l=20n nfin=4    $ 4 fins: settles its switch gates within the reset phase
Nl2_4_n2 l2_4n c4  vss  vss  nmos_lvt l=20n nfin=4    $ same
Nl2_4_p1 on2_4 y1   l2_4p vdcc pmos_lvt l=20n nfin=4    $ same
Nl2_4_p2 l2_4p c4  vdcc vdcc pmos_lvt l=20n nfin=4    $ same
Rl2_4    on2_4 cb4  {1g*rspread}
Nl2_5_n1 on2_5 z1   l2_5n vss  nmos_lvt l=20n nfin=8    $ 8 fins: settles its switch gates within the reset phase
Nl2_5_n2 l2_5n c5  vss  vss  nmos_lvt l=20n nfin=8    $ same
Nl2_5_p1 on2_5 y1   l2_5p vdcc pmos_lvt l=20n nfin=8    $ same
Nl2_5_p2 l2_5p c5  vdcc vdcc pmos_lvt l=20n nfin=8    $ same
Rl2_5    on2_5 cb5  {1g*rspread}
Nl2_6_n1 on2_6 z1   l2_6n vss  nmos_lvt l=20n nfin=16   $ 16 fins: settles its switch gates within the reset phase
Nl2_6_n2 l2_6n c6  vss  vss  nmos_lvt l=20n nfin=16   $ same
Nl2_6_p1 on2_6 y1   l2_6p vdcc pmos_lvt l=20n nfin=16   $ same
Nl2_6_p2 l2_6p c6  vdcc vdcc pmos_lvt l=20n nfin=16   $ same
Rl2_6    on2_6 cb6  {1g*rspread}

* wire loads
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
Cw_out      out      vss {cwire}
Cw_m1_0     m1_0     vss {cwire}
Cw_m1_1     m1_1     vss {cwire}
Cw_m1_2     m1_2     vss {cwire}
Cw_m1_3_0   m1_3_0   vss {cwire}
Cw_m1_4_0   m1_4_0   vss {cwire}
Cw_m1_4_1   m1_4_1   vss {cwire}
Cw_m1_5_0   m1_5_0   vss {cwire}
Cw_m1_5_1   m1_5_1   vss {cwire}
Cw_m1_5_2   m1_5_2   vss {cwire}
Cw_m1_5_3   m1_5_3   vss {cwire}
Cw_m1_6_0   m1_6_0   vss {cwire}
Cw_m1_6_1   m1_6_1   vss {cwire}
Cw_m1_6_2   m1_6_2   vss {cwire}
Cw_m1_6_3   m1_6_3   vss {cwire}
Cw_m1_6_4   m1_6_4   vss {cwire}
Cw_m1_6_5   m1_6_5   vss {cwire}
Cw_m1_6_6   m1_6_6   vss {cwire}
Cw_m1_6_7   m1_6_7   vss {cwire}
Cw_m2_0     m2_0     vss {cwire}
Cw_m2_1     m2_1     vss {cwire}
Cw_m2_2     m2_2     vss {cwire}
Cw_m2_3_0   m2_3_0   vss {cwire}
Cw_m2_4_0   m2_4_0   vss {cwire}
Cw_m2_4_1   m2_4_1   vss {cwire}
Cw_m2_5_0   m2_5_0   vss {cwire}
Cw_m2_5_1   m2_5_1   vss {cwire}
Cw_m2_5_2   m2_5_2   vss {cwire}
Cw_m2_5_3   m2_5_3   vss {cwire}
Cw_m2_6_0   m2_6_0   vss {cwire}
Cw_m2_6_1   m2_6_1   vss {cwire}
Cw_m2_6_2   m2_6_2   vss {cwire}
Cw_m2_6_3   m2_6_3   vss {cwire}
Cw_m2_6_4   m2_6_4   vss {cwire}
Cw_m2_6_5   m2_6_5   vss {cwire}
Cw_m2_6_6   m2_6_6   vss {cwire}
Cw_m2_6_7   m2_6_7   vss {cwire}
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
.ends
