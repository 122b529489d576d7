Design failures
===============

Each failure met while designing is kept here with its cause and its fix, so that you
do not meet it again. The figures in an entry come from the scratch runs of the design
work it describes, at the corner it names, unless it names a bench or make target. The
figures of the finished blocks are in the README, from the CI run.

Loop
----

Whole transistor loop too slow for CI
   A 60 ns trial of pll_analog at typical took 3 CPU seconds a nanosecond, so the
   1.5 µs lock run would take about 75 minutes a corner. Device evaluation sets the
   cost. Every time point needs about 3.4 Newton iterations at the 3 ps step that
   50 steps a cycle require, and div16_tspc alone doubles the cost of the oscillator
   with its loads. Tolerance options changed the time by under 15%. The ``lock`` bench
   therefore runs the split run that the specification allows. The settling run keeps
   the reference buffer, detector, pump, bias and filter as transistors around an
   oscillator and divider fitted at the corner. Two runs of ten reference cycles on
   transistors alone, started in lock, check the count and the sign of the correction.
   The whole transistor run is kept as ``make lock-full``. At typical it locked and took
   4030 CPU seconds, and its result is recorded in the README.

Second-order fit on an overdamped loop
   Fitting the step response towards zero gave a 308% error where the curves agreed to
   1.7%, and fitting the final value freely gave a damping of 293 and 37.9% at typical.
   The fit now holds the final value at the lock rule's static error, which gives 1 to 4%
   on every run.

Bridged VCO output slowed the settling run
   Bridging the fitted oscillator's 6.4 GHz output back to an analog node took 77 CPU s
   against 53 for the same 300 ns. Only the feedback is bridged now, and the VCO count is
   left to the transistor runs. The slow settling run takes 234 s, against 652 s in the
   first release.

Feedback edge of the charge table
   Driving the charge table's feedback through a reference buffer gave a model error of
   10.2% at slow. Driving it with the divider's measured edge, centred with the measured
   buffer delay, gave 1.3%.

Model slower than the whole transistor loop
   The whole loop on transistors at typical (``signoff sim ... lock_full``, 1.5 µs, 4011
   CPU s) locked, but crossed zero about 40 ns before the model and overshot to +70 ps
   against +48 ps. Its fitted natural frequency was 0.806 MHz against the model's 0.561,
   and its damping 1.02 against 1.44. The split run of the same commit, with the
   oscillator and divider replaced by their fitted models, agrees with the model within
   2.9%, so the difference comes from the transistor oscillator or divider while vctrl
   swings 70 mV during the slew. Two later runs from +59 and -61 ps showed that their odd
   part, (r(+59) - r(-61))/2, follows the model within 1.9% of the step, so most of the
   difference is a start-up transient that both runs share. Its causes are in the next entry.

Whole-loop run started off its equilibrium
   Scratch runs of ``benches/loop_transistor.sp`` at typical (band 10, preset 0.5204 V,
   hold never released) found two offsets at the start of every whole-loop run.

   The hold switch of the pump ties the pump node to vmid through about 15 kΩ. Within 2 ns
   of the start vctrl stood at 0.534 V, and by 16 ns at 0.537 V, so the QVCO ran 4.7 to
   5.3 MHz fast when hold was released. The deck now holds the pump node at the preset
   through a 1 Ω switch for as long as hold is high. vctrl then stays within 0.03 mV of the
   preset.

   The varactor gates are AC-coupled to the tanks and biased from vbv through about 20 kΩ.
   The tank's initial kick leaves their coupling capacitors off their running charge, which
   recovers with a time constant of about 25 ns. With vctrl held at 0.5204 V the VCO ran at
   6401.4 MHz over 1 to 6 ns, 6398.3 MHz at 60 ns and 6398.2 MHz at 95 ns. The oscillator
   run behind the tuning curves reads 3 to 8 ns, so the curve puts 6.4 GHz about 5 mV below
   the point where the loop settles. Kicking the tank with a current pulse instead of an
   initial condition made it worse (6409 MHz at the start, still 6401 MHz at 35 ns),
   because the tank's mean level moves once it oscillates. ``benches/lock_full.py`` now
   holds the loop for 100 ns and steps the preset by the curve's Kvco until the VCO runs
   within 0.2 MHz of 6.4 GHz over the last 10 ns of the hold. The model starts from the
   same preset, with its curve moved to 6.4 GHz there. In ``make lock-full`` at typical
   vctrl was then 0.02 mV from the preset at release and the VCO 0.06 MHz from 6.4 GHz,
   and the single ±0.5 ns runs differed from the model by 1.9 and 2.0% of the step. The
   static phase error is still 2.8 ps higher on the transistors than the charge table
   gives, which is 14% of a 20 ps step.

QVCO gain lags the model in the open-loop check
   The lock bench's open-loop check (``signoff sim signoff/qpll.toml lock``) missed its
   7.5% row at slow with 8.0%, against 4.7% at typical. At both corners the divided edges
   move 3 to 6 ps less than the model's from 5 to 20 ns after the detector's pulses, while
   vctrl follows the model within about 2 mV in 50. The ratio of the VCO's frequency change to vctrl's, read in
   5 ns windows of the same runs, rose from 353 to 418 MHz/V at typical and from 410 to
   457 MHz/V at slow over 8 to 63 ns, against the curves' 375 and 401 MHz/V. Each
   varactor's own capacitance couples a step of vctrl onto its AC-coupled gate, which then
   returns to vbv through about 20 kΩ, so the QVCO's gain starts low and recovers over
   tens of nanoseconds. The model has a static tuning curve and no such lag. At slow the
   transistors also end 4.3 ps (5%) ahead of the model at 55 ns, so the curve's slope
   reads low there. The model's tuning gain needs the lag, or the gate's bias network a
   shorter time constant.

   Attempt 1, the lag in the model alone, computed and not committed: the saved runs of
   the lock bench of that session (folders of the open-loop runs and of every block that
   the model reads, at the three corners) were read again with the model's control
   voltage replaced by vctrl - a·hp(vctrl), hp a first-order high-pass of time constant τ,
   for a of 0.1 and 0.15 and τ of 5, 15 and 25 ns. With a = 0.15 and τ = 15 ns, near the
   gate's coupling share (varactor against its 600 fF coupling capacitor) and its 20 kΩ
   bias, the largest difference fell from 4.72 to 1.78% at typical and from 4.94 to
   2.25% at fast, but rose from 8.02 to 8.57% at slow: the lag takes phase from the
   model at every time, and at slow the transistors already end 4.3 ps ahead of it. The
   only setting under 7.5% at slow was τ = 5 ns (6.56%), shorter than the bias network
   gives. So the lag is real but the miss at slow is the tuning curve's slope: the
   curves are read 1.0 to 1.7 ns after the tank's kick, while the gates are still off
   their running charge, and only their offset is moved onto the longer oscillator run.
   The row stays open; the next attempt is a gate bias network with a time constant of a
   few ns (it loads the tank more), or a settled slope read at the lock point.

   Attempt 2, a faster gate bias network, tried and taken back. An AC run of the core at
   the lock point (``benches/loop_varactor.sp``) put the gates' share at 0.113 and their
   time constant at 25.3 ns at typical: each gate sees 20 kΩ, and the four share vbv,
   whose divider is 4.1 kΩ seen from it. With 5 kΩ gates and a 1.3 kΩ over 4.8 kΩ divider
   (7 ns) the curves' 1.0 to 1.7 ns windows read the slope that the loop sees: at slow the
   divided edges ended 0.3 ps from the model's in place of 4.3 ps. Two causes were then
   left in the first 10 ns, and both are now in the model. The pump's charge comes 0.2 to
   0.5 ns later than the pulse that the model spread it over (the detector and pump's
   delay, read from the centre of charge of the charge table's runs of 50 ps and more;
   C1's node moved 0.5 ns behind the model's in the same runs), and the gates' lag (share
   and time constant fitted to the AC run) is a fourth state of the filter in
   ``qpll.loop`` and ``qpll.openloop``. With both, the lock bench's runs on that network
   (``signoff sim signoff/qpll.toml lock`` at each corner on hand-edited netlists, read
   again with the new model) differed from the model by 2.32, 6.04 and 3.06% at typical,
   slow and fast. But the network costs the tank about 4% more loss: at slow-cold
   (``signoff sim crossings/crossings.toml startup``) band code 15 no longer built up to a
   steady quadrature from either kick, and the worst I/Q error of 20 samples at fast rose
   from 1.63 to 2.12°. The gates went back to 20 kΩ; the model keeps the pump's delay and
   the gates' lag. On the 20 kΩ network the saved lock-bench runs that gave 4.72, 8.02 and
   4.94% above, read again with that model, differ by 1.45, 7.95 and 3.03% at typical,
   slow and fast: the miss at slow is the curves' slope.

   Attempt 3, the curves read against the gates' own bias. The tuning and oscillator
   decks now save the four gates and their bias node, and each point is placed at vctrl
   less the gates' mean offset from the bias's DC level over the point's window, the
   control that a run with settled gates would need for the same varactor bias. At slow
   the gates sat 4.8 mV below their bias at the 0.57 V point and 2.3 mV below at 0.68 V,
   and 3.1 mV below in the 8 ns run. With that and the pump's delay and the gates' lag,
   the saved lock-bench runs (the slow run of ``signoff sim signoff/qpll.toml lock`` on
   the tree of ee81fb0, and the typical and fast runs that gave 4.72 and 4.94%), with
   their tuning and oscillator decks run again, differ from the model by 2.78, 5.85 and
   5.23% at typical, slow and fast. At 55 ns the model has moved 2.7% and 5.4% less than
   the transistors at typical and slow and 3.4% more at fast, so what is left is of
   either sign. In the CI run on a clean clone of b1e8ef1 the lock bench reads 2.76,
   5.95 and 5.36%, and the row is met at every corner.

Feedback rise read after its ring
   The loop benches read the divider output's 10-90% rise in the 8 ns oscillator run and
   give the detector's feedback source in the pump and open-loop decks that edge. The
   edge rings near 90% of the supply. At slow, with the curves read against the gates'
   own bias, the lock point moved by 3 mV, the edge's first peak stayed at 1.01 V under
   the 1.026 V of 90%, and the rise was read after the ring: 198 ps in place of 109 ps.
   The slower feedback edge moved the charge table by 9 fC at zero offset, and the model
   bench at slow read a gain near lock of 538 µA, a bandwidth of 7.70 MHz and 1.62 dB of
   peaking (``signoff sim signoff/qpll.toml model`` at each corner on the tree of
   cbcd1a1), where the loop and lock benches of the same tree read 311 µA. The rise is
   now read from 10 to 80% and scaled to 10-90%: 102.8 and 99.4 ps for the two slow runs,
   48.3 ps at typical (55.2 before) and 35.4 ps at fast (40.2).

Static phase error of the settling run follows the time step
   The settling run of the lock bench (``benches/loop_settle.sp``) caps its step at 20 ps.
   Run again on the lock bench's folder at slow of the tree of 5a3c754 with caps of 10 and
   50 ps, it ended with static phase errors of 6.76 and 4.35 ps against 5.45 ps, a spread
   over its last 40 edges of 1.05 and 1.12 against 0.96 ps and a slope of -0.037 and -0.019
   against -0.030 ps an edge, and single edges moved by up to 5.3 ps between 10 and 20 ps.
   The run is not converged in its static error at 20 ps. Every figure stays far inside the
   lock rule and the model's agreement, because the step is 500 ps. A cap of 50 ps saved
   only 22% of the run's CPU, so the 20 ps cap was kept. The charge table steps by 10 ps at
   most and the whole transistor loop by 3 ps, so part of the 2.8 ps gap in static phase
   error between them (``make lock-full``) may be the same effect; that was not run.

Detector powered up set
   At fast the first check runs drifted away from lock, with C1 falling even when the
   feedback was late. The divider's output was high at the operating point, so the DN
   flop started set and the pump sank current for the whole first feedback period,
   pulling vctrl down by 180 mV before the first reference edge. Transistor runs now
   start with hold high, clear a DN left high by one reference edge, and release hold
   between two feedback edges.

Lock run started on the divider's power-up edge
   The first behavioural run put the reference 2 ns from the feedback instead of 0.5 ns,
   because the divider's output rises once at start-up before its first counted edge.
   The lock script now finds the feedback's first rising edge in a short run with the
   reference held low, and places the reference edge from it.

Detector
--------

Reset pulse of 235 ps at typical
   The NOR and two delay inverters were far too slow, because a fan-out-of-4 inverter is
   about 46 ps at typical on sg13_lv. The delay inverters were removed and the reset
   loop itself was sized.

Gate delay alone cannot hold the reset pulse within 80 to 150 ps
   With gates alone the pulse was 65, 96 and 142 ps at fast, typical and slow, a spread
   of 2.2 against the 1.875 that the window allows. An rhigh resistor into the reset
   gates adds about 50 ps at every corner, and its negative temperature coefficient
   offsets the slower gates when hot.

UP reduced to a runt pulse
   A fast reset loop with small output inverters left UP as a runt at mid-supply. The
   output inverters were resized.

UPB 13 to 28 ps away from UP
   The pass gate that makes UPB was faster than the inverter that makes UP. Both were
   resized, which leaves 6 to 13 ps.

Offset copy of the detector bench 6 ps short
   The late copy of the feedback had no divider load, so its edge came early. Both
   copies now carry the same loads, and the bench prints the offset it applied.

Reset delay that followed rhigh's temperature swing
   The rhigh resistor after the NOR held the reset pulse at 86 to 143 ps over the three
   corners only because its -2300 ppm/K offset the hot gates, and every locked corner
   pairs slow devices with heat. At ss, 1.14 V, -40 °C the pulse was 190 ps. At ff,
   1.14 V, 125 °C it was 56 ps, the offset copy gave no DN pulse, and the spur bench read
   1833 µA near lock (``make crossings``).

   Each flop output now reaches the NOR through an rsil of 0.5 × 70 µm (1 kΩ) and an
   rppd of 0.5 × 8.25 µm (4.4 kΩ), and the NOR drives rst itself. The NOR's gates are
   the capacitance, and the NOR trips as its nMOS turn off on the delayed ramp. Its
   pull-ups are 3 µm, the flops' restore pMOS 6 µm and their disarm nMOS 2.5 µm. At ss
   the gates run slower cold than hot, and the rsil's +3100 ppm/K takes that back. The
   pulse is 108.7, 142.5 and 84.3 ps at typical, slow and fast (``signoff sim
   signoff/qpll.toml pfd``), and 146.1, 87.8, 101.0 and 119.8 ps at slow-cold, fast-hot,
   fast-MOS-high-MIM and slow-MOS-low-MIM (``signoff sim crossings/crossings.toml pfd``).
   The offset copy gives a DN pulse at every one.

   The usable window is much narrower than 80 to 150 ps. Under about 139 ps at slow the
   gain near lock climbs steeply (spur bench on two trial netlists, 431 µA at 131 ps
   against 322 µA at 139 ps), and the loop equations put 431 µA past 6 MHz at slow's
   Kvco. Over about 88 ps at fast the gain times R1 falls under the 1.185 V of
   detector_gain_r1_min (277 µA at 88.6 ps). Under about 116 ps at slow-MOS-low-MIM, UP
   grows by more than 24 ps for fb 20 ps late. The margins left are about 4 ps on each
   of these and on the 150 ps at slow-cold.

   These were tried first, in scratch runs of the pfd bench. An rppd in place of the
   rhigh gave 91 to 177 ps, because the ramp on rst reaches the disarm nMOS's threshold
   later when cold. An rppd and MIM ahead of one or two inverters spread the pulse 1.85
   to 2.1 times from fast to slow, because the inverters alone took the whole delay (87,
   125 and 182 ps at fast, typical and slow with no RC). A MIM of 1.14 µm on each delayed
   node, with a shorter rppd, cut the pulse at slow-MOS-low-MIM to 105 ps and UP grew by
   27.5 ps there, because the cap corner runs against the MOS corner at that crossing.
   The rppd alone, 0.5 × 11.5 µm, held 83 to 147 ps at every corner and crossing, but
   left the slow pulse at 131 ps.

   With the new delay the spur bench gives 294.8, 306.8 and 304.0 µA near lock at
   typical, slow and fast, against 293, 322 and 317 µA before, so detector_gain_r1_max
   at slow reads 1.636 V against 1.72 V. At the crossings it gives 307.5 µA at slow-cold
   (1.592 V, inside the band), 460.8 µA at fast-hot (2.011 V), 236.5 µA at
   fast-MOS-high-MIM (1.124 V, against 1.205 V before) and 461.7 µA at slow-MOS-low-MIM
   (2.194 V, against 1.682 V before).

Dividers
--------

CML latch that would not hold its state
   A latch with 444 Ω loads at 0.8 mA had a loop gain of about 1, because sg13_lv_nmos
   gives only about 6/V of gm/Id at 40 µA/µm. A 0.55 V swing (710 Ω) with 12 µm data and
   10 µm hold pairs fixed it.

CML divider that never started in simulation
   A perfectly symmetric divider sits at its metastable point. Benches set one output
   with ``.ic``. Setting both outputs stopped the first time step at slow-cold.

Self-biased inverter with too little gain
   As the CML-to-CMOS stage it gave a gain of about 1.3 at 4 GHz at slow, because vdd
   is close to the sum of the two threshold voltages. An nMOS pair with a pMOS mirror
   now comes first.

Converter duty collapsed when DC-coupled
   The mirror's output level moves from 0.38 to 0.77 V over the corners, against an
   inverter threshold near 0.57 V. The mirror now drives a self-biased inverter through
   a coupling capacitor.

Single-step retimer with 36 ps of margin
   The ripple edge moves about 130 ps from typical to slow. The retimer now works in two
   steps, first on q1 and then on the delayed 3.2 GHz clock.

Operating point failed at slow-cold
   TSPC nodes held only by leakage make the matrix nearly singular. Decks that hold the
   dividers set ``.option rshunt=1e12``.

CML divide-by-2 stopped toggling at 8 GHz at slow
   20 fF on each output, from the converter and its matching dummy, was too much. The
   converter's input pair was narrowed to 4 µm (14 fF) with a 14 fF dummy to match, and
   the clock bias and load resistance were raised.

div16_tspc stopped at 4 GHz at slow-cold
   At ss, 1.14 V, -40 °C the self-biased inverter after the converter's mirror sat
   where both devices were barely on, so its gain at 4 GHz was about 1. The clock
   reached 1.0 V at 42% duty and the first stage stopped. A wider tail let the first
   stage toggle but not the second. The inverter's pMOS now takes its gate from the
   mirror output, and the feedback resistor sets the nMOS to match.

Converter duty of 70% at slow-cold
   With the next inverter coupled directly, duty was 51% at typical and 70% at
   slow-cold, because the first inverter's output level is the nMOS Vgs at the mirrored
   current, not the next inverter's trip point. That inverter is now coupled through a
   54 fF MIM and self-biased through its own 20 kΩ.

One input edge lost after a frequency step at slow
   In the divider bench's frequency sweep the divider lost an edge just after stepping
   to 4.2 GHz at slow and slow-cold, though it divided 4.2 GHz when started there. A
   third converter inverter and a 2 µm evaluate stack in the first stage moved the
   first failure to 4.4 GHz.

Frequency sweep counted slips that were not there
   Each frequency step shifts the ripple chain's delay by a fraction of a cycle, so one
   period held 17 whole input edges, and the retimer moves fb by whole clock cycles.
   The post script counts input phase over the first and last stages' periods and asks
   for exactly one fb edge a ripple period.

Divider bench over its CPU budget
   A third div16_tspc took the bench to 137 CPU seconds at typical, because every run
   is held to the 2.5 ps step that 8 GHz needs. One chain now takes 8 GHz and then
   6.4 GHz.

Oscillator
----------

First core at 16.4 GHz
   The 0.13 µm core devices give only 67 fF of differential tank capacitance, so the
   first core with a 1 nH coil ran far too fast. The coil was raised to 2 nH and a fixed
   41 fF MIM was added across each tank.

Slow corner dead at codes 7 and above
   A tail-less core sits near mid-supply, and at ss, 125 °C with a coil Q of 7.3 the
   first cut had too little gm, while 2 µm bank switches added too much resistance. The
   core widths were doubled and the unit switches widened to 4 µm.

rfmode missing from the varactor netlist
   The kit's symbol format has no rfmode field, so ``rfmode=1`` never reached the
   netlist. The varactor instances carry their own format line. The RF model raised the
   varactor span by about 25%, and the tank was tuned again.

Bank steps uneven
   Fixed parasitics in each switched cell made the smallest bit weak, and the overlap
   fell to 61% between codes 7 and 8. Each bit's capacitor is trimmed by its share of
   the fixed parasitic, which leaves the overlaps flat at 64 to 67%.

Start-up kick through the coil
   ``.ic`` across the tank forced a large current through the coil's DC path in the
   oscillator benches. Those benches start with 20 fC current pulses instead.

Kvco outside 400 MHz/V ±25% at the top bands
   A fixed varactor's Kvco grows with the cube of frequency, so over a 1.24 to 1
   range it spans 354 to 556 MHz/V at typical and up to 630 at slow, while 6.4 GHz
   sees 383 to 481. Kvco was centred near 410 MHz/V at 6.4 GHz. A varactor switched
   with the bands would hold it, and is left for a later cut.

I/Q error of 4.7° once the iq bench ran at 6.4 GHz
   With the tails from the bias cell and the oscillator at the band and control voltage
   that give 6.4 GHz, the worst of 20 samples at slow was 4.67° with the first core.
   Runs with one kind of mismatch at a time (six samples each) gave about 1.4° rms from
   the MOS devices, 0.5° from MIM and 0.3° from resistors. The coupling pairs were
   widened to the width of the pMOS pairs and the gate resistor halved to 422 Ω to keep
   the 45° lag. On the two worst samples a ratio of 0.75 gave 3.53° and 2.28°, and a
   ratio of 1 gave 3.09° and 1.55°.

Slow build-up at slow-cold with the stronger coupling
   At a coupling ratio of 1 the tank swing at slow-cold was 10 mV 8 ns after the
   wrong-sense kick, because the coupling current lifts the common mode and leaves the
   core pMOS little overdrive. The core nMOS were widened from 24 to 32 µm, and the fixed
   MIM was cut from 41 to 19 fF to keep the top band. Every iq sample reaches full swing
   by 10 ns, and the bench judges the lag from 10 to 14 ns.

Start-up runs stopped before code 15 had grown at slow-cold
   The start-up bench stopped a run at 10 ns when its lag moved by under 0.1° between 6.5
   and 8 ns, whatever the swing. At slow-cold, code 15's lag already held still on a swing
   too small to judge, so both of its starts stopped at 10 ns and were counted as failed
   (``signoff sim crossings/crossings.toml startup --corner slow_cold`` on the tree of
   5a3c754: q_lags_all 0). The bench now pauses every run at 5.5 ns and reads it from 3.5
   ns, and goes on to 10 and then 16 ns while the mean lag over four cycles moves by more
   than 0.1° between its two checks or either buffer swings less than 40 mV peak to peak.
   At slow-cold code 15 then runs to 16 ns and both starts end with Q lagging (0.27° worst
   lag error), and at the three corners every start stops at 5.5 ns with the same verdict.

Band search state lost in the iq deck
   ``destroy all`` clears the search's own vectors, and ``meas`` does not accept
   v(a,b). The search state is kept in shell variables, and meas reads a vector made
   with let.

Band search that came back to its first code
   At slow the search passed 6.4 GHz and returned to code 9, so its last two runs were
   on different codes. The chord is taken through the last run and the earlier run on
   the same code.

Lag read from an oscillator that had not built up
   The first posts measured lag from zero crossings alone, so a 10 mV tank passed. The
   iq post needs 200 mV at the tanks, and the startup post 20 mV at the buffers.

iq bench over 30 CPU seconds a sample (open)
   A first cut with 12 ns sample runs took 29.8 s a sample at typical and 37 s at fast.
   A second with 10 ns runs took 22.6 to 24.7 s but could not cover the build-up at
   slow-cold. The third, with 14 ns runs, 3 ns search runs and fewer saved vectors,
   takes 26.3 to 30.5 s, and 34.0 s at fast, where each simulated nanosecond costs about
   1.5 s.

bands bench over 3 CPU minutes with the bias cell
   It took 215 s a corner with 5 ns runs. Runs of 3.8 ns, of which 2.4 ns settle, take
   166 s and moved the slow corner's lowest band by 0.16%.

Short tuning runs read high
   The model and lock benches' 1.7 ns tuning runs read the preset band 21 MHz high at
   slow with an earlier core. The transistor runs then started 21 MHz off, neither
   corrected within ten cycles, and the lock bench gave locked = 0. Every curve is now
   moved onto one 8 ns run of the whole oscillator at the lock point.

Bands cannot be stepped within one run
   The bank's bottom plates settle for nanoseconds after a band change, so some bands
   read up to 650 MHz high when stepped within one transient. Each band has its own run.

Order latches
-------------

Sense amplifier clocked from the tank decided too late
   A StrongARM whose tail and resets were driven by the sinusoidal tank started to
   decide late, and the quadrature data reverses a quarter cycle (39 ps) after the
   clock edge, so it never regenerated. CMOS buffers in front of it were too slow. The
   data is now sampled by transmission gates and resolved while it is held.

Clocked-inverter master could not follow quadrature data
   A master-slave flop clocked from the tanks gives the master a quarter cycle to swing
   from rail to rail. It stopped mid-rail at typical and read wrong at slow. It was
   replaced by the transmission-gate sampler.

Single-ended slave misread the held level at slow
   At ss, 1.14 V, 125 °C the tank swing falls to 0.96 V peak differential, so the held
   high level reached only 0.56 to 0.6 V, under the slave's trip point, and both
   outputs read 0. A pMOS-input StrongARM on the held nodes was too slow at 1.14 V and
   its kickback smeared the held nodes. An nMOS StrongARM on the tank with the sine
   clock on its tail never precharged. A small differential comparator between the two
   held nodes now decides, so the trip point and the clock kicks cancel.

Pump, bias and filter
---------------------

Up and down 15% apart across the window
   Plain mirrors let the output resistance move the currents. A replica branch with a
   small amplifier now forces the replica node to the output and trims the pMOS gate.

Off current source conducting in reverse
   At slow the off nMOS source carried 2.4 µA at 0.35 V. A wider nMOS source lowered vbn,
   which leaves 0.37 µA.

Turn-off devices with too little drive
   The turn-off devices of the paper's polarity had about 0.45 V of drive, so the source
   nodes took nanoseconds to recover and gave long current tails. Pass devices of the
   opposite type now hold each off source at its bias rail.

Turn-off charge on vbn
   Each turn-off dipped vbn by 7 mV, a 2.4% down error. The down side's turn-off devices
   now return to their own rail, vbnoff.

Slow replica loop at start-up
   The replica loop took 2 µs to slew. Its tail current was raised and its capacitor
   halved, which leaves 0.6 to 1 µs.

Pump drivers eating the pulse
   A weak first driver stage swallowed about 40 ps of every pulse. The drivers were
   tapered again.

Control node larger than assumed
   The filter's C3 first assumed 0.2 pF on the QVCO's control node. The lock bench
   measures 0.35 pF at the preset band (4 MHz, typical), so C3's device was cut to
   1.1 pF.

Detector and pump gain about twice Icp near lock (open after three attempts)
   Through the real detector the pump delivers about twice Icp of charge a second of phase
   offset near lock, because every stage after the flops cuts the later pulse before its
   node settles. Three attempts are recorded in ``doc/attempts/detector_gain_1.rst`` to
   ``_3.rst`` (the first cut, 644, 896 and 485 µA; upsized chains and a NAND reset, 185 to
   205 µA only with a reset of 157 to 195 ps; the pump's drivers rebuilt, 292 to 321 µA,
   and detector variants that met either the gain or the reset row, never both). The gain
   rows stay unmet, and the filter was re-centred for the gain that the detector has.

Filter re-centred for twice Icp
   With the filter of the plan, the model bench put the loop at 7.5 MHz at typical and
   9.6 MHz with 2.5 dB of peaking at slow, because the detector and pump give about
   twice Icp near lock. Every impedance of the filter was halved (R1 4.75 kΩ, C1 140 pF,
   C2 1.6 pF, R3 750 Ω, C3 2.2 pF), which gives the loop the response that the plan
   designed for Icp with the gain that the detector has. The Icp·R1 rows of the bias
   cell keep their ±8% about the new nominal of 0.7125 V. The hold path's time constant
   grew to 3.7 µs at slow, so the sequencer's hold wait is 20 µs.

Spur bench operating point failed at slow-cold
   At ss, 1.14 V, -40 °C the spur deck stopped in its first operating point, because
   the detector's flop nodes are held only by leakage. The deck sets
   ``.option rshunt=1e12``, as the divider decks do, which moved the typical gain by
   0.2%.

Pump current following a Vgs
   The first bias set the pump current by a transistor's Vgs across the replica
   resistor, centred so that the three locked corners agreed. At the crossings it moved
   Icp·R1 to 1.07 V at ff, 1.14 V, 125 °C and to 1.73 V at ss, 1.14 V, -40 °C, against
   1.425 V within 8%, because ss is locked with hot and ff with cold. The bias now mixes
   three self-biased cores: the old Vgs loop, a weak-inversion ΔVgs loop over rsil whose
   +3100 ppm/K cancels most of its PTAT step, and a PTAT loop over rppd. The mix was
   fitted by minimax over the seven corners and holds 1.341 to 1.510 V. A first try with
   the ΔVgs pair in moderate inversion spread ±14%, and its PTAT core did not start until
   its start-up was rebuilt as a mirror that lifts the release node against a weak
   pull-down.

Logic and models
----------------

Stale band code for one cycle at the start of the search
   The sequencer switched the band to the search's code on entering the search, but
   the search preset the MSB only on the next edge, so band 0 showed for 10 ns and the
   model's divider saw 8.14 GHz, above its highest input frequency. The search keeps
   the MSB preset (code 8) whenever it is idle.

Undriven nets hidden by read_slang
   read_slang gives an undriven variable a constant x, and Yosys ``check`` then reports
   nothing. ``make synth`` runs the check on ``read_verilog -sv`` first.

Lock held while vctrl runs away after the oscillator stops
   With no feedback the pump drives vctrl past 0.85 V within 7 ns, while lock is judged
   on whole windows and drops 2.5 µs later, so the model's lock-window assertion fires
   in between. This is inherent to a count-based detector. The logic bench's case of an
   oscillator stopping after lock judges the model's assertions up to the stop only.

Icarus 13 and real-number models
   ``$isunknown`` on a concatenation gave wrong results, so each signal is tested on
   its own. ``solve`` and ``before`` are keywords in SystemVerilog.

Jitter
------

Kick pulse that never ended
   An ngspice pulse with a width of 0 stays on, so the first impulse-sensitivity kicks
   were DC currents and gave a false frequency shift. The kick's top now lasts a tenth
   of its edge.

Snapshot corrupted by ``option interp``
   With ``save all`` over a window, the stored node voltages of the bias-point snapshot
   reached -4.9 V. The option is not used.

Kicks of one sign read as a drift
   The average sensitivity could not be told from a change of frequency. The kicks
   alternate in sign.

Least squares that dropped the kicks
   Columns in coulombs (1e-15) fell under the solver's cut-off. The fit solves for
   radians a kick and divides by the charge afterwards.

Phase steps that settle over several cycles
   After a kick the phase settles over 5 to 10 cycles. The step is fitted as
   (a + b·n)·exp(-n/τ), with τ chosen for the least scatter about an odd-harmonic
   Fourier fit.

Edge noise counted at every later stage
   With the other nodes free, each node also carried the amplified noise of the stages
   before it (808 fs an edge at UP). The other nodes are held when an edge's noise is
   taken.

Random jitter at slow up from 0.298 to 0.350 ps after the detector's new reset
   The model bench's estimate at slow read 0.298 ps on the tree of 76433b5 and 0.3495 ps
   on that of 5a3c754, with no note of why. Swapping one input at a time in runs of
   ``benches/jitter.py`` alone at slow settled it: the detector's netlist of 0d27eff
   (the reset through rsil and rppd) moves the total by +0.053 ps on either tree's loop
   parameter file, and the loop parameter file moves it by -0.001 to -0.002 ps. The
   detector term went from 0.214 to 0.280 ps, and every other term stayed within 0.004
   ps.

   The reset network slowed the flop outputs. At the crossing of yu about 67 µA flows
   back through the rsil from the held node behind it, so the current that moves yu fell
   from 151 to 96 µA and its edge window grew from 34 to 55 ps. The inverter at au then
   switches on a slower ramp (67 µA over 78 ps against 79 µA over 59 ps). An edge's
   timing error grows with its window over its current, so yu went from 111 to 315 fs
   an edge and au from 343 to 438 fs, and the same on the down side. Two thirds of the
   rise is au and ad. The estimate holds the node behind the rsil as an AC ground, so it
   also counts the rsil's whole thermal noise at yu. With the reset network's nodes left
   free for noise the detector term reads 0.271 ps, so the budget errs high.

   Nothing was changed. The row's limit of 1.5 ps is met more than four times over, and
   a faster flop edge would move the reset pulse, which is set for the 80 to 150 ps
   window at the corners and crossings. The budget's breakdown by block is in the
   README beside the row.


Drawn QVCO core
---------------

Extraction moved the tank far more than its budget
   The first extraction of the drawn core, simulated finger by finger as Magic gives the
   transistors, brought the top band down from 7.37 to 6.48 GHz at typical, under the
   6.56 GHz row (``signoff sim signoff/qvco_core.toml bands``). Each tank node carried
   about 120 fF of wiring against the 8 fF that the schematic had estimated: 44 fF to
   vdd and 39 fF to vss, mostly the sidewalls of the multi-finger devices' drain and
   source stripes, and 19 fF to the other node of its tank. Three changes brought it
   back. The drain vias now cover only the upper 45% of each stripe and the source vias
   the lower 45% (the generator's viadrn and viasrc), so that drain and source M2 no
   longer run side by side: 12 fF less to vdd. The 19 fF fixed MIM of each tank, which
   only placed the top band, was removed. And the extracted transistors are merged back
   into one multi-finger device each (next entry). The qvco_core bench then gave a top
   band of 7.39, 7.48 and 7.26 GHz at typical, slow and fast (``signoff sim``, extracted
   core with lumped loads, before the shields, the bit-3 trim and the coil change); the
   final figures are in the README.

Finger-by-finger transistors cost three times the CPU and 20% more capacitance
   Magic extracts every finger as a device: 372 transistors for the core's 32. The
   qvco_core bench took 24.5 CPU seconds instead of 8, which would have put CI far past
   its budget, and the kit's model gives one 48 µm pMOS simulated as 24 fingers 24.5 fF
   at its drain against 20.4 fF as one device of 24 fingers with the same junction
   areas (an ngspice AC run at 6.4 GHz, typical). The multi-finger form is the one the
   schematic and the kit's own LVS use, so ``layout/pex.py`` merges the fingers in
   parallel into one device with their summed width, junction areas and perimeters.

Junction areas lumped on one device gave a systematic I/Q error
   The first own extraction ran on the hierarchical layout, where Magic gives the whole
   diffusion of a net to one device: one coupling pMOS carried 102 µm² of junction on
   vdd and several others none, whose junctions the kit's model then estimated itself. The start-up bench's I/Q lag error at typical went from 0.01° to 1.31°, and
   the worst iq sample to 3.31°. Extracting the flattened layout gives each finger its
   own areas; the worst iq sample was then 1.78° at typical (``signoff sim``, before the
   shields).

Coupling tracks that coupled unevenly
   With the junctions mended, the start-up bench's lag error on the nominal core was
   still 0.69° at typical (0.01° on the schematic). Making p and n equal in each tank
   (1.46 fF added to n in a copy of the netlist) left it at 0.70°, and making the four
   coupling gates equal left 0.64°. The cause was the four cross-connection tracks,
   stacked 2.25 µm apart over 72 to 86 µm: each coupled 0.3 to 1.9 fF to its
   neighbours, and a linear stack cannot give the coupling ring (I+ to Q+ to I- to Q-)
   equal neighbours. vdd shields on Metal3 now run between the tracks and on both sides
   of them: the couplings fell to 0.12 to 0.18 fF and the lag error to 0.22° at
   typical, for about 5 fF more on each coupling gate (``signoff sim ... startup``).

Band step at the top bit grown by extraction
   The loop parameter files from the extracted core made the logic bench's
   temperature_drift case fail at slow: from the worst calibrated start, 0.680 V, the
   QVCO's own drift of -0.41% carried vctrl to 0.764 V, past the window comparator's
   0.74 V, so the band stepped and lock dropped (the second release's start was 0.653 V,
   ending at 0.727 V). The curves showed why: the step from code 7 to 8, where bit 3
   takes over from bits 0 to 2, had grown to 91, 103 and 80 MHz at typical, slow and
   fast against 71 to 77, 81 to 88 and 61 to 64 MHz beside it, as the drawn banks'
   bottom-plate wiring no longer scaled with their weight. Bit 3's unit was trimmed from
   3.347 to 3.30 µm a side (2.9% less capacitance) in the schematic and the drawing.

Landing at the top of the window at slow after the trim
   With bit 3 trimmed, 6.4 GHz fell between bands 9 and 10 at slow, the calibration
   chose band 10 and vctrl landed at 0.666 V, 96 mV above vmid. There, at 1.14 V and
   125 °C, the detector and pump gave 431 µA near lock against 325 µA at 0.532 V, and the
   model put the bandwidth at the landing window's low end at 6.51 MHz, over the 6 MHz
   row (``signoff sim ... model``). The extracted core's bands sat 20 to 40 MHz low at
   every corner, so every landing was 50 to 96 mV above vmid. The coil was made 1%
   smaller, 1.98 nH, which moves every band up 0.5%.

Kit generator cells that fail the kit's DRC
   With full via coverage, the sg13_lv_nmos generator's 1.2 µm varactor fingers put
   their M2 0.15 µm from the gate bar (M2.b, 0.21), and a 0.5 µm nMOS of one finger has
   its gate pad 0.105 µm from its drain stripe. The varactors now take 75% via
   coverage, and the band inverters' nMOS was widened to 1 µm in the schematic (it only
   drives the 20 kΩ bias resistors). The rppd heads and single vias are under the
   minimum M2 and M3 area, so every via stack gets a pad on its middle metals.

Poly resistors not seen by the rule decks
   Magic writes rppd without EXTBlock (111/0), so the resistors were no devices for the
   check. ``layout/extblock.py`` adds EXTBlock over every PolyRes shape of the GDS.

Resistor bodies as floating nodes
   Magic gives each rppd body a node that only wiring capacitances reach, and the
   operating point failed on it (singular matrix). The kit's rppd model already holds
   the body's capacitance to the substrate on its third terminal (about 111 of the 118
   fF), so ``layout/pex.py`` leaves those capacitances out and prints their sum.

Via boxes rounded under the minimum
   Via centres mirrored into the Q half rounded both edges of a 0.2 µm box the same way
   now and then, which made a 0.195 µm box that the kit's via procedure refused without
   drawing it: two bias resistors were left open (LVS). Centres are now snapped to the
   grid before the box is drawn.

The core's row judged with undrawn loads
   signoff/qvco_core.toml's bench held the dividers and buffers as schematics, so its row
   could not be met on the drawn core. The bench now loads each tank node with their
   input capacitance, 37.6 fF at typical (36.8 to 37.9 over the corners), measured by
   ``benches/core_loads.sp`` (``make core-loads``).

Self-test ring and divider
--------------------------

Counting by edges missed at 1.75 GHz
   At slow-cold the divider's output edge came about 70 ps before an input edge, and its
   delay changed by 16 ps between ratios. Counting input edges between output edges then
   gave 11 at P = 4 and 9 at P = 0 although the chain was right. The ring bench now counts
   cycles as interpolated phase and rounds them, and a period more than a quarter cycle
   from a whole number counts as 0, which always fails.

First divide-by-2/3 cell missed the modulus at 1.75 GHz
   With the plain cell, at slow, the modulus reached the first cell 510 ps after its clock
   edge in a 571 ps cycle, so P = 1 gave 8 and P = 2 gave 11. The first cell now takes the
   modulus from the second cell's flop input at the edge where its own output is about to
   rise and delays it through two flops of its own, which gives that path two input
   cycles. Every P from 0 to 7 then divided right at 1.75 GHz at every corner and crossing,
   until the header (below).

Ring bench too slow
   The first deck held a second divider at 1.75 GHz, the two samplers and 5 ps steps, and
   took 345 CPU s at typical. The speed check moved to its own bench (``ring_divider``),
   st_clk is loaded with 30 fF, and the step is a fiftieth of a probed ring period. A step
   of 40 ps read the fast ring 2.9% low, 17 ps 0.5% low.

Divider's operating point at fast with MIM at wcs
   The slave latches are bistable loops while the clock is low, and the operating point
   failed at ff, 1.2 V, 27 °C with MIM at wcs. ``.nodeset`` on every slave node fixed it.
   The current sources that fed the threshold devices of the jitter estimate needed source
   stepping at slow, so 2.2 MΩ resistors replace them.

Model bench's ring probe too short at slow
   The model bench's ring run (``benches/loop_ring.sp``) probed the period from the second
   and third rising edges of a 6 ns run. At slow the ring, started from its operating
   point, took 5.4 ns to reach its second edge, so the probe failed and with it the whole
   model bench at slow (CI run of 30e3ad3). The probe now runs 14 ns and takes the third
   and fourth edges, and the frequency is read from the fifth edge on: 0.5699, 0.8354 and
   1.1805 GHz at slow, typical and fast, as the ring bench gives.

Switched loads slowed the ring's first setting
   Load capacitors of the minimum 0.13 µm length, switched off, still slowed setting 0 by
   9% for only 1.3% a step. At 0.24 µm each step is about 3.5%, and the ring's devices went
   from 0.26 to 0.22 µm to win back the speed (0.854 GHz at typical, scratch runs of the
   ring bench).

Stopped ring and divider leaked 561 nA at fast-hot
   The divider's 166 devices leaked 561 nA at ff, 1.14 V, 125 °C (``make crossings``)
   against the 100 nA of ring_idle_current. Each cell now has a pMOS header of 15 µm in
   three fingers, switched off with en, with every pMOS bulk on the switched rail and an
   nMOS clamp on each output. Leakage times on-resistance stayed near 8000 nA·Ω for any
   length from 0.26 to 0.35 µm, and two stacked devices gained only 6%. The fast-hot
   crossing now reads 69.8 nA. The kit's model gave a 40 µm pMOS of one finger 2.2 nA of
   leakage at fast-hot against 83 nA as eight 5 µm fingers, so the headers are drawn in
   5 µm fingers.

Idle current read after the stop
   After en falls the switched rails sink for microseconds, so a window after the stop
   read too low. The ring bench now takes the idle current from the operating point with
   en low (0.286 nA at typical, against 22.7 nA in the old window, where the operating
   point gives 3.3 nA).

Sample clock's rise slowed by the header
   The header slowed st_clk's rising edge to 101 ps at typical with 0.16 pF on the
   switched rail, which dipped 140 mV during the edge, and to 72 ps with 1 pF. 2 pF (forty
   5 x 1 µm gates) and an output stage 1.5 times larger give 56.1 ps.

Divider's 1.75 GHz check lost its supply margin (open at slow)
   At slow the divider failed every odd P with 11 mV less supply, because early_b0 fell
   183 ps before ck0 rose and the early flop's master stalled at 0.45 V. With the header's
   47 mV of drop at 1.75 GHz at slow-cold, odd P gave 8 + P - 1; a 2 µm NAND alone gave
   extra counts for even P, so the window is two-sided. The early-modulus NAND's third input
   now comes from the third cell's slave node with 1.5 µm nMOS, which passes at the four
   crossings, typical and fast (scratch runs of ``benches/ring_divider.sp``). At slow
   (125 °C, 63 mV of drop) the divider now reaches 1.4 GHz but not 1.75 GHz. The check is
   run only at the crossings, and the ring runs at 0.59 GHz at slow.

Self-test samplers
------------------

Duty readings magnified by the aperture (open)
   The self-test model, fed with the 20 samplers' measured apertures of 51 to 102 ps,
   read an injected duty error of ±3% with up to 2.74, 8.11 and 1.44% of error at
   typical, slow and fast (CI run of 5fc1c9d), against the 0.8% row. A duty error is a
   shift of the crossing level, which the aperture passes whole while it passes only a
   part g of the 6.4 GHz swing, so the reading is magnified by 1/g. The exchanges cannot
   undo it. Four ways to a window of 20 ps at slow (g of 0.95) were tried, each on the
   sampler bench or a track-and-hold deck of its own at typical and slow (scratch runs):

   1. Exchange devices, then one shared pMOS track-and-hold per sampler input (2 µm with a
      half-size dummy): 49.2 and 62.3 ps (6 µm: 53.6 and 64.9 ps). The exchange node
      carries four junctions and the switch's own.
   2. The exchange devices as the sampling switches, only the selected one clocked: 33.9,
      44.0 and 26.4 ps at typical, slow and fast, but each state's switch has its own
      threshold, charge and driver, about 1.25 mV sigma of injection offset and 40 fs of
      instant that no exchange cancels.
   3. A track-and-hold on each buffer output (8 µm): 33.4, 42.5 and 26.3 ps, and still
      28.1 and 33.6 ps with an ideal 5 ps gate edge, because the switch's channel charge
      and junctions on the 320 Ω source set about 13 ps. Its errors, 2.8 mV and 57 fs
      sigma, are fixed to each node and never cancelled.
   4. One input pair per state selected by its tail: 68.0 and 98.5 ps, because the shared
      tail carries eight sources and each fall node four switches, and the pairs' offsets
      would need a trim.

   A pMOS switch at a 1 V input has about 2.6 kΩ·µm at typical and 3.6 kΩ·µm at slow
   against about 0.8 fF/µm of junction, so every series switch leaves at least about
   13 ps of RC at slow; the sense stage alone, clocked by its own buffer, reaches 17.5 ps.
   The design kept has exchange devices of 4 µm in four fingers and a faster sense stage
   (below): 35.8, 49.9 and 27.9 ps on the sampler bench, g of 0.85, 0.74 and 0.91, and
   39.9, 52.7 and 30.6 ps worst of the 20 mismatch samplers. The duty reading improved to
   0.86, 1.48 and 0.46% at typical, slow and fast (self-test model on those samplers'
   array runs and the ring's four settings, scratch run) and stays on the pending list.

Instants of the exchange states not cancelled (open)
   Each exchange state reaches a sampler through its own pass devices, whose resistances
   differ, so the sampling instant differs by state and the four states leave 0.61, 0.55
   and 0.86° of I-to-Q spacing at typical, slow and fast against the 0.1° aimed at (array
   bench, 20 samplers, seed 4); the offsets leave 0.15° or less, and the duty left is
   0.057, 0.070 and 0.077%. A reference run that bisected every state to about 0.4 ps gave
   0.53° at typical. Pass devices of 8 µm in eight fingers left 0.553° at slow, no better,
   and the array bench's searches for the later states lost their bracket at typical and
   fast. The model bench measures each state and the self-test model reads with them.
   Before this the bench measured one state only, so the model did not see this error.

Phase reading at fast over the ring sweep (open)
   With each exchange state measured and the rings swept over 12% either side of each
   corner's, the phase reading is off by up to 1.326, 1.275 and 1.619° at typical, slow and
   fast (signoff sim of the model bench at each corner on the tree of 3ebb78a with its
   rows), against 1.5°. At fast the worst pair's exchange states leave 0.86° of instant,
   and at some ring frequencies the walk of the sample phases adds about 0.7°. Three
   changes were tried on the same 20 samplers (scratch runs of the self-test model): the
   mean of the three closest runs in place of the median read 1.43° at fast but worse
   elsewhere (90th percentile 1.18 against 1.11°); a ratio dither over 11 to 14 from two
   golden-ratio sequences read 1.58° at fast; pass devices of 8 µm left the same instants
   (above). The median of four was kept.

Array figures that follow the time grid (open)
   The array bench's figures move with where ngspice's time points fall, which any ramp
   or step corner in any copy reshapes. Runs of ``benches/sampler_array.sp`` alone on the
   model bench's folders of the tree of 5a3c754 (seed 4) took a source with one corner at
   143.3 ps, driving its own resistor and nothing else, into the deck: the worst offset
   moved from 36.29 to 38.60 mV at typical, single samplers' offsets by up to 5.2 mV,
   instants by 1.2 ps and apertures by 3.4 ps, and at fast the exchange residual went
   from 0.858 to 0.457° and the self-test model's phase reading from 1.619 to 1.218°. At
   typical the state-0 offsets moved by up to 2.84 mV with such a corner at the 7 ps step,
   0.044 mV at 3.5 ps and 0.015 mV at 1.75 ps, and the 7 ps offsets lay up to 2.16 mV from
   the 1.75 ps ones, so the bench does not yet resolve what the self-test rows need. A
   finer step costs CPU (the four state-0 runs took 26.7, 36.5 and 54.5 CPU s at 7, 3.5 and
   1.75 ps), so it was not made while CI was over its budget, and the self-test rows are
   read from the 7 ps bench as before. The bench's step, and then its resolution of
   0.02 ps, are the first part of the self-test's phase repair. Its later exchange states
   can also fall back on the reads 190 ps after the clock, which the input does not drive,
   when both runs of a bracket decide alike. That gave 6 ps and 12 mV outliers in trial
   decks, never in the committed one.

Array bench searches lost their bracket
   Ramps that started 175 mV apart sent every operating point through gmin stepping; they
   now start from the common mode. A later state searched only 1 to 3 mV or 1.5 ps beside
   state 0's flip often had no bracket, the aperture search at slow missed its 90% point,
   and at fast no read was linear at both ends of a bracket. The reads now follow the
   latch's own regeneration and the searches are wider.

Track-and-hold lifted its hold node above the supply
   A 2 µm pMOS switch without a dummy left the hold node at 1.34 to 1.35 V at typical when
   it turned off. A half-size dummy on the inverted clock brought it to 0.96 to 0.98 V
   (track-and-hold deck of attempt 1, not kept).

SR latch loaded the decision nodes
   A NAND SR latch driven straight from the StrongARM's nodes loaded them by its held
   state, and both samplers kept that state for a 1 mV input (typical, no mismatch).
   Inverters now buffer the nodes into the SR latch, with a dummy inverter on its other
   output.

Offset set by the cross-coupled nMOS (open)
   With the inputs near vdd - 0.18 V the input pair's drains fall to about 0.1 V early in
   the decision, so the pair works in triode and the cross-coupled nMOS decide. Taken one
   device group at a time at typical (20 seeds, two samplers), the 6 × 0.25 µm pair gave
   4.2 mV of offset sigma, the cross nMOS 9.7, the exchange network 2.4, the cross pMOS 1.2
   and the resets 0.8 mV. Cross nMOS of 4 µm gave 10.2 mV and were kept. 8 µm gave 9.2 mV
   but no output edge at slow; a tail 0.5 µm long gave 10.3 to 11.1 mV; a double-tail latch
   gave 8.0 mV but decided 60 ps late and not at all at slow; 0.26 µm cross nMOS with a
   6 × 0.5 µm pair gave 7.4 mV with 95 to 134 ps of aperture. The 5 mV sigma aimed at is
   not met after these five attempts. The exchanges cancel the offset of each sampler to
   first order, and the self-test model reads the phase and duty with the offsets measured
   on 20 mismatch copies.

Clock-to-output failed just past the offset
   15 of 20 samples gave no output edge, because the floating tail sat at 0.73 V before the
   second clock edge against 0.95 V at the operating point, and a 20 ps time step moved the
   decision by more than 1 mV. A pMOS now holds the tail at vdd while the clock is low.

Exchange network sets the aperture and the load
   About 1.9 kΩ of pass device against about 10 fF smeared an input step by 44 ps on its
   own; the latch alone had 20 to 25 ps of aperture. Pass devices of 2 µm with two fingers
   gave 67 ps at 17.8 fF of load a node, 1 µm gave 11.2 fF with 30% of the 6.4 GHz swing
   lost. 1.5 µm was kept in the fourth release: 14.7 fF a node, aperture 48 to 103 ps.
   The rebuilt samplers use 4 µm in four fingers with the shared inner drains on the
   sampler's side, and the sense stage has its own two-inverter clock buffer, an 8 µm tail,
   a 2 x 0.13 µm input pair and 1 µm cross nMOS. Its offset (35 to 45 mV worst) and
   instant need not be small, because they are shared by all four states and cancel. Each
   of i_p, i_n, q_p and q_n now carries 25.0 to 26.1 fF. Pass devices of 8 µm, a 12 µm
   tail or 2 µm cross nMOS all left about 50 ps at slow.

Logic flow
----------

Detailed routing took minutes on a lightly filled block
   With placement density 0.60 and abutting cells, pin access took 94 s twice and the
   router's first pass left 1770 violations, mostly Metal2 spacing and shorts, although
   global routing filled Metal2 to 24% only; the run was stopped after 15 minutes. Area
   mapping at 50% utilisation cut synthesis from 4433 to 4184 cells only. One free site
   beside every cell and density 0.45 cut pin access to 18 s and the first pass to 1029
   violations, which the router cleared; the flow then took 672 CPU s, 537 of them in
   detailed routing. Keeping the Metal1-to-Metal2 vias on Metal1 failed (DRT-0073, no
   access point).

Median of the self-test runs missed setup at slow
   The first median of the four runs sorted all three readings in one cycle through a
   network of five compare-exchanges, selected the reading by a step counter and formed
   the mean and the agreement in the same cycle. The routed logic missed setup at slow by
   0.095 ns (reduce_step to phase_error), and with the self-test clock removed the power
   estimate put 22.6 mW in combinational logic, 33.8 mW in all against 10.1 (flow bench,
   ``signoff sim signoff/qpll.toml flow``, 7683 cells). The readings are now sorted in
   place, one compare-exchange a cycle, with each reading turned to the front of the three
   histories in turn and one median stage behind it: 3.349 ns of setup slack at slow and
   9.25 mW idle, 7005 cells (same bench).

Clock gates raised the idle estimate over the power row
   The first build with clock gates (the self-test control, the band search, the settings,
   the count snapshot, the sampled count and the last count) left the tree builder free to
   choose its buffers. It drew each gated net its own tree of sg13g2_buf_16, 337 clock
   buffers against 206 before, and OpenSTA's estimate at 0.1 activity counts a gated clock
   as running. The idle figure rose from 9.25 to 11.40 mW against the row's 10.1 mW, while
   the gate-level run put the locked logic at 2.86 mW (flow bench, its judging steps run
   again on the routed design after the bench stopped on a missing folder for the delay
   file). The trees are now built of sg13g2_buf_4 alone (``CTS_BUF_LIST``), which gives
   8.52 mW idle, 1.70 mW in lock and 3.016 ns of setup slack at slow (``signoff sim
   signoff/qpll.toml flow`` on the working tree of commit c5cff57, 7093 cells).

Magnification that the ring does not track (open)
   The correction of the duty reading takes the samplers' magnification from a table read
   at the self-test ring's own run length, on the grounds that the sampler and the ring
   share devices, supply and temperature. The magnification measured on transistors (the
   magnify step: the nominal samplers behind the CML buffers and their loads, driven by
   the tank's own waveform, with a 3% duty error each way made by a current through the
   buffers' gate bias resistors) does not follow the ring. It is 0.637, 1.176 and 0.605
   at typical, slow and fast, and 0.633, 0.563, 1.209 and 1.106 at fast_hot,
   fast_mos_high_mim, slow_cold and slow_mos_low_mim, while the ring's setting-0 run
   lengths there are 87373, 126950, 61796, 89132, 76258, 106092 and 99939 cycles. With
   the slow-process latch, a level shift moves its decision less than the true crossing
   moves (a magnification over 1), and the step between the two families lies between the
   counts of typical and slow_mos_low_mim, where the table, fitted at the corners, can
   only interpolate. The table is off by -27.6 to +10.7% at the crossings (``signoff sim
   crossings/crossings.toml magnify selftest`` on the working tree before the commit
   that added the table). The window-and-sine magnification that the plan
   was built on (0.82, 0.71 and 0.89) matched none of these: the buffer's third harmonic
   (10.2, 5.3 and 13.7% at typical, slow and fast) and the latch's level-dependent
   decision both move it. With the table, the model reads duty within 0.16% at the
   corners' nominal rings, but the crossings' errors, carried at each corner, leave 0.95%
   at typical. A table indexed by the ring cannot meet the row; a quantity that follows
   the latch itself is needed, such as a replica sampler whose magnification the logic
   measures with a known duty step.

Magnification bench that followed its own clock load and read times
   The first magnify decks read the latch 190 to 260 ps after the clock edge: at slow the
   latch had barely begun to regenerate, and at fast every read had saturated, so no read
   time was in proportion on both sides of a flip. The reads now run from 160 to 580 ps
   and the flip is placed on a line through the runs at the latest read that is still in
   proportion. A deck without the sampler on Q read 0.580 against 0.637 at typical,
   because half the load on the shared clock driver sharpened the clock edge, so both
   samplers stay on one driver as in the product and only the one on I is searched.
   Stopping the reads at 420 ps with four bisection steps moved the crossings' figures by
   up to 6% (1.106 to 1.178 at slow_mos_low_mim, 1.209 to 1.138 at slow_cold), so the
   bench keeps five steps and the read at 580 ps. Seven steps moved them by about 1%. An offset at the buffers' inputs moved nothing: the buffers are
   coupled through capacitors, so the duty error is made after them.

Sampler array at slow_cold (open)
   The self-test's part of the model bench at the crossings (``make crossings``, bench
   selftest) stopped at slow_cold in the sampler array: the clock-to-output measurement
   found no rising output within the run ("rise_b out of interval"), so no figure was read
   there. The array bench has never run at the crossings before; it was not looked into
   further.

Detailed routing stopped on the antenna repair's diode
   With the magnification correction the antenna repair after routing inserted a diode,
   and the second detailed routing pass then aborted in the guide processor (signal 6 in
   ``GuideProcessor::coverPins``) because ``DETAILED_ROUTE_ARGS`` carried
   ``-no_pin_access``. The option is gone: the flow now computes pin access for the new
   cell and routes with no violations.

Magnification table's path over a logic cycle at slow
   A table of entries 4096 cycles apart with linear interpolation left -2.11 ns of setup
   slack at slow, from the registered run length and setting through the table to the
   gain register (flow bench on a scratch copy). The table is now a line through the three
   corners' magnifications, level beyond the outer two, with a 14 by 12 bit product, and
   the gain is taken two logic cycles after its inputs, which the constraints declare as a
   two-cycle path. A hold violation of 2 ps at fast on a register read path between two
   clock-gate trees went with a hold margin of 0.25 ns instead of 0.15 ns in the repair:
   0.170 and 0.040 ns of setup slack at slow and hold slack at fast (``signoff sim
   signoff/qpll.toml flow``).

Logic power over its row with the magnification correction (open)
   The correction's product and shift-add unit raised the idle power estimate from 9.80
   to 14.83 mW against 10.1 (same run). The estimate propagates 0.1 activity through every
   register and product whatever their clock gates do; the gate-level run into lock gives
   1.92 mW. The table's product could be taken on the correction's own shift-add unit.
