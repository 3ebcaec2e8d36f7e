* ----------------------------------------------------------------------------
* reg.sp  ring supply regulator, OTA and PMOS pass device
* ----------------------------------------------------------------------------
.subckt reg vdd vss vctrl ib en vreg

* bias from ib
NPb    ib   ib    vdd  vdd pmos_lvt  l=20n nfin=2    $ 10 uA reference diode
NPm    m1   ib    vdd  vdd pmos_lvt  l=20n nfin=40   $ 200 uA, twenty times the reference
Nen    m1   en    m2   vss nmos_lvt  l=20n nfin=16   $ cuts the OTA bias when en is low
Nd     m2   m2    vss  vss nmos_lvt  l=20n nfin=16   $ tail mirror diode
Nt     tail m2    vss  vss nmos_lvt  l=20n nfin=16   $ 200 uA tail

* The capacitor holds the mirror gate to vdd, so supply ripple does not
* reach the tail current.
Cib    ib   vdd   {100f*cspread}

* floor reference
NPf    fa   ib    vdd  vdd pmos_lvt  l=20n nfin=1    $ 5 uA, half the reference
Nfe    fa   en    vfl  vss nmos_lvt  l=20n nfin=2    $ cuts the floor current when en is low
Nfl    vfl  vfl   vss  vss nmos_slvt l=20n nfin=10   $ 0.5 uA a fin: vfl follows the ring's threshold
Cfl    vfl  vss   {50f*cspread}

* OTA, vreg on the non-inverting side
* Ni3 in parallel with Ni2 makes the OTA follow the higher of vctrl and vfl,
* so a pump that pulls vctrl to 0 V leaves the ring running near 0.18 V.
Ni1    d1   vreg  tail vss nmos_slvt l=20n nfin=48   $ SLVT pair keeps the tail alive at vctrl = 0.25 V
Ni2    gate vctrl tail vss nmos_slvt l=20n nfin=48   $ SLVT pair keeps the tail alive at vctrl = 0.25 V
Ni3    gate vfl   tail vss nmos_slvt l=20n nfin=48   $ matches Ni2, so vreg settles at vfl when vctrl is low
NPl1   d1   d1    vdd  vdd pmos_lvt  l=20n nfin=16   $ mirror load, 100 uA a side
NPl2   gate d1    vdd  vdd pmos_lvt  l=20n nfin=16   $ mirror load, 100 uA a side

* pass device and decoupling
NPpass vreg gate  vdd  vdd pmos_slvt l=20n nfin=256  $ 2 mA at 0.17 V drop with the gate held above the tail
Cdec   vreg vss   {20p*cspread}

* disable
NPen   gate en    vdd  vdd pmos_lvt  l=20n nfin=4    $ holds the pass device off when en is low
NPinv  enb  en    vdd  vdd pmos_lvt  l=20n nfin=1    $ enable inverter
Ninv   enb  en    vss  vss nmos_lvt  l=20n nfin=1    $ enable inverter
Ndis   vreg enb   vss  vss nmos_lvt  l=20n nfin=8    $ discharges vreg when en is low

* wire loads
Cw_m1   m1   vss {cwire}
Cw_m2   m2   vss {cwire}
Cw_tail tail vss {cwire}
Cw_d1   d1   vss {cwire}
Cw_gate gate vss {cwire}
Cw_enb  enb  vss {cwire}
Cw_vreg vreg vss {cwire}
Cw_ib   ib   vss {cwire}
Cw_fa   fa   vss {cwire}
Cw_vfl  vfl  vss {cwire}
.ends reg
