# qvco_core layout: both cross-coupled cores, coupling pairs, banks, varactors
# and band inverters, drawn by hand placement of the kit's own device
# generators. For this cell alone: no router, no generator library.
#
# Floorplan (x = 0 is the I/Q mirror axis, I at x < 0, Q at x > 0):
#   top      the four coupling cross-connections on M3 tracks, M4 drops
#   row P    pMOS: core MP1 (drain p), coupling MC1 (p), MC2 (n), core MP2 (n)
#   row N    nMOS: MN1 under MP1, MN2 under MP2
#   spines   each tank node p, n is one vertical M4 spine that every tank
#            device reaches by an M3 strap (transistors) or TopMetal1 (MIM)
#   banks    bit 3 to 0: p caps | spines | n caps, switch between, bias
#            resistors below; varactor row; shared divider and inverters
#   channel  twelve vertical M4 lines at |x| < 6 for the shared nets
# Each half is drawn by one procedure in u, the distance from the axis, and
# the Q half is its mirror. Run: magic -dnull -noconsole -rcfile <kit rc>
# layout/qvco_core.tcl, with LAYOUT_OUT set to the output folder.

set out $::env(LAYOUT_OUT)
cd $out
load qvco_core

# --- drawing primitives (um) ----------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc bx {x1 y1 x2 y2} {
    set a [g [expr {min($x1,$x2)}]]; set b [g [expr {min($y1,$y2)}]]
    set c [g [expr {max($x1,$x2)}]]; set d [g [expr {max($y1,$y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# via n (1..5) centred at x, y; via1-4 0.2 x h, the kit's procedure adds
# the metal enclosures; via5 (TopVia1) 0.9 square with M5 and TopMetal1
proc via {n x y {w 0.2} {h 0.2}} {
    if {$n == 5} { set w 0.9; set h 0.9 }
    set x [g $x]; set y [g $y]
    bx [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
    set cu [units]
    units internal
    sg13g2::via${n}_draw
    units {*}$cu
    if {$n == 5} { paint metal5 }
}
# via stack; each metal between the two ends gets a pad of pw x ph so that it
# meets the minimum metal area (0.144 um2)
proc stack {from to x y {w 0.2} {h 0.2} {pw 0.42} {ph 0.42}} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y $w $h
        if {$n > $from} { rect metal$n [expr {$x-$pw/2}] [expr {$y-$ph/2}] [expr {$x+$pw/2}] [expr {$y+$ph/2}] }
    }
}
# metal pad over a device's own small pad (the kit's rppd heads are 0.13 um2 of M2)
proc pad {layer x y} { rect $layer [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}] }
proc pin {name layer x y} {
    bx [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    port make
}

# --- devices: one generated cell for each size, placed by centre ----------
array set cells {}
proc dev {key gen params} {
    box 0 0 0 0
    set before [cellname list children qvco_core]
    magic::gencell sg13g2::$gen tmp_$key {*}$params
    foreach c [cellname list children qvco_core] {
        if {[lsearch $before $c] < 0} { set ::cells($key) $c }
    }
    select cell tmp_$key
    delete
}
proc put {key x y {orient 0}} {
    box 0 0 0 0
    getcell $::cells($key) $orient child 0 0 parent [g $x]um [g $y]um
}

# MOS geometry of the kit's generator (w per finger): finger pitch l + 0.38,
# stripe k at (k - nf/2) pitch with drains on even k, gate bars at
# +-(w/2 + 0.22), guard ring centre 0.18 (n) or 0.46 (p) inside the cell
proc pitch {l} { return [expr {$l + 0.38}] }
proc stripe {cx nf l k} { return [expr {$cx + ($k - $nf/2.0) * [pitch $l]}] }

# Sizes are the schematic's (xschem/qvco_core.sch gives their reasons); w is per
# finger here. Drain vias cover the upper 45% of each stripe and source vias the
# lower 45%, so drain and source M2 never run side by side (12 fF less on each
# tank node); the varactors take 75%, which keeps their M2 0.21 um off the gate bar.
dev P24  sg13_lv_pmos  {w 2 l 0.13 nf 24 conn_gates 1 guard 1 viadrn -45 viasrc +45} ;# core and coupling pMOS, 48 um
dev N16  sg13_lv_nmos  {w 2 l 0.13 nf 16 conn_gates 1 guard 1 viadrn -45 viasrc +45} ;# core nMOS, 32 um
dev VAR  sg13_lv_nmos  {w 1.2 l 0.5 nf 12 conn_gates 1 guard 1 viadrn 75 viasrc 75} ;# varactor, 14.4 um
dev PINV sg13_lv_pmos  {w 1 l 0.13 nf 1 guard 1}     ;# band inverter
dev NINV sg13_lv_nmos  {w 1 l 0.13 nf 1 guard 1}     ;# band inverter, 1 um so its gate via clears its stripes
dev RG   rppd {w 2 l 3 bar 0 guard 0}                ;# coupling-gate resistor, 422 ohm
dev RB   rppd {w 0.5 l 38 bar 0 guard 0}             ;# bank and varactor bias, 20 kohm
dev RDT  rppd {w 0.5 l 9.8 bar 0 guard 0}            ;# top of the varactor bias divider
dev CV   cap_cmim {w 20 l 20}                        ;# varactor coupling MIM
dev CDV  cap_cmim {w 10 l 10}                        ;# varactor bias decoupling
# bank bit k: 2^k units a side (unit sizes from the schematic), switch 2^k x 4 um
set unit {3.465 3.398 3.364 3.3}
foreach k {0 1 2 3} {
    set m [expr {1 << $k}]
    set nx [expr {min($m, 4)}]
    dev SW$k sg13_lv_nmos [list w 2 l 0.13 nf [expr {2*$m}] conn_gates 1 guard 1 viadrn -45 viasrc +45]
    dev CB$k cap_cmim [list w [lindex $unit $k] l [lindex $unit $k] nx $nx ny [expr {$m/$nx}]]
}

# --- channel: shared nets on vertical M4 lines -----------------------------
set C 8.0
array set line {band3 -5.5 band2 -4.5 band1 -3.5 band0 -2.5 vctrl -1.5 vbv -0.5
    bandb0 0.5 bandb1 1.5 bandb2 2.5 bandb3 3.5 vdd 4.5 vss 5.5}
array set top {}
proc reach {net y} {
    # record the highest point a channel line must reach, and drop a via
    if {![info exists ::top($net)] || $y > $::top($net)} { set ::top($net) $y }
    via 3 $::line($net) $y 0.2 0.2
}

# --- half cell -------------------------------------------------------------
# s = -1 (I) or +1 (Q); p, n tank nets (the coupling gates are wired after both halves)
proc X {u} { return [expr {$::s * ($::C + $u)}] }
proc urect {layer u1 y1 u2 y2} { rect $layer [X $u1] $y1 [X $u2] $y2 }
proc uvia {n u y {w 0.2} {h 0.2}} { via $n [X $u] $y $w $h }
proc ustack {a b u y {w 0.2} {h 0.2}} { stack $a $b [X $u] $y $w $h }
proc upad {layer u y} { pad $layer [X $u] $y }

# strap: M3 bar over a MOS row segment with via2 on chosen stripes
proc strap {cx nf l yc which y1 y2} {
    for {set k 0} {$k <= $nf} {incr k} {
        if {$which eq "all" || ($which eq "d" && $k % 2 == 0) || ($which eq "s" && $k % 2 == 1)} {
            uvia 2 [stripe $cx $nf $l $k] [expr {$yc + ($y1+$y2)/2.0}] 0.2 [expr {$y2-$y1-0.1}]
        }
    }
}
# guard ring tie: M1 stub from the ring side at ur outward to ux, via1+via2 there
proc ringtie {ur ux y} {
    urect metal1 $ur [expr {$y-0.2}] $ux [expr {$y+0.2}]
    ustack 1 3 $ux $y 0.2 0.2
    upad metal2 $ux $y
}

set ip_l 29.3;  set ip_r 30.8    ;# p spine
set in_l 33.2;  set in_r 34.7    ;# n spine
set yP 0.0; set yN -7.0

proc half {side p n} {
    global yP yN ip_l ip_r in_l in_r
    set ::s $side
    set sp [expr {($ip_l+$ip_r)/2}]; set sn [expr {($in_l+$in_r)/2}]
    # row P: MP1 (p) 8, MC1 (p) 24, MC2 (n) 40, MP2 (n) 56
    foreach u {8 24 40 56} { put P24 [X $u] $yP }
    foreach u {8 24 40 56} { strap $u 24 0.13 $yP d 0.25 0.65; strap $u 24 0.13 $yP s -0.65 -0.25 }
    urect metal3 1.6 [expr {$yP+0.19}] $ip_r [expr {$yP+0.71}]        ;# drains p
    urect metal3 $in_l [expr {$yP+0.19}] 62.4 [expr {$yP+0.71}]       ;# drains n
    urect metal3 [expr {-$::C}] [expr {$yP-0.71}] 63.9 [expr {$yP-0.19}] ;# sources vdd
    uvia 3 $sp [expr {$yP+0.45}] 1.2 0.2
    uvia 3 $sn [expr {$yP+0.45}] 1.2 0.2
    # nwell rings to vdd in the gaps and at both ends
    foreach {ur ux} {1.37 0.6  14.63 16.0  17.37 16.0  30.63 32.0  33.37 32.0
                     46.63 48.0  49.37 48.0  62.63 63.4} {
        ringtie $ur $ux [expr {$yP-0.45}]
    }
    # row N
    foreach u {8 56} { put N16 [X $u] $yN }
    foreach u {8 56} { strap $u 16 0.13 $yN d 0.25 0.65; strap $u 16 0.13 $yN s -0.65 -0.25 }
    urect metal3 3.8 [expr {$yN+0.19}] $ip_r [expr {$yN+0.71}]
    urect metal3 $in_l [expr {$yN+0.19}] 60.2 [expr {$yN+0.71}]
    urect metal3 [expr {-$::C}] [expr {$yN-0.71}] 61.4 [expr {$yN-0.19}] ;# sources vss
    uvia 3 $sp [expr {$yN+0.45}] 1.2 0.2
    uvia 3 $sn [expr {$yN+0.45}] 1.2 0.2
    foreach {ur ux} {3.41 2.6  12.59 13.4  51.41 50.6  60.59 61.4} {
        ringtie $ur $ux [expr {$yN-0.45}]
    }
    # cross-coupled gates: MP1 + MN1 on n, MP2 + MN2 on p, each pair joined by
    # an M4 drop, then to the other spine on track A (n) or B (p)
    foreach {u yt} {8.255 -3.0 56.255 -4.2} {
        ustack 2 4 $u [expr {$yP-1.22}]
        ustack 2 4 $u [expr {$yN+1.22}]
        urect metal4 [expr {$u-0.2}] [expr {$yN+1.22}] [expr {$u+0.2}] [expr {$yP-1.22}]
        uvia 3 $u $yt
    }
    urect metal3 8.0 -3.2 $in_r -2.8;   uvia 3 $sn -3.0 1.2 0.2
    urect metal3 $ip_l -4.4 56.3 -4.0;  uvia 3 $sp -4.2 1.2 0.2
    # gate resistors RG above row P, bottom pad to the drain straps
    foreach {u net} [list $::rp p $::rn n] {
        put RG [X $u] $::yrg
        ustack 2 4 $u [expr {$::yrg-1.74}] 0.6 0.2
        upad metal3 $u [expr {$::yrg-1.74}]
        urect metal4 [expr {$u-0.2}] [expr {$yP+0.45}] [expr {$u+0.2}] [expr {$::yrg-1.74}]
        uvia 3 $u [expr {$yP+0.45}] 0.2 0.2
        ustack 2 4 $u [expr {$::yrg+1.74}] 0.6 0.2
        upad metal3 $u [expr {$::yrg+1.74}]
    }
    # coupling gate pins on the top gate bars of MC1 and MC2
    foreach u [list $::mp $::mn] { ustack 2 4 $u [expr {$yP+1.22}] }
    reach vdd [expr {$yP-0.45}]
    reach vss [expr {$yN-0.45}]
    # tank ports at the outer edge on TopMetal1; both bars start at the p spine,
    # so that p and n carry bars of one length
    foreach {u y net} [list $sp -3.0 $p $sn -6.5 $n] {
        ustack 4 6 $u $y 0.9 0.9
        urect metal6 [expr {$sp-0.8}] [expr {$y-0.9}] $::W [expr {$y+0.9}]
        pin $net metal6 [X [expr {$::W-0.5}]] $y
    }

    # banks
    set y $::ybank
    foreach k {3 2 1 0} {
        set m [expr {1 << $k}]; set nx [expr {min($m,4)}]; set ny [expr {$m/$nx}]
        set l [g [lindex $::unit $k]]
        set pc [expr {$l + 1.8}]
        set hw [expr {($nx*$pc - 1.8)/2 + 0.6}]
        set uP [expr {$ip_l - 0.6 - $hw}]; set uN [expr {$in_r + 0.6 + $hw}]
        # caps: TopMetal1 bar over the top row, M5 bar under the bottom row
        set ytoprow [expr {$y - 1.3 - $l/2}]
        set yc [expr {$ytoprow - ($ny-1)*$pc/2.0}]
        set pbot [expr {$yc - $ny*$pc/2.0 + 0.3}]
        foreach u [list $uP $uN] {
            put CB$k [X $u] $yc
            urect metal5 [expr {$u-$hw}] [expr {$pbot-1.0}] [expr {$u+$hw}] [expr {$pbot+0.3}]
        }
        urect metal6 [expr {$uP-$hw+0.8}] [expr {$y-2.0}] [expr {$ip_r+0.2}] $y
        urect metal6 [expr {$in_l-0.2}] [expr {$y-2.0}] [expr {$uN+$hw-0.8}] $y
        ustack 4 6 $sp [expr {$y-1.0}] 0.9 0.9
        ustack 4 6 $sn [expr {$y-1.0}] 0.9 0.9
        # switch between the spines
        set nf [expr {2*$m}]
        set ys [expr {$pbot - 1.0 - 0.5 - 1.77}]
        put SW$k [X 32.0] $ys
        strap 32.0 $nf 0.13 $ys d 0.25 0.65
        strap 32.0 $nf 0.13 $ys s -0.65 -0.25
        urect metal3 [expr {$uP-0.3}] [expr {$ys+0.19}] [stripe 32.0 $nf 0.13 $nf] [expr {$ys+0.71}]
        urect metal3 [stripe 32.0 $nf 0.13 0] [expr {$ys-0.71}] [expr {$uN+0.3}] [expr {$ys-0.19}]
        # band_k on the bottom gate bar, out to the channel
        uvia 2 [stripe 32.0 $nf 0.13 0.5] [expr {$ys-1.22}]
        urect metal3 [expr {-$::C}] [expr {$ys-1.42}] [stripe 32.0 $nf 0.13 0.5] [expr {$ys-1.02}]
        reach band$k [expr {$ys-1.22}]
        # bias resistors, horizontal: P from uP east, N from uN west
        set yrp [expr {$ys - 1.77 - 0.5 - 0.45}]
        set yrn [expr {$yrp - 1.5}]
        set ybb [expr {$yrn - 1.3}]
        put RB [X [expr {$uP+19.24}]] $yrp 90
        put RB [X [expr {$uN-19.24}]] $yrn 90
        # si_p and si_n: M5 bar -> M4 drop -> switch strap -> resistor pad
        foreach {u yr yst} [list $uP $yrp [expr {$ys+0.45}] $uN $yrn [expr {$ys-0.45}]] {
            ustack 3 5 $u [expr {$pbot-0.35}] 0.6 0.6
            urect metal4 [expr {$u-0.3}] $yr [expr {$u+0.3}] [expr {$pbot-0.35}]
            uvia 3 $u $yst 0.4 0.2
            ustack 2 4 $u $yr 0.2 0.2
            upad metal2 $u $yr
        }
        # bandb_k: both resistor ends down to one M3 track to the channel
        foreach {u yr} [list [expr {$uP+38.48}] $yrp [expr {$uN-38.48}] $yrn] {
            uvia 2 $u $yr 0.2 0.2
            upad metal2 $u $yr
            urect metal3 [expr {$u-0.2}] [expr {$ybb}] [expr {$u+0.2}] [expr {$yr+0.15}]
        }
        urect metal3 [expr {-$::C}] [expr {$ybb-0.2}] [expr {$uP+38.68}] [expr {$ybb+0.2}]
        reach bandb$k $ybb
        set y [expr {$ybb - 1.2}]
    }
    # varactor row
    set yv [expr {$y - 11.6}]
    set uP [expr {$ip_l - 0.6 - 10.6}]; set uN [expr {$in_r + 0.6 + 10.6}]
    foreach {u sp_u} [list $uP $sp $uN $sn] {
        put CV [X $u] $yv
        if {$u < 32} { urect metal6 [expr {$u+9.0}] [expr {$yv-1.0}] [expr {$ip_r+0.2}] [expr {$yv+1.0}] } \
        else        { urect metal6 [expr {$in_l-0.2}] [expr {$yv-1.0}] [expr {$u-9.0}] [expr {$yv+1.0}] }
        ustack 4 6 $sp_u $yv 0.9 0.9
        urect metal5 [expr {$u-10.6}] [expr {$yv-11.6}] [expr {$u+10.6}] [expr {$yv-10.3}]
    }
    set yvm [expr {$yv - 11.6 - 0.5 - 1.37}]
    # a gate finger of each varactor lies on the u column of its vi drop
    foreach u [list $uP $uN] {
        put VAR [X [expr {$u-0.44}]] $yvm
        strap [expr {$u-0.44}] 12 0.5 $yvm all -0.2 0.2
    }
    urect metal3 [expr {-$::C}] [expr {$yvm-0.26}] [expr {$uN+5.5}] [expr {$yvm+0.26}]
    reach vctrl $yvm
    set yr1 [expr {$yvm - 1.37 - 0.5 - 0.45}]
    set yr2 [expr {$yr1 - 1.5}]
    set yvb [expr {$yr2 - 1.3}]
    put RB [X [expr {$uP+19.24}]] $yr1 90
    put RB [X [expr {$uN-19.24}]] $yr2 90
    foreach {u yr} [list $uP $yr1 $uN $yr2] {
        ustack 3 5 $u [expr {$yv-11.0}] 0.6 0.6
        ustack 2 4 $u [expr {$yvm+0.82}]
        urect metal4 [expr {$u-0.3}] $yr [expr {$u+0.3}] [expr {$yv-11.0}]
        ustack 2 4 $u $yr 0.2 0.2
        upad metal2 $u $yr
    }
    foreach {u yr} [list [expr {$uP+38.48}] $yr1 [expr {$uN-38.48}] $yr2] {
        uvia 2 $u $yr 0.2 0.2
        upad metal2 $u $yr
        urect metal3 [expr {$u-0.2}] $yvb [expr {$u+0.2}] [expr {$yr+0.15}]
    }
    urect metal3 [expr {-$::C}] [expr {$yvb-0.2}] [expr {$uP+38.68}] [expr {$yvb+0.2}]
    reach vbv $yvb
    set ::yhalf_bot [expr {$yvb - 1.5}]
    # spines, from the top straps down to the varactor taps
    urect metal4 $ip_l [expr {$yv-1.0}] $ip_r [expr {$yP+0.75}]
    urect metal4 $in_l [expr {$yv-1.0}] $in_r [expr {$yP+0.75}]
}

# --- placement numbers -----------------------------------------------------
set W 66.0                    ;# half width from the channel edge
set rp 28.6; set rn 33.5      ;# RG columns (p, n)
# coupling gate pins on the top gate bars of MC1 (centre 24) and MC2 (40),
# each on a gate finger between stripes
set mp [stripe 24 24 0.13 18.5]; set mn [stripe 40 24 0.13 4.5]
set yrg 5.0                   ;# RG centre
set ybank -11.0               ;# top of bank bit 3

half -1 i_p i_n
half  1 q_p q_n

# --- coupling cross-connections: M4 up from each pin, M3 across the axis ---
# wire = (RG side, RG column, gate side, gate column); equal total length:
# each track is raised by half the shortfall of its wire's horizontal run
set wires [list gq_p  1 $rp -1 $mp  gq_n  1 $rn -1 $mn \
                gi_n -1 $rn  1 $mp  gi_p -1 $rp  1 $mn]
set yr_pin [expr {$yrg + 1.74}]; set yg_pin [expr {$yP + 1.22}]
set runs {}
foreach {net sr ur sg ug} $wires { lappend runs [expr {2*$C + $ur + $ug}] }
set longest [tcl::mathfunc::max {*}$runs]
set t0 [expr {$yr_pin + 2.0}]
set report {}
set tracks {}; set xmin 0; set xmax 0
foreach {net sr ur sg ug} $wires run $runs {
    set t [expr {$t0 + ($longest - $run)/2.0}]
    set xr [expr {$sr*($C+$ur)}]; set xg [expr {$sg*($C+$ug)}]
    lappend tracks $t
    set xmin [expr {min($xmin, $xr, $xg)}]; set xmax [expr {max($xmax, $xr, $xg)}]
    rect metal3 $xr [expr {$t-0.2}] $xg [expr {$t+0.2}]
    rect metal4 [expr {$xr-0.2}] $yr_pin [expr {$xr+0.2}] [expr {$t+0.2}]
    rect metal4 [expr {$xg-0.2}] $yg_pin [expr {$xg+0.2}] [expr {$t+0.2}]
    via 3 $xr $t; via 3 $xg $t
    set len [expr {abs($xr-$xg) + ($t-$yr_pin) + ($t-$yg_pin)}]
    lappend report [format "%s M3 %.2f M4 %.2f total %.2f um" $net [expr {abs($xr-$xg)}] \
        [expr {2*$t-$yr_pin-$yg_pin}] $len]
}
# vdd shields on M3 between the tracks and on both sides of them: a linear stack
# of four tracks cannot give the ring's rotation (I+ to Q+ to I- to Q-) equal
# neighbours, so each track sees shields instead of the other wires. They reach
# vdd through one M4 drop on the axis to the pMOS source strap.
set tracks [lsort -real $tracks]
set shields [list [expr {[lindex $tracks 0] - 1.1}] [expr {[lindex $tracks end] + 1.1}]]
foreach a [lrange $tracks 0 end-1] b [lrange $tracks 1 end] { lappend shields [expr {($a+$b)/2.0}] }
foreach y $shields {
    rect metal3 [expr {$xmin-0.5}] [expr {$y-0.2}] [expr {$xmax+0.5}] [expr {$y+0.2}]
    via 3 0 $y
}
rect metal4 -0.2 [expr {$yP-0.45}] 0.2 [expr {[tcl::mathfunc::max {*}$shields]+0.2}]
via 3 0 [expr {$yP-0.45}]

# --- shared block under the channel ----------------------------------------
# inverters: drain stripe on its bandb line, gate to band line, source to vdd/vss
set y [expr {$yhalf_bot - 3.0}]
foreach k {0 1 2 3} {
    set xd $line(bandb$k); set xc [expr {$xd + 0.255}]; set xs [expr {$xd + 0.51}]
    set yp $y; set yn [expr {$y - 3.6}]
    put PINV $xc $yp
    put NINV $xc $yn
    rect metal2 [expr {$xc-0.1}] [expr {$yn+0.575}] [expr {$xc+0.1}] [expr {$yp-0.575}]
    # the outer gate pads grown away from the stripes to the minimum M2 area
    rect metal2 [expr {$xc-0.1}] [expr {$yp+0.575}] [expr {$xc+0.1}] [expr {$yp+1.3}]
    rect metal2 [expr {$xc-0.1}] [expr {$yn-1.3}] [expr {$xc+0.1}] [expr {$yn-0.575}]
    # drains: via stacks onto the bandb line
    stack 2 4 $xd $yp 0.2 0.2 0.3 0.5
    stack 2 4 $xd $yn 0.2 0.2 0.3 0.5
    rect metal4 [expr {$xd-0.2}] $yn [expr {$xd+0.2}] $yp
    via 2 $xc [expr {$yp+0.72}] 0.2 0.2
    rect metal3 $line(band$k) [expr {$yp+0.57}] [expr {$xc+0.145}] [expr {$yp+0.87}]
    via 3 $line(band$k) [expr {$yp+0.72}]
    # sources to vdd / vss, and each ring tied on its right side
    foreach {yy net} [list $yp vdd $yn vss] {
        via 2 $xs $yy 0.2 0.2
        rect metal1 [expr {$xc+0.6}] [expr {$yy-0.25}] [expr {$xc+0.93}] [expr {$yy+0.25}]
        stack 1 3 [expr {$xc+0.765}] $yy 0.2 0.2 0.3 0.5
        rect metal3 [expr {$xs-0.145}] [expr {$yy-0.15}] $line($net) [expr {$yy+0.15}]
        via 3 $line($net) $yy
    }
    set y [expr {$yn - 3.2}]
}
# divider: RDT vdd -> vbv east of the channel, RDB vbv -> vss to the west,
# CDV vbv to vss
set yd [expr {$y - 1.0}]
put RDT [expr {$line(vbv) + 5.14}] $yd 90
stack 2 4 $line(vbv) $yd 0.2 0.2
via 2 [expr {$line(vbv) + 10.28}] $yd 0.2 0.2
pad metal2 $line(vbv) $yd
pad metal2 [expr {$line(vbv) + 10.28}] $yd
rect metal3 $line(vdd) [expr {$yd-0.15}] [expr {$line(vbv)+10.43}] [expr {$yd+0.15}]
via 3 $line(vdd) $yd
rect metal3 [expr {$line(vbv)+10.13}] [expr {$yd-0.15}] [expr {$line(vbv)+10.43}] [expr {$yd+0.15}]
set yb [expr {$yd - 2.0}]
put RB [expr {$line(vss) - 19.24}] $yb 90
stack 2 4 $line(vss) $yb 0.2 0.2
via 2 [expr {$line(vss) - 38.48}] $yb 0.2 0.2
pad metal2 $line(vss) $yb
pad metal2 [expr {$line(vss) - 38.48}] $yb
rect metal3 [expr {$line(vss) - 38.63}] [expr {$yb-0.15}] $line(vbv) [expr {$yb+0.15}]
via 3 $line(vbv) $yb
set ycd [expr {$yb - 8.0}]
put CDV -12.0 $ycd
rect metal6 -12.1 [expr {$ycd+4.0}] -10.4 [expr {$ycd+7.6}]
stack 3 6 -11.25 [expr {$ycd+6.7}] 0.9 0.9
rect metal3 -11.25 [expr {$ycd+6.45}] $line(vbv) [expr {$ycd+6.95}]
via 3 $line(vbv) [expr {$ycd+6.7}]
rect metal5 -10.0 [expr {$ycd-7.0}] -8.0 [expr {$ycd-5.0}]
stack 3 5 -9.0 [expr {$ycd-6.5}] 0.6 0.6
rect metal3 -9.0 [expr {$ycd-6.75}] $line(vss) [expr {$ycd-6.25}]
via 3 $line(vss) [expr {$ycd-6.5}]
set ybottom [expr {$ycd - 8.0}]

# channel lines from their highest via to the bottom edge; ports on the ones
# that leave the cell
foreach net [array names line] {
    set x $line($net)
    rect metal4 [expr {$x-0.2}] $ybottom [expr {$x+0.2}] [expr {$top($net)+0.15}]
}
foreach net {vdd vss vctrl band0 band1 band2 band3} {
    pin $net metal4 $line($net) [expr {$ybottom + 0.2}]
}

select top cell
puts "qvco_core bbox [box values]"
foreach r $report { puts "cross-connection $r" }
drc catchup
puts "magic drc count [drc count total]"

gds write qvco_core.gds

quit -noprompt
