* ----------------------------------------------------------------------------
* pll_top.sp  clock PLL with duty-cycle corrector, leaves only
* ----------------------------------------------------------------------------
.subckt pll_top vdd vss ref out outb
+ bias_en reg_en pump_en dcc_en start psel0 psel1
+ b0 b1 b2 b3 icp0 icp1 icp2 icp3 p0 p1 p2 s0 s1
+ c0 c1 c2 c3 c4 c5 c6
+ fbclk sarclk phase_ok cmp_up cmp_dn dcc_lost vctrl

* bias
xbias vdd vss bias_en ib_cp ib_reg ib_regdcc ib_preset ib_amp ib_edge ib_dcp
+ vlo vmid vhi vref_dcc bias

* detector, pump and filter
xpfd   vdd vss ref fbclk up upb dn dnb pfd
xlock  vdd vss up dn ref phase_ok lock_win
xcp    vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 pump_en vctrl cp
xlf    vctrl vc1 vss lf
xpre   vdd vss ib_preset vlo vmid vhi psel0 psel1 vc1 preset

* regulated ring
xreg   vdd vss vctrl ib_reg reg_en vreg reg
xring  vreg vss b0 b1 b2 b3 n1 n2 n3 ring
xtap   vdd vreg vss n1 n2 n3 ckdiv ckdcc ring_tap

* feedback divider
xdiv   vdd vss ckdiv p0 p1 p2 s0 s1 start fbclk divider

* duty-cycle corrector
xregd  vdd vss vref_dcc ib_regdcc dcc_en vdcc reg_dcc
xdcc   vdd vdcc vss ckdcc ib_amp ib_edge ib_dcp dcc_en
+ c0 c1 c2 c3 c4 c5 c6 sarclk cmp_up cmp_dn out outb dcc_lost dcc
.ends pll_top
