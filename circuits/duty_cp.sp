* ----------------------------------------------------------------------------
* duty_cp.sp  differential duty charge pump with common-mode feedback
* ----------------------------------------------------------------------------
* junctions: area nfin x 27 nm fin pitch x 34 nm diffusion, perimeter nfin x 27 nm + 68 nm, on both sides
.subckt duty_cp vdd vss out outb ib en vdp vdn

* bias and cascode references
Nb_ib    ib   ib   vdd  vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: diode for the 10 uA input
Nb_cn    vcn  ib   vdd  vdd  pmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: 10 uA copy into the NMOS reference
Rb_cn    vcn  vbn  {15k*rspread}
Nb_dn    vbn  vbn  vss  vss  nmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: 2.5 uA a fin, as the sink and its cascodes
Nb_cp    vcp  vbn  vss  vss  nmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: 10 uA into the PMOS reference
Rb_cp    vbp  vcp  {20k*rspread}
Nb_dp    vbp  vbp  vdd  vdd  pmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: 2.5 uA a fin, as the source and its cascodes

* common-mode reference
Rr_top   vdd  vref {480k*rspread}
Rr_bot   vref vss  {360k*rspread}
Cr       vref vss  {50f*cspread}

* enable
Ne_p     enb  en   vdd  vdd  pmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum
Ne_n     enb  en   vss  vss  nmos_lvt  l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08   $ minimum

* source half
Np_en    pe   enb  vdd  vdd  pmos_lvt  l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07  $ 20 fins: a few mV at 45 uA
Np_src   sp   vbp  pe   vdd  pmos_lvt  l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07  $ 18 fins: 45 uA, puts the common mode near vref at tt
Np_swp   cpp  out  sp   vdd  pmos_lvt  l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07   $ 6 fins: on while out is low, charges xp
Np_swn   cnp  outb sp   vdd  pmos_lvt  l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07   $ 6 fins: on while outb is low, charges xn
Np_cap   xp   vcp  cpp  vdd  pmos_lvt  l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ 32 fins: low Vsg leaves the source its headroom at ss
Np_can   xn   vcp  cnp  vdd  pmos_lvt  l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07  $ 32 fins: same

* sink half
Nn_en    ne   en   vss  vss  nmos_lvt  l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07  $ 24 fins: a few mV at 60 uA
Nn_src   sn   vbn  ne   vss  nmos_lvt  l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07  $ 24 fins: 60 uA, half the feedback tail over the source
Nn_swp   cpn  out  sn   vss  nmos_lvt  l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07   $ 6 fins: on while out is high, discharges xp
Nn_swn   cnn  outb sn   vss  nmos_lvt  l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07   $ 6 fins: on while outb is high, discharges xn
Nn_cap   xp   vcn  cpn  vss  nmos_lvt  l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07  $ 20 fins: cascode at the sink density
Nn_can   xn   vcn  cnn  vss  nmos_lvt  l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07  $ 20 fins: same

* common-mode sense
* Resistors average xp and xn, so the sensed level stays the common mode at
* any difference. Two PMOS gates on xp and xn add a current that rises with
* the square of the difference and lift the common mode with it.
Rs_p     xp   vcs  {2meg*rspread}                    $ leak worth under 0.1% of duty across the trim range
Rs_n     xn   vcs  {2meg*rspread}                    $ same
Cs_p     xp   vcs  {5f*cspread}                      $ carries the sense above 16 MHz
Cs_n     xn   vcs  {5f*cspread}                      $ same

* common-mode feedback
* The sensing device returns its current into the sink node below the
* steering switches, so it is steered with the pump current and adds no
* differential leak.
Nc_en    ce   enb  vdd  vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: a few mV at 40 uA
Nc_tail  ct   vbp  ce   vdd  pmos_lvt  l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07  $ 16 fins: 40 uA
Nc_s     sn   vcs  ct   vdd  pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ 8 fins: sensing side, leaves 0.19 V across the tail at ss
Nc_ref   vss  vrg  ct   vdd  pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07   $ 8 fins: matches the sensing side
Rr_g     vref vrg  {1meg*rspread}                    $ equals the sense resistors in parallel, so both gates see the same leakage drop

* reset to the common mode
Nr_x     xp   enb  xn   vss  nmos_lvt  l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07   $ 4 fins: shorts the pump nodes together
Nr_p     xp   enb  vref vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: common mode only
Nr_n     xn   enb  vref vss  nmos_lvt  l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07   $ 2 fins: same

* integrator and ripple filter
* The fast path settles in under 6 ns at 4.5 GHz with 80 fF a side in all;
* three equal sections take the 4.5 GHz ripple down about 30 times and lag
* 13 degrees at 60 MHz. vdp and vdn keep 20 fF behind 12k.
C1_p     xp   vss  {20f*cspread}                     $ integrator
C1_n     xn   vss  {20f*cspread}                     $ same
R2_p     xp   fp   {12k*rspread}                     $ 0.24 ns a section
R2_n     xn   fn   {12k*rspread}                     $ same
C2_p     fp   vss  {20f*cspread}                     $ same
C2_n     fn   vss  {20f*cspread}                     $ same
R3_p     fp   gp   {12k*rspread}                     $ same
R3_n     fn   gn   {12k*rspread}                     $ same
C3_p     gp   vss  {20f*cspread}                     $ same
C3_n     gn   vss  {20f*cspread}                     $ same
R4_p     gp   vdp  {12k*rspread}                     $ same
R4_n     gn   vdn  {12k*rspread}                     $ same
C4_p     vdp  vss  {20f*cspread}                     $ holds the trim gates and the comparator's input pair
C4_n     vdn  vss  {20f*cspread}                     $ same

* wire loads
Cw_vcn   vcn  vss  {cwire}
Cw_vbn   vbn  vss  {cwire}
Cw_vcp   vcp  vss  {cwire}
Cw_vbp   vbp  vss  {cwire}
Cw_vref  vref vss  {cwire}
Cw_enb   enb  vss  {cwire}
Cw_pe    pe   vss  {cwire}
Cw_sp    sp   vss  {cwire}
Cw_cpp   cpp  vss  {cwire}
Cw_cnp   cnp  vss  {cwire}
Cw_ne    ne   vss  {cwire}
Cw_sn    sn   vss  {cwire}
Cw_cpn   cpn  vss  {cwire}
Cw_cnn   cnn  vss  {cwire}
Cw_ce    ce   vss  {cwire}
Cw_ct    ct   vss  {cwire}
Cw_xp    xp   vss  {cwire}
Cw_xn    xn   vss  {cwire}
Cw_vcs   vcs  vss  {cwire}
Cw_vrg   vrg  vss  {cwire}
Cw_fp    fp   vss  {cwire}
Cw_fn    fn   vss  {cwire}
Cw_gp    gp   vss  {cwire}
Cw_gn    gn   vss  {cwire}
Cw_vdp   vdp  vss  {cwire}
Cw_vdn   vdn  vss  {cwire}
.ends
