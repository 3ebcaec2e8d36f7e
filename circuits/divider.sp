* ----------------------------------------------------------------------------
* divider.sp  feedback divider, prescaler and counters
* ----------------------------------------------------------------------------
.subckt divider vdd vss ck p0 p1 p2 s0 s1 start fbclk
Xprescaler vdd vss ck mc pck prescaler
Xpscnt     vdd vss pck p0 p1 p2 s0 s1 start mc fbclk pscnt
.ends
