Reference spur of the detector, pump and filter on the QVCO control node

.include ../spice/qvco.spice

* The detector's flop nodes are held only by leakage at slow-cold, so shunt every node to
* let the operating point converge there.
.option rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vhold hold 0 0

* reference and feedback, 200 MHz in phase, 100 ps edges through 200 ohm and a refbuf each
vref srcref 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rref srcref refin 200
vfb srcfb 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rfb srcfb fbin 200
xrefbuf vdd 0 refin ref refbuf
xfbbuf vdd 0 fbin fb refbuf

* detector, bias, pump and filter
xpfd vdd 0 ref fb up upb dn dnb pfd
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pumpout cp
vpump pumpout pump 0
xlpf 0 pump vctrl lpf

* QVCO on the control node, band code 1010 near 6.4 GHz
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 {vdd}
vband0 band0 0 0
xqvco vdd 0 vctrl band3 band2 band1 band0 i_p i_n q_p q_n qvco

* tank loads as in the loop: divider and its replica, buffers with 60 fF on each output
xdiv2 vdd 0 vbn_cml i_p i_n div_p div_n div2_cml
xdiv2_replica vdd 0 vbn_cml q_p q_n replica_p replica_n div2_cml
xdiv_load_p 0 div_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xdiv_load_n 0 div_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xbuf_i vdd 0 vbn_cml i_p i_n out_i_p out_i_n cml_buf
xbuf_q vdd 0 vbn_cml q_p q_n out_q_p out_q_n cml_buf
xcip out_i_p 0 cap_cmim w=6.3u l=6.3u m=1
xcin out_i_n 0 cap_cmim w=6.3u l=6.3u m=1
xcqp out_q_p 0 cap_cmim w=6.3u l=6.3u m=1
xcqn out_q_n 0 cap_cmim w=6.3u l=6.3u m=1

* filter copy for R1, input at 0.1 V dc, output grounded
xfilter 0 fin fout lpf
vfin fin 0 dc 0.1 ac 1
vfout fout 0 0

* control voltage forced only while Kvco is measured
vforce force 0 {vdd/2}
rforce force vctrl 1e12

* start the filter at mid-supply, the lock point that the band search leaves
.ic v(pump)={vdd/2} v(xlpf.zero)={vdd/2} v(vctrl)={vdd/2} v(i_p)={vdd/2 + 0.1} v(i_n)={vdd/2 - 0.1} v(div_p)={vdd - 0.1}

* keep only what the control section and the post script read
.save v(vdd) v(vctrl) v(pump) v(i_p) v(i_n) i(vpump) i(vfout) i(vfin)
.control
set wr_singlescale
set wr_vecnames

* read the lock point
op
let rail = v(vdd)
let lock = rail/2
let low = lock - 0.05
let high = lock + 0.05
set railval = "$&rail"
set lockval = "$&lock"
set lowval = "$&low"
set highval = "$&high"
echo "lock point $lockval V"

* measure R3 of the filter copy from its dc current
let r3 = 0.1/i(vfout)
set good = 0
if r3 > 100 and r3 < 1e5
  set good = 1
end
if $good = 0
  echo "error: R3 not measured"
  quit 1
end
set r3val = "$&r3"

* measure R1 from the real part of the input admittance at 50 MHz, where C1 is 45 ohm
ac lin 1 50meg 50meg
let r3 = $r3val
let g = real(-i(vfin))
let r1 = 1/(g - 1/r3)
set good = 0
if r1 > 1e3 and r1 < 1e5
  set good = 1
end
if $good = 0
  echo "error: R1 not measured"
  quit 1
end
set r1val = "$&r1"
echo "filter R1 $r1val ohm, R3 $r3val ohm"

* measure Kvco with vctrl forced 50 mV either side of the lock point
alter rforce = 1
alter vforce dc = $lowval
tran 3p 6n 0 3p
let vi = v(i_p) - v(i_n)
wrdata spur_kvco_low.txt vi v(vctrl)
echo "Kvco run at $lowval V written"
alter vforce dc = $highval
tran 3p 6n 0 3p
let vi = v(i_p) - v(i_n)
wrdata spur_kvco_high.txt vi v(vctrl)
echo "Kvco run at $highval V written"
alter rforce = 1e12

* settle the static phase offset: move fb until the pump's net charge per cycle is nil
* Each run starts at the lock point, and the charge is taken over cycles 2 to 4, between pulses.
* The first step assumes the pump current alone, later steps use the measured slope. The slope
* of the first step is kept as the gain of detector and pump near lock, in charge per second.
* Every run is started as the loop run and stopped just after 23.6 ns, once the charge window
* has passed, and the settled one is resumed to 28.6 ns, so that the loop run does not repeat its
* start. The stop sits on the end of a reference fall, which is a time point already. A stop
* anywhere else adds a time point, which moved the ripple by 0.2% against a whole loop run.
set offsetval = "0"
set slopeval = "150e-6"
set havefirst = 0
set settled = 0
stop when time > 23.6n
repeat 7
  let td = 1n + $offsetval
  alter @vfb[pulse] = [ 0 $railval $&td 100p 100p 2.4n 5n ]
  tran 3p 28.6n 0 3p
  let q = 1
  meas tran q integ i(vpump) from=8.5n to=23.5n
  if q = 1
    echo "error: pump charge not measured"
    quit 1
  end
  let qcycle = q/3
  echo "fb offset $offsetval s: net charge $&qcycle C a cycle"
  if abs(qcycle) < 0.02f
    if $havefirst = 2
      set settled = 1
      break
    end
  end
  if $havefirst > 0
    let slope = (qcycle - $previousq)/($offsetval - $previousoffset)
    if slope > 10e-6
      set slopeval = "$&slope"
    end
    if $havefirst = 1
      set gainval = "$&slope"
    end
  end
  if $havefirst = 0
    set havefirst = 1
  else
    set havefirst = 2
  end
  set previousq = "$&qcycle"
  set previousoffset = "$offsetval"
  let next = $offsetval - qcycle/$slopeval
  set offsetval = "$&next"
end
if $settled = 0
  echo "error: static phase offset did not settle in 7 runs"
  quit 1
end


* drop the stop, run the settled loop on for one more cycle and write the control node
delete all
resume
let vi = v(i_p) - v(i_n)
wrdata spur_loop.txt v(vctrl) v(pump) i(vpump) vi
let static_offset_ps = $offsetval*1e12
let pfd_cp_gain_ua = $gainval*1e6
let r1_kohm = $r1val/1e3
let gain_r1_v = $gainval*$r1val
print static_offset_ps
print pfd_cp_gain_ua
print r1_kohm
print gain_r1_v
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
