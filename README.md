# mesa-quad

mesa-quad is a 6.4 GHz quadrature clock PLL for the forwarded-clock transmitter of a
die-to-die link on IHP SG13G2. It multiplies a 200 MHz reference by 32 and drives I and
Q, with Q lagging I by 90°, into the lane drivers through CML buffers loaded by 60 fF.
It is built on sg13_lv devices from a 1.2 V supply (1.14 to 1.26 V) over -40 to 125 °C.

This is the first release: the whole loop at transistor level. The logic and the
real-number models, the drawn QVCO core, and the self-test with the datasheet follow in
three later releases.

## Design

```
ref -> refbuf -+-> pfd -> cp -> lpf -> vctrl -> qvco (I, Q) -+-> cml_buf I -> i_p, i_n (60 fF each)
               |    ^                          ^ band[3:0]    +-> cml_buf Q -> q_p, q_n (60 fF each)
               |    +- div16_tspc (retimed) <- div2_cml <- I  +-> div2_cml replica <- Q
               +-> div2_tspc -> clk_logic      fb -> div2_tspc -> clk_count
```

The loop is an integer-N charge-pump PLL after the 3.96 GHz UWB synthesizer of
*A 3.96 GHz phase-locked loop for mode-1 MB-OFDM UWB hopping carrier generation*
(Journal of Semiconductors, 2009), scaled to 6.4 GHz and SG13G2.

- The oscillator is a tail-less quadrature LC VCO (section 3.1 of that paper). Two
  cross-coupled cores are joined by pMOS coupling pairs at half the width of the pMOS
  negative-resistance pairs. Each coupling gate is fed from the other tank through an
  845 Ω rppd, so that the gate capacitance adds a lag of about 45° in the coupling path.
  That lag leaves only the mode with Q lagging stable, whichever way the oscillator
  starts.
- Each tank carries a 4-bit binary bank of switched MIM cells with floating-switch
  bottom plates and an sg13_lv_nmos varactor (rfmode=1) coupled through a MIM and biased
  by its own rppd divider. Band code 0 is the highest frequency. The coil is a pi model
  of 2 nH with Q = 10 at 6.4 GHz and 27 °C, whose series resistance follows TopMetal2's
  3800 ppm/K.
- The charge pump switches on the source side of its current sources, with its turn-off
  devices tied to the bias rails (section 3.4). It sources and sinks 150 µA, set by a
  supply-independent voltage across a replica rppd so that Icp·R1 holds over corners.
  A hold input ties its output to vmid.
- The filter is third-order and passive, in rppd and cap_cmim: R1 9.5 kΩ with C1 70 pF,
  C2 0.8 pF, then R3 1.5 kΩ and C3.
- The detector is a TSPC phase-frequency detector of two flops and a NOR, whose reset
  runs through an rhigh resistor so that the reset pulse stays within 80 to 150 ps at
  every corner.
- The feedback divider is a CML divide-by-2 on the I tank, a CML-to-CMOS converter, four
  TSPC divide-by-2 stages and a retimer in two steps clocked from the converted 3.2 GHz
  (section 3.5). A replica of the CML divider, with the converter's load, sits on the Q
  tank so that both tanks see the same load. TSPC divide-by-2 cells give the 100 MHz
  logic clock from the reference and the 100 MHz count clock from the feedback.

Leaf cells are xschem schematics in `xschem/`, with the reason for each size beside the
device. The levels above them (`spice/qvco.spice`, `spice/pll_analog.spice`) and the coil
model are hand-written SPICE.

### Ports of pll_analog

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| ref | in | 200 MHz CMOS reference |
| i_p, i_n, q_p, q_n | out | 6.4 GHz CML clocks, 60 fF each |
| band3 to band0 | in | bank code, 0 is the highest frequency |
| hold | in | high opens the loop: pump off, output tied to vmid |
| clk_logic | out | reference divided by 2 |
| clk_count | out | feedback divided by 2, 100 MHz in lock |
| vctrl | out | control voltage, for benches only |

## Results

Every figure below comes from one CI run (`.ci/run`, which runs `signoff run
signoff/qpll.toml`) on a clean clone of commit 27ad25c on 2026-12-20, at the locked
corners: typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast
(ff, 1.26 V, -40 °C, passives bcs). Every netlist is the schematic. The verdict of that
run was SIGNOFF OPEN: every row that is not met is on the pending list.

| row | limit | typical | slow | fast | bench, netlist |
|---|---|---|---|---|---|
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | lock (split run), transistors and fitted oscillator |
| power | at most 32 mW at typical | 18.6 mW | 14.5 mW | 22.9 mW | lock, transistors |
| band_low | at most 6.24 GHz | 5.949 | 5.855 | 5.991 | bands, schematic |
| band_high | at least 6.56 GHz | 7.354 | 7.401 | 7.238 | bands, schematic |
| band_overlap | at least 40% | 64.0 | 58.5 | 69.9 | bands, schematic |
| iq_phase_error, worst of 20 samples | at most 4° | 2.67° | 3.61° | 1.73° | iq, schematic with mismatch |
| duty_min, worst of 20 samples | at least 48% | 49.65 | 49.53 | 49.70 | iq, schematic with mismatch |
| duty_max, worst of 20 samples | at most 52% | 50.39 | 50.51 | 50.36 | iq, schematic with mismatch |
| reference_spur | at most -45 dBc | -89.3 | -91.2 | -93.5 | spur, schematic |
| model rows, logic and flow | | not built | | | second release, pending |

Each iq sample starts the QVCO with a kick in the wrong sense. The stretch row of 2° is
missed at 8 of the 60 samples.

The lock runs' own figures, from the same CI run:

| figure | typical | slow | fast |
|---|---|---|---|
| preset band, vctrl | 10, 0.679 V | 9, 0.576 V | 10, 0.702 V |
| Kvco at the lock point | 384 MHz/V | 442 MHz/V | 351 MHz/V |
| QVCO control node | 107 fF | 214 fF | 122 fF |
| settling run: phase step, spread, slope | -500 ps, 0.69 ps, -0.012 ps an edge | -500 ps, 0.39 ps, -0.004 ps | -500 ps, 0.45 ps, -0.012 ps |
| settling run: static phase error | -6.6 ps | -4.4 ps | -5.2 ps |
| transistor runs: error over 10 cycles, fb 50 ps early | -50.9 to 19.6 ps | -51.0 to 30.3 ps | -50.8 to 15.9 ps |
| transistor runs: error over 10 cycles, fb 50 ps late | 49.1 to 9.9 ps | 49.0 to -8.3 ps | 49.2 to 27.9 ps |
| VCO cycles in every feedback period | 32 | 32 | 32 |
| CPU of the settling run, of the transistor runs | 337 s, 426 s | 652 s, 413 s | 341 s, 468 s |
| wall time of the lock bench | 16 min | 21 min | 17 min |

The whole CI run took 30 minutes on 8 cores, and `make test` passed 109 tests. Earlier
CI runs on commits 0ed3a9e and c4fe33b gave the same figures to the last digit, except
the spur bench's, whose QVCO had no tank loads then.

The project's own rows for the blocks' budgets are in `signoff/qpll.toml`. Their
figures from the same run:

| figure | limit | least | greatest |
|---|---|---|---|
| reset pulse of the detector | 80 to 150 ps | 86.2 (fast) | 143.3 (slow) |
| UP growth for fb 20 ps late | 16 to 24 ps | 21.9 | 23.0 |
| reference buffer edge | at most 60 ps | 29.1 | 54.0 (slow) |
| retimer margin | at least 60 ps | 78.1 (slow) | 132.5 |
| pump up/down mismatch over the window | at most 5% | 0.23 | 1.42 (slow) |
| Icp·R1 over 1.14 to 1.26 V | 1.311 to 1.539 V | 1.341 (slow) | 1.510 (fast) |
| CML reference current | 170 to 230 µA | 185.1 | 218.6 |
| detector and pump gain near lock | 120 to 200 µA | 507 (fast) | 856 (slow), missed and pending |

The detector's gain near lock is 3 to 6 times Icp, which is why the loop above settles
in about 200 ns (`doc/lock_transient.png`). The loop's bandwidth and peaking rows come
with the model in the second release, and will be judged with this gain. Two attempts to
cut it are recorded in `doc/failures.rst`.

The whole loop on transistors was also run once at typical for 1.5 µs, outside CI,
with `make lock-full CORNER=typical` on commit 0ed3a9e. It locked by the same rule, and
its transient follows the settling run's closely:

| figure | whole transistor loop, typical |
|---|---|
| locked | 1 |
| phase step | -500.9 ps |
| spread and slope of the last 40 edges | 0.91 ps, -0.022 ps an edge |
| static phase error | -3.1 ps |
| VCO cycles in every reference period | 32 |
| power | 18.56 mW |
| control voltage at the end | 0.693 V, against 0.679 V from the fitted curve |
| CPU of the loop run | 4030 s |

![Lock transient](doc/lock_transient.png)

![Whole transistor loop](doc/lock_full_typical.png)

![Tuning curves](doc/tuning_curves.png)

The settling run and the tuning curves were plotted from the CI run above, and the whole
transistor loop from its own run, by `doc/plot_lock.py` and `doc/plot_tuning.py`.

### Crossings

`make crossings` ran the shortest bench of the oscillator, dividers, detector and pump
once, outside CI, at slow-cold (ss, 1.14 V, -40 °C), fast-hot (ff, 1.14 V, 125 °C), fast
transistors with MIM at wcs, and slow transistors with MIM at bcs. The bands held at
every crossing (61.2% overlap and 5.73 to 7.10 GHz with fast transistors and high MIM),
and so did the retimer (83.9 ps at slow-cold, 134.6 ps at fast-hot). The pump's first
bias failed there and was redesigned, and its figures now hold at all seven corners. Three
cases still miss and are on the pending list: the detector's reset pulse is 190 ps at
slow-cold, the detector loses its DN pulse for a 20 ps offset at fast-hot, and
div16_tspc stops dividing a 4 GHz input at slow-cold (3.2 GHz is what the loop needs).

## Using it

You need the tools below on the machine. Everything else is installed by the make
targets.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45, xschem | simulation and netlisting |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and xschem symbols |
| Python 3 with pip | measurements and plots (numpy, matplotlib, pytest from `requirements.txt`) |

Two commands do all the set-up and the main work on a fresh machine:

```
make lock    # the typical lock run: prints its figures and writes doc/lock_transient.png
make test    # the tests of the project's measurement code
```

Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists every leaf into `build/netlist/` |
| `make signoff` | `signoff run signoff/qpll.toml`, every row at every corner |
| `make behavioural` | the loop on behavioural blocks, as a check of the loop's parameters |
| `make lock-full CORNER=typical` | the whole loop on transistors for 1.5 µs, about 70 CPU minutes a corner, plotted to `doc/lock_full_CORNER.png` |
| `make crossings` | the shortest bench of each block at slow-cold, fast-hot and passives against transistors |

One bench runs at one corner with `signoff sim signoff/qpll.toml BENCH --corner typical`.
CI (`.ci/run`) installs what it needs, builds the netlists, runs `make test` and then
`signoff run` on every configuration in `signoff/`, and passes on SIGNOFF PASS or
SIGNOFF OPEN.

## Lock runs

The whole loop on transistors costs about 3 CPU seconds a nanosecond, and the 1.5 µs
lock run took 4030 CPU seconds at typical, more than the 30 minutes a corner that CI
allows. The `lock` bench therefore runs the
split run that the specification allows, at every corner:

1. The preset band is the one whose curve passes 6.4 GHz nearest mid-supply, found and
   fitted from short transistor runs of the QVCO with its loop loads. vctrl is set from
   that measured curve.
2. The settling run keeps the reference buffer, detector, pump, bias, filter and count
   divider as transistors, with the QVCO's measured control-node capacitance. The
   oscillator and the divider are replaced by models fitted at the corner: the measured
   tuning curve, and the measured delay and edge of the divider. The reference starts
   0.5 ns after the feedback, and the run lasts 1.5 µs.
3. Two runs of the whole loop on transistors, started at the locked control voltage with
   the feedback 50 ps late and 50 ps early, last ten reference cycles. They must show 32
   VCO cycles in every feedback period and a correction of the right sign: C1's voltage,
   which integrates the net pump charge, moves the way that cuts the error, and the error
   shrinks.

The detector's flops can power up set, which would pump for the whole first feedback
period. Every transistor run therefore starts with hold high. A short run finds the
feedback's first two edges, and where DN is left high after the first one, a single
reference edge clears it. Hold is released between the two edges, and the reference
starts at the second.

`locked` is 1 when the settling run meets the lock rule and both transistor runs are
right. The lock rule holds over the last 40 reference edges: each within 15 ps of their
mean, a slope under 0.1 ps an edge, and 32 VCO cycles in every reference period. Power
is taken from the transistor run with the feedback early.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | coil model, qvco and pll_analog |
| `benches/` | ngspice benches, their post scripts and the lock script |
| `qpll/` | measurements and the lock rule |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | extra corners for the crossing runs |
| `tests/` | tests, their cases and the planted faults |
| `doc/` | design review, design failures, plots and their generators |

## Not yet built

`signoff/pending` lists every row and part that is not met or not built yet, with its
reason, and CI prints it. In short: bandwidth, peaking, jitter and model agreement come
with the models of the second release, the logic and its flow in the second release, the
drawn QVCO in the third, and the self-test and datasheet in the fourth.
