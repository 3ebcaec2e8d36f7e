* ----------------------------------------------------------------------------
* duty_cmp.sp  clocked window comparator on the duty difference
* ----------------------------------------------------------------------------
* junctions: area nfin x 27 nm fin pitch x 34 nm diffusion, perimeter nfin x 27 nm + 68 nm, on both sides
.subckt duty_cmp vdd vss clk vdp vdn ib up dn

* common-mode sense
* The two resistors average vdp and vdn, so vcm is their common mode at any
* difference. They carry vdp - vdn across 8 MOhm: 12.5 nA at the 0.1 V
* window and 31 nA at the 0.25 V end of the trim, against about 0.53 uA a
* side for each % of duty from the pump (148 mV of vdp - vdn for each % in
* one SAR clock at tt with 115 fF a side), so 0.024% and 0.06% of duty.
Rs_p     vdp  vcm  {4meg*rspread}                    $ leak about 0.1 LSB at the trim's end, 0.04 LSB at the window
Rs_n     vdn  vcm  {4meg*rspread}                    $ same

* window string
* A copy of the pump's 10 uA runs down vhi - vm - vlo, so vhi and vlo sit
* I*R above and below vm, and the servo holds vm on vcm. Both pairs of each
* latch then sit at one common mode, and the threshold is vhi - vlo.
Nw_s1    vhi  ib   ws   vdd  pmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: stacked copy of the pump's diode
Nw_s2    ws   ib   vdd  vdd  pmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: stacked for output resistance
Rw_hi    vhi  vm   {5.4k*rspread}                    $ 9.3 uA x 5.4 kOhm: +50 mV, a window of 0.1 V, 1 LSB at 5.5 % duty a volt
Rw_lo    vm   vlo  {5.4k*rspread}                    $ same, -50 mV
Nw_snk   vlo  vg   vss  vss  nmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: 2.5 uA a fin, the servo mirror's density
Cr_hi    vhi  vss  {20f*cspread}                     $ as the least filter capacitance on vdp, so both pairs take a like kick
Cr_lo    vlo  vss  {20f*cspread}                     $ same

* servo
* A PMOS pair compares vm with vcm and drives the sink, and Cc splits the
* poles of its output and the string. A 20 mV common-mode step on vdp and
* vdn through 50 kOhm into 20 fF settles within 1 mV in 5 ns at tt, 3 ns at
* ff and 7 ns at ss, inside the half SAR clock of reset ahead of a decision.
Na_t     at   ib   vdd  vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: 10 uA tail
Na_1     vg   vcm  at   vdd  pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: subthreshold, leaves 0.21 V across the tail at ss and 0.28 V
Na_2     am   vm   at   vdd  pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: matches Na_1
Na_m1    am   am   vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: 2.5 uA a fin, the sink's density, so vm sits within 0.6 mV of vcm
Na_m2    vg   am   vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: matches Na_m1
Cc       vg   vlo  {100f*cspread}                    $ Miller: unity gain below the string's pole, about 1 mV of overshoot at ff

* clock
Nk_p     clkb clk  vdd  vdd  pmos_lvt  l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07   $ 6 fins: drives both tails and resets
Nk_n     clkb clk  vss  vss  nmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: same

* up latch
Nu_tail  ut   clkb vdd  vdd  pmos_lvt  l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ 8 fins: tail
Nu_in1   ua   vdn  ut   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: 6 mV offset sigma a device against a 0.1 V window
Nu_ref1  ua   vhi  ut   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: matches the input pair
Nu_in2   ub   vdp  ut   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: input pair
Nu_ref2  ub   vlo  ut   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: matches the input pair
Nu_xa    uoa  uob  ua   vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nu_xb    uob  uoa  ub   vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nu_na    uoa  uob  vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nu_nb    uob  uoa  vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nu_ra    ua   clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset
Nu_rb    ub   clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset
Nu_roa   uoa  clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset
Nu_rob   uob  clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset

* up hold
Nu_ia_p  usb  uoa  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nu_ia_n  usb  uoa  vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nu_ib_p  urb  uob  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nu_ib_n  urb  uob  vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nu_sa_p1 uq   usb  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_sa_p2 uq   uqb  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_sa_n1 uq   usb  usm  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_sa_n2 usm  uqb  vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_sb_p1 uqb  urb  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_sb_p2 uqb  uq   vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_sb_n1 uqb  urb  urm  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_sb_n2 urm  uq   vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nu_o_p   up   uqb  vdd  vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: drives the logic input
Nu_o_n   up   uqb  vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: same

* dn latch
Nd_tail  dt   clkb vdd  vdd  pmos_lvt  l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ 8 fins: tail
Nd_in1   da   vdp  dt   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: 6 mV offset sigma a device against a 0.1 V window
Nd_ref1  da   vhi  dt   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: matches the input pair
Nd_in2   db   vdn  dt   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: input pair
Nd_ref2  db   vlo  dt   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: matches the input pair
Nd_xa    doa  dob  da   vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nd_xb    dob  doa  db   vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nd_na    doa  dob  vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nd_nb    dob  doa  vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: regeneration
Nd_ra    da   clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset
Nd_rb    db   clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset
Nd_roa   doa  clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset
Nd_rob   dob  clkb vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum reset

* dn hold
Nd_ia_p  dsb  doa  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nd_ia_n  dsb  doa  vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nd_ib_p  drb  dob  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nd_ib_n  drb  dob  vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Nd_sa_p1 dq   dsb  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_sa_p2 dq   dqb  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_sa_n1 dq   dsb  dsm  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_sa_n2 dsm  dqb  vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_sb_p1 dqb  drb  vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_sb_p2 dqb  dq   vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_sb_n1 dqb  drb  drm  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_sb_n2 drm  dq   vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum nand
Nd_o_p   dn   dqb  vdd  vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: drives the logic input
Nd_o_n   dn   dqb  vss  vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: same

* wire loads
Cw_vcm   vcm  vss  {cwire}
Cw_vhi   vhi  vss  {cwire}
Cw_ws    ws   vss  {cwire}
Cw_vm    vm   vss  {cwire}
Cw_vlo   vlo  vss  {cwire}
Cw_vg    vg   vss  {cwire}
Cw_at    at   vss  {cwire}
Cw_am    am   vss  {cwire}
Cw_clkb  clkb vss  {cwire}
Cw_ut    ut   vss  {cwire}
Cw_ua    ua   vss  {cwire}
Cw_ub    ub   vss  {cwire}
Cw_uoa   uoa  vss  {cwire}
Cw_uob   uob  vss  {cwire}
Cw_usb   usb  vss  {cwire}
Cw_urb   urb  vss  {cwire}
Cw_usm   usm  vss  {cwire}
Cw_urm   urm  vss  {cwire}
Cw_uq    uq   vss  {cwire}
Cw_uqb   uqb  vss  {cwire}
Cw_up    up   vss  {cwire}
Cw_dt    dt   vss  {cwire}
Cw_da    da   vss  {cwire}
Cw_db    db   vss  {cwire}
Cw_doa   doa  vss  {cwire}
Cw_dob   dob  vss  {cwire}
Cw_dsb   dsb  vss  {cwire}
Cw_drb   drb  vss  {cwire}
Cw_dsm   dsm  vss  {cwire}
Cw_drm   drm  vss  {cwire}
Cw_dq    dq   vss  {cwire}
Cw_dqb   dqb  vss  {cwire}
Cw_dn    dn   vss  {cwire}
.ends
