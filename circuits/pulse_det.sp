* ----------------------------------------------------------------------------
* pulse_det.sp  lost-pulse detector of the corrector's output
* ----------------------------------------------------------------------------
* junctions: area nfin x 27 nm fin pitch x 34 nm diffusion, perimeter nfin x 27 nm + 68 nm, on both sides
* Samplers on the rising and on the falling ck edge each mark a ck period with no rising
* edge of out. An out edge near one sampler's edge can empty only that one's periods; a
* lost edge empties a period of each within half a period, and their overlap sets lost.
.subckt pulse_det vdd vss ck out sarclk lost

* ck taps for the sampler clocks and their clear pulses
Nc1n    c1    ck     vss   vss  nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2 fins: clocks the rising sampler and the next tap
Nc1p    c1    ck     vdd   vdd  pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ same
Nc2n    c2    c1     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Nc2p    c2    c1     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nc3n    c3    c2     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Nc3p    c3    c2     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nc4n    c4    c3     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Nc4p    c4    c3     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nc5n    c5    c4     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Nc5p    c5    c4     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nc6n    c6    c5     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Nc6p    c6    c5     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same

* out taps: out high and o3 high for three gate delays after each rising edge of out
No1n    o1    out    vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: light load on out
No1p    o1    out    vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
No2n    o2    o1     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
No2p    o2    o1     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
No3n    o3    o2     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
No3p    o3    o2     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same

* rising sampler: sr is high while no out edge has come since the last clear
Nsr1    sr    o3     nr    vss  nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2 fins: discharges sr within the out pulse at ss
Nsr2    nr    out    vss   vss  nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ same
Ncr1    pr    c6     vdd   vdd  pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2 fins: clears sr between 3 and 6 tap delays after ck rises
Ncr2    sr    c3     pr    vdd  pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ same
Ntr1    xr    sr     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: latch stage, open while c1 is high
Ntr2    xr    c1     ar    vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntr3    ar    sr     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntr4    yr    c1     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: discharges yr while c1 is high
Ntr5    yr    c1     br    vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: takes the latch when c1 falls
Ntr6    br    xr     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntr7    hr    yr     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: hr high when the closed period held an out edge
Ntr8    hr    c1     dr    vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntr9    dr    yr     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same

* falling sampler: the same on the falling edge of ck
Nsf1    sf    o3     nf    vss  nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2 fins: discharges sf within the out pulse at ss
Nsf2    nf    out    vss   vss  nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ same
Ncf1    pf    c5     vdd   vdd  pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2 fins: clears sf between 2 and 5 tap delays after ck falls
Ncf2    sf    c2     pf    vdd  pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ same
Ntf1    xf    sf     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: latch stage, open while ck is high
Ntf2    xf    ck     af    vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntf3    af    sf     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntf4    yf    ck     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: discharges yf while ck is high
Ntf5    yf    ck     bf    vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: takes the latch when ck falls
Ntf6    bf    xf     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntf7    hf    yf     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: hf high when the closed period held an out edge
Ntf8    hf    ck     df    vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ntf9    df    yf     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same

* sticky flag: kk set while both samplers hold an empty period, cleared after sarclk falls
Nks1    ka    hr     vdd   vdd  pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ 4 fins: sets kk against the 1-fin keeper within the overlap
Nks2    kk    hf     ka    vdd  pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ same
Nkc1    kk    s3     kn    vss  nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ 4 fins: clears kk against the keeper within the pulse
Nkc2    kn    s6     vss   vss  nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ same
Nki_n   kb    kk     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: keeper
Nki_p   kb    kk     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nkf_n   kk    kb     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: keeper, weak against the set and clear stacks
Nkf_p   kk    kb     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same

* sarclk taps for the output flip-flop and the clear pulse
Ns1n    s1    sarclk vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: drives the flip-flop's gates and the next tap
Ns1p    s1    sarclk vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ns2n    s2    s1     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: same
Ns2p    s2    s1     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ns3n    s3    s2     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Ns3p    s3    s2     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ns4n    s4    s3     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Ns4p    s4    s3     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ns5n    s5    s4     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Ns5p    s5    s4     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Ns6n    s6    s5     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: delay tap
Ns6p    s6    s5     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same

* output flip-flop, takes kk as sarclk falls and holds it for a whole sarclk period
Nmg_n   kk    s2     m     vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: master gate, open while sarclk is high
Nmg_p   kk    s1     m     vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nmi_n   mb    m      vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: drives the slave gate and the keeper
Nmi_p   mb    m      vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nmf_p1  fmp   mb     vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: keeper, on only while the gate is off
Nmf_p2  m     s2     fmp   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nmf_n2  m     s1     fmn   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nmf_n1  fmn   mb     vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nsg_n   mb    s1     sl    vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: slave gate, open while sarclk is low
Nsg_p   mb    s2     sl    vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nsi_n   lost  sl     vss   vss  nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ 2 fins: drives the logic's input
Nsi_p   lost  sl     vdd   vdd  pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ same
Nsf_p1  fsp   lost   vdd   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ 1 fin: keeper, on only while the gate is off
Nsf_p2  sl    s1     fsp   vdd  pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nsf_n2  sl    s2     fsn   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same
Nsf_n1  fsn   lost   vss   vss  nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ same

* wire load
Cw_c1    c1    vss {cwire}
Cw_c2    c2    vss {cwire}
Cw_c3    c3    vss {cwire}
Cw_c4    c4    vss {cwire}
Cw_c5    c5    vss {cwire}
Cw_c6    c6    vss {cwire}
Cw_o1    o1    vss {cwire}
Cw_o2    o2    vss {cwire}
Cw_o3    o3    vss {cwire}
Cw_sr    sr    vss {cwire}
Cw_nr    nr    vss {cwire}
Cw_pr    pr    vss {cwire}
Cw_xr    xr    vss {cwire}
Cw_ar    ar    vss {cwire}
Cw_yr    yr    vss {cwire}
Cw_br    br    vss {cwire}
Cw_hr    hr    vss {cwire}
Cw_dr    dr    vss {cwire}
Cw_sf    sf    vss {cwire}
Cw_nf    nf    vss {cwire}
Cw_pf    pf    vss {cwire}
Cw_xf    xf    vss {cwire}
Cw_af    af    vss {cwire}
Cw_yf    yf    vss {cwire}
Cw_bf    bf    vss {cwire}
Cw_hf    hf    vss {cwire}
Cw_df    df    vss {cwire}
Cw_ka    ka    vss {cwire}
Cw_kk    kk    vss {cwire}
Cw_s3    s3    vss {cwire}
Cw_kn    kn    vss {cwire}
Cw_s6    s6    vss {cwire}
Cw_kb    kb    vss {cwire}
Cw_s1    s1    vss {cwire}
Cw_s2    s2    vss {cwire}
Cw_s4    s4    vss {cwire}
Cw_s5    s5    vss {cwire}
Cw_m     m     vss {cwire}
Cw_mb    mb    vss {cwire}
Cw_fmp   fmp   vss {cwire}
Cw_fmn   fmn   vss {cwire}
Cw_sl    sl    vss {cwire}
Cw_lost  lost  vss {cwire}
Cw_fsp   fsp   vss {cwire}
Cw_fsn   fsn   vss {cwire}
.ends
