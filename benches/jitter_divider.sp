* Feedback divider from the I tank, for the jitter decks

* supplies and the CML tail bias from the bias cell
vdd vdd 0 dc {vdd} ac 1
xbias vdd 0 vbn_cml vbp vbn vmid bias

* tank swing at the QVCO's amplitude and mean, through 50 ohm on each side
vtank_p tank_p 0 sin({tank_mean} {tank_swing} {f0} 0 0 0)
vtank_n tank_n 0 sin({tank_mean} {tank_swing} {f0} 0 0 180)
rtank_p tank_p osc_i_p 50
rtank_n tank_n osc_i_n 50

* divider with its loads: the detector and the count divider on fb
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv16 vdd 0 div_p div_n fb div16_tspc
xdiv_count vdd 0 fb clk_count div2_tspc
xpfd_load vdd 0 fb fb pfd_up pfd_upb pfd_dn pfd_dnb pfd
xclk_load clk_count 0 cap_cmim w=2.5u l=2.5u m=1
.ic v(div_p)={vdd - 0.1}

* Go straight to source stepping for the operating point. Gmin stepping fails on this circuit at
* every corner and costs a third of the bias-point run.
.option gminsteps=0
