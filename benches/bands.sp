Quadrature VCO tuning bands at both ends of the matched window

* supplies, control at 0.35 V (vsel=0) or vdd - 0.35 V (vsel=1)
.param code=0 vsel=0 step_only=0
vdd vdd 0 {vdd}
vctrl vctrl 0 {0.35 + vsel*(vdd - 0.7)}

* band code
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}

* CML tail bias from the bias cell
xbias vdd 0 vbn_cml vbp vbn vmid bias

* oscillator with its loop loads
.include ../spice/qvco.spice
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml

* divider's next stage, as the 14 fF gate load of div16_tspc's converter, on both dividers
xdiv_load_p 0 div_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xdiv_load_n 0 div_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1

* start kick, Q a quarter cycle after I
iki osc_i_n osc_i_p pulse(0 2m 0 5p 5p 10p 1)
ikq osc_q_n osc_q_p pulse(0 2m 40p 5p 5p 10p 1)

* step_only=1 runs the ends of codes 7 and 8 alone, the step of the top bit
.csparam step_only={step_only}
.save v(osc_i_p) v(osc_i_n) v(vctrl)
.control
set wr_singlescale
set wr_vecnames
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set centre = 1
if step_only = 1
  set codes = ( 7 8 )
  set centre = 0
end

* both ends of every band
foreach code $codes
  foreach vsel 0 1
    alterparam code = $code
    alterparam vsel = $vsel
    reset
    tran 3p 3.8n 2.4n 3p
    let osc_i = v(osc_i_p) - v(osc_i_n)
    let vctrl_level = v(vctrl)
    wrdata bands_{$code}_{$vsel}.txt osc_i vctrl_level
    destroy all
  end
end

* Kvco inside the window of the centre codes
if $centre = 1
  foreach code 7 8
    foreach vsel 0.25 0.5 0.75
      alterparam code = $code
      alterparam vsel = $vsel
      reset
      tran 3p 3.8n 2.4n 3p
      let osc_i = v(osc_i_p) - v(osc_i_n)
      let vctrl_level = v(vctrl)
      wrdata bands_{$code}_{$vsel}.txt osc_i vctrl_level
      destroy all
    end
  end
end
echo "band runs done"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
