Quadrature VCO start-up sense after a supply ramp

* supply ramp, control at mid-supply
.param code=0 sense=0
vdd vdd 0 pwl(0 0 1n {vdd})
vctrl vctrl 0 pwl(0 0 1n {vdd/2})

* band code
vb3 band3 0 pwl(0 0 1n {vdd*(floor(code/8) - 2*floor(code/16))})
vb2 band2 0 pwl(0 0 1n {vdd*(floor(code/4) - 2*floor(code/8))})
vb1 band1 0 pwl(0 0 1n {vdd*(floor(code/2) - 2*floor(code/4))})
vb0 band0 0 pwl(0 0 1n {vdd*(code - 2*floor(code/2))})

* CML tail bias from the bias cell
xbias vdd 0 vbn_cml vbp vbn vmid bias

* oscillator with its loop loads
.include ../spice/qvco.spice
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1

* kick as the ramp ends: sense 0 puts Q a quarter cycle after I, sense 1 before it
iki osc_i_n osc_i_p pulse(0 2m {1.1n + sense*40p} 5p 5p 10p 1)
ikq osc_q_n osc_q_p pulse(0 2m {1.1n + (1 - sense)*40p} 5p 5p 10p 1)

.save v(i_p) v(i_n) v(q_p) v(q_n)
.control
set wr_singlescale
set wr_vecnames

* The lag is read from 6.5 to 9.9 ns. At slow-cold the right mode can take up to 10 ns to
* build up, so a run whose lag still moves by 0.1 deg between 6.5 and 8 ns, or that does not
* run by then, goes on to 16 ns and is read from 12.5 ns.
foreach code 0 7 15
  foreach sense 0 1
    alterparam code = $code
    alterparam sense = $sense
    reset
    stop when time > 10n
    tran 3p 16n 6n 3p

    * lag at the first I crossing after 6.5 ns and after 8 ns, -1 where a measure fails
    let lag_early = -1
    let lag_late = -1
    let i_rise_early = -1
    let i_next_early = -1
    let q_rise_early = -1
    let i_rise_late = -1
    let i_next_late = -1
    let q_rise_late = -1
    meas tran i_rise_early when v(i_p)=v(i_n) rise=1 td=6.5n
    meas tran i_next_early when v(i_p)=v(i_n) rise=2 td=6.5n
    meas tran q_rise_early when v(q_p)=v(q_n) rise=1 td=$&i_rise_early
    meas tran i_rise_late when v(i_p)=v(i_n) rise=1 td=8n
    meas tran i_next_late when v(i_p)=v(i_n) rise=2 td=8n
    meas tran q_rise_late when v(q_p)=v(q_n) rise=1 td=$&i_rise_late
    if i_rise_early > 0 and i_next_early > i_rise_early and q_rise_early > i_rise_early
      let lag_early = 360*(q_rise_early - i_rise_early)/(i_next_early - i_rise_early)
    end
    if i_rise_late > 0 and i_next_late > i_rise_late and q_rise_late > i_rise_late
      let lag_late = 360*(q_rise_late - i_rise_late)/(i_next_late - i_rise_late)
    end
    set longer = 0
    if lag_early < 0 | lag_late < 0
      set longer = 1
    end
    if abs(lag_late - lag_early) > 0.1
      set longer = 1
    end
    if $longer = 1
      echo "start-up $code $sense: the lag still moves at 8 ns, run on to 16 ns"
      delete all
      resume
    end
    let i_diff = v(i_p) - v(i_n)
    let q_diff = v(q_p) - v(q_n)
    wrdata startup_{$code}_{$sense}.txt i_diff q_diff
    destroy all
  end
end
echo "start-up runs done"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
