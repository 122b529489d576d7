Charge pump current, matching and Icp*R1

* supplies
vdd vdd 0 {vdd}
vhold hold 0 0

* bias and pump, output held by an ideal source
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid out cp
vout out 0 {vdd/2}

* switch drive, 50 ps edges through 200 ohm, up from 1 to 4 ns and down from 5 to 8 ns
vupsrc upsrc 0 pulse(0 {vdd} 1n 50p 50p 3n 20n)
rup upsrc up 200
vupbsrc upbsrc 0 pulse({vdd} 0 1n 50p 50p 3n 20n)
rupb upbsrc upb 200
vdnsrc dnsrc 0 pulse(0 {vdd} 5n 50p 50p 3n 20n)
rdn dnsrc dn 200
vdnbsrc dnbsrc 0 pulse({vdd} 0 5n 50p 50p 3n 20n)
rdnb dnbsrc dnb 200

* filter copy for R1, input at 0.1 V dc, vctrl grounded
xfilter 0 fin fout lpf
vfin fin 0 dc 0.1 ac 1
vfout fout 0 0

.control
* measure R3 from the dc current, only R3 passes dc
op
let rail = v(vdd)
let r3 = 0.1/i(vfout)
set good = 0
if r3 > 100 and r3 < 1e5
  set good = 1
end
if $good = 0
  echo "error: R3 not measured"
  quit 1
end
set railval = "$&rail"
set r3val = "$&r3"

* read the CML reference current in its diode
let icml = @n.xbias.xmncml.nsg13_lv_nmos[ids]
set good = 0
if icml > 10u and icml < 1m
  set good = 1
end
if $good = 0
  echo "error: CML reference current not read"
  quit 1
end
set icmlval = "$&icml"

* measure R1 from the real part of the input admittance at 50 MHz, where C1 is 45 ohm
* The conductance of R3 is removed, and C2 and C3 add no real part.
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

* step the output across the matched window, centre last
let lowest = 0.35
let highest = $railval - 0.35
let centre = $railval/2
set levelvals = ( "$&lowest" "$&highest" "$&centre" )
set iupvals = ( )
set idnvals = ( )
set mismatchvals = ( )
foreach level $levelvals
  alter vout dc = $level
  tran 2p 9n
  let iu = -1
  let id = 1
  let isup = 1
  meas tran iu avg i(vout) from=2.5n to=4n
  meas tran id avg i(vout) from=6.5n to=8n
  meas tran isup avg i(vdd) from=0 to=9n
  let id = -id
  set good = 0
  if iu > 1u and id > 1u and isup < 0
    set good = 1
  end
  if $good = 0
    echo "error: pump current not measured at $level V"
    quit 1
  end
  let mm = 200*abs(iu - id)/(iu + id)
  echo "output $level V: up $&iu A, down $&id A, mismatch $&mm %"
  set iupvals = ( $iupvals "$&iu" )
  set idnvals = ( $idnvals "$&id" )
  set mismatchvals = ( $mismatchvals "$&mm" )
  let psup = -isup*$railval
  set powerval = "$&psup"
end

* repeat the centre at both ends of the supply range
set icpr1vals = ( )
foreach supply 1.14 1.26
  alter vdd dc = $supply
  alter @vupsrc[pulse] = [ 0 $supply 1n 50p 50p 3n 20n ]
  alter @vupbsrc[pulse] = [ $supply 0 1n 50p 50p 3n 20n ]
  alter @vdnsrc[pulse] = [ 0 $supply 5n 50p 50p 3n 20n ]
  alter @vdnbsrc[pulse] = [ $supply 0 5n 50p 50p 3n 20n ]
  let half = $supply/2
  alter vout dc = $&half
  tran 2p 9n
  let iu = -1
  let id = 1
  meas tran iu avg i(vout) from=2.5n to=4n
  meas tran id avg i(vout) from=6.5n to=8n
  let id = -id
  set good = 0
  if iu > 1u and id > 1u
    set good = 1
  end
  if $good = 0
    echo "error: pump current not measured at vdd $supply V"
    quit 1
  end
  let icpr1 = (iu + id)/2*$r1val
  echo "vdd $supply V: up $&iu A, down $&id A, Icp*R1 $&icpr1 V"
  set icpr1vals = ( $icpr1vals "$&icpr1" )
end

* figures, centre values from the last run of the window
let mismatch_max_pct = 0
foreach value $mismatchvals
  if $value > mismatch_max_pct
    let mismatch_max_pct = $value
  end
end
let icp_up = $iupvals[3]
let icp_dn = $idnvals[3]
let icp_up_ua = icp_up*1e6
let icp_dn_ua = icp_dn*1e6
let r1_kohm = $r1val/1e3
let icp_r1_v = (icp_up + icp_dn)/2*$r1val
let power_mw = $powerval*1e3
let cml_ref_ua = $icmlval*1e6
let icp_r1_min_v = icp_r1_v
let icp_r1_max_v = icp_r1_v
foreach value $icpr1vals
  if $value < icp_r1_min_v
    let icp_r1_min_v = $value
  end
  if $value > icp_r1_max_v
    let icp_r1_max_v = $value
  end
end
print icp_up_ua
print icp_dn_ua
print mismatch_max_pct
print r1_kohm
print icp_r1_v
print icp_r1_min_v
print icp_r1_max_v
print cml_ref_ua
print power_mw
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
