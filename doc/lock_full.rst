Whole transistor loop against the model
=======================================

The whole loop on transistors is too slow for CI, so the lock bench checks the model in
two parts at every corner, and the whole loop is compared with the model outside CI in
antisymmetric pairs of phase steps. This page says how those runs start, what they
measure and what they gave. The runs below were made on the tree of commit 78abf7a.
Since then the detector's reset and the model (which now takes the pump's delay and the
varactor gates' lag, and reads the tuning curves against the gates' own bias) have
changed, and the pairs have not been run again.

Starting the whole loop at its own equilibrium
----------------------------------------------

``benches/lock_full.py`` runs ``benches/loop_transistor.sp``, which is pll_loop with the
extracted QVCO core, from a preset band and control voltage. A run that starts away from
its own equilibrium carries a start-up transient into its step response, so the preset is
taken from the loop itself:

1. The blocks are measured as in the lock bench, and the band's curve gives a first
   preset.
2. The loop is held for 100 ns with the pump node tied to the preset through a 1 Ω switch.
   The switch wins over the pump's own hold switch, which would pull the node towards
   vmid through about 15 kΩ. The hold lets the varactor gates recover from the tank's
   start-up kick (about 25 ns time constant).
3. The VCO's frequency over the last 10 ns of the hold is read. The preset is stepped by
   the curve's Kvco and the hold run repeated until that frequency is within 0.2 MHz of
   6.4 GHz, four runs at most.
4. The detector's DN, set by the feedback while the reference was off, is cleared by one
   reference edge 1 ns after the first feedback edge of the hold's end. Hold is released
   midway to the second feedback edge, and the reference's first edge is placed so that
   the first phase error is the static phase error plus the step.

The model starts from the same preset, with its tuning curve moved so that it reads
6.4 GHz there. The static phase error is the charge table's zero crossing. The run lasts
1.2 µs after release.

Pairs of steps
--------------

Two runs from steps of opposite sign, +a and -a past the static phase error, give the
odd part (r(+a) - r(-a))/2, which is the loop's step response with anything common to
both starts removed. ``make lock-full`` runs two pairs at typical through
``loop_pairs/loop_pairs.toml``, which includes ``signoff/qpll.toml`` and adds one bench
for each step (±20 ps, inside the near-lock range, and ±0.5 ns). CI does not run it.
``benches/loop_pairs.py`` then reads the four runs and prints for each run and each pair:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - curve
     - largest difference from the model, as a share of the step
   * - natural frequency, damping
     - second-order fits of the transistors and of the model (``qpll.loop.fit_second_order``)
   * - three-figure measure
     - the largest of the curve and the errors of both fitted figures, as the
       model_agreement row reads it
   * - looseness
     - the largest change of either fitted figure that moves the fitted curve by 1% of the
       step (RMS). Above 10% the fit is called ill-conditioned
   * - gain scale, residual
     - the model's charge table scaled by one factor to fit the transistors, and the RMS
       residual of that fit as a share of the step

The fits are in ``qpll/pairs.py``.

Results
-------

The figures below come from one ``make lock-full`` at typical on the working tree of this
change (on commit 91c8aab, with the loop benches that commit 78abf7a carries), the four
runs sharing the machine with other work. Every
run locked, with 32 VCO cycles in every reference period and 20.34 mW.

The start of the runs, against the deck before the change (a scratch run of the old
``benches/loop_transistor.sp`` with hold kept high, preset 0.5204 V):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - before
     - after
   * - vctrl at release against the preset
     - +13.9 mV (0.5343 V at 6 to 7 ns)
     - -0.02 mV (0.52525 V against 0.52527 V)
   * - VCO against 6.4 GHz before release
     - +4.7 to +5.0 MHz over 1 to 10 ns
     - +0.06 MHz over the hold's last 10 ns
   * - VCO against 6.4 GHz over the first 10 ns after release
     - not run
     - +0.002 MHz in the ±20 ps pair's common part (±0.31 MHz in each run, the step's own
       response)
   * - preset from the curve and from the loop's own QVCO
     - 0.5204 V, curve only
     - 0.52038 V and 0.52527 V (two hold runs)

Each run and the odd part of each pair against the model (wn is the fitted natural
frequency, transistors and model; every second-order fit was ill-conditioned, with a
looseness of 20 to 30%):

.. list-table::
   :header-rows: 1
   :widths: 14 10 9 14 14 11 14 14

   * - Run
     - Step
     - Curve
     - wn (MHz)
     - Damping
     - Three figures
     - Gain scale, residual
     - CPU
   * - +20 ps
     - 24.4 ps
     - 16.4%
     - 0.577, 0.821
     - 2.15, 1.45
     - 42.2%
     - 1.052, 12.4%
     - 9278 s
   * - -20 ps
     - -15.6 ps
     - 26.4%
     - 0.847, 0.923
     - 1.45, 1.36
     - 26.4%
     - 0.949, 21.0%
     - 9522 s
   * - ±20 ps, odd part
     - 20.0 ps
     - 1.88%
     - 0.791, 0.876
     - 1.56, 1.39
     - 10.7%
     - 1.002, 0.91%
     -
   * - +0.5 ns
     - 504.4 ps
     - 1.89%
     - 0.424, 0.410
     - 1.95, 1.96
     - 3.40%
     - 1.033, 0.67%
     - 9582 s
   * - -0.5 ns
     - -495.6 ps
     - 2.03%
     - 0.460, 0.434
     - 1.75, 1.84
     - 5.71%
     - 1.012, 0.86%
     - 9595 s
   * - ±0.5 ns, odd part
     - 500.0 ps
     - 1.80%
     - 0.442, 0.422
     - 1.85, 1.90
     - 4.58%
     - 1.023, 0.44%
     -

Each run's CPU holds 1372 s of the two hold runs. The step of a single run is its first
phase error, the static phase error of the charge table (5.9 ps) plus the step less about
1.5 ps of edge placement.

The start-up transient is gone. The even part of each pair, which held -7 ps at 30 ns and
+27 ps at 205 ns in the older runs, now rises from 4.4 ps to about 8.8 ps within 200 ns
and stays there, against the model's 6.0 ps. What is left between a single run and the
model is that static phase error, 2.8 ps higher on the transistors than the charge table
gives. It is 14% of a 20 ps step and under 1% of a 0.5 ns step, so the single ±20 ps
runs read 16 and 26% on the curve while the ±0.5 ns runs read 1.9 and 2.0%. With the
model's gain scaled by one factor, the odd parts fit within 0.9% of the step at a scale
of 1.00 and 1.02.

.. figure:: lock_full_typical.png

   The -0.5 ns run of ``make lock-full`` at typical against the model, with vctrl over
   the whole run, hold included.

Open-loop check in the lock bench
---------------------------------

The lock bench runs the pump, filter, extracted QVCO core and divider open at every
corner. The detector compares the reference with a feedback source of its own, placed
1 ns late for two reference cycles (and 1 ns early in a second run) and then on time,
so the pump delivers charges of the charge table that the model uses. The loop is held
at the model's preset until 2.5 ns after the first reference edge and run for 55 ns after
release. The odd part of the two runs' divided edges is compared with the model's
(``qpll/openloop.py``), which drives the netlist's filter with the charge table and turns
vctrl into divided phase through the tuning curve and the divider's delay. The QVCO's own
start-up drift is common to both runs and drops out.

The same two runs give the lock bench's other checks: 32 VCO cycles in every feedback
period, C1 moving with the sign of the detector's offset and the divided edges moving
the other way, and the supply power at the end of the runs (the mean of the two). They
replace the first-edge run and the two ten-cycle runs of the whole loop that the bench
ran before.

The figures below come from ``signoff sim signoff/qpll.toml lock --corner CORNER`` on the
working tree of this change (on commit 91c8aab, with the loop benches that commit 78abf7a
carries), run one corner after another.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - divided phase, largest difference as a share of the phase moved (row 7.5%)
     - 4.72%
     - 8.02% (missed)
     - 4.94%
   * - difference at the last edge, as a share of the phase moved
     - 2.38%
     - 5.35%
     - 0.01%
   * - phase moved at 55 ns, transistors and model
     - 77.0 and 78.9 ps
     - 84.2 and 79.9 ps
     - 75.6 and 75.6 ps
   * - mean of the two runs against the model's edges, largest difference
     - 8.4 ps
     - 4.0 ps
     - 5.7 ps
   * - VCO cycles in every feedback period
     - 32
     - 32
     - 32
   * - C1's move, feedback late and early
     - +1.85 and -1.94 mV
     - +1.61 and -1.43 mV
     - +2.62 and -2.74 mV
   * - supply power
     - 20.38 mW
     - 15.87 mW
     - 25.64 mW
   * - CPU of the two runs
     - 803 s
     - 807 s
     - 872 s

The transistors' divided edges move less than the model's over the first 20 ns after the
pulses at every corner, because the QVCO's gain recovers over tens of nanoseconds after a
step of vctrl (see the design failures). At slow the transistors then run ahead of the
model, and the row is missed.

Back to back at typical under the same load, the lock bench took 1494.2 CPU s with the
three whole-loop runs (847 s of them) and 1427.1 s with the open-loop runs (803 s).
