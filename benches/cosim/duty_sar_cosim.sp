* ----------------------------------------------------------------------------
* duty_sar_cosim.sp  duty SAR logic in Icarus through d_cosim
* ----------------------------------------------------------------------------
* The deck defines sar_vvp, the absolute path of the compiled duty_sar.vvp,
* as a string parameter in double quotes, and vdd as the supply parameter.
.subckt duty_sar_cosim vdd vss sarclk rst_n enable hold up dn lost c0 c1 c2 c3 c4 c5 c6 done
+ lost_seen

* inputs at half the supply
Ain [%vd(sarclk vss) %vd(rst_n vss) %vd(enable vss) %vd(hold vss) %vd(up vss) %vd(dn vss) %vd(lost vss)]
+   [d_sarclk d_rst_n d_enable d_hold d_up d_dn d_lost] sar_in

* logic
Asar [d_sarclk d_rst_n d_enable d_hold d_up d_dn d_lost]
+    [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_done d_lost_seen] sar_logic

* outputs at supply levels
Aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_done d_lost_seen]
+    [%vd(c0 vss) %vd(c1 vss) %vd(c2 vss) %vd(c3 vss) %vd(c4 vss) %vd(c5 vss) %vd(c6 vss) %vd(done vss) %vd(lost_seen vss)]
+    sar_out

* Every XSPICE delay defaults to 1 ns, so each is set here in ps.
.model sar_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sar_logic d_cosim    simulation="ivlng" sim_args=[{sar_vvp}] delay=1p
.model sar_out   dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
.ends
