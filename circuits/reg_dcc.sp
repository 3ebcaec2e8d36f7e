* ----------------------------------------------------------------------------
* reg_dcc.sp  corrector supply regulator on a fixed reference
* ----------------------------------------------------------------------------
.subckt reg_dcc vdd vss vref_dcc ib en vdcc

* enable inverter
Npinv enb  en    vdd  vdd pmos_lvt  l=20n nfin=1    $ logic only
Nninv enb  en    vss  vss nmos_lvt  l=20n nfin=1    $ logic only

* bias from ib
Npb   ib   ib    vdd  vdd pmos_lvt  l=20n nfin=2    $ 10 uA reference diode
Npm   m1   ib    vdd  vdd pmos_lvt  l=20n nfin=30   $ 150 uA, fifteen times the reference
Nnen  m1   en    m2   vss nmos_lvt  l=20n nfin=16   $ cuts the OTA bias when en is low
Nnd   m2   m2    vss  vss nmos_lvt  l=20n nfin=8    $ tail mirror diode
Nnt   tail m2    vss  vss nmos_lvt  l=20n nfin=16   $ 300 uA tail

* The capacitor holds the mirror gate to vdd, so supply ripple does not
* reach the tail current.
Cib   ib   vdd   {100f*cspread}

* OTA, vdcc on the diode side
Nni1  d1   vdcc  tail vss nmos_lvt  l=20n nfin=16   $ lvt pair leaves the tail low enough for gain
Nni2  gate vref_dcc tail vss nmos_lvt  l=20n nfin=16 $ matches Nni1
Npl1  d1   d1    vdd  vdd pmos_lvt  l=20n nfin=16   $ low-gain load keeps the gate pole high
Npl2  gate d1    vdd  vdd pmos_lvt  l=20n nfin=16   $ matches Npl1

* pass device and decoupling
Nppass vdcc gate vdd  vdd pmos_slvt l=20n nfin=512  $ 2.5 mA peak at 0.12 V drop at ss
Cdec  vdcc vss   {200p*cspread}                     $ sets the 100 MHz supply rejection

* disable
Npen  gate en    vdd  vdd pmos_lvt  l=20n nfin=4    $ holds the pass device off when en is low
Nndis vdcc enb   vss  vss nmos_lvt  l=20n nfin=8    $ discharges vdcc when en is low

* wire loads
Cw_enb  enb  vss {cwire}
Cw_ib   ib   vss {cwire}
Cw_m1   m1   vss {cwire}
Cw_m2   m2   vss {cwire}
Cw_tail tail vss {cwire}
Cw_d1   d1   vss {cwire}
Cw_gate gate vss {cwire}
Cw_vdcc vdcc vss {cwire}
.ends
