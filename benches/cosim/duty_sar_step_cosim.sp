* ----------------------------------------------------------------------------
* duty_sar_step_cosim.sp  duty SAR override walk in Icarus through d_cosim
* ----------------------------------------------------------------------------
* The deck defines step_vvp, the absolute path of the compiled
* duty_sar_step.vvp, as a string parameter in double quotes. The clock ck is
* a digital node, so its edges set no analog breakpoints.
.subckt duty_sar_step_cosim vdd vss ck rst_n c0 c1 c2 c3 c4 c5 c6

* reset at half the supply
Ain  [%vd(rst_n vss)] [d_rst_n] step_in

* logic
Astep [ck d_rst_n] [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6] step_logic

* outputs at supply levels
Aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6]
+    [%vd(c0 vss) %vd(c1 vss) %vd(c2 vss) %vd(c3 vss) %vd(c4 vss) %vd(c5 vss) %vd(c6 vss)] step_out

* Every XSPICE delay defaults to 1 ns, so each is set here in ps.
.model step_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model step_logic d_cosim    simulation="ivlng" sim_args=[{step_vvp}] delay=1p
.model step_out   dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends
