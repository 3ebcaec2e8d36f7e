* ----------------------------------------------------------------------------
* duty_amp.sp  two-stage differential duty amplifier with trim pair
* ----------------------------------------------------------------------------
* junctions: area nfin x 27 nm fin pitch x 34 nm diffusion, perimeter nfin x 27 nm + 68 nm, on both sides
.subckt duty_amp vdcc vss clk clkb vdp vdn ib outp outn

* bias mirror
Nbias_d  ib   ib   vdcc vdcc pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: diode for the 10 uA input
Nbias_c  nb   ib   vdcc vdcc pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: 10 uA copy
Nbias_n  nb   nb   vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: reference for the tails

* stage 1 pair
N1_p     a1n  clk  t1   vss  nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ 32 fins: steers 270 uA at full input swing
N1_n     a1p  clkb t1   vss  nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ 32 fins: same
N1_t1    t1   nb   vss  vss  nmos_lvt  l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ 64 fins in two: 270 uA tail at 0.2 V drain
N1_t2    t1   nb   vss  vss  nmos_lvt  l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ second half of the tail
R1_p     vdcc a1p  {800*rspread}                      $ 0.22 V swing keeps stage 2 in saturation
R1_n     vdcc a1n  {800*rspread}                      $ same
C1_p     a1p  vss  {7f*cspread}                       $ edge time constant, sets the trim gain
C1_n     a1n  vss  {7f*cspread}                       $ same

* trim pair
Ntr_p    a1n  vdp  sp   vss  nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07  $ 24 fins: gm at the tail current; its drain charge kicks vdp and vdn
Ntr_n    a1p  vdn  sn   vss  nmos_slvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07  $ 24 fins: same
Rtr      sp   sn   {2k*rspread}                       $ 2k: about 22% duty per volt at out (tt, 4.5 GHz, mid code)
Ntr_tp   sp   nb   vss  vss  nmos_lvt  l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ 8 fins: 29 uA tail, sets the range: +-1.5% (ff) to +-12% (ss) duty at out
Ntr_tn   sn   nb   vss  vss  nmos_lvt  l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ 8 fins: 29 uA tail

* stage 2 pair
N2_p     outn a1p  t2   vss  nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ 32 fins: steers 180 uA on the stage 1 swing
N2_n     outp a1n  t2   vss  nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ 32 fins: same
N2_t     t2   nb   vss  vss  nmos_lvt  l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06  $ 48 fins: 180 uA tail
R2_p     vdcc outp {2k*rspread}                       $ 0.35 V swing into the level converter
R2_n     vdcc outn {2k*rspread}                       $ same

* wire loads
Cw_nb    nb   vss  {cwire}
Cw_t1    t1   vss  {cwire}
Cw_a1p   a1p  vss  {cwire}
Cw_a1n   a1n  vss  {cwire}
Cw_sp    sp   vss  {cwire}
Cw_sn    sn   vss  {cwire}
Cw_t2    t2   vss  {cwire}
Cw_outp  outp vss  {cwire}
Cw_outn  outn vss  {cwire}
.ends
