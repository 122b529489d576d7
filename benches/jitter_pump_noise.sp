Pump output noise with UP and DN both on, as in every cycle of lock

* models, cells and the parameters vc (the lock point), fstart, fstop, points_per_decade
.include jitter_setup.inc

* supplies, detector outputs held in the on state
vdd vdd 0 dc {vdd} ac 1
vhold hold 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* pump and its bias, output held at the lock point
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pump cp
vsense_a pump 0 {vc}
hsense sense_a 0 vsense_a 1

.control
set filetype=ascii
op
print i(vsense_a)
noise v(sense_a) vdd dec $&points_per_decade $&fstart $&fstop 1
setplot noise1
write jitter_pump_noise.raw
echo "pump noise written"
.endc
.end
