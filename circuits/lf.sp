* lf.sp
.subckt lf vctrl vc1 vss
R1 vctrl vc1 {1.2k*rspread}
C1 vc1 vss {54p*cspread}
C2 vctrl vss {0.9p*cspread}
Cw1 vctrl vss {cwire}
.ends
