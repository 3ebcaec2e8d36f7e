* ----------------------------------------------------------------------------
* dcc.sp  mixed-mode duty-cycle corrector, leaves only
* ----------------------------------------------------------------------------
.subckt dcc vdd vdcc vss in ib_amp ib_edge ib_dcp en
+ c0 c1 c2 c3 c4 c5 c6 sarclk up dn out outb lost

* forward path
xsplit vdcc vss in clk clkb dcc_split
xamp   vdcc vss clk clkb vdp vdn ib_amp outp outn duty_amp
xconv  vdcc vss outp outn ckconv level_conv
xebias vdcc vss in ib_edge ibr edge_bias
xedge  vdcc vss ckconv c0 c1 c2 c3 c4 c5 c6 sarclk ibr ckedge edge_array
xbuf   vdd vdcc vss ckedge out outb outbuf

* analog trim and window comparator
xdcp   vdd vss out outb ib_dcp en vdp vdn duty_cp
xdcmp  vdd vss sarclk vdp vdn ib_dcp up dn duty_cmp

* SAR clock, taken ahead of the corrector
xdiv64 vdd vss in sarclk div64

* out's edges against the ring tap's over each SAR period
xdet   vdd vss in out sarclk lost pulse_det
.ends dcc
