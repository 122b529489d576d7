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

* Each run pauses at 5.5 ns and is read from 3.5 ns. A run whose lag moves by more than
* 0.1 deg between 3.5 and 4.5 ns, or whose buffers swing less than the 20 mV that the post
* needs, goes on to 10 ns and is read from 6.5 ns, and on the same test to 16 ns, read from
* 12.5 ns. At slow-cold, code 15 reaches 20 mV only between 12 and 15 ns.
foreach code 0 7 15
  foreach sense 0 1
    alterparam code = $code
    alterparam sense = $sense
    reset
    stop when time > 5.5n
    tran 3p 16n 3.5n 3p
    set from = 3.5n
    set check = 4.5n
    set pause = 5.5n
    foreach next 10n 16n

      * take the mean lag over four cycles from each check time, -1 where a measure fails
      let lag_early = -1
      let lag_late = -1
      foreach at $from $check
        let lag = -1
        let span = 0
        let fails = 0
        foreach k 1 2 3 4
          let i_rise = -1
          let q_rise = -1
          meas tran i_rise when v(i_p)=v(i_n) rise=$k td=$at
          if i_rise > 0
            meas tran q_rise when v(q_p)=v(q_n) rise=1 td=$&i_rise
          end
          if i_rise < 0 | q_rise < i_rise
            let fails = 1
          end
          let span = span + q_rise - i_rise
        end
        let i_first = -1
        let i_last = -1
        meas tran i_first when v(i_p)=v(i_n) rise=1 td=$at
        meas tran i_last when v(i_p)=v(i_n) rise=5 td=$at
        if fails = 0 and i_first > 0 and i_last > i_first
          let lag = 360*span/(i_last - i_first)
        end
        let lag_early = lag_late
        let lag_late = lag
      end

      * measure both buffers' swing, peak to peak, since the read starts
      let i_test = v(i_p) - v(i_n)
      let q_test = v(q_p) - v(q_n)
      let i_swing = -1
      let q_swing = -1
      meas tran i_swing pp i_test from=$from to=$pause
      meas tran q_swing pp q_test from=$from to=$pause

      * run on while the lag moves or the swing is small
      set longer = 0
      if lag_early < 0 | lag_late < 0
        set longer = 1
      end
      if abs(lag_late - lag_early) > 0.1
        set longer = 1
      end
      if i_swing < 0.04 | q_swing < 0.04
        set longer = 1
      end
      if $longer = 0
        break
      end
      echo "start-up $code $sense: lag or swing not settled, run on to $next"
      delete all
      stop when time > $next
      resume
      set from = 6.5n
      set check = 8n
      set pause = 10n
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
