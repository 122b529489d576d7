Quadrature VCO phase and duty at 6.4 GHz from a wrong-sense start

* supplies, band code and control voltage
.param code=10 vc={vdd/2} sense=0 kick=2m
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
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

* order latches as in the loop, one clocked by each tank and sampling the other, with 10 fF of logic on each output
xorder_iq vdd 0 osc_i_p osc_i_n osc_q_p osc_q_n order_iq order_latch
xorder_qi vdd 0 osc_q_p osc_q_n osc_i_p osc_i_n order_qi order_latch
xorder_iq_load order_iq 0 cap_cmim w=2.5u l=2.5u m=1
xorder_qi_load order_qi 0 cap_cmim w=2.5u l=2.5u m=1

* output buffers, 60 fF on each output
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xcip i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn q_n 0 cap_cmim w=6.3u l=6.3u m=1

* self-test samplers idle on the buffer outputs, as in the loop: clock low, no exchange.
* The decoder and the hold latches sit behind nodes that are held at a rail while the
* self-test is idle (the select lines and the sense stages' outputs), so nothing of them
* reaches I or Q and they are left out.
vst_low st_low 0 0
xrst_clk st_low st_clk 0 rppd w=0.5u l=2u m=1 b=0
xrst_sel_b0 st_low st_sel_b0 0 rppd w=0.5u l=2u m=1 b=0
xrst_sel_b1 vdd st_sel_b1 0 rppd w=0.5u l=2u m=1 b=0
xrst_sel_b2 vdd st_sel_b2 0 rppd w=0.5u l=2u m=1 b=0
xrst_sel_b3 vdd st_sel_b3 0 rppd w=0.5u l=2u m=1 b=0
xst_mux vdd 0 i_p i_n q_p q_n st_sel_b0 st_sel_b1 st_sel_b2 st_sel_b3 st_a_p st_a_n st_b_p st_b_n st_mux
xst_sense_a vdd 0 st_clk st_a_p st_a_n st_decide_a_p st_decide_a_n st_latch
xst_sense_b vdd 0 st_clk st_b_p st_b_n st_decide_b_p st_decide_b_n st_latch

* start kick: sense 0 puts Q first (the wrong sense), sense 1 puts I first
ikq osc_q_n osc_q_p pulse(0 {kick} {sense*40p} 5p 5p 10p 1)
iki osc_i_n osc_i_p pulse(0 {kick} {(1 - sense)*40p} 5p 5p 10p 1)

.csparam supply={vdd}
.save v(vdd) v(vctrl) v(osc_i_p) v(osc_i_n) v(osc_q_p) v(osc_q_n) v(i_p) v(i_n) v(q_p) v(q_n)
.control
set wr_singlescale
set wr_vecnames
echo "code vctrl frequency" > iq_search.txt

* Search on the nominal sample. The kit's devices drop their mismatch while mm_ok is 0,
* and get the sample's own draw back when it returns to 1, because reset restarts the seed.
alterparam sg13_lv_nmos mm_ok = 0
alterparam sg13_lv_pmos mm_ok = 0
alterparam cap_cmim mm_ok = 0
alterparam rppd mm_ok = 0
alterparam rsil mm_ok = 0
alterparam sense = 1

* Kick the search runs with 16 mA rather than the sample's 2 mA, which brings both tanks near
* their running swing within a cycle even at slow. Three cycles read from 0.6 ns then place
* vctrl within 2 mV of a read over 1.4 to 2.2 ns after the 2 mA kick.
alterparam kick = 16m
reset

* Keep the search state in shell variables, because destroy clears every vector.
* A code within 30 MHz of 6.4 GHz at mid-supply is the nearest one, because neighbouring
* codes are 60 to 85 MHz apart there at every corner.
* Each search run sets the band and vctrl with alter rather than alterparam, because a reset
* reads the netlist again. The waveforms agree with those after a reset within 0.1 nV.
* step the band at mid-supply until 6.4 GHz is passed or met, at most 6 runs
let middle = supply/2
set middle = "$&middle"
set code = 10
set last_code = -1
set last_f = 0
set runs = 0
set passed = 0
while $passed = 0
  foreach bit 0 1 2 3
    let level = supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vb{$bit} dc = $&level
  end
  alter vctrl dc = $middle
  tran 3p 1.25n 0.6n 3p
  let osc_i = v(osc_i_p) - v(osc_i_n)
  meas tran search_start when osc_i=0 cross=1
  meas tran search_stop when osc_i=0 cross=7
  let f = 3/(search_stop - search_start)
  set f = "$&f"
  destroy all
  echo "$code $middle $f" >> iq_search.txt
  echo "iq search: code $code at $middle V gives $f Hz"
  let runs = $runs + 1
  set runs = "$&runs"
  if abs($f - 6.4e9) < 30e6
    set passed = 1
    set last_code = -1
  end
  if $last_code >= 0
    if ($f - 6.4e9)*($last_f - 6.4e9) <= 0
      set passed = 1
    end
  end
  if $passed = 0
    let next = $code - 1
    if $f > 6.4e9
      let next = $code + 1
    end
    set last_code = $code
    set last_f = $f
    set code = "$&next"
    if $code < 0 | $code > 15 | $runs >= 6
      set passed = 1
      set code = $last_code
      set f = $last_f
    end
  end
end

* keep the code nearer to 6.4 GHz
if $last_code >= 0
  if abs($last_f - 6.4e9) < abs($f - 6.4e9)
    set code = $last_code
    set f = $last_f
  end
end

* second point on the chosen band at least 50 mV away, then vctrl on the chord through both
let step = (6.4e9 - $f)/400e6
if abs(step) < 0.05
  let step = 0.05
  if $f > 6.4e9
    let step = -0.05
  end
end
let guess = $middle + step
if guess < 0.2
  let guess = 0.2
end
if guess > 2*$middle - 0.2
  let guess = 2*$middle - 0.2
end
set guess = "$&guess"
foreach bit 0 1 2 3
  let level = supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
  alter vb{$bit} dc = $&level
end
alter vctrl dc = $guess
tran 3p 1.25n 0.6n 3p
let osc_i = v(osc_i_p) - v(osc_i_n)
meas tran search_start when osc_i=0 cross=1
meas tran search_stop when osc_i=0 cross=7
let f_guess = 3/(search_stop - search_start)
set f_guess = "$&f_guess"
destroy all
echo "$code $guess $f_guess" >> iq_search.txt
echo "iq search: code $code at $guess V gives $f_guess Hz"
let vctrl_found = $middle + (6.4e9 - $f)*($guess - $middle)/($f_guess - $f)
set vctrl_found = "$&vctrl_found"

* The sample itself at the found point, started in the wrong sense. The lag is judged after
* the right mode has built up, in two windows of 1.5 ns. At the three corners that takes under
* 4.5 ns (the lag moved by 0.024 deg at most between 4.5 and 6 ns over the 60 samples), and the
* windows end at 7.5 ns. At slow-cold it takes up to 10 ns, so a run whose lag still moves by
* 0.1 deg between 4.5 and 6 ns goes on to 13 ns and is judged there.
alterparam sg13_lv_nmos mm_ok = 1
alterparam sg13_lv_pmos mm_ok = 1
alterparam cap_cmim mm_ok = 1
alterparam rppd mm_ok = 1
alterparam rsil mm_ok = 1
alterparam sense = 0
alterparam kick = 2m
alterparam code = $code
alterparam vc = $vctrl_found
reset
stop when time > 7.5n
tran 3p 13n 4n 3p

* lag at the first I crossing after 4.5 ns and after 6 ns, -1 where a measure fails
let lag_early = -1
let lag_late = -1
let i_rise_early = -1
let i_next_early = -1
let q_rise_early = -1
let i_rise_late = -1
let i_next_late = -1
let q_rise_late = -1
meas tran i_rise_early when v(i_p)=v(i_n) rise=1 td=4.5n
meas tran i_next_early when v(i_p)=v(i_n) rise=2 td=4.5n
meas tran q_rise_early when v(q_p)=v(q_n) rise=1 td=$&i_rise_early
meas tran i_rise_late when v(i_p)=v(i_n) rise=1 td=6n
meas tran i_next_late when v(i_p)=v(i_n) rise=2 td=6n
meas tran q_rise_late when v(q_p)=v(q_n) rise=1 td=$&i_rise_late
if i_rise_early > 0 and i_next_early > i_rise_early and q_rise_early > i_rise_early
  let lag_early = 360*(q_rise_early - i_rise_early)/(i_next_early - i_rise_early)
end
if i_rise_late > 0 and i_next_late > i_rise_late and q_rise_late > i_rise_late
  let lag_late = 360*(q_rise_late - i_rise_late)/(i_next_late - i_rise_late)
end
set lag_early = "$&lag_early"
set lag_late = "$&lag_late"
echo "iq run: Q lags I by $lag_early deg after 4.5 ns, $lag_late deg after 6 ns"
set longer = 0
if lag_early < 0 | lag_late < 0
  set longer = 1
end
if abs(lag_late - lag_early) > 0.1
  set longer = 1
end
if $longer = 1
  echo "iq run: the lag still moves, run on to 13 ns"
  delete all
  resume
end
let i_diff = v(i_p) - v(i_n)
let q_diff = v(q_p) - v(q_n)
let osc_i = v(osc_i_p) - v(osc_i_n)
let osc_q = v(osc_q_p) - v(osc_q_n)
let vctrl_level = v(vctrl)
wrdata iq.txt i_diff q_diff osc_i osc_q vctrl_level
echo "iq run: code $code at $vctrl_found V from a wrong-sense start"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
