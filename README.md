# mesa-quad

mesa-quad is a 6.4 GHz quadrature clock PLL for the forwarded-clock transmitter of a
die-to-die link on IHP SG13G2. It multiplies a 200 MHz reference by 32 and drives I and
Q, with Q lagging I by 90°, into the lane drivers through CML buffers loaded by 60 fF.
It is built on sg13_lv devices from a 1.2 V supply (1.14 to 1.26 V) over -40 to 125 °C.

This is the fourth release, which builds every part of the specification; the rows that
are still missed are under Not yet met. It holds the whole loop
at transistor level, the control logic in synthesisable SystemVerilog with its physical
flow through the PDK's stock OpenROAD flow, real-number models of the analog blocks that
close the loop around the logic, an estimate of random jitter from device noise, the
QVCO core drawn in Magic, whose extracted netlist every bench that holds the core
simulates, and a built-in self-test of quadrature and duty. The datasheet is
`doc/datasheet.rst`.

## Block diagram

```
ref -> refbuf -+-> pfd -> cp -> lpf -> vctrl -> qvco (I, Q) -+-> cml_buf I -> i_p, i_n (60 fF each)
               |    ^                          ^ band[3:0]    +-> cml_buf Q -> q_p, q_n (60 fF each)
               |    +- div16_tspc (retimed) <- div2_cml <- I  +-> div2_cml replica <- Q
               +-> div2_tspc -> clk_logic      fb -> div2_tspc -> clk_count

i_p, i_n, q_p, q_n -> st_mux (exchanges) -> st_latch A, B -> st_hold -> st_i, st_q
st_en, st_ring_set -> st_ring -> st_div (8 + st_ratio) -> st_clk
pll_ctrl: sequencer, band search, lock detector, registers, self-test counters and median
```

## Results

The figures below come from the CI run (`.ci/run`, which runs `signoff run` on each
configuration) on a clean clone of commit ba3f5fb on 2026-12-22, at the locked corners:
typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives wcs) and fast (ff, 1.26
V, -40 °C, passives bcs). Every bench that holds the QVCO core simulated the core
extracted from its drawing; every other block is its schematic. The loop rows come from
the model fitted to those benches. signoff/qpll.toml ended SIGNOFF OPEN (80 of 87 spec
items passed, the seven others are on the pending list, and the four planted faults
were caught), and signoff/qvco_core.toml ended SIGNOFF PASS. The sign-off command marks
the figures of signoff/qpll.toml "schematic" because each of its benches also holds
blocks that are not drawn. The rows of the self-test, the power and the logic come from
a later clean-clone CI run, of 686889a on 2026-12-23, which holds the reference watchdog
and the samplers' magnification correction (CI time, below). `doc/datasheet.rst` gives
every figure of that later run at each corner. Its analog figures equal these but for
model_agreement (1.56 and 7.67% at typical and slow), open_loop_phase at typical (2.80%)
and band_overlap at typical (61.7%), because the build of ba3f5fb listed the extracted
core's capacitors in another order.

| row | limit | typical | slow | fast | bench, netlist |
|---|---|---|---|---|---|
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | lock (split run), transistors and fitted oscillator |
| power | at most 32 mW at typical | 20.4 mW | 15.9 mW | 25.7 mW | lock, transistors; with the routed logic in lock (1.92 mW, the flow bench's gate-level run) 22.3 mW at typical. The logic's 14.83 mW at 0.1 activity is an upper estimate (35.2 mW with the loop), over the project's 10.1 mW and pending |
| loop_bandwidth_min, loop_bandwidth_max | 2.5 to 6 MHz | 3.48 | 4.92 | 2.74 | model, fitted to the benches |
| loop_peaking | at most 1.5 dB | 0.75 | 0.58 | 0.97 | model |
| random_jitter | at most 1.5 ps at slow | 0.226 | 0.349 | 0.177 | model, an estimate from device noise |
| model_agreement | at most 20% | 1.63 | 7.76 | 3.10 | lock, model against the settling run |
| open_loop_phase (project) | at most 7.5% | 2.79 | 6.22 | 5.51 | lock, model against pump, filter, extracted core and divider after two detector pulses |
| band_low | at most 6.24 GHz | 6.051 | 5.971 | 6.095 | bands, extracted core |
| band_high | at least 6.56 GHz | 7.426 | 7.518 | 7.289 | bands, extracted core |
| band_overlap | at least 40% | 61.8 | 55.4 | 67.9 | bands, extracted core |
| iq_phase_error, worst of 20 samples | at most 4° | 1.48° | 1.53° | 1.64° | iq at 6.4 GHz, extracted core with mismatch and the self-test's loads |
| duty_min, worst of 20 samples | at least 48% | 49.66 | 49.53 | 49.76 | iq, as above |
| duty_max, worst of 20 samples | at most 52% | 50.50 | 50.68 | 50.44 | iq, as above |
| reference_spur | at most -45 dBc | -99.6 | -95.2 | -101.8 | spur, extracted core |
| selftest_phase_reading | at most 1.5° | 1.21 | 1.46 | 1.16 | model on the real sample sequence over the ring sweep and pulled rings, 20 samplers under mismatch in each exchange state, with the logic's magnification correction |
| selftest_duty_reading | at most 0.8% | 0.95 | 1.70 | 0.90 | the same, and with the magnification table's errors at the crossings carried to the corners; the worst is the carried error at typical and fast and a ring setting held by the VCO at slow; pending |
| selftest_phase_under_duty (project) | at most 1.5° | 2.17 | 3.77 | 2.41 | the same with ±3% of duty error; the worst is the carried error at typical and a setting held at slow and fast; pending |
| selftest_pulled_reading (project) | at most 1.5° | 1.17 | 1.32 | 1.16 | the same, each ring setting held on 8, 7.5 and 23/3 VCO cycles |
| sampler_magnification, magnification_table_error (project) | 0.5 to 1.5, at most 2% | 0.636, 0.04 | 1.175, 0.02 | 0.605, 0.02 | model bench's magnify step, nominal samplers behind the CML buffers, against the logic's table |
| sampler_aperture_budget (project) | at most 20 ps | 39.9 | 52.7 | 30.6 | model bench's sampler array, schematic; g = 0.82, 0.71, 0.89; pending |
| sampler_residual_phase, sampler_residual_duty (project) | at most 0.1°, 0.1% | 0.61, 0.057 | 0.55, 0.070 | 0.86, 0.077 | the same, what the four exchange states leave; the phase is pending |
| ring_pulled_reading (project) | at most 1.5° | 0.69 | 0.74 | 0.67 | ring bench's four settings, ideal samplers |
| flow_violations, flow setup and hold slack | 0, at least 0 ns | 0 violations; setup 0.170 ns and hold 0.199 ns at slow, 4.273 and 0.040 ns at fast | | | flow, routed logic with the magnification correction, no corner |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknown | 0, 32, 0 | | | logic, RTL and models with the magnification correction, no corner |

random_jitter is the root sum of squares of each block's share (`benches/jitter.py`). At
slow, the row's one corner, in this run: the detector 0.280 ps, the dividers 0.144, the
QVCO 0.115, the filter 0.081, the pump 0.048, the reference buffer 0.032 and the bias
0.006 (0.3495 ps in all; the model bench's table below gives every corner). The
detector's share rose from 0.214 ps when its reset was moved onto rsil and rppd, which
slowed its flops' internal edges; the total was 0.298 ps before that change
(`doc/failures.rst`, "Random jitter at slow up from 0.298 to 0.350 ps after the
detector's new reset").

The self-test rows are the worst over three sets of rings, each read as four runs at the
ring's four settings: the corner's own rings, a sweep of 121 rings within 12% either side
of them (wider than the ring's -8.2 to +8.0% over the supply's ±5% and its ±1.0% over 20
mismatch samples at typical), and each setting in turn held on 8, 7.5 and 23/3 VCO
cycles with jitter that does not add up. `make selftest-sweep` sweeps 301 rings within
15% with the two worst sampler pairs; on the samplers and rings of `signoff sim` runs of
the model bench at each corner (tree of 3ebb78a) it read a median phase error of 0.73,
0.65 and 0.96°, a 90th percentile of 0.90, 0.85 and 1.09°, and a worst of 1.522, 1.313
and 1.619° at typical, slow and fast, with 0.4, 0.2 and 0.06% of the readings flagged.
The worst at typical lies at 1.127 times the corner's rings, between two points of the
model bench's own sweep.

The bandwidth and peaking figures are the worse of the two ends of the landing window of
the band that the calibration chooses, with the detector's gain measured near lock.
Each iq sample starts the QVCO with a kick in the wrong sense, at the band and control
voltage that give 6.4 GHz at the corner (band 11 at 0.682 V, band 10 at 0.566 V and band
11 at 0.683 V), where the 20 samples ran at 6.392 to 6.407, 6.394 to 6.406 and 6.387 to
6.410 GHz. The I/Q stretch row of 2° is met at every corner, and the jitter stretch row of 1.0 ps at slow, its one corner.
In the logic bench's temperature_drift case, the worst calibrated start at slow (0.657 V)
ends 3 mV inside the window comparator's 0.74 V after the QVCO's own drift; the margin
is thin, and `doc/failures.rst` says how it was won back from extraction.

signoff/qvco_core.toml, on the drawn core alone, ended SIGNOFF PASS in the same CI run:
zero errors in the kit's KLayout rules, the layout matches the schematic, the given
netlist matches the schematic, band_high is 7.4105, 7.5068 and 7.2689 GHz at typical,
slow and fast on the extracted core (at least 6.56; with the dividers' and buffers' input
capacitance on each tank node), and the planted layout fault was caught by lvs. The cell
is 25900 µm².

What extraction moved, schematic (the second release's CI run, 6465d60) beside
extracted (this run). Between the two, the tank was re-centred for the extraction: the
19 fF fixed MIM of each tank was removed, bit 3's unit was trimmed from 3.347 to 3.30
µm, and the coil went from 2 to 1.98 nH (see `doc/failures.rst`). The detector's reset
and the filter also changed between the two runs, so the loop's rows moved for more than
extraction.

| figure | typical | slow | fast |
|---|---|---|---|
| frequency range, schematic | 5.988 to 7.373 GHz | 5.920 to 7.476 | 6.016 to 7.217 |
| frequency range, extracted | 6.051 to 7.426 GHz | 5.971 to 7.518 | 6.095 to 7.289 |
| band overlap, schematic and extracted | 63.6%, 61.8% | 57.5%, 55.4% | 69.5%, 67.9% |
| Kvco at the lock point (model bench), schematic and extracted | 363, 371 MHz/V | 453, 405 | 362, 323 |
| band and vctrl at lock (model bench), schematic | 10, 0.677 V | 9, 0.522 V | 9, 0.585 V |
| band and vctrl at lock (model bench), extracted | 10, 0.525 V | 10, 0.591 V | 11, 0.709 V |
| worst I/Q error of 20 samples, schematic and extracted | 1.70°, 1.48° | 2.29°, 1.53° | 1.39°, 1.64° |
| duty, worst of 20 samples, schematic | 49.63 to 50.39% | 49.46 to 50.54 | 49.71 to 50.35 |
| duty, worst of 20 samples, extracted | 49.66 to 50.50% | 49.53 to 50.68 | 49.76 to 50.44 |
| lag error of the nominal core at start-up, schematic and extracted | 0.01°, 0.22° | 0.01°, 0.23° | 0.01°, 0.22° |
| loop bandwidth, schematic and extracted | 3.33, 3.48 MHz | 5.66, 4.92 | 3.12, 2.74 |

qvco_core.wiring_fF, the extracted wiring capacitance of the whole core, is 855.2 fF
(signoff/qvco_core.toml's pex figure in the same CI run; 818.8 fF on the first drawing,
before the shields were added); the schematic had carried 100 fF of estimated wire loads
in all (8 fF on each tank node,
2 fF on each coupling gate, 1 to 8 fF on each bank switch node). `make layout` prints the
extracted wiring on the nodes that set the quadrature: 100.50, 99.06, 100.50 and 99.06 fF
on i_p, i_n, q_p and q_n, and 26.05 to 26.96 fF on the four coupling gates.

The model bench's own figures:

| figure | typical | slow | fast |
|---|---|---|---|
| band chosen, vctrl at 6.4 GHz | 10, 0.525 V | 10, 0.591 V | 11, 0.709 V |
| landing window | 0.412 to 0.637 V | 0.481 to 0.713 V | 0.600 to 0.820 V |
| Kvco at lock, at the landing ends | 371, 368 and 365 MHz/V | 405, 420 and 354 | 323, 327 and 317 |
| detector and pump gain near lock, times R1 | 281 µA, 1.34 V | 310 µA, 1.65 V | 300 µA, 1.27 V |
| bandwidth at the landing ends | 3.51, 3.48 MHz | 4.92, 4.19 | 2.83, 2.74 |
| hold path: vmid, Thevenin resistance | 0.600 V, 15.3 kΩ | 0.570 V, 18.5 kΩ | 0.630 V, 12.6 kΩ |
| cold start of the RTL on the models | code 10, 0.525 V, lock at 98.8 µs | code 10, 0.591 V, 98.8 µs | code 11, 0.709 V, 98.8 µs |
| jitter: QVCO, pump, detector, dividers, filter, bias, refbuf (ps) | 0.110, 0.041, 0.163, 0.071, 0.072, 0.005, 0.018 | 0.115, 0.048, 0.280, 0.144, 0.081, 0.006, 0.032 | 0.121, 0.032, 0.101, 0.046, 0.057, 0.005, 0.012 |

![Tuning curves](doc/tuning_curves.png)

![Phase noise by source](doc/phase_noise.png)

The lock bench's split run, from the same run:

| figure | typical | slow | fast |
|---|---|---|---|
| settling run: step, spread, slope of the last 40 edges | -500.1 ps, 1.06 ps, -0.039 ps an edge | -499.8 ps, 0.95 ps, -0.030 ps | -500.0 ps, 1.44 ps, -0.059 ps |
| settling run: static phase error, vctrl | 14.7 ps, 0.525 V | 5.5 ps, 0.591 V | 13.0 ps, 0.709 V |
| fitted natural frequency and damping, transistors and model | 0.387 and 0.394 MHz, 2.08 and 2.05 | 0.347 and 0.374 MHz, 2.66 and 2.54 | 0.614 and 0.599 MHz, 1.19 and 1.23 |
| linear s-domain model against the transistors | 24.7% of the step | 33.7% | 18.5% |

The lock bench's open-loop check (pump, filter, extracted QVCO core and divider after two
detector pulses of 1 ns, late in one run and early in the other), from the same run. The
model takes the pump's delay and the varactor gates' lag, measured at each corner, and
its curves are read against the gates' own bias (see the loop model below):

| figure | typical | slow | fast |
|---|---|---|---|
| divided phase, largest difference from the model as a share of the phase moved (at most 7.5%) | 2.79% | 6.22% | 5.51% |
| phase moved at 50 ns, transistors and model | 75.3 and 73.2 ps | 79.0 and 75.5 ps | 74.3 and 77.3 ps |
| detector and pump delay to the charge | 339 ps | 493 ps | 236 ps |
| varactor gates' share of a vctrl step, their time constant | 0.111, 25.2 ns | 0.051, 29.1 ns | 0.037, 19.1 ns |
| VCO cycles in every feedback period | 32 | 32 | 32 |
| correction of the right sign | 1 | 1 | 1 |
| supply power | 20.40 mW | 15.89 mW | 25.66 mW |

![Lock transient](doc/lock_transient.png)

The whole loop on transistors runs outside CI with `make lock-full`: antisymmetric pairs of
steps past the static phase error (±20 ps and ±0.5 ns) at typical on the extracted core,
each run started at the loop's own equilibrium. `doc/lock_full.rst` gives the method and
every figure. In the runs recorded there (the working tree of commit 78abf7a, four runs of
about 9300 to 9600 CPU s, before the detector's reset and the model's pump delay, gate
lag and curve reading changed, and not run since), every run locked, the odd part of each pair agreed with the
model within 10.7% (±20 ps) and 4.58% (±0.5 ns) by the three-figure measure, and the
single ±0.5 ns runs within 3.40 and 5.71%. The single ±20 ps runs read 42.2 and 26.4%,
because the transistors' static phase error is 2.8 ps above the charge table's, and that
stays on the pending list.

![Whole transistor loop](doc/lock_full_typical.png)

The project's own rows for the blocks' budgets are in `signoff/qpll.toml`. Their
figures from the same run:

| figure | limit | least | greatest |
|---|---|---|---|
| reset pulse of the detector | 80 to 150 ps | 84.3 (fast) | 142.5 (slow) |
| detector and pump gain near lock | 120 to 200 µA | 294.8 (typical) | 306.9 (slow), missed and pending |
| gain near lock times R1 | 1.185 to 1.63 V | 1.288 (fast) | 1.636 (slow), missed and pending |
| pump up/down mismatch over the window | at most 5% | 0.60 | 3.78 (slow) |
| Icp·R1 over 1.14 to 1.26 V | 0.656 to 0.769 V | 0.670 (slow) | 0.755 (fast) |
| retimer margin | at least 60 ps | 73.7 (slow) | 131.4 |
| highest input that div16_tspc divides | at least 3.89 GHz | 4.2 (slow) | 5.6 |
| worst I/Q error of 20 samples (iq_phase_error_schematic, now read on the extracted core of the iq bench) | at most 3.2° | 1.48° (typical) | 1.64° (fast) |
| order latches read Q lagging, and the reverse with I and Q exchanged | 1 | 1 | 1 |
| order latches' load on a tank node, spread between nodes | at most 8 fF, 0.5 fF | 5.60 fF, 0.35 fF | 5.91 fF, 0.35 fF |
| vwin_low threshold, vdd less the vwin_high threshold | 0.37 to 0.43 V | 0.385, 0.382 (slow) | 0.423, 0.421 (fast) |

The band of gain times R1 comes from the loop equations (`doc/detector_gain_band.py`):
it keeps bandwidth and peaking inside their limits with 10% margin for the landing
windows' Kvco of 340 to 466 MHz/V.

## Design

The loop is an integer-N charge-pump PLL after the 3.96 GHz UWB synthesizer of
*A 3.96 GHz phase-locked loop for mode-1 MB-OFDM UWB hopping carrier generation*
(Journal of Semiconductors, 2009), scaled to 6.4 GHz and SG13G2.

- The oscillator is a tail-less quadrature LC VCO (section 3.1 of that paper). Two
  cross-coupled cores are joined by pMOS coupling pairs of the same width as the pMOS
  negative-resistance pairs, which keeps the worst I/Q error of 20 mismatch samples
  under 3.2° on the schematic. Each coupling gate is fed from the other tank through a
  422 Ω rppd, so that the gate capacitance adds a lag of about 45° in the coupling path.
  That lag leaves only the mode with Q lagging stable, whichever way the oscillator
  starts.
- Each tank carries a 4-bit binary bank of switched MIM cells with floating-switch
  bottom plates and an sg13_lv_nmos varactor (rfmode=1) coupled through a MIM and biased
  by its own rppd divider. Band code 0 is the highest frequency. The coil is a pi model
  of 1.98 nH with Q = 10 at 6.4 GHz and 27 °C, whose series resistance follows TopMetal2's
  3800 ppm/K.
- The charge pump switches on the source side of its current sources, with its turn-off
  devices tied to the bias rails (section 3.4). It sources and sinks 150 µA, set by a
  supply-independent voltage across a replica rppd so that Icp·R1 holds over corners.
  Its p switch is 6 µm wide and driven from UP through one inverter, and its n switch is
  driven from DN through two. A hold input ties its output to vmid.
- The filter is third-order and passive, in rppd and cap_cmim: R1 4.75 kΩ with C1
  140 pF, C2 1.6 pF, then R3 750 Ω and C3 2.2 pF. Its impedances are half those of the
  plan, because the detector and pump deliver about twice Icp near lock (see the
  detector's entry in `doc/failures.rst`).
- The detector is a TSPC phase-frequency detector of two flops and a NOR. Each flop's
  output reaches the NOR through 1 kΩ of rsil and 4.4 kΩ of rppd, with the NOR's gates as
  the capacitance. rsil's positive temperature coefficient takes back the gates' slowing
  when cold, so the reset pulse stays within 80 to 150 ps at the three corners and the
  four crossings, where the rhigh delay it replaced gave 190 ps at slow-cold and a dead
  zone at fast-hot.
- The feedback divider is a CML divide-by-2 on the I tank, a CML-to-CMOS converter, four
  TSPC divide-by-2 stages and a retimer in two steps clocked from the converted 3.2 GHz
  (section 3.5). A replica of the CML divider, with the converter's load, sits on the Q
  tank so that both tanks see the same load. TSPC divide-by-2 cells give the 100 MHz
  logic clock from the reference and the 100 MHz count clock from the feedback.
- Two order latches tell the logic the sense of rotation. One is clocked by I and
  samples Q, its mirror is clocked by Q and samples I, so both tanks carry the same
  load (about 6 fF a node). Transmission gates hold the sampled tank voltages and a small
  differential comparator decides between them, so the flag does not depend on the
  tank's common mode. With Q lagging, order_iq reads 0 and order_qi reads 1.
- A window comparator flags vctrl outside 0.40 V to vdd - 0.40 V. An rhigh divider sets
  its two thresholds, and two comparators of about 2 µA each, biased from the pump's
  vbn, draw about 21 µW at typical.

- The self-test samples the output clocks on silicon. Two StrongARM samplers (st_latch,
  each followed by an SR hold latch, st_hold) read the buffer outputs through an exchange
  network of 16 pMOS pass devices of 4 µm (st_mux, decoded by st_decode), so that each
  sampler reads I or Q in either polarity and the sense stage's own offset and instant
  cancel over the four exchange states. Each sense stage has its own clock buffer. A
  seven-stage ring (st_ring) and three divide-by-2/3 cells (st_div) are powered through
  pMOS headers only while st_en is high, and divide the ring by 8 + P, with P set by the
  logic every sample. Switched loads on every ring stage lengthen its period by 3 to 4.3%
  a step of st_ring_set, so that a measurement of four runs at four settings cannot be
  held by the VCO on one ratio of its cycles. At setting 0 the ring runs at 0.854, 0.588
  and 1.208 GHz at typical, slow and fast (ring bench), so the sample clock stays under
  110 MHz. `spice/selftest.spice` joins these cells, and `pll_analog` is the loop
  (`pll_loop`) with the self-test beside it.

Leaf cells are xschem schematics in `xschem/`, with the reason for each size beside the
device. The levels above them (`spice/qvco.spice`, `spice/pll_analog.spice`) and the coil
model are hand-written SPICE.

### Layout of the QVCO core

![QVCO core layout](doc/layout.png)

`layout/qvco_core.tcl` is one Magic script that draws the core from the kit's own device
generators (sg13_lv_pmos, sg13_lv_nmos, rppd, cap_cmim) and wires it by hand for this
cell alone. `make layout` runs it into `build/layout/`, then extracts the GDS with
capacitance only and writes the netlist that the benches simulate. Nothing that it builds
is committed; `make layout-png` draws `doc/layout.png` from the built GDS with KLayout.

- The cell is 148 by 175 µm. I is drawn at the left of a vertical axis and Q is its
  mirror image at the right, so each device, strap and capacitor of one tank has its
  twin at the same distance from the axis.
- In each half, from the top: the row of pMOS (core pair and coupling pair, each 24
  fingers of 2 µm), the core nMOS row, the four bank bits (the p side's capacitors, the
  two tank spines, the n side's capacitors, the switch between them and the two 20 kΩ
  bias resistors below), then the varactors with their 20 µm coupling MIMs and bias
  resistors. Each tank node is one vertical Metal4 spine that every tank device reaches
  by a Metal3 strap or through TopMetal1. The coil ports leave on TopMetal1 at the
  cell's outer edges; the coils stay pi models outside the cell.
- The four coupling cross-connections run on Metal3 across the axis with Metal4 drops,
  and each track is raised by half the shortfall of its wire's horizontal run, so all
  four are 95.2 µm long (the script prints each wire's Metal3 and Metal4 lengths).
  vdd shields on Metal3 run between the tracks and outside them, so that no track
  couples to another.
- Twelve Metal4 lines in a channel along the axis carry the shared nets (supplies,
  vctrl, the band lines and their inverted copies, and the varactor bias); the band
  inverters and the varactor bias divider sit under the channel.
- `layout/extract.tcl` extracts the flattened GDS with Magic (capacitance only), after
  `layout/extblock.py` has added the EXTBlock layer that Magic leaves out of the kit's
  poly resistors. `layout/pex.py` then merges each transistor's fingers back into one
  multi-finger device, as the schematic and the kit's LVS give it, puts the ports in
  the schematic's order, copies rfmode=1 to the varactors, and leaves out the wiring
  capacitance of the resistor bodies, which the kit's rppd model already carries.
  `doc/failures.rst` says why each step is there.
- The varactors keep rfmode=1 after extraction: the netlist that the iq bench simulated
  in the CI run of the Results section (`cells.spice` of its first typical sample) holds
  the four of them, 14.4 µm of 12 fingers each, with rfmode=1 (read).
- Both configurations point at the GDS (`layout`) and at that netlist (`extracted`):
  the sign-off command checks the GDS against the kit's KLayout rules, matches Magic's
  extraction of it to the schematic, and matches the given netlist to the schematic.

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
| order_iq | out | latch clocked by I sampling Q, 0 with Q lagging |
| order_qi | out | latch clocked by Q sampling I, 1 with Q lagging |
| vwin_low | out | vctrl below 0.40 V |
| vwin_high | out | vctrl above vdd - 0.40 V |
| st_en | in | high powers and starts the self-test ring and its divider |
| st_swap_iq, st_swap_pn | in | exchange I with Q and p with n at the samplers' inputs |
| st_ratio2 to st_ratio0 | in | P, the ring divider's ratio less 8 |
| st_ring_set1, st_ring_set0 | in | ring setting, each step lengthens the ring's period by about 3.5% |
| st_clk | out | sample clock, the ring divided by 8 + P, low while st_en is low |
| st_i, st_q | out | outputs of samplers A and B, which read I and Q with both exchanges low |

## Logic

The logic (`rtl/`, top `pll_ctrl`) runs from clk_logic, 100 MHz. After reset it holds the
loop open (hold high), waits for the bias, then waits five time constants of the hold path
so that vctrl sits at vmid before the first count. The band search presets each bit from
MSB to LSB, waits 32 cycles, counts clk_count over 256 cycles and keeps the bit when the
count is above 256. It then counts the chosen code and its neighbour on the error side
over 1024 cycles each and keeps the nearer. The search ends in cal_fail when the final
count is further from 1024 than the pump can pull (9 counts, 0.2 V at the least Kvco),
or when a count window does not come back from the count domain within 4 windows.

With the loop closed the logic counts back-to-back 256-cycle windows and sums their errors
without clearing the sum, so a loop that is open or slipping by less than one count a
window still walks away. Lock is asserted once the sum has stayed within ±1 for 16
windows in a row with order_iq low and order_qi high. Loss of lock is the sum leaving ±2,
one window off by more than 2, or a wrong order. It sets a sticky flag and, when enabled,
restarts the search, three times in a row at most. While locked, a vwin flag held for a
whole window moves the band one step towards the centre. Window control crosses to the
count domain and back by toggle synchronisers, and the analog flags by two-flop
synchronisers.

The logic runs from the reference, so a reference that stops would freeze it with lock
high while the QVCO runs on. A watchdog in the count domain (`rtl/ref_watchdog.sv`),
which runs from the QVCO's feedback, watches a heartbeat that the logic changes every
20 ns. After six count cycles without a change it takes the lock pin low and the lost pin
high, 91 ns after the last reference edge in the logic bench's case
reference_stops_locked (clean-clone CI run of 4ac509e; at most 25 + 9 × 10.75 = 122 ns by design, with the count clock
at its slowest, 93 MHz). When the reference comes back, the logic sees the watchdog's
flag through a synchroniser and treats it as a loss of lock: lock falls in the lock
detector, the sticky lost flag is set, and the sequencer restarts (or relocks in place
with restart_enable off); a search that the stop interrupted starts again from the
settling wait. The watchdog lowers its flag only after the logic has answered, so the
pins stay low and high throughout. The logic bench's cases reference_stops_locked and
reference_stops_in_search stop the reference for 20 and 10 µs, and each relocks after it
comes back.

| state | code | hold | what it does |
|---|---|---|---|
| IDLE | 0 | 1 | after reset or while enable is 0 |
| BIAS | 1 | 1 | waits bias_wait cycles |
| SETTLE | 2 | 1 | waits hold_wait cycles, and every restart comes back here |
| SEARCH | 3 | 1 | successive approximation, then the neighbour compare |
| TRACK | 4 | 0 | lock and loss of lock |
| STEP | 5 | 0 | one band towards the centre, then 256 cycles to settle |
| FAIL | 6 | 1 | keeps the band and answers the bus until start or enable is cleared |

The register bus is synchronous on clk_logic (`addr[7:0]`, `wdata[15:0]`, `write`), and
`rdata[15:0]` is registered, so a read appears one cycle after its address.

| address | register | bits | reset | meaning |
|---|---|---|---|---|
| 00h | control | 0 enable, 1 restart_enable, 2 step_enable, 8 start | 1, 1, 1, 0 | start is write-only. It restarts from the bias wait and clears cal_fail, the restart count and the sticky flags |
| 01h | status | 0 lock, 1 cal_fail, 2 lost, 3 order_fault, 4 band_stepped, 5 hold, 7:6 restarts, 10:8 fail cause, 14:12 state | 0 | bits 2 to 4 are sticky and cleared by writing 1; lost is also set when the reference stopped. Fail cause: 1 pump's reach, 2 window time-out, 3 restarts used up, 4 lock time-out with restarts off |
| 02h | band | 3:0 band now, 7:4 code of the last search | 8, 8 | |
| 03h | last_count | 15:0 | 0 | count of the latest window |
| 04h | error_sum | 15:0, signed | 0 | running sum of count errors |
| 05h | bias_wait | 15:0 | 200 | logic cycles (2 µs) |
| 06h | hold_wait | 15:0 | 2000 | logic cycles (20 µs, five time constants of the hold path at slow) |
| 07h | lock_timeout | 7:0 | 32 | windows of 256 cycles, 0 turns it off |
| 08h | reach | 7:0 | 9 | largest error allowed on a 1024-cycle count |
| 10h | st_control | 0 start | 0 | write-only. Starts a self-test measurement of four runs, ignored while one is busy |
| 11h | st_status | 0 busy, 1 done, 2 phase_pass, 3 duty_pass, 4 timeout, 5 untrusted | 0 | start clears bits 1 to 5. untrusted: no three of the four runs agree within st_phase_agree or st_duty_agree, or the magnification was flagged (st_gain bit 15), and neither pass flag is set |
| 12h | st_i_high | 15:0 | 0 | samples of the last run (ring setting 3) with I high, of 65536 (FFFFh for all of them) |
| 13h | st_q_high | 15:0 | 0 | samples with Q high |
| 14h | st_differ | 15:0 | 0 | samples with I differing from Q |
| 15h | st_i_only | 15:0 | 0 | samples with I high and Q low |
| 16h | st_duty_i | 15:0, signed | 0 | duty error of I, the median over the four runs of (I high - 32768) times the run's magnification, in 1/65536 of a cycle (0.0015%) |
| 17h | st_duty_q | 15:0, signed | 0 | duty error of Q, the same from Q high |
| 18h | st_phase | 15:0, signed | 0 | spacing of Q's rising edge after I's less 90 degrees, the median of I high with Q low - 16384 less half the runs' duty difference times 1 less the magnification, in 360/65536 degrees (0.0055 degrees) |
| 19h | st_time | 15:0 | 0 | length of the first run (ring setting 0) in units of 4 logic cycles (40 ns), from its start to the counts' hand-over |
| 1Ah | st_phase_limit | 15:0 | 728 | phase_pass is set when the magnitude of st_phase is at most this (728 is 4.0 degrees) |
| 1Bh | st_duty_limit | 15:0 | 1311 | duty_pass is set when both duty errors are at most this (1311 is 2.0%) |
| 1Ch | st_phase_agree | 15:0 | 273 | the phase reading is trusted when three of the four runs lie within this (273 is 1.5 degrees) |
| 1Dh | st_duty_agree | 15:0 | 524 | each duty reading is trusted when three of the four runs lie within this (524 is 0.8%) |
| 1Eh | st_gain | 11:0, 15 flag | 0 | read-only. The magnification of the first run in 1/2048. Bit 15 is set when a run's length lay outside the table or the four runs' magnifications spread by more than st_gain_agree |
| 1Fh | st_gain_agree | 11:0 | 115 | largest spread of the four runs' magnifications, in 1/2048 (115 is the table's largest step) |

### Self-test

Writing 1 to st_control starts a measurement of four runs, one at each ring setting
(st_ring_set 0 to 3). For each run the logic sets the ring setting, raises st_en, which
powers and starts the ring, and the sample domain (clocked by st_clk) comes out of reset
two edges later. It waits 16
samples, then takes 16384 samples in each of the four exchange states (st_swap_iq,
st_swap_pn = 00, 01, 10, 11), with two samples skipped after each change. It undoes the
exchanges for each sample, so that the counts are always those of I and Q, and counts I
high, Q high, I differing from Q, and I high with Q low over the 65536 samples. The
samplers' decisions are captured at the next edge and pass a second flop, so the exchange
state is delayed by three edges to match. Sampler offset and the skew between samplers
cancel to first order because each sampler reads I and Q, and each polarity, for a
quarter of the run.

The divider's ratio is 11 or 12, chosen each sample by the carry of a 16-bit accumulator
that adds 25033 (0.382 of its range) and a bit of a 15-bit LFSR. The sample phases then
walk over the VCO cycle in an irregular order, so 2^16 samples read the phase far better
than samples at random phases would (DR16 in `doc/design_review.rst`).

When the sample domain is done it raises done, and the logic domain takes the counts once
done has passed a two-flop synchroniser. The counts stop changing at the edge that raises
done, so they are stable when they are taken. The logic then drops st_en, which stops the
ring and resets the sample domain, keeps the run's phase and duty errors, and starts the
next run eight logic cycles later. A run takes about 0.9 ms at typical at setting 0. A run
that has not finished after 2^18 logic cycles (2.6 ms) sets the time-out flag and ends the
measurement. The I-high-with-Q-low count is the spacing of Q's rising edge after I's as a
share of the cycle, whatever the duty cycles.

After the fourth run the logic sorts each reading's four values in place, one
compare-exchange a cycle, and reports the mean of the middle two (st_phase, st_duty_i,
st_duty_q). A run at a setting that the VCO holds on a whole or simple fractional number
of its cycles samples a few phases only and reads far off, and the other three outvote it.
When no three of the four lie within st_phase_agree (phase) or st_duty_agree (each duty),
the logic sets untrusted and neither pass flag.

The samplers pass a level shift whole but only part of the 6.4 GHz swing, so they read a
duty error d as about d/g and move the phase reading by 180°·(d_I - d_Q)·(1/g - 1), where g
is their magnification. Before the median the logic undoes this in each run: it reads ĝ
from the run's length in logic cycles at its ring setting in a table
(`rtl/st_gain_table.sv`, 12 bits in 1/2048, linear between entries 4096 cycles apart),
multiplies both duty readings by ĝ and takes 180°·(r_I - r_Q)·(1 - ĝ) from the phase
reading, where r is the raw duty reading. A run whose length lies outside its setting's
table, or four runs whose ĝ spread by more than st_gain_agree, flag the reading. The
table is written by `model/gain_table.py` from the magnification that the model bench
measures at typical, slow and fast (below), and is level beyond the outer corners out to
12% past them. The magnification does not follow the ring across the crossings of the
specification's ranges, where the table is off by -27.6 to +10.7% (`doc/failures.rst`,
"Magnification that the ring does not track"), so the duty row is still open. The sample counts of `ST_STATE_BITS`
(14, for 2^16 samples a run) can be made smaller for simulation.

### Physical flow

`make flow` (the `flow` bench of `signoff/qpll.toml`) runs `flow/run_flow.py`, which takes
pll_ctrl through the PDK's stock OpenROAD flow (ORFS, platform ihp-sg13g2) into
`build/flow/` from an empty folder, through detailed routing to the final report. It then
times the routed design (`6_final.odb` with its extracted parasitics) at the slow and the
fast library, one corner a session, with a 5% derate on cells and nets, and computes the
power at the typical library. It prints the routing and antenna violations, the worst
setup and hold slack at slow and fast, the power with every clock running, that of the
clock network and that with the self-test idle, the cell count, the core and cell area and
its CPU time, and exits non-zero when a tool fails or a figure can't be read. The flow's own
`make lvs` fails as installed and is left out, and so is the final report's IR drop
analysis, which no row reads.

Those power figures take 0.1 activity at every input, which overstates the logic in lock.
The flow bench therefore also runs the routed netlist in Icarus (`tb/locked_tb.sv`, the
kit's cell models with the routed delays at slow) from reset through band search to lock,
dumps two count windows after lock, and reads that VCD in OpenSTA for the power in lock
with the self-test idle (`power_locked_mw`). It fails when the VCD is missing or leaves
more than 2% of the pins unannotated.

After lock, six of the kit's clock gates (sg13g2_lgcp_1, through `rtl/clock_gate.sv`)
stop the clocks of the registers that have nothing to do:

| gated registers | clock runs only |
|---|---|
| self-test control (clk_logic) | while the self-test is busy, or on a bus write to 10h to 1Fh |
| band search (clk_logic) | from the start of a search until it is done |
| settings registers (clk_logic) | on a bus write, and one cycle after it |
| count sampler's value and the last count (clk_logic) | one cycle in each count window |
| snapshot and acknowledge (clk_count) | on the request, once in each count window |

The lock detector, sequencer, flags and synchronisers keep their clocks, and so do the
counter on clk_count, because loss of lock is judged in every count window, and the
reference watchdog on clk_count with its heartbeat on clk_logic, which must run while the
reference is away: with them the logic's power rose from 8.52 to 9.80 mW at 0.1 activity
and from 1.70 to 1.87 mW in lock (the CI runs of ba3f5fb and 4ac509e). The magnification
correction raised them to 14.83 and 1.92 mW (the CI run of 686889a). st_clk stops at
its source while the self-test is idle. The tree is built of sg13g2_buf_4 alone.

| clock | period | source |
|---|---|---|
| clk_logic | 10 ns | reference divided by 2 |
| clk_count | 8.6 ns | feedback divided by 2 (116 MHz at most before lock) |
| st_clk | 8.0 ns | self-test ring divider (125 MHz at most) |

Both corners are repaired in one run (CORNERS = slow fast) with 0.3 ns of setup and
0.15 ns of hold margin. The core is placed at 22% utilisation with one free site beside
every cell, and the global router keeps 80% of Metal2 free, so that detailed routing
takes about 164 CPU s (`doc/failures.rst`).

`make synth` checks the RTL with Yosys (`read_verilog -sv` and `check -assert
-nolatches`, because read_slang turns an undriven net into a constant) and synthesises it
with read_slang. It fails on a latch or a warning about an undriven or unknown signal.

## Models

The real-number models in `model/` (Icarus 13, `iverilog -g2012`) close the loop around
the logic. Each reads its figures at time 0 from a loop parameter file that the model
bench writes at every corner (`tests/cases/loop_CORNER.txt`), and stops on a missing file,
a missing key or a garbled line.

- Pump: the detector's pulse opens at the first of the reference and feedback edges and
  closes at the other. While it is open the charge follows the measured table Q(x), where
  x is the time since the pulse opened (negative when the feedback came first), and it is
  delivered over the pulse. Nothing flows while hold is high. The current towards a rail
  falls to zero over the last 0.35 V, as the pump's sources leave saturation.
- Filter: C2·dVp/dt = i - (Vp - Vc1)/R1 - (Vp - Vctrl)/R3 - hold·(Vp - Vmid)/Rhold,
  C1·dVc1/dt = (Vp - Vc1)/R1 and (C3 + Cnode)·dVctrl/dt = (Vp - Vctrl)/R3, stepped with
  the exact discrete form of the linear network at a fixed step.
- QVCO: f = curve_band(Vctrl)·freq_scale, each curve piecewise-linear through the measured
  points and flat beyond them, with the order flags and the window flags.
- Divider: the VCO phase is integrated and the feedback edge placed every 32 cycles, plus
  the measured delay. Above the measured highest input frequency it keeps dividing and an
  assertion fails.

The assertions fail the bench: vctrl inside the rails, vctrl inside the matched window
while lock is high, the divider's input under its highest frequency, and band and hold
never unknown. `make model-check` runs the models' own testbench (lock, hold time
constant, hooks, planted assertion cases and the file reader).

The loop's s-domain equations are in `qpll/loop.py`, with Kd = Icp/2π, the filter's
impedance Z(s), G(s) = Kd·Z(s)·2π·Kvco/(s·N), the closed loop N·G/(1 + G) and the error
transfer 1/(1 + G).

### Jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter is an estimate from simulated sensitivities and device noise
(`benches/jitter.py`, `qpll/jitter.py`). Twenty 4 fC charge kicks on the I tank in one
transient, 200 steps a cycle, give the QVCO's impulse sensitivity. `.noise` at 12 bias
points over one cycle gives the tank's noise, weighted by the sensitivity after Hajimiri
and Lee. The pump and bias noise comes from `.noise` of the pump output with UP and DN on,
averaged over the measured on-time. The reference buffer, detector and divider give one
timing error an edge from the noise current at each switching node divided by its
current. R1 and R3 reach vctrl through the filter. The QVCO and filter terms are shaped
by 1/(1 + G) and the others by N·G/(1 + G), and each is integrated from 10 kHz to
100 MHz.

## Verification

### CI time

`.ci/run` on a clean clone of commit ba3f5fb, with an empty HOME and nothing else running
on the machine, took 16.7 minutes on 8 cores. A second clean clone of the same commit,
pinned to two cores (`taskset -c 0,1 bash .ci/run`) with nothing else running, took 47.0
minutes. Both ended with signoff/qpll.toml SIGNOFF OPEN (80 of 87 spec items, the four
planted faults caught) and signoff/qvco_core.toml SIGNOFF PASS, with 488 tests and 20
model cases passed. The CPU time of each bench, summed over corners and samples from the
`cpu_s` that each run prints, beside the clean-clone run of 5a3c754 on 8 cores, the last
before the cuts (its smaller benches and its faults were recorded together):

| bench | CPU s, ba3f5fb, 8 cores | CPU s, ba3f5fb, 2 cores | CPU s, 5a3c754 |
|---|---|---|---|
| lock | 1524 | 1418 | 2394 |
| model | 1320 | 1209 | 1946 |
| iq (60 samples) | 847 | 778 | 1705 |
| flow | 405 | 371 | 602 |
| spur | 371 | 331 | 704 |
| bands | 370 | 380 | 492 |
| divider | 206 | 206 | 297 |
| logic | 95 | 95 | 906 for these seven |
| pfd | 92 | 86 | |
| startup | 74 | 79 | |
| loop (typical only) | 72 | 71 | |
| order | 70 | 62 | |
| ring | 70 | 61 | |
| pump | 66 | 65 | |
| loop under fault c1_array_count | 72 | 73 | 462 for the faults |
| ring under fault ring_loads_stuck | 23 | 23 | |
| bands under fault bank_bits_swapped | 13 | 12 | |
| logic case under fault count_error_cleared, and on the clean copy | 9, 5 | 7, 5 | |
| qvco_core's bands | 8 | 7 | |
| benches | 5711 (95.2 CPU minutes) | 5337 (89.0) | 9522 (158.7) |
| whole run by the shell's `times` | 98.2 CPU minutes | 91.1 | 162.7 |

Both runs met the targets: at most 100 CPU minutes of benches and at most 75 minutes on
two cores (the run of 5a3c754 took 78.7 minutes pinned to two cores). The machine was
faster on this day, though. The benches that no change touched (bands, divider and flow)
took 981 and 957 CPU s in the two runs against 1391 in the run of 5a3c754, so the
machine gave about 1.42 and 1.45 times the work per CPU second. At that run's speed the
benches would have taken about 135 and 129 CPU minutes and the two-core run about 68
minutes: the cuts took about 15% of the benches' work, the 75 minutes would hold and the
100 CPU minutes would not. ci_cpu_minutes therefore stays on the pending list with these
figures. Lock, model and iq take 65% of the benches' CPU; the lock bench's two open-loop
runs alone take 802 CPU s. `doc/design_review.rst` (section "CI on a machine of two
cores") gives each cut with the bench that paid for it and its figures before and after.

The two runs' figures differ in the fourth digit at most (band_overlap at typical 61.75
and 61.86%, model_agreement at slow 7.76 and 7.81%, open_loop_phase at typical 2.789 and
2.791%): each build's extraction lists the core's capacitors in another order (see
Release runs). The Results above are the 8-core run's, but for the rows of the self-test,
the power and the logic.

A clean-clone run of e0d95a9, which added the samplers' magnification (the model bench's
magnify step at every corner and the magnify bench at typical) and its correction in the
logic, pinned to six cores (`taskset -c 2-7`) while a two-core run used the other two,
took 19.9 minutes with 5797 CPU s of benches (96.6 CPU minutes). Per bench: lock 1478,
model 1287, iq 758, flow 566, spur 343, bands 336, divider 204, logic 127, pfd 90, magnify
78, loop 70, startup 69, ring 63, order 60, pump 52; faults: magnify under
gain_table_reversed 79, loop under c1_array_count 80, ring 22, bands 12, logic case 8 and
its clean run 5; qvco_core's bands 11. No bench was cut to pay for the magnify bench and
its fault (157 CPU s) and the model bench's magnify step (about 31 CPU s a corner): the
benches that no change touched (bands, divider and spur) took 883 CPU s against 947 in the
8-core run of ba3f5fb, so this machine did about 7% more work per CPU second, and the
flow took 566 CPU s against 405 for the larger logic. Its verdict was SIGNOFF FAIL for one
stale pending row alone (selftest_phase_reading now met at every corner), which the
following commit removed.

A third clean-clone run, of 4ac509e (the reference watchdog added to the logic; no analog
block changed), took 16.6 minutes on 8 cores with 5702 CPU s of benches (95.0 CPU
minutes; logic 114 s against 95, flow 327 s against 405) and 97.9 CPU minutes in all, with
the same verdicts and 26 logic cases passed. Its analog figures differ from the 8-core
run of ba3f5fb in the fourth digit (model_agreement at slow 7.64 against 7.76%).

Since commit ca1bb96, `layout/pex.py` writes the extracted wiring capacitances in one
order (each capacitance's nodes in name order, sorted by nodes and value, numbered from
C1), so that every build simulates the same netlist: the extractions of the three clean
clones above, each in its own order, give one identical file. A clean-clone run of
ca1bb96 on 8 cores took 17.0 minutes with 5722 CPU s of benches (95.4 CPU minutes) and the
same verdicts; in that order model_agreement reads 1.56, 7.67 and 3.10% and
selftest_phase_reading 1.326° at typical, again within the fourth digit of the runs
above. A last clean clone, of 281b67e (the logic bench's tasks shared and the watchdog's
counter sized from its parameter), pinned to two cores, took 48.2 minutes with 5464 CPU s
of benches (91.1 CPU minutes) and 93.3 CPU minutes in all, with the same verdicts; every
analog figure it printed equals that of the run of ca1bb96 to the last digit.

A clean-clone run of 686889a on 8 cores, with nothing else running, took 23.4 minutes
with 8102 CPU s of benches (135.0 CPU minutes) and 139.4 CPU minutes in all. It ended
SIGNOFF OPEN and SIGNOFF PASS, with 518 tests, 20 model cases and 32 logic cases passed
and the five planted faults caught. The Results' rows of the self-test, the power and the
logic and the datasheet's tables come from it. Its self-test, magnification, power and
flow figures equal those recorded for the run of e0d95a9. Per bench: model 1937, lock
1905, iq 1279, flow 720, spur 526, bands 461, divider 252, logic 175, pfd 109, magnify 91,
startup 88, loop 87, ring 85, order 69, pump 62; faults: magnify under
gain_table_reversed 96, loop under c1_array_count 93, ring 29, bands 13, logic case 8 and
its clean run 7; qvco_core's bands 11. The benches that no change touched since e0d95a9
(bands, divider and spur) took 1239 CPU s against 883, so the machine did about 0.71
times the work per CPU second of that run. A clean-clone run of 7fa3a29, which changed
documents alone, took 21.1 minutes on 8 cores with nothing else running and 7401 CPU s
of benches (123.4 CPU minutes; model 1746, lock 1792, iq 1099, bands, divider and spur
1188), with the same verdicts and figures.

### Release runs

`signoff run signoff/qpll.toml --release` and `signoff run signoff/qvco_core.toml --release`
were run in the working copy at commit b680d13, one after the other with nothing else
running. signoff/qvco_core.toml ended SIGNOFF PASS. signoff/qpll.toml ended SIGNOFF FAIL:
80 of 87 spec items passed and the four planted faults were caught. The two detector gain
rows are unmet and stand as out of reach, each with the records of its three attempts
(`doc/attempts/`); the five self-test rows (selftest_phase_reading at fast, 1.613°;
selftest_duty_reading at typical and slow, up to 1.611%; selftest_phase_under_duty, up to
3.254°; sampler_aperture_budget, up to 52.7 ps; sampler_residual_phase, up to 0.858°) are
open without three recorded attempts each, so the release bars are not met. The self-test
model's figures at fast moved in the fourth digit against the CI run of b1e8ef1 (1.613
against 1.619°). The loop benches' block measurements at fast also differed in the fourth
or fifth digit between the two runs of the same sources (the reference buffer's delay
69.40 against 69.35 ps, for one). The two builds' extracted netlists of the core hold the
same 295 capacitors with the same total on every node, listed and numbered in a different
order; that order reaching ngspice's solution is the likely cause. The
clean-clone run of 4619a6e read 1.619° and 0.5187% at fast, as that of b1e8ef1 did. Since
commit ca1bb96 every build writes the capacitances in one order (CI time, above).

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the
project, and the named check must fail there. Each is aimed at the shortest run that
still shows it. The circuit faults are judged on a row at typical alone, so that each
costs one corner of one bench: the bank fault on the overlap of codes 7 and 8, the step of
the top bit, for which the bands bench runs the ends of those two codes alone (four runs
against 38), the C1 fault on the loop bench, which measures only the bands that the search
around vmid meets and the chosen band's neighbours, and the ring fault on the pulled
reading at typical. Each takes its figure far past the limit (overlap 0%, peaking 5.1 to
7.0 dB, pulled reading 98°). The logic fault runs the one logic bench case that it breaks,
`python3 tb/logic_bench.py --only pump_dead_after_lock`, which exits with 1 when a case
fails, on the copy and on the clean project.

| fault | slip | check that must fail |
|---|---|---|
| bank_bits_swapped | the controls of band bits 2 and 3 exchanged at the bank of both tanks, in the schematic and the drawing alike | band_step_overlap_typical, the overlap of codes 7 and 8 at typical |
| c1_array_count | C1 drawn with 10 units instead of 100 | loop_peaking_typical, loop_peaking at typical on the loop bench (model) |
| count_error_cleared | the lock detector's running sum cleared every window | the logic bench's case pump_dead_after_lock |
| ring_loads_stuck | the plate drivers of the ring's switched loads tied to vss, so the four runs share one ring period | ring_pulled_reading_typical, ring_pulled_reading at typical |
| gain_table_reversed | the four ring settings' magnification tables written in reverse order | magnification_table_error_typical, the table's error against the magnification measured at typical on the magnify bench |
| coupling_gates_swapped (signoff/qvco_core.toml) | in the drawing, the Q core's coupling gates taken from the wrong polarity of I | lvs |

### Crossings

`make crossings` runs the shortest bench of each block once, outside CI, at slow-cold
(ss, 1.14 V, -40 °C), fast-hot (ff, 1.14 V, 125 °C), fast transistors with MIM at wcs,
and slow transistors with MIM at bcs. In the fourth release every block's shortest bench
was run there once more on the tree of commit be4356f with the self-test's cells as they
were committed in 5145878 (`signoff sim crossings/crossings.toml bands divider pfd pump
order spur startup ring ring_divider --corner
slow_cold,fast_hot,fast_mos_high_mim,slow_mos_low_mim -j 3`, and the same for sampler).
The ring, ring_divider and sampler rows below come from the rebuilt self-test cells
(`signoff sim crossings/crossings.toml sampler ring ring_divider --corner ... -j 4` on the
tree of 3ebb78a). The pfd, pump and spur rows come from the detector with its rsil and
rppd reset (`signoff sim crossings/crossings.toml pfd pump spur --corner ... -j 3` on the
tree of e44d3f1):

| bench | slow-cold | fast-hot | fast MOS, MIM wcs | slow MOS, MIM bcs |
|---|---|---|---|---|
| bands: range (GHz), overlap | 5.912 to 7.515, 52.8% | 6.144 to 7.387, 63.7% | 5.892 to 7.278, 58.8% | 6.212 to 7.551, 64.5% |
| divider: retimer margin, div16_tspc's highest input | 80.4 ps, 4.2 GHz | 136.2 ps, 5.6 GHz | 121.5 ps, 5.6 GHz | 97.3 ps, 5.2 GHz |
| pfd: reset pulse (rsil and rppd reset) | 146.1 ps | 87.8 ps | 101.0 ps | 119.8 ps |
| pump: Icp·R1 at mid-supply | 0.678 V | 0.703 V | 0.700 V | 0.711 V |
| spur: reference spur, gain near lock times R1 (rsil and rppd reset) | -94.7 dBc, 1.592 V | -96.6 dBc, 2.011 V over 1.63 (pending) | -102.9 dBc, 1.124 V under 1.185 (pending) | -92.8 dBc, 2.194 V over 1.63 (pending) |
| startup: every start ends with Q lagging | 1 | 1 | 1 | 1 |
| order: both latches read the right sense | 1 | 1 | 1 | 1 |
| ring: setting 0, st_clk at ratio 11, idle current | 0.7034 GHz, 63.9 MHz, 0.018 nA | 0.8370 GHz, 76.1 MHz, 69.8 nA | 0.9786 GHz, 89.0 MHz, 1.39 nA | 0.7469 GHz, 67.9 MHz, 0.063 nA |
| ring: period steps between settings, pulled reading with ideal samplers | 2.96 to 3.14%, 0.49° | 3.95 to 4.30%, 1.501° over 1.5 (pending) | 3.79 to 4.11%, 0.47° | 3.25 to 3.46%, 0.56° |
| ring_divider: every ratio 8 to 15 at 1.75 GHz | 1 | 1 | 1 | 1 |
| sampler, nominal: aperture, clock to output | 46.3 ps, 863 ps | 33.2 ps, 440 ps | 31.9 ps, 400 ps | 41.5 ps, 657 ps |
| magnify: nominal samplers' magnification, the logic's table there (table fitted at the corners) | 1.209, 0.876 to 0.892 | 0.633, 0.661 to 0.680 | 0.563, 0.623 | 1.106, 0.803 to 0.808 |
| selftest: duty and phase under duty read by the model, table fitted at the corners | no figure, the sampler array stopped | 0.65%, 1.49° | 1.03%, 2.76° | 1.44%, 3.50° |

The magnify and selftest rows come from `signoff sim crossings/crossings.toml magnify
selftest --corner ... -j 4` on the working tree of the commit that added the
magnification table. The selftest bench is the self-test's part of the model bench alone
(`python3 benches/model.py --selftest-only`), which carries no table error from elsewhere.

The start-up row above is from the tree of be4356f. Run again on the tree of 5a3c754, the
start-up bench read 0 at slow-cold, because it stopped code 15 at 10 ns on a lag that held
still before the right mode had grown. With its stop rule mended (it now also runs on while a
buffer swings less than 40 mV) it reads 1 there, with 0.27° of worst lag error (`doc/failures.rst`).

Pump mismatch stays within 0.85 to 3.33%, the CML reference within 186.6 to 216.9 µA, the
window thresholds within 0.381 to 0.404 V of their rails and the order latches' tank load
within 5.48 to 6.01 fF (spread 0.35 fF). The iq bench was
run at the crossings on the extracted core in the third release (worst I/Q error of 20
samples 1.63°, 1.99°, 1.69° and 1.14°, duty within 49.60 to 50.58%), before the self-test's
loads were added, and not again.

Four cases miss and are on the pending list: the gain near lock times R1 at fast-hot and
with slow transistors and MIM at bcs (over the band), and with fast transistors and MIM at
wcs (under it, the lowest gain of every corner and crossing), all three from the detector's
output chain of detector_gain_max, and the pulled-ring reading at fast-hot. The reset
through rsil and rppd took the reset pulse at slow-cold, the dead zone at fast-hot and the
low gain at slow-cold off the list, and moved the other gains near lock. The stopped ring's leakage at fast-hot (561 nA before the headers) left the
list. The start at
code 15 with Q kicked first, which built up too slowly at slow-cold on the schematic
core, now ends with Q lagging there, and left the list.

## Using it

You need the tools below on the machine. Everything else is installed by the make
targets.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45, xschem | simulation and netlisting |
| Icarus Verilog 13, Yosys with read_slang | the logic bench, the models' testbench and synthesis |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols, Magic's technology and device generators |
| Magic 8.3, KLayout's Python module | the QVCO core's layout and extraction, the layout plot |
| Python 3 with pip | measurements, loop numerics and plots (numpy, scipy, matplotlib, pytest from `requirements.txt`) |

Two commands do all the set-up and the main work on a fresh machine:

```
make lock    # the typical lock run against the model: shows its progress, prints its figures, writes doc/lock_transient.png
make test    # the tests of the project's measurement code and the models' testbench
```

Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists every leaf into `build/netlist/` |
| `make layout` | draws the QVCO core into `build/layout/`, extracts it and writes the netlist that the benches simulate |
| `make layout-png` | draws `doc/layout.png` from the built layout |
| `make core-loads` | the input capacitance of the core's dividers and buffers at the three corners, for the qvco_core bench |
| `make signoff` | `signoff run signoff/qpll.toml`, every row at every corner |
| `make logic` | the logic bench: every case around the models, and the reset test |
| `make model-check` | the models' own testbench on `tests/cases/loop_typical.txt` |
| `make synth` | checks and synthesises the logic with Yosys |
| `make behavioural` | the loop on behavioural blocks, as a check of the loop's parameters |
| `make lock-full` | the whole loop on transistors in pairs of ±20 ps and ±0.5 ns steps at typical against the model, four runs of about 2.6 CPU hours here, recorded in `doc/lock_full.rst` and plotted to `doc/lock_full_typical.png` |
| `make crossings` | the shortest bench of each block at slow-cold, fast-hot and passives against transistors |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow/`, with its slack, violations and power |
| `make selftest-sweep` | the self-test model's readings over 301 rings within 15% of a model bench run's, with its samplers (SWEEP_CORNER, SWEEP_RUN) |

One bench runs at one corner with `signoff sim signoff/qpll.toml BENCH --corner typical`.
CI (`.ci/run`) installs what it needs, builds the netlists and the layout, runs
`make test` and `make synth`, then `signoff run` on every configuration in `signoff/`, and passes on
SIGNOFF PASS or SIGNOFF OPEN. It prints the CPU time of every bench, which each bench
prints as `cpu_s`, and their sum.

The loop parameter files in `tests/cases/` were written by the model bench at each corner
(`signoff sim signoff/qpll.toml model --corner CORNER`, file `loop_params.txt` in the run
folder) and are read by the logic bench and the models' testbench. Write them again
whenever a block changes.

## Logic bench

`make logic` (the `logic` bench of `signoff/qpll.toml`) compiles the RTL with the models
in Icarus and runs each case with the loop parameter files of the three corners. The
self-test cases run the RTL in `tb/selftest_tb.sv`, which models the ring and its divider
from st_ratio and st_ring_set (1.18 ns at setting 0, 3.5% more a step, 300 fs of period
jitter) and the samplers behind the exchanges. The nominal case takes the product's runs of
2^16 samples; the others take runs of 2^12 samples (`ST_STATE_BITS` = 10), which check the
arithmetic in a quarter of the time. It prints every case with its verdict, then
the watchdog's times, `failures`, `cases` and `unknown_outputs`.

| case | what must happen |
|---|---|
| lock_typical, lock_slow, lock_fast | calibration picks the nearest code and the loop locks with vctrl in the matched window |
| above_top_band, below_bottom_band | no band reaches 6.4 GHz: cal_fail on the pump's reach, no lock claimed |
| osc_dead | window time-out and cal_fail, registers still answer, a start command recovers |
| pump_dead_after_lock | oscillator 20 MHz off with the pump dead: loss flagged, no lock claimed after it |
| osc_dead_after_lock | loss flagged, then cal_fail on the window time-out |
| reset_mid_search | outputs at their reset values, then a clean calibration and lock |
| temperature_drift | the QVCO's own shift from -40 to 125 °C (-0.41%) from the landing edge it pushes towards: lock held, band held, vctrl in the matched window |
| vwin_band_step | a shift of -1%, past the QVCO's own: vwin flags, the band steps once towards the centre, lock again without loss |
| repeated_loss | four losses end in cal_fail after three restarts |
| q_leads | the QVCO runs Q leading: never reported as lock |
| reference_stops_locked | the reference stops 5 µs after lock: lock low and lost high within 125 ns of its last edge (printed as reference_stop_lock_low_ns and reference_stop_lost_high_ns), held so for 20 µs; it comes back and the loop locks again with lost kept in the status register |
| reference_stops_in_search | the reference stops 3 µs into the search: lost high within 125 ns, held for 10 µs; it comes back, the search starts again from the settling wait and the loop locks once |
| c1_at_0v_slow, c1_at_vdd_slow | the search started with C1 at 0 V and at vdd picks the code chosen from vmid |
| selftest_nominal | four runs with no error read within 1° and 0.3%, trusted, both pass flags set, a quarter of the samples in each exchange state, ring off after the runs |
| selftest_phase_plus_8, selftest_phase_minus_8 | Q 8° late and early reads within 1°, phase_pass clear |
| selftest_duty_i_plus_3, selftest_duty_q_minus_3 | I's duty 3% high, Q's 3% low, read within 0.3%, duty_pass clear |
| selftest_sampler_offsets | samplers with offsets of 2% and -1% of the cycle and 2 ps of skew read within 1° and 0.3% |
| selftest_one_setting_pulled | the ring held on 8 VCO cycles without jitter at setting 0: the other three runs outvote it, the reading of -2° is trusted and within 1° |
| selftest_two_settings_pulled | settings 0 and 1 held: no three runs agree, untrusted is set and neither pass flag |
| selftest_ring_stopped | a ring that never runs sets the time-out and no pass flag |

The reset test drives every input unknown, asserts reset and fails on any unknown output
bit. The shift of -0.41% is the largest that the bands bench showed at typical between
-40 and 125 °C at a fixed band and control voltage (band 15 at 0.35 V).

## Lock runs

The whole loop on transistors costs about 3 CPU seconds a nanosecond, and the 1.5 µs
lock run took 4030 CPU seconds at typical, more than the 30 minutes a corner that CI
allows. The loop is therefore judged by four command benches, each a short script that
lists its own steps: `benches/model.py` (the model bench), `benches/loop.py` (the loop
bench), `benches/lock.py` (the lock bench) and `benches/lock_full.py` (the whole loop,
outside CI). Each measures the blocks at its corner through the plain decks
`benches/loop_*.sp` and shares nothing with the others. The measurements that they have in
common are in `qpll/blocks.py`, the running of the decks in `qpll/bench.py` and the step
response against the model in `qpll/response.py`. A bench copies each deck into its own
folder under the run folder, beside a generated `setup.spice` (the corner's header, the
netlist and the hand-written levels), the kit's `.spiceinit` and a small `.params` file,
so that you can run any deck again there with `ngspice -b DECK.sp`.

| deck | what it measures |
|---|---|
| `loop_tune.sp` | one band at five points from 0.35 V to vdd - 0.35 V, QVCO with its loop loads |
| `loop_oscillator.sp` | the whole oscillator and feedback path at the lock point, 8 ns |
| `loop_cnode.sp` | capacitance of the control node (QVCO and window comparator) at 4 MHz |
| `loop_filter.sp` | R1, C1, C2, R3 and C3, each device of lpf copied from the netlist and simulated alone |
| `loop_hold.sp` | vmid and the Thevenin resistance of the pump node with hold high |
| `loop_pump.sp` | net charge of one reference cycle through refbuf, pfd, cp, bias and lpf, -1 to +1 ns, and the charge's delay |
| `loop_varactor.sp` | AC run of the QVCO at the lock point: the share of vctrl that the varactor gates follow, and their time constant |
| `loop_divider.sp` | whether the divider divides 7.5 and 9 GHz by 32 |
| `loop_settle.sp` | the settling run |
| `loop_open.sp` | pump, filter, QVCO and divider on transistors after known detector pulses, loop open |
| `loop_transistor.sp` | the whole loop on transistors from a preset band and control voltage (`make lock-full`) |

The tuning runs are short and read 10 to 20 MHz high, nearly the same at every point, so
every curve is moved by the difference between one 8 ns run of the whole oscillator at the
lock point and the short run. The varactor gates are AC-coupled to the tanks and have not
settled in the short runs: their mean sits a few mV off their bias, by a different amount
at each point. Each point is therefore placed at the control voltage that a run with
settled gates would need for the same varactor bias, vctrl less the gates' offset (the
decks save the gates and their bias node, which the loop benches find in the core's
netlist), and the 8 ns run is read the same way.

Two dynamics of the transistors enter the models beside the curves and the charge table.
The pump's charge reaches the filter later than the ideal pulse from the earlier detector
edge (0.2 to 0.5 ns over the corners), read as the centre of charge of the charge table's
runs of 50 ps and more. The varactor gates are AC-coupled to the tanks, so they first
follow a share a of a step of vctrl (0.04 to 0.11 over the corners) and their bias
takes it back with a time constant tau (19 to 29 ns); the varactors see (1 - a) vctrl plus a times vctrl
followed with tau, a fourth state of the filter's network in `qpll.loop`, and the loop's
transfer gains (1 + s tau (1 - a)) / (1 + s tau). Each bench prints `pump_delay_ps`,
`varactor_share` and `varactor_tau_ns`. The loop parameter file, and with it the jitter
budget and the logic's real-number model, leaves both out: the lag lowers the oscillator's
gain by up to 5% near 6 MHz at typical (AC run), and 0.5 ns of delay costs about 1° of
phase there, against a random-jitter row met five times over at its worst corner.

The model bench (`model`) measures all 16 bands, picks the band whose frequency at vmid
is nearest 6.4 GHz as the band search does, and writes `loop_params.txt` and
`tuning_curves.csv` into its run folder. The gain of detector and pump is the slope of the
charge table within ±20 ps. Bandwidth and peaking come from the loop equations at both
ends of the landing window, the band's vctrl at 6.4 GHz less and plus the calibration
residual (half the larger step to a neighbouring band at vmid, plus 6.25 MHz). The bench
then runs `benches/jitter.py` and the cold start of the logic bench on the same file and
prints their figures, the cold start's with the prefix `cold_`. It fails when either
script fails.

The lock bench (`lock`, or `make lock`) searches for the preset band from band 7,
measures the blocks again and runs the split run that the specification allows:

1. The settling run keeps the reference buffer, detector, pump, bias, filter and count
   divider as transistors, with a MIM of the measured control-node capacitance. The
   oscillator and divider are XSPICE models of the measured tuning curve and divider
   delay. The reference starts 0.5 ns after the feedback, and the run lasts 1.5 µs.
2. The open-loop check runs pump, filter, extracted QVCO core and divider on transistors
   from the settled control voltage. The detector compares the reference with a feedback
   source of its own, 1 ns late for two reference cycles in one run and 1 ns early in the
   other, and then on time, so the loop stays open. The odd part of the two runs' divided
   edges, 50 ns after release, is compared with the model's (`qpll/openloop.py`). The runs
   must show 32 VCO cycles in every feedback period and a correction of the right sign:
   C1's voltage moves with the detector's offset and the divided edges move the other way.
   The model takes the pump's delay and the varactors' lag.

The detector's flops can power up set, which would pump for the whole first feedback
period. Every whole-loop run therefore starts with hold high, with the pump node held at
the preset through a 1 Ω switch, clears a DN left high by one reference edge, and
releases hold between two feedback edges.

`locked` is 1 when the settling run meets the lock rule and both open-loop runs are
right. The lock rule holds over the last 40 reference edges: each within 15 ps of their
mean, a slope under 0.1 ps an edge, and 32 VCO cycles in every reference period (counted
in the open-loop runs). Power is the mean of the two open-loop runs at their end.

The model's response is a per-cycle simulation of the loop (`qpll.loop.CycleModel`).
Each reference cycle the measured charge table gives the charge for the cycle's offset,
which is spread over the pulse into the filter's network from the pump's delay after the
earlier edge, and the tuning curve turns vctrl into VCO phase. The settling run's
oscillator is the curve itself, so there the model leaves out the varactors' lag. It starts from the same step and control voltage as the settling
run. `model_error_pct` is the largest of the curve difference as a share of the step and
the errors of the natural frequency and damping of a second-order step response fitted to
each curve, whose final value is held at the lock rule's static error. The bench also
prints `linear_curve_error_pct`, the s-domain loop at the small-signal gain, for
comparison: it differs by 20 to 37% of the step, because the detector's gain near lock is
not its gain on a 500 ps step.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | the QVCO core's Magic script, its extraction script and the two steps after them |
| `spice/` | coil model, qvco, pll_loop and pll_analog, selftest |
| `benches/` | ngspice benches, their post scripts, the loop benches' scripts and the jitter script |
| `qpll/` | measurements, the lock rule, the loop equations and the jitter budget |
| `rtl/` | the logic |
| `model/` | real-number models of pump, filter, QVCO and dividers, and the self-test model |
| `tb/` | the logic bench, the self-test testbench, the reset test and the models' testbench |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | extra corners for the crossing runs |
| `tests/` | tests, their cases (the loop parameter files) and the planted faults |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints |
| `doc/` | datasheet, design review, design failures, plots and their generators |

## Not yet met

`signoff/pending` lists every row that is not met, with its reason, and CI prints it. The
detector's gain rows stay unmet after three attempts, with the filter re-centred so that
the loop's own rows hold. The self-test's duty reading and the phase read under a duty
error are not met, because the samplers' aperture magnifies a duty error, and the
exchange states leave more of the samplers' instants than the 0.1° budgeted, which puts
the phase reading over its row at fast. Four cases at the crossings of the specification's
ranges are listed: three gains near lock from the detector's output chain, and the
pulled-ring reading at fast-hot. Single whole-loop runs of ±20 ps differed from the model
through a 2.8 ps gap in the static phase error (`make lock-full`, recorded before the
detector's reset and the model's pump delay, gate lag and curve reading changed, and not
run again).
CI's benches took 95.2 and 89.0 CPU minutes in the clean-clone runs of ba3f5fb (16.7
minutes on 8 cores, 47.0 minutes pinned to two cores), under the 100 CPU minutes and 75
minutes that the project sets, but on a day when the machine did about 1.4 times the
work per CPU second that it did in the run of 5a3c754; at that speed the benches would
take about 130 CPU minutes, so ci_cpu_minutes stays on the list (CI time).
