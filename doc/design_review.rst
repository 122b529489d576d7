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
     - ``bands`` bench, band_high at slow.
   * - DR3
     - Half a band step plus a 256-cycle count leaves vctrl outside the pump's matched
       window after calibration.
     - high
     - Neighbour compare over 1024 cycles after the search, Kvco of 400 MHz/V ±25%,
       window comparator and band step.
     - Logic and model, second release. Pending.
   * - DR4
     - A calibration that cannot succeed is not flagged, and a dead oscillator hangs the
       sequencer.
     - high
     - cal_fail on the pump's reach, window and lock time-outs, three restarts at most.
     - Logic bench, second release. Pending.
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
     - ``pump`` bench (Icp·R1 at every corner). Bandwidth and peaking rows come with
       the model in the second release.
   * - DR7
     - 2^16 random samples, a ring locked to the loop and unexchanged samplers make the
       self-test misread phase and duty.
     - high
     - Exchanged samplers, LFSR dither of the ring divider, offset and aperture from 20
       mismatch samples.
     - Fourth release. Pending.
   * - DR8
     - One order latch clocked by I loads I alone, and the iq bench had no self-test
       loads.
     - high
     - Mirrored order latch. Every self-test input has its twin. Coupling ratio set at
       the cold corner's coil Q.
     - ``iq`` bench. The Q tank already carries a replica divider. Latches and
       samplers join the bench in their releases.
   * - DR9
     - The agreement check passed a model with Kvco 30% low, pump gain from a DC sweep
       missed a slow pump, and the lock test passed a loop slipping 0.78 ps an edge.
     - medium
     - model_error_pct includes the fitted natural frequency and damping. Pump gain
       from charge per cycle through the real PFD. Lock also bounds the slope.
     - Lock rule with its slope bound in ``qpll/lock.py`` and its tests. Agreement in
       the second release. Pending.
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
     - Fourth release.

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

Lock on a loop that is open or slipping (second release)
   A loop left 20 MHz off with a dead pump reads 256 or 257 in every 256-cycle window,
   so four windows report lock while the feedback slips, and loss needs three counts of
   error. Lock must count back-to-back windows and accumulate the count error without
   clearing it, assert lock only while the sum stays within ±1 over a long run of
   windows, and flag loss when it passes ±2.
