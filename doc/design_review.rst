Design review
=============

The plan was read before design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, without simulation, and reported
only faults that they could show. Each finding below is kept with its fix and the bench
or run that now covers it. The status column says what has been run in this release.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - With MIM at its high corner the bank step grows 10% while the varactor span does
       not, so a 50% designed overlap falls to 27% at slow.
     - high
     - 65% overlap designed at typical. Band edges are taken at vctrl 0.35 V and
       vdd - 0.35 V.
     - ``bands`` bench at every corner (band_overlap). The crossing of MIM at wcs
       against fast MOS was run once outside CI with ``make crossings``: 61.2% overlap,
       5.73 to 7.10 GHz (schematic).
   * - DR2
     - At slow, cap spread, extraction and the hot coil's lower Q leave too little
       range above 6.56 GHz.
     - medium
     - Range of 5.95 to 7.35 GHz at typical on the schematic.
     - ``bands`` bench, band_high at slow. On the extracted core (third release): 7.518
       GHz at slow, 7.289 at fast.
   * - DR3
     - Half a band step plus a 256-cycle count leaves vctrl outside the pump's matched
       window after calibration.
     - high
     - Neighbour compare over 1024 cycles after the search, Kvco of 400 MHz/V ±25%,
       window comparator and band step.
     - Logic bench: the calibrated code and settled vctrl at typical, slow and fast, the
       search started with C1 at 0 V and at vdd at slow, and the QVCO's own temperature
       drift while locked. Cold start in the model bench at every corner.
   * - DR4
     - A calibration that cannot succeed is not flagged, and a dead oscillator hangs the
       sequencer.
     - high
     - cal_fail on the pump's reach, window and lock time-outs, three restarts at most.
     - Logic bench cases above_top_band, below_bottom_band, osc_dead,
       osc_dead_after_lock, pump_dead_after_lock and repeated_loss.
   * - DR5
     - Plain coupling lets the QVCO run in either sense, so the loop can lock with Q
       leading.
     - high
     - Phase shift in the coupling path so that only Q lagging is stable.
     - ``startup`` bench (supply ramp, kicks in both senses at codes 0, 7 and 15) and
       ``iq`` samples started in the wrong sense, at every corner. Order latches in the
       second release.
   * - DR6
     - C3 larger than C2 gives 1.61 dB of peaking at slow, and a pump current set from
       the supply cannot hold Icp·R1 within 6%.
     - high
     - Icp of 150 µA from a supply-independent voltage across a replica rppd. R1 9.5 kΩ,
       C1 70 pF, C2 0.8 pF, R3 1.5 kΩ, C3 1.4 pF.
     - ``pump`` bench (Icp·R1 at every corner). Bandwidth and peaking at both ends of
       the landing window at every corner in the ``model`` bench. The filter is now
       re-centred for the detector's gain (see R1 below).
   * - DR7
     - 2^16 random samples, a ring locked to the loop and unexchanged samplers make the
       self-test misread phase and duty.
     - high
     - Exchanged samplers, LFSR dither of the ring divider, offset and aperture from 20
       mismatch samples.
     - Two exchange controls, a quarter of the samples in each state, the ratio dithered
       between 11 and 12 by an accumulator with an LFSR bit, and 20 samplers under
       mismatch in the ``model`` bench, whose self-test model uses them. The phase row is
       met; the duty row is not (see the review of the fourth release below).
   * - DR8
     - One order latch clocked by I loads I alone, and the iq bench had no self-test
       loads.
     - high
     - Mirrored order latch. Every self-test input has its twin. Coupling ratio set at
       the cold corner's coil Q.
     - ``iq`` bench. The Q tank carries a replica divider, and both tanks carry the
       mirrored order latches. The ``order`` bench holds their load on each tank node
       and its spread. The drawn core is I's mirror image in Q (see the review of the
       drawn core below). The samplers' exchange switches and sense stages sit on all
       four buffer outputs in the ``iq`` bench, 14.7 fF a node and the same in every
       exchange state within 0.001 fF.
   * - DR9
     - The agreement check passed a model with Kvco 30% low, pump gain from a DC sweep
       missed a slow pump, and the lock test passed a loop slipping 0.78 ps an edge.
     - medium
     - model_error_pct includes the fitted natural frequency and damping. Pump gain
       from charge per cycle through the real PFD. Lock also bounds the slope.
     - Lock rule with its slope bound in ``qpll/lock.py`` and its tests. model_error_pct
       with the fitted natural frequency and damping, the pump model from the charge
       table through the real detector, in the ``lock`` bench at every corner. The
       planted fault c1_array_count must fail loop_peaking.
   * - DR10
     - The loop run's CPU time was an estimate.
     - medium
     - Measure the transistor loop first and keep the split run ready.
     - A 60 ns trial took 3 CPU seconds a nanosecond at typical, and the whole 1.5 µs
       run took 4030 s (``make lock-full``). The ``lock`` bench runs the split run and
       prints the CPU time of its parts at every corner.
   * - DR11
     - The ripple chain's delay moves by about 200 ps across corners against a 192 ps
       window, so the retimer can meet the clock edge.
     - medium
     - Retime in two steps if one step leaves under 60 ps.
     - ``divider`` bench prints the retimer margin at every corner (row
       retimer_margin, at least 60 ps). ``make crossings`` gave 83.9 ps at slow-cold and
       134.6 ps at fast-hot (schematic).
   * - DR12
     - The power row counts pll_analog alone.
     - low
     - The datasheet adds the flow's estimate of the logic.
     - ``flow`` bench: 7.14 mW at typical with the self-test idle, row logic_power (at
       most 10.1 mW, the 32 mW less the 21.9 mW planned for the transistors). The
       datasheet's power table adds it to the lock bench's figure.

Later cases
-----------

Two more cases were found by reading the plan after the first review. Both fall on parts
that are not built in this release, so each rule is written here and in the pending
list, and each will get its bench when the part is built.

Sampler offsets under one exchange control (fourth release)
   Two samplers with offsets of +10 mV and -10 mV read I's duty 0.9% high in both
   halves when one control exchanges I with Q together with p and n, because the
   inversion that undoes the p and n exchange also flips the second sampler's offset.
   The residue is (oA - oB)/2, against a limit of 0.8%. The self-test must have two
   independent controls, one that exchanges I with Q and one that exchanges p with n,
   with a quarter of the samples taken in each of the four states and the counts
   corrected for each.
   Built in the fourth release: st_swap_iq and st_swap_pn, 16384 samples in each state.
   The self-test model's test ``test_exchanges_cancel_sampler_offsets`` reads +20 and
   -10 mV of offset as no duty error with the four states, and as 1.0% without them.

Lock on a loop that is open or slipping (built in the second release)
   A loop left 20 MHz off with a dead pump reads 256 or 257 in every 256-cycle window,
   so four windows report lock while the feedback slips, and loss needs three counts of
   error. Lock must count back-to-back windows and accumulate the count error without
   clearing it, assert lock only while the sum stays within ±1 over a long run of
   windows, and flag loss when it passes ±2.
   The logic does this, and the logic bench's case pump_dead_after_lock covers it. The
   planted fault count_error_cleared, which clears the sum every window, fails that case.

Review of the first release
---------------------------

The first release was read as a design review, and the plan for the later releases was
read again by a reviewer who had no part in it. The repairs below were made first in this
release, and each later case has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Detector and pump gave 624, 856 and 507 µA near lock, so the loop would sit at
       10.6 to 17.1 MHz with up to 4.8 dB of peaking.
     - high
     - Third attempt at the pulse chains: the pump's switches and drivers were rebuilt,
       which halved the gain to 292, 321 and 321 µA. No detector met the gain and reset
       rows together. The filter's impedances were halved for the gain it has.
     - ``spur`` and ``pfd`` benches at every corner. The gain rows stay unmet after three
       attempts (pending). ``model`` bench: 3.33, 5.66 and 3.12 MHz with 0.72, 0.66 and
       0.90 dB.
   * - R2
     - Benches fed the CML tails from an ideal 200 µA source.
     - medium
     - ``bands``, ``iq``, ``startup`` and ``divider`` take their tails from the bias cell.
     - The benches themselves.
   * - R3
     - The iq bench ran at band 7 with vctrl at mid-supply, away from the operating point.
     - medium
     - The bench finds the band and vctrl that give 6.4 GHz at its corner on the nominal
       sample, then runs each mismatch sample there.
     - ``iq`` bench, which prints the band, vctrl, Kvco and frequency it ran at.
   * - R4
     - div16_tspc failed a 4 GHz input at slow-cold, with the top band at 3.70 GHz into it.
     - medium
     - Converter redesigned: mirror-biased first inverter, coupled second inverter and a
       third inverter.
     - ``divider`` bench row div16_headroom (at least 3.89 GHz): 4.2 GHz at slow and
       slow-cold.
   * - R5
     - ``make lock`` ran silent for 16 minutes and then failed, so its plot was never drawn.
     - low
     - The target shows the script's progress and fails only when the loop does not lock
       or a run fails.
     - ``make lock``.
   * - R6
     - The lock script wrote its decks as Python strings.
     - low
     - Plain decks ``benches/loop_*.sp``, filled through ``.param`` and ``.include``.
     - The ``model`` and ``lock`` benches.
   * - DR13
     - The band search counted before vctrl reached vmid after hold, and dropped the MSB
       at slow.
     - high
     - The sequencer waits hold_wait cycles (20 µs, five time constants of the hold path
       at slow with the re-centred filter) before the first count. The filter model
       carries the hold path.
     - Logic bench cases c1_at_0v_slow and c1_at_vdd_slow. Cold start from C1 at 0 V in
       the ``model`` bench at every corner.
   * - DR14
     - A detector gain inside 120 to 200 µA could still put the loop at 6.5 MHz.
     - high
     - A row on gain near lock times R1, with the band that the loop equations give for
       bandwidth and peaking with 10% margin at the landing windows' extreme Kvco.
     - Rows detector_gain_r1_min and detector_gain_r1_max (``spur`` bench, 1.185 to
       1.63 V from ``doc/detector_gain_band.py``). Met at typical and fast, missed at slow
       (1.73 V, pending), where the loop itself measures 5.66 MHz.
   * - DR15
     - A linear model differs from the transistors by about 74% of the step, because the
       detector's gain near lock is not its gain on a 500 ps step.
     - high
     - The pump model is the charge per reference cycle through the real detector from
       -1 to +1 ns.
     - model_agreement at every corner (``lock`` bench). The linear model's figure is
       printed beside it.
   * - DR16
     - The self-test's phase reading depends on how evenly the samples spread.
     - high
     - Ring ratio and dither chosen so the sample phases walk evenly, modelled with the
       real sequence.
     - ``model`` bench: the self-test model runs the dither's own sequence with the ring
       measured at the corner and its estimated jitter, four seeds, and rings at which
       the phases would repeat every 64 and 64.5 VCO cycles without dither. Row
       selftest_phase_reading.
   * - DR17
     - The schematic's worst I/Q error was 3.61° at slow, which left no room for layout.
     - high
     - Coupling pairs widened to the pMOS pairs' width with the gate resistor halved, and
       the core nMOS widened to keep the start-up at slow-cold.
     - Row iq_phase_error_schematic (at most 3.2°): 1.70°, 2.29° and 1.39°. The iq bench
       at slow-cold gave 2.63° (``make crossings``).



Review of the drawn QVCO core (third release)
---------------------------------------------

The drawing, its extraction and the benches on the extracted core were read again
against DR2, DR8 and DR17, with the figures of the CI run of commit e732f04 and of
``make layout``.

I/Q symmetry of the floorplan (DR8)
   - Q is the mirror image of I about the cell's vertical axis: every transistor,
     capacitor array, resistor, strap, spine and port of one tank has its twin at the
     same distance from the axis, drawn by the same procedure with the sign of x
     changed.
   - The shared nets run on twelve Metal4 lines in a channel along the axis, and each
     tank reaches them by a Metal3 track that crosses the axis, so both tanks' tracks
     are of one length.
   - The four coupling cross-connections are 95.19 to 95.20 µm long, all on Metal3
     across the axis with Metal4 drops at both ends. Their Metal3 runs are 71.9 to 85.7
     µm and their Metal4 drops 9.5 to 23.3 µm: each track is raised by half the
     shortfall of its horizontal run, so the lengths agree but the split between the
     two layers does not. A mirror cannot map the coupling ring onto itself (Q+ is
     driven from I-, I+ from Q+), so equal length is what the floorplan can give, and
     vdd shields between and beside the tracks keep the wires from coupling to each
     other (0.12 to 0.18 fF left between any two coupling gates).
   - The coil ports leave on TopMetal1 at the cell's two outer edges, at the same
     height on both sides.

What extraction showed
   - Each tank node carries about 100 fF of wiring (100.50, 99.06, 100.50 and 99.06 fF
     on i_p, i_n, q_p and q_n), against the 8 fF that the schematic estimated; about a
     third is to vdd and a third to vss, mostly the sidewalls of the multi-finger
     devices' stripes. I and Q agree to 0.01 fF, p and n differ by 1.44 fF in both
     tanks. The coupling gates carry 26.05 to 26.96 fF each, against 2 fF estimated.
   - Without the shields, the start-up bench's lag error on the nominal core, with no
     mismatch, was 0.69° at typical against 0.01° on the schematic: the tracks coupled
     0.3 to 1.9 fF to their neighbours, unevenly under the ring's own rotation (I+ to
     Q+ to I- to Q-). Equalising p and n, or the four gates, in a copy of the netlist
     moved it by under 0.06° (``signoff sim`` of the startup bench). With the shields
     it is 0.22°, 0.23° and 0.21° at typical, slow and fast.
   - The worst iq sample of 20 went from 1.70°, 2.29° and 1.39° on the schematic to
     1.45°, 1.39° and 1.61° on the extracted core, inside the 4° row, the 3.2° that DR17
     set for the schematic and the 2° stretch row at every corner.
   - Band overlap fell to 54.1%, 47.6% and 60.7% on the first extraction, mostly at the
     step from code 7 to 8, where bit 3's bottom-plate wiring no longer matched its
     weight; with bit 3 trimmed it is 61.8%, 55.4% and 67.9%.
   - The first extraction, simulated finger by finger and with every net's diffusion on
     one device, put the top band under its row and the nominal I/Q error at 1.31°.
     Both were faults of the netlist, not of the drawing (``doc/failures.rst``).


Review of the fourth release
----------------------------

The self-test, the logic's flow and the CI changes were read again against DR7, DR8, DR12
and DR16, with the figures of the model bench at typical (``signoff sim signoff/qpll.toml
model --corner typical`` on the tree of commit 5145878) and the sweeps named below.

The samplers' aperture magnifies duty errors (open)
   The exchange switches (1.9 kΩ each) and the sense stage's own window give each
   sampler a 10-90% aperture of 72 ps at typical, 102 ps at slow and 51 ps at fast,
   against a VCO period of 156 ps. A duty error of a CML output is a shift of its
   crossing level. The aperture passes all of that shift but only about 0.5, 0.3 and 0.7
   of the 6.4 GHz swing, so the samplers read the duty error magnified by the inverse.
   In the CI run of 5fc1c9d the duty reading is off by up to 2.74, 8.11 and 1.44% over
   injected errors of ±3%. The exchanges cannot undo it, because it is in the signal,
   not in a sampler. The phase reading over injected phase errors is not touched (0.65,
   0.96 and 1.39° worst), but a duty error also moves the rising edge, and the phase
   then reads up to 5.1, 15.0 and 3.3° off. The duty row stays on the pending list. A
   sampler without series switches, with one input pair for each exchange state chosen
   by its tail, would leave the sense stage's own window of 20 to 25 ps; the shared
   regeneration stage's offset would still cancel, the input pairs' (4.2 mV sigma) only
   in part.

The ring can lock to a VCO harmonic
   A sweep of the self-test model over ring frequencies of 0.552 to 1.252 GHz in 141
   steps (``evaluate`` of ``model/selftest.py`` with four made-up sampler pairs of 5 mV
   sigma offset, 1 ps sigma delay and 12 ps aperture, two seeds, 400 fs of jitter, before
   the samplers were measured) gave a worst phase error of 0.61° at the median, 1.17° at
   the 95th percentile and 3.3° at most. An earlier
   sweep of the same kind from 0.55 GHz in steps of 5 MHz (300 fs of jitter) hit a ring
   period of exactly 8 and 10 VCO cycles (0.8 and 0.64 GHz): every sample then falls at
   the same phase whatever the divider does, and the reading was off by 36°. The zones
   are narrow (0.795 and 0.805 GHz read within 0.71°), and the corners' rings run at 0.835, 0.570 and
   1.181 GHz. No dither of a divider of whole ring cycles can spread the phases there; a
   ring that drifted onto such a ratio on silicon would read wrongly.

The self-test sits beside the loop
   ``pll_analog`` is now ``pll_loop`` and ``selftest`` side by side. The lock bench's
   transistor runs hold ``pll_loop``: the self-test's 282 devices, idle and away from
   the loop's path, would have added about 65% to the runs' CPU. The iq bench holds the
   exchange switches and the sense stages, which are all that reaches I and Q. The
   self-test's idle draw (23 nA at typical, ring bench) is left out of lock.power_mw.

CI's CPU budget
   To keep within 150 CPU minutes, the two circuit faults are judged on one corner of
   their rows (band_overlap_typical, loop_peaking_typical), the ring divider's speed
   check and the samplers' nominal bench run only with ``make crossings``, the iq
   bench's band search reads four cycles from 1.4 ns instead of 2 ns (the typical
   samples' vctrl moved from 0.686 to 0.685 V), the spur bench's last run is 60 ns
   instead of 80 (-94.5 against -95.0 dBc at slow), and the flow runs at 22% utilisation
   so that detailed routing takes 164 CPU s. Later, the C1 fault moved to a loop bench
   that runs only the bands around vmid (137 CPU s at typical against the model bench's
   1138), the ring fault to the pulled reading at typical alone, and the iq and startup
   runs stop at 9 and 10 ns once the lag between two windows agrees within 0.1°, going
   on to the old 13 and 16 ns otherwise (DR22 below).


Repairs of the self-test
------------------------

The review of the fourth release found that the self-test could not read duty, and that
its phase reading held only near each corner's one simulated ring frequency. The repairs
below were made, and the self-test rows are now judged over a sweep of ring frequencies
and with the ring pulled onto ratios of VCO cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR19
     - The samplers' 10-90% windows of 72, 102 and 51 ps passed g = 0.5, 0.3 and 0.7 of
       the 6.4 GHz swing but all of a duty error's level shift, so a duty error read
       magnified by 1/g: 2.74, 8.11 and 1.44% off against 0.8%, and a 3% duty error moved
       the phase reading by 5.1, 15.0 and 3.3°.
     - high
     - Exchange devices of 4 µm and a sense stage with its own clock buffer: 35.8, 49.9 and
       27.9 ps on the sampler bench (g 0.85, 0.74, 0.91). Four other input networks were
       tried (``doc/failures.rst``); every series pMOS switch at a 1 V input leaves about
       13 ps of RC at slow, so 20 ps at slow was not reached.
     - ``sampler_aperture_budget`` (binding, 20 ps) and ``selftest_duty_reading`` and
       ``selftest_phase_under_duty`` in the model bench at every corner. In the CI run of
       2f65a13: windows of 39.9, 52.7 and 30.6 ps worst of 20 (g 0.82, 0.71, 0.89), duty
       read within 0.87, 1.61 and 0.52%, phase under a duty error within 2.24, 3.25 and
       2.01°. Open, on the pending list with the attempts.
   * - DR20
     - A divider of whole ring cycles cannot spread the sample phases when the ring runs
       at a whole or simple fractional number of VCO cycles, which a ring pulled by the
       VCO may do: 90° or more off at 23/3, 7.5 and 8 cycles. Over ±1% of each corner's
       ring the worst reading was 1.9 to 4.4°.
     - high
     - Four runs of 2^16 samples at four ring settings 3 to 4.3% apart, the median of the
       four reported, and the reading flagged untrusted when no three runs agree within
       1.5° or 0.8% (registers 1Ch, 1Dh; status bit 5).
     - ``ring_step_min``, ``ring_step_max`` and ``ring_pulled_reading`` in the ring bench,
       ``selftest_pulled_reading`` and the two specification rows in the model bench,
       each over a ±12% sweep of the ring and each setting held on 8, 7.5 and 23/3
       cycles. Logic bench cases with one and two settings pulled. Planted fault
       ring_loads_stuck, caught (98° read). In the CI run of 2f65a13 the pulled rings read
       within 1.32, 1.28 and 1.22° with the measured samplers and 0.69, 0.74 and 0.67°
       with ideal ones; 1.501° at fast-hot with ideal samplers (``make crossings``) is on
       the pending list. The phase reading missed at fast in that run (1.62°, mostly DR23's
       residual).
   * - DR23
     - Input pairs selected by their tails reach g = 0.85 but each has its own 4.2 mV
       sigma of offset, which no exchange cancels: 0.44° sigma of phase and 0.175% of
       duty.
     - high
     - The exchanges act on the same sense stage in every state, whose offset (35 to 45 mV
       worst) and instant cancel. The pass devices differ between states, and their
       resistances leave 0.61, 0.55 and 0.86° of instant and 0.057, 0.070 and 0.077% of
       duty after the exchange (array bench, 20 samplers).
     - ``sampler_residual_phase`` (0.1°, open, on the pending list) and
       ``sampler_residual_duty`` (0.1%, met) in the model bench; the self-test model
       reads with each state's measured offset, instant and aperture. Same figures in
       the CI run of 2f65a13.

Why four runs at four ring settings
   Two ways were modelled with ideal samplers on the dither's own sample sequence (scratch
   runs of ``model/selftest.py``'s functions, 400 fs of ring jitter). Stepping the ring's
   period by switched loads every sample, under golden-ratio accumulators, by 1% and 1.618%
   of the period, read within 1.48° worst over ±5% of the typical ring in 21 steps, and
   within 1.1° at rings held on 8, 7.5 and 23/3 cycles. The phases then walk at random,
   not evenly, and a single load step leaves a grid of phases when its size is a simple
   share of the VCO period (8.3° off at 8 cycles with 1% steps). Four runs at settings
   3.5% apart, with the median of the four, read within 0.60° over ±5% in 201 steps, and
   within 0.11 to 0.26° with one setting held on each ratio, because a held run reads far
   off and the other three outvote it. The runs were chosen. A setting that the VCO held
   in every run, as stuck loads would leave, reads 98° off with all four runs agreeing,
   so the steps must be far beyond any pulling range; the model holds every setting within
   1% of a held one on the same ratio.

The ring's spread that the sweep must cover
   The ring at typical ran at 0.7670, 0.8354 and 0.9020 GHz at 1.14, 1.2 and 1.26 V
   (``benches/loop_ring.sp`` with the supply changed, before the load settings were
   added), so the supply's ±5% moves it by -8.2 and +8.0%. Twenty copies of the rebuilt
   ring under mismatch at typical (scratch deck, seed 7, 10 fF on each output) spread
   from -1.04 to +1.01% about their mean, 0.58% sigma. The self-test model therefore
   sweeps each corner's four settings together over ±12% in 121 steps.


Repairs of the loop's checks and of CI
--------------------------------------

The same review found that the loop's model was checked against the transistors only
where it is its own, that the detector's reset follows the rhigh resistor's temperature
swing, and that CI ran over its CPU budget. The figures below name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR18
     - The split run's oscillator and divider are the model's own fitted curves, so it
       tests the pump and filter alone. The one whole-loop run at typical differed from the
       model by 40% by the three-figure measure; two later runs from +59 and -61 ps showed
       a start-up transient common to both (odd part within 1.9% of the model, each run
       alone 33 to 35% off).
     - high
     - The whole loop now starts at its own equilibrium: the pump node is held at the
       preset through a 1 Ω switch (hold had pulled vctrl 13 mV above it), and the loop is
       held for 100 ns while the preset is stepped until the VCO runs within 0.2 MHz of
       6.4 GHz, because the varactor gates' AC coupling moves the VCO by about 2 MHz over
       tens of ns (``doc/failures.rst``). ``make lock-full`` runs pairs of ±20 ps and
       ±0.5 ns at typical and reports each run and each pair's odd part with the fitted
       figures, the fit's looseness and a one-parameter gain fit (``doc/lock_full.rst``).
       The lock bench's two ten-cycle whole-loop checks became an open-loop check of pump,
       filter, extracted QVCO core and divider after two 1 ns detector pulses, against the
       model, at every corner in CI.
     - ``open_loop_phase`` (project row, 7.5%) in the lock bench at every corner: 4.72,
       8.02 and 4.94% at typical, slow and fast (``signoff sim`` lock at each corner on the
       tree before commit 78abf7a), then open at slow because the QVCO's gain lagged a step
       of vctrl while the model's tuning curve was static. The model now takes the pump's
       delay and the varactor gates' lag, both measured at each corner, and reads the
       tuning curves against the gates' own bias (``doc/failures.rst``, "QVCO gain lags
       the model in the open-loop check", three attempts; a faster gate bias network met
       the row but cost start-up at slow-cold and was taken back). In the CI run on a
       clean clone of b1e8ef1 the row reads 2.76, 5.95 and 5.36% at typical, slow and
       fast, and is met. ``make lock-full`` at typical, on the tree of 78abf7a, before
       those changes and not run since: the pairs' odd parts within 10.7% (±20 ps) and 4.58%
       (±0.5 ns) by the three-figure measure, the single ±0.5 ns runs within 3.40 and
       5.71%, the single ±20 ps runs 42.2 and 26.4% off through a 2.8 ps gap in the static
       phase error (``doc/lock_full.rst``). ``model_full_loop`` stays pending for that gap.
   * - DR21
     - The detector's reset delay runs through an rhigh resistor, whose temperature swing
       gives a 190 ps pulse at slow-cold and, at fast-hot, no DN pulse for fb 20 ps late.
     - high
     - Each flop's output reaches the NOR through 1 kΩ of rsil and 4.4 kΩ of rppd, with
       the NOR's gates as the capacitance and no MIM (a MIM would follow the capacitor
       corner against the transistors'); rsil's +3100 ppm/K takes back the gates' slowing
       when cold (commit e44d3f1).
     - ``pfd_reset_pulse_min`` and ``_max`` at every corner (108.7, 142.5 and 84.3 ps at
       typical, slow and fast) and at the four crossings (146.1 ps at slow-cold, 87.8 ps
       at fast-hot with its DN pulse present, 101.0 and 119.8 ps), by ``signoff sim`` of
       the pfd bench and of the crossings' pfd, pump and spur benches on the tree of
       e44d3f1. The reset and dead-zone rows left the pending list; the gain near lock
       times R1 stays over or under its band at three crossings, from the detector's
       output chain (``detector_gain_max``).
   * - DR22
     - CI counted 152.9 CPU minutes on the run of 5fc1c9d and 338.3 on that of 2f65a13, on
       a machine that gave about half the work per CPU second.
     - medium
     - The C1 fault is judged on a loop bench of the bands around vmid (about 140 CPU s
       against 1138 for the whole model bench), the ring fault on its row at typical
       alone, the iq samples stop at 9 ns and the start-up cases at 10 ns once two windows'
       lags agree within 0.1° (the old lengths otherwise), the lock bench's open-loop runs
       replace its three whole-loop runs at no more CPU (1427 against 1494 CPU s at
       typical), and the flow leaves out the final report's IR drop analysis.
     - The CPU table of each CI run in the README, from every bench's ``cpu_s``. The CI
       run on a clean clone of b1e8ef1 took 184.6 CPU minutes (benches 180.4), 30.7
       minutes on 8 cores: still over 150, on the pending list (``ci_cpu_minutes``).

The logic's power was estimated with 0.1 activity at every input (7.14 mW with the
self-test idle, against the plan's 1.5 mW). The flow bench now also reads the activity of
a gate-level run from reset to lock, and six clock gates stop the clocks of the registers
that have nothing to do after lock: 1.70 mW in lock against 7.81 mW for the same method on
the logic before the gates (``signoff sim signoff/qpll.toml flow`` on the working trees
before commit c5cff57). The flow's CPU rose from about 790 to 1046 CPU s, most of it in
detailed routing.


CI on a machine of two cores
----------------------------

A later review found that CI's benches took 158.7 CPU minutes on a clean clone of commit
5a3c754 (28.7 minutes on 8 cores, 78.7 minutes pinned to two cores), and that the dense
ring sweep of the self-test's next repairs could not be paid for while the self-test
model read every sample. Both were worked on without removing a check: every row keeps
its corners, samples and limits. The figures below name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR29
     - CI over what two cores can do: 158.7 CPU minutes of benches on a clean clone of
       5a3c754 and 78.7 minutes pinned to two cores, where CI must end within 120
       minutes on any machine it lands on and a machine may have two cores.
     - high
     - Work cut from the benches that cost most, each cut named with the bench that
       paid for it in the table below. The self-test model counts from arcs (DR31). The
       planted faults are aimed at the shortest run that still moves their row.
     - The CPU table of each CI run in the README. The clean-clone CI run of ba3f5fb
       with nothing else running: 16.7 minutes on 8 cores, benches 5711 CPU s (95.2 CPU
       minutes), 98.2 CPU minutes in all by the shell's ``times``. A second clean clone
       of ba3f5fb pinned to two cores (``taskset -c 0,1 bash .ci/run``): 47.0 minutes,
       benches 5337 CPU s (89.0 CPU minutes), 91.1 CPU minutes in all, with the same
       verdicts. Both runs meet their targets. The benches that no change touched
       (bands, divider and flow) took 981 and 957 CPU s in the two runs against 1391 in
       the clean-clone run of 5a3c754, so the machine gave about 1.42 and 1.45 times the
       work per CPU second: at that run's speed the benches would take about 135 and
       129 CPU minutes (a cut of about 15%) and the two-core run about 68 minutes, and
       ``ci_cpu_minutes`` stays on the pending list with these figures.
   * - DR31
     - The dense ring sweep alone breaks the CPU budget: read sample by sample, 1501
       rings with every sampler pair cost about 7500 CPU s a corner.
     - high
     - The self-test model (``model/selftest.py``) sorts each exchange state's sample
       phases, modulo the VCO period, once for each ring (``Phases``). Each sampler's
       decision in each case is an arc whose ends follow from its offset, instant,
       window and the injected shift, and each count is two binary searches (``Arcs``).
       The sample-by-sample read stays in the module as the reference (``Sampling``).
     - ``tests/test_selftest_model.py``: the arc counts equal the sample-by-sample
       counts exactly on two plain and two pulled rings with seeds 1 to 3 and two
       sampler pairs each, on samples placed on every arc's end and on arcs that graze
       a crest, and the whole measurement agrees on a pulled ring. The model bench's
       printed figures did not move at any corner (runs of the model bench at each
       corner before and after commit 80b67a0), and
       its self-test step took 9.2, 9.0 and 10.3 CPU s at typical, slow and fast
       against 29.9, 32.0 and 33.3. A sweep of 1501 rings was estimated from that at
       about 150 CPU s a corner; it was not run.

Each cut, with the bench that paid for it. "Before" and "after" are runs of the old and
the new bench side by side on the same machine, except where the row names another run;
a CPU second of those runs is not the CI runs' (the machine's speed moved by more than a
third between days).

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Bench
     - Cut
     - Figures, before and after
     - CPU s, before and after
   * - model (self-test)
     - Counts from arcs on sorted phases (commit 80b67a0, DR31).
     - Every printed figure the same at the three corners.
     - Self-test step 29.9, 32.0, 33.3 to 9.2, 9.0, 10.3 (typical, slow, fast).
   * - model (jitter)
     - Each block's noise points in one ngspice session, the divider's operating point
       by source stepping (commit 4623f7b).
     - Every jitter figure the same at the three corners.
     - The budget 184.7, 204.8, 236.0 to 162.4, 180.9, 209.2. Its impulse sensitivity
       run (about 70%) was not shortened: fewer kicks or steps a cycle would coarsen it.
   * - lock (open loop)
     - Each open-loop run ends 50 ns after the release, one feedback edge earlier than 55
       ns (commit 67c4ffa).
     - ``open_loop_phase`` read on the same runs over the long and the short window:
       2.738 to 2.797% at typical, 5.953 to 6.216% at slow, 5.362 to 5.509% at fast; the
       windows agree within 0.26% of the phase moved, under the 0.5% that the row's
       resolution allows. 45 ns was tried and rejected: slow read 6.558%, 0.60% off.
     - One feedback period of each of the two runs, about a tenth of them.
   * - spur
     - The settled run resumed to 28.6 ns instead of 60, the ripple read over the last
       four reference periods with the control node averaged over one QVCO period
       (commit 228f086).
     - ``reference_spur`` -99.36 to -99.64 dBc at typical, -94.97 to -95.22 at slow,
       -101.64 to -101.80 at fast; the move is under 2% of the 54 dB margin, and its
       reason is that the average removes the varactors' feedthrough at four times the
       QVCO frequency. Gain, gain times R1, static offset, R1, R3 and Kvco the same.
       Half the run was not enough: the gain needs the charge over cycles 2 to 4, which
       scatter by 0.5 to 0.8% from cycle to cycle.
     - 337, 494, 421 to 264, 389, 312.
   * - iq (search)
     - The band search kicks with 16 mA, runs 1.25 ns and reads three cycles from 0.6
       ns, with ``alter`` between runs instead of a reset (commit 72b2ff7).
     - Same bands; the searched vctrl moved by -1.1, -1.1 and -1.7 mV. Worst phase of
       20 samples 1.4760 to 1.4800° at typical, 1.5212 to 1.5152 at slow, 1.6381 to
       1.6316 at fast (under 2% of the 2.5° margin); duty moved by 0.003% or less.
     - 20 samples: 958.8, 809.3, 1146.5 to 808.3, 655.8, 940.3.
   * - iq (windows)
     - Each sample is judged in windows of 4.5 to 6 and 6 to 7.5 ns and stops at 7.5 ns
       (commit de495aa).
     - The lag had settled there: over 60 samples the largest move of a single cycle's
       lag between the windows was 0.014, 0.020 and 0.024°. Typical read 1.48° and duty
       49.6643 to 50.4986%, as before to the printed digit.
     - 20 samples at typical: 808 to 668.
   * - pfd
     - 37 ns instead of 60, read from the third reference edge at 10 ns (commit
       1fd4900).
     - Every figure the same but the power, +0.0075%.
     - 132, 130, 116 to 70, 88, 72; slow-cold 134 to 84.
   * - startup
     - Each case pauses at 5.5 ns, is read from 3.5 ns, and runs on to 10 and 16 ns only
       while the mean lag of four cycles moves by more than 0.1° or the swing is under
       40 mV (commit 1fd4900).
     - ``startup_q_lags`` 1 at every corner, as before. Worst lag error 0.2455 to
       0.2236° at typical, 0.2371 to 0.2310 at slow, 0.2125 to 0.2185 at fast (the
       window is earlier; no row limits the lag). At slow-cold the old deck read 0
       because code 15 stopped at 10 ns with a swing too small to read; the new one
       runs on and reads 1 (``doc/failures.rst``).
     - 117, 103, 109 to 61, 62, 65.
   * - bands, fault bank_bits_swapped
     - Judged on ``band_step_overlap_typical``, the overlap of codes 7 and 8 at
       typical, for which the bands bench runs the ends of those two codes alone (four
       runs against 38) (commit cd65b84).
     - 64.26% clean (8-core CI run of ba3f5fb) and 0% under the fault.
     - 161 to about 26 under the fault.
   * - logic, fault count_error_cleared
     - Judged on the one case that it breaks, ``tb/logic_bench.py --only
       pump_dead_after_lock``, on the copy and on the clean project (commit cd65b84).
     - The case fails under the fault and passes on the clean project.
     - 176 to 8.6 and 5.1 in the 8-core CI run of ba3f5fb.

The split of the loop script into one script a bench moved no figure. With the extracted
core of the 8-core CI run of ba3f5fb copied into a work tree of 5a3c754 (each build's
extraction lists the capacitors in its own order, which moves figures in the fourth
digit), ``signoff sim`` of the lock bench at fast and of the model bench at typical on
5a3c754 printed every figure of that CI run, but for the open-loop figures that the
50 ns window moves (``open_loop_phase`` 5.362 against 5.510%) and the lock bench's power
(25.6617 against 25.6621 mW, read at the end of the shorter run).

Tried and not kept: the flow's detailed routing (its first pass alone took about 200
CPU s in the trials, and no change to it was kept); a
coarser time grid in the sampler array (its figures follow the grid, ``doc/failures.rst``,
"Array figures that follow the time grid"); shorter windows on the bands bench (code 15's
frequency at slow-cold moved by 19.6 MHz); a larger step in the lock bench's settling
run (its static phase error follows the step, ``doc/failures.rst``); open-loop windows
under 50 ns (above). The model bench's bands away from the chosen one were tried at the two
points around vmid alone, and taken back, because the loop parameter file holds the same
points for every band.


The self-test's duty reading
----------------------------

The same review found that the duty reading rested on a magnification that no bench had
measured. The samplers' window passes only part of the 6.4 GHz swing, so they read a duty
error magnified, and the self-test model had taken that part from each sampler's step
response and a pure sine. The fix measures it on transistors and undoes it in the logic.
Its test showed that the magnification does not follow the ring, so the duty row stays
open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR26
     - Duty read through the samplers' window: 0.868, 1.611 and 0.519% of error at
       typical, slow and fast against 0.8%, and 2.25, 3.25 and 2.01° of phase under a 3%
       duty error against 1.5° (CI run of 5a3c754).
     - high
     - The logic reads each run's magnification ĝ from the run's length at its ring
       setting (``rtl/st_gain_table.sv``, written by ``model/gain_table.py``), multiplies
       the duty readings by ĝ and takes 180°·(r_I - r_Q)·(1 - ĝ) from the phase reading
       before the median (``rtl/st_control.sv``). The self-test model does the same in the
       logic's integer arithmetic.
     - The model bench's self-test rows with the correction; the logic bench's cases at
       the table's ends and beyond it (32 cases passed). Built. In the clean-clone CI run
       of e0d95a9 the duty reading is within 0.155, 0.163 and 0.168% at typical, slow and
       fast on the corners' own rings (1.91, 0.557 and 2.21% uncorrected), but 0.949,
       1.704 and 0.903% as the row judges it, with a setting held by the VCO and with the
       table's errors at the crossings carried (DR30), and phase under duty 2.17, 3.77 and
       2.41°. selftest_duty_reading and selftest_phase_under_duty stay on the pending
       list; selftest_phase_reading is met (1.213, 1.462 and 1.158°).
   * - DR30
     - A table fitted at the corners hides its error elsewhere, and ends where the rows
       are judged.
     - high
     - The table reaches 12% beyond the fast and slow run lengths (level beyond them).
       The model's sweep splits the ring's spread into a supply part (-8.2 to +8.0%),
       which moves the samplers' magnification along the table, and the ring's own
       mismatch (±1.7%), which moves the ring alone. The table's worst errors at the four
       crossings (-27.6 and +10.7%, ``make crossings``) are carried at every corner's
       rings (``TABLE_ERROR_PCT`` in ``benches/model.py``).
     - The magnify bench at the crossings found the table off by -27.6 to +10.7%: the
       slow-process latch reads a duty error with a magnification of 1.1 to 1.2 and the
       others 0.56 to 0.64, and the ring's length does not separate them
       (``doc/failures.rst``, "Magnification that the ring does not track"). Open: a
       quantity that follows the latch itself is needed.
   * - DR33
     - The correction assumed a sine, while the buffer's harmonics change what the window
       passes.
     - high
     - The model bench's magnify step (``benches/magnify.sp``, ``qpll/magnify.py``)
       drives the nominal samplers through the CML buffers and their loads with the
       tank's own waveform (fundamental, third and fifth harmonics and the common mode's
       second, from the oscillator run at the lock point) and a 3% duty error each way,
       made by a current through the buffers' gate bias resistors, and bisects the
       sampler's flips. The table holds that magnification. The self-test model passes
       the buffer's harmonics through each sampler's window and is scaled so that the
       nominal window reads the measured magnification.
     - Rows sampler_magnification and magnification_table_error at every corner, and
       magnification_table_error_typical (the magnify bench) for the planted fault
       gain_table_reversed. Built and met at the corners in the clean-clone CI run of
       e0d95a9: magnification 0.636, 1.176 and 0.605 against the window-and-sine 0.82,
       0.71 and 0.89, the table within 0.04% of it, and the planted fault caught. The
       logic that applies the table raised the idle power estimate to 14.83 mW against
       10.1 (logic_power, pending).

Loss of the reference
---------------------

The same review read the logic and found that nothing watched the reference itself.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR34
     - The lock detector, the sequencer and the registers run from clk_logic, the
       reference divided by 2, and lock is the lock detector's flag while tracking. A
       reference that stops freezes them with lock high while the QVCO runs on C1's
       charge. The logic bench had no case of a missing reference.
     - high
     - A watchdog in the count domain (``rtl/ref_watchdog.sv``), which runs from the
       QVCO's feedback, watches a heartbeat that the logic changes every 20 ns. Six
       count cycles without a change raise its flag, which takes the lock pin low and
       the lost pin high (at most 122 ns after the last reference edge by design, at a
       count clock of 93 MHz). When the reference comes back, the logic sees the flag,
       drops lock in the lock detector and sets the sticky lost flag, and the sequencer
       restarts as for any loss of lock; a search that the stop interrupted starts again
       from the settling wait. The flag falls only after the logic has answered.
     - The logic bench's cases ``reference_stops_locked`` (lock low and lost high 90.9
       ns after the last reference edge, held for 20 µs, relocked 96.8 µs after the
       reference came back) and ``reference_stops_in_search`` (lost high 93.6 ns after
       the last edge, the search started again and locked once), in the clean-clone CI
       run of 4ac509e with all 26 cases passed. The routed logic with the new crossings
       in the same run: no violations, setup and hold slack 2.785 and 0.257 ns at slow,
       4.154 and 0.078 ns at fast. The watchdog's flops run on every count cycle, so the
       logic's power at 0.1 activity rose from 8.52 to 9.80 mW (logic_power, at most
       10.1; CI runs of ba3f5fb and 4ac509e) and in lock from 1.70 to 1.87 mW. Built
       and met.
