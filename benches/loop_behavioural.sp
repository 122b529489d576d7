Behavioural loop of the 6.4 GHz quadrature PLL

* Loop parameters
.param kvco=400e6 fcentre=6.4e9 vcentre=0.6 icp=150u
.param r1=9.5k c1=70p c2=0.8p r3=1.5k c3=1.4p
.param vstart=0.6 tstep=0.5n

* Reference, 0.5 ns after the divider's first edge at 0.08 ns
vref ref 0 pulse(0 1 {0.08n + tstep} 20p 20p 2.48n 5n)

* Oscillator and divider
aosc vctrl vco osc
.model osc d_osc(cntl_array=[0 1.2] freq_array=[{fcentre - kvco*vcentre} {fcentre + kvco*(1.2 - vcentre)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
adiv vco fb div32
.model div32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-13 fall_delay=1e-13)

* Phase-frequency detector
aref [ref] [refd] toedge
.model toedge adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-13 fall_delay=1e-13)
ahigh high pullup
.model pullup d_pullup
alow low pulldown
.model pulldown d_pulldown
aup high refd low reset up upb flop
adn high fb low reset dn dnb flop
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
areset [up dn] reset both
.model both d_and(rise_delay=100p fall_delay=100p)

* Charge pump and filter
atoanalog [up dn vco fb] [vup vdn vvco vfb] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
bpump 0 pump i = {icp}*(v(vup) - v(vdn))
rzero pump mid {r1}
czero mid 0 {c1}
cshunt pump 0 {c2}
rpole pump vctrl {r3}
cpole vctrl 0 {c3}

.ic v(vctrl)={vstart} v(pump)={vstart} v(mid)={vstart}
.tran 5p 1.5u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref) v(vfb) v(vvco) v(vctrl)
.endc
.end
