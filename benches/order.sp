Order latches on the QVCO tanks and the control window comparator

.include ../spice/qvco.spice

* run 0: latches as wired in the loop, run 1: I and Q exchanged at their inputs, run 2: comparator ramps,
* run 3: latch load on the tank nodes
.param run=0
.param tank_cm={vdd / 2} tank_amp=0.45

* supplies, the latches on their own source so that their current can be read
vdd vdd 0 {vdd}
vdd_latch vdd_latch 0 {vdd}

* bias cell
xbias vdd 0 vbn_cml vbp vbn vmid bias

.if (run < 2)

* control voltage held at vmid through the loop filter, as the band search leaves it
xlpf 0 vmid vctrl lpf

* band code 7
vband3 band3 0 0
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}

* oscillator
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco

* tank loads as in the loop: divider and replica with the converter's gate load, buffers into 60 fF
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv2_replica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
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

* order latches
.if (run == 0)
xorder_iq vdd_latch 0 osc_i_p osc_i_n osc_q_p osc_q_n order_iq order_latch
xorder_qi vdd_latch 0 osc_q_p osc_q_n osc_i_p osc_i_n order_qi order_latch
.else
xorder_iq vdd_latch 0 osc_q_p osc_q_n osc_i_p osc_i_n order_iq order_latch
xorder_qi vdd_latch 0 osc_i_p osc_i_n osc_q_p osc_q_n order_qi order_latch
.endif

* synchroniser inputs on the latch outputs
xsync_iq_p sync_iq order_iq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsync_iq_n sync_iq order_iq 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsync_qi_p sync_qi order_qi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsync_qi_n sync_qi order_qi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* window comparator on the loop's control voltage
xvwin vdd 0 vbn vctrl vwin_low vwin_high vwin_cmp

* start in the right sense: I tank first, Q tank a quarter cycle later
iki osc_i_n osc_i_p pulse(0 2m 50p 5p 5p 10p 1)
ikq osc_q_n osc_q_p pulse(0 2m 90p 5p 5p 10p 1)

.endif

.if (run == 2)

* slow ramps of the control voltage through the loop filter's 1.5 kohm output resistor
vramp ramp 0 pwl(0 0.2 1u 0.2 21u {vdd - 0.2} 22u {vdd - 0.2} 42u 0.2)
xrsource ramp vctrl_ramp 0 rppd w=1u l=5.5u m=1 b=0
xcramp vctrl_ramp 0 cap_cmim w=30u l=30u m=1
vdd_window vdd_window 0 {vdd}
xvwin_ramp vdd_window 0 vbn vctrl_ramp ramp_low ramp_high vwin_cmp

.endif

.if (run == 3)

* tank-like sines, 0.9 V peak differential about vdd/2 with Q lagging, through short rppd strips
vload_ip drive_i_p 0 sin({tank_cm} {tank_amp} 6.4g 0 0 0)
vload_in drive_i_n 0 sin({tank_cm} {tank_amp} 6.4g 0 0 180)
vload_qp drive_q_p 0 sin({tank_cm} {tank_amp} 6.4g 0 0 -90)
vload_qn drive_q_n 0 sin({tank_cm} {tank_amp} 6.4g 0 0 90)
xrload_ip drive_i_p load_i_p 0 rppd w=1u l=0.5u m=1 b=0
xrload_in drive_i_n load_i_n 0 rppd w=1u l=0.5u m=1 b=0
xrload_qp drive_q_p load_q_p 0 rppd w=1u l=0.5u m=1 b=0
xrload_qn drive_q_n load_q_n 0 rppd w=1u l=0.5u m=1 b=0

* both latches as wired in the loop
xload_iq vdd_latch 0 load_i_p load_i_n load_q_p load_q_n load_iq order_latch
xload_qi vdd_latch 0 load_q_p load_q_n load_i_p load_i_n load_qi order_latch

.endif

.control
set wr_singlescale
set wr_vecnames

* read the latches as wired, then with I and Q exchanged
foreach case 0 1
  alterparam run = $case
  reset
  tran 3p 8n 0 3p
  let osc_i = v(osc_i_p) - v(osc_i_n)
  let osc_q = v(osc_q_p) - v(osc_q_n)
  let latch_current = -i(vdd_latch)
  let rail = v(vdd)
  wrdata order_run{$case}.txt osc_i osc_q v(order_iq) v(order_qi) latch_current rail v(vwin_low) v(vwin_high) v(vctrl)
  echo "order run $case done"
  destroy all
end

* ramp the comparator up and down
alterparam run = 2
reset
tran 2n 42u 0 20n
let window_current = -i(vdd_window)
let rail = v(vdd)
wrdata order_ramp.txt v(vctrl_ramp) v(ramp_low) v(ramp_high) window_current rail
echo "order ramp done"
destroy all

* drive the latch inputs alone and record the current into each tank node
alterparam run = 3
reset
tran 0.5p 1.1n 0 0.5p
let load_current_i_p = -i(vload_ip)
let load_current_i_n = -i(vload_in)
let load_current_q_p = -i(vload_qp)
let load_current_q_n = -i(vload_qn)
wrdata order_load.txt v(load_i_p) v(load_i_n) v(load_q_p) v(load_q_n) load_current_i_p load_current_i_n load_current_q_p load_current_q_n
echo "order load done"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
