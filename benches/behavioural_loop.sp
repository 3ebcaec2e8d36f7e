* behavioural_loop.sp  loop closed on behavioural blocks
* ----------------------------------------------------------------------------
* Development deck, never signed off. The oscillator, divider, detector and
* pump are XSPICE and controlled sources around the real loop filter.
* ----------------------------------------------------------------------------
.param vdd=0.7 rspread=1 cspread=1 cwire=0.15f
.param ndiv=16 kvco=20.3e9 f0=4e9 v0=0.388 icp=60.8u perr=100p fb0=128.5p
.include ../../circuits/lf.sp

* reference and its phase step
vref refa 0 pulse(0 0.7 {fb0-perr} 10p 10p 1.99n 4n)
aref [refa] [ref] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)

* oscillator and divider
aosc vctrl ckvco vco
.model vco d_osc(cntl_array=[{v0-0.15} {v0+0.15}] freq_array=[{f0-0.15*kvco} {f0+0.15*kvco}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)
adiv ckvco fb div
.model div d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=1p fall_delay=1p)

* detector
aup one ref nil rst up upb ff
adn one fb nil rst dn dnb ff
.model ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
aone one pull1
.model pull1 d_pullup(load=1e-12)
anil nil pull0
.model pull0 d_pulldown(load=1e-12)
arst [up dn] rst andr
.model andr d_and(rise_delay=30p fall_delay=1p)

* pump and filter
aup2 [up dn ref fb] [vup vdn vrefd vfbd] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)
gcp 0 vctrl cur={icp*(v(vup)-v(vdn))}
xlf vctrl vc1 0 lf
.ic v(vctrl)={v0} v(vc1)={v0}

.tran 2p 600n uic
.control
run
wrdata behavioural_loop.txt v(vctrl) v(vrefd) v(vfbd)
.endc
.end
