PFD, reference buffer and logic clock divider

* feed the supplies
* Only the cells under test run from vdd, so that its current gives their power. The fb side
* and the offset copy run from vaux.
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* drive ref and fb at 200 MHz through 200 ohm
vref srcref 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rref srcref refin 200
vfb srcfb 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rfb srcfb fbin 200

* build the in-phase copy
xrefbuf vdd 0 refin ref refbuf
xfbbuf vaux 0 fbin fb refbuf
xpfd vdd 0 ref fb up upb dn dnb pfd
xdiv vdd 0 ref clk_logic div2_tspc
xcount vaux 0 fb clk_count div2_tspc

* build the copy with fb 20 ps late
vref2 srcref2 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rref2 srcref2 refin2 200
vfb2 srcfb2 0 pulse(0 {vdd} 1.02n 100p 100p 2.4n 5n)
rfb2 srcfb2 fbin2 200
xrefbuf2 vaux 0 refin2 ref2 refbuf
xfbbuf2 vaux 0 fbin2 fb2 refbuf
xpfd2 vaux 0 ref2 fb2 up2 upb2 dn2 dnb2 pfd
xdiv2 vaux 0 ref2 clk_logic2 div2_tspc
xcount2 vaux 0 fb2 clk_count2 div2_tspc

* load every PFD output with pump switch gates
* Two nMOS and two pMOS gates of 2.5 um give about 15 fF over the swing.
.subckt swload vdd vss g
xn1 vss g vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=2
xp1 vdd g vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=2
.ends
xlup vaux 0 up swload
xlupb vaux 0 upb swload
xldn vaux 0 dn swload
xldnb vaux 0 dnb swload
xlup2 vaux 0 up2 swload
xlupb2 vaux 0 upb2 swload
xldn2 vaux 0 dn2 swload
xldnb2 vaux 0 dnb2 swload

* load the divider outputs with 20 fF of gates
.subckt clkload vdd vss g
xn1 vss g vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 m=2
xp1 vdd g vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 m=2
.ends
xlclk vaux 0 clk_logic clkload
xlcnt vaux 0 clk_count clkload
xlclk2 vaux 0 clk_logic2 clkload
xlcnt2 vaux 0 clk_count2 clkload

* The circuit repeats every 10 ns from the second reference edge on. The detector is read at
* the third edge (11 ns), which finds the logic divider in the same state as the fifth (21 ns).
* The dividers are read on falling edges from 6.3 ns because their first rising edge after
* power-up comes about 20 ps early.
.tran 2p 37n

.control
set bad = 0
run

* normalise to the supply
let rail = v(vdd)
let nref = v(ref)/rail
let nup = v(up)/rail
let ndn = v(dn)/rail
let nupb = v(upb)/rail
let ndnb = v(dnb)/rail
let nup2 = v(up2)/rail
let ndn2 = v(dn2)/rail
let nfb = v(fb)/rail
let nfb2 = v(fb2)/rail
let nclk = v(clk_logic)/rail
let ncnt = v(clk_count)/rail

* preset every result so that a failed measure shows
let tur = -1
let tuf = -1
let tdr = -1
let tdf = -1
let tu2r = -1
let tu2f = -1
let td2r = -1
let td2f = -1
let tfb = -1
let tfb2 = -1
let tref_r = -1
let tref_f = -1
let tc1 = -1
let tc2 = -1
let tc4 = -1
let tk1 = -1
let tk4 = -1
let clkmax = -1
let clkmin = 2
let iavg = 1
let tubr = -1
let tubf = -1

* measure the in-phase overlap after start-up
meas tran tur when nup=0.5 rise=1 td=10n
meas tran tuf when nup=0.5 fall=1 td=10n
meas tran tdr when ndn=0.5 rise=1 td=10n
meas tran tdf when ndn=0.5 fall=1 td=10n
meas tran tubf when nupb=0.5 fall=1 td=10n
meas tran tubr when nupb=0.5 rise=1 td=10n

* measure the up pulse with fb 20 ps late
meas tran tu2r when nup2=0.5 rise=1 td=10n
meas tran tu2f when nup2=0.5 fall=1 td=10n
meas tran td2r when ndn2=0.5 rise=1 td=10n
meas tran td2f when ndn2=0.5 fall=1 td=10n
meas tran tfb when nfb=0.5 rise=1 td=10n
meas tran tfb2 when nfb2=0.5 rise=1 td=10n

* measure the buffered reference edges
meas tran tref_r trig nref val=0.1 rise=1 td=10n targ nref val=0.9 rise=1 td=10n
meas tran tref_f trig nref val=0.9 fall=1 td=10n targ nref val=0.1 fall=1 td=10n

* measure both divider outputs
meas tran tc1 when nclk=0.5 fall=1 td=5n
meas tran tc2 when nclk=0.5 fall=2 td=5n
meas tran tc4 when nclk=0.5 fall=4 td=5n
meas tran tk1 when ncnt=0.5 fall=1 td=5n
meas tran tk4 when ncnt=0.5 fall=4 td=5n
meas tran clkmax max nclk from=10n to=30n
meas tran clkmin min nclk from=10n to=30n

* measure supply current over two logic clock cycles
meas tran iavg avg i(vdd) from=10n to=30n

* check that every measure ran
foreach m tur tuf tdr tdf tubr tubf tu2r tu2f td2r td2f tfb tfb2 tref_r tref_f tc1 tc2 tc4 tk1 tk4 clkmax
  let value = $m
  if value < 0
    echo "error: measure $m failed"
    set bad = 1
  end
end
if clkmin > 1
  echo "error: measure clkmin failed"
  set bad = 1
end
if iavg > 0
  echo "error: supply current not measured"
  set bad = 1
end
if $bad = 1
  quit 1
end

* derive the figures
let fall_first = (tuf + tdf - abs(tuf - tdf))/2
let rise_last = (tur + tdr + abs(tur - tdr))/2
let reset_pulse_ps = (fall_first - rise_last)*1e12
let up_width_ps = ((tu2f - tu2r) - (tuf - tur))*1e12
let updn_width_ps = ((tu2f - tu2r) - (td2f - td2r) - (tuf - tur) + (tdf - tdr))*1e12
let offset_ps = (tfb2 - tfb)*1e12
let refbuf_edge_ps = (tref_r + tref_f + abs(tref_r - tref_f))/2*1e12
let skew_rise = abs(tubf - tur)
let skew_fall = abs(tubr - tuf)
let upb_skew_ps = (skew_rise + skew_fall + abs(skew_rise - skew_fall))/2*1e12
let period_logic = tc2 - tc1
let period_count = (tk4 - tk1)/3
let div2_ok = 0
if abs(period_logic - 10n) < 50p
  if abs((tc4 - tc1)/3 - 10n) < 50p
    if abs(period_count - 10n) < 50p
      if clkmax > 0.95
        if clkmin < 0.05
          let div2_ok = 1
        end
      end
    end
  end
end
let power_mw = -iavg*mean(rail)*1e3
print reset_pulse_ps
print up_width_ps
print updn_width_ps
print offset_ps
print refbuf_edge_ps
print upb_skew_ps
print div2_ok
print power_mw
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
