Top band of the quadrature VCO at both ends of the matched window

* supplies, control at 0.35 V (vsel=0) or vdd - 0.35 V (vsel=1)
.param code=0 vsel=0
vdd vdd 0 {vdd}
vctrl vctrl 0 {0.35 + vsel*(vdd - 0.7)}

* band code
vb3 band3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 band2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 band1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 band0 0 {vdd*(code - 2*floor(code/2))}

* oscillator; each tank node carries the input capacitance of the bands
* bench's dividers and buffers, 37.6 fF at typical (36.8 to 37.9 over the
* corners; their 79 to 93 uS of loss is left out), from the core_loads deck
.include ../spice/qvco.spice
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
cload_ip osc_i_p 0 37.6f
cload_in osc_i_n 0 37.6f
cload_qp osc_q_p 0 37.6f
cload_qn osc_q_n 0 37.6f

* start kick, Q a quarter cycle after I
iki osc_i_n osc_i_p pulse(0 2m 0 5p 5p 10p 1)
ikq osc_q_n osc_q_p pulse(0 2m 40p 5p 5p 10p 1)

.save v(osc_i_p) v(osc_i_n) v(vctrl)
.control
set wr_singlescale
set wr_vecnames

* both ends of band 0
foreach vsel 0 1
  alterparam code = 0
  alterparam vsel = $vsel
  reset
  tran 3p 3.8n 2.4n 3p
  let osc_i = v(osc_i_p) - v(osc_i_n)
  let vctrl_level = v(vctrl)
  wrdata bands_0_{$vsel}.txt osc_i vctrl_level
  destroy all
end
echo "band runs done"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
