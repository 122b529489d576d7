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

Detector and pump gain 3 to 6 times Icp near lock (open)
   Through the real detector the pump delivers 644, 896 and 485 µA of charge a second of
   phase offset at typical, slow and fast, against 150 µA (spur bench with the QVCO
   unloaded, later 624, 856 and 507 µA with its loop loads). The detector's UP minus DN
   width grows 1.75 to 2.2 ps a ps of offset. Its NOR resets faster when one input is
   already low, and its output inverters shorten the shorter pulse more than the
   longer. The first cut is attempt 1. The row stays pending.

   Attempt 2 traced the excess to the chains after the flops. The flops and the NOR pass
   a 20 ps offset as 20.1 ps of width, but every stage after them, in the detector and
   in the pump's drivers, stretches the longer pulse and shortens the shorter one,
   because its nodes settle in about 40 ps against pulses of 100 to 150 ps. Upsized
   chains brought the gain to 188, 173 and 203 µA at typical, slow and fast, but only with
   an in-phase overlap of 157 ps at typical and 195 ps at slow, over the 150 ps that the
   reset row allows. A NAND reset in place of the NOR halved the NOR's own 8 ps shift and
   gave 185, 160 and 205 µA with a 180 ps reset at slow. Every candidate that met the
   reset row had a gain of 280 µA or more. The detector and pump were left as they were.
   Two ways remain for attempt 3: smaller pump switches, so that two low-fanout stages
   drive them with fast edges, and a reset delay that is mostly the resistor's, so that
   it spreads far less than the 1.9 times it does now from fast to slow.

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
