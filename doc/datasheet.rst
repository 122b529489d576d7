mesa-quad: 6.4 GHz quadrature clock PLL
========================================

mesa-quad is a quadrature clock PLL for the forwarded-clock transmitter of a die-to-die
link on IHP SG13G2. It multiplies a 200 MHz reference by 32 and drives I and Q at
6.4 GHz, Q lagging I by 90°, into the lane drivers through CML buffers. It runs from
1.2 V (1.14 to 1.26 V) over -40 to 125 °C on sg13_lv devices. The IP is delivered as
transistor-level SPICE of the analog part (``pll_analog``), synthesisable SystemVerilog
of its control logic (``pll_ctrl``), real-number models of the analog blocks, and a drawn
QVCO core. A built-in self-test measures the phase spacing and the duty cycles of the
outputs on silicon.

Block diagram
-------------

::

   ref -> refbuf -+-> pfd -> cp -> lpf -> vctrl -> qvco (I, Q) -+-> cml_buf I -> i_p, i_n
                  |    ^                          ^ band[3:0]    +-> cml_buf Q -> q_p, q_n
                  |    +- div16_tspc (retimed) <- div2_cml <- I  +-> div2_cml replica <- Q
                  +-> div2_tspc -> clk_logic      fb -> div2_tspc -> clk_count

   i_p, i_n, q_p, q_n -> st_mux (exchanges) -> st_latch A, B -> st_hold -> st_i, st_q
   st_en, st_ring_set -> st_ring -> st_div (8 + st_ratio) -> st_clk

   pll_ctrl (clk_logic): start-up sequencer, band search, lock detector, registers
            (st_clk): self-test dither, exchange states and counters

The loop is an integer-N charge-pump PLL with a third-order passive filter. The QVCO is a
tail-less quadrature LC oscillator whose pMOS coupling pairs carry a phase lag that leaves
only the Q-lagging mode stable, with a 4-bit switched MIM bank in each tank (code 0 is the
highest frequency). Two order latches report the sense of rotation and a window comparator
flags vctrl near the rails. The logic calibrates the band at start-up, watches lock, and
runs the self-test on request.

Pins
----

.. list-table:: pll_analog
   :header-rows: 1
   :widths: 24 10 66

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V, 1.14 to 1.26 V
   * - ref
     - in
     - 200 MHz CMOS reference
   * - i_p, i_n, q_p, q_n
     - out
     - 6.4 GHz CML clocks, Q lagging I by 90°, for 60 fF of load each
   * - band3 to band0
     - in
     - bank code from the logic, 0 is the highest frequency
   * - hold
     - in
     - high opens the loop: pump off, filter held at vmid
   * - clk_logic
     - out
     - reference divided by 2, 100 MHz, clocks pll_ctrl
   * - clk_count
     - out
     - feedback divided by 2, 100 MHz in lock
   * - vctrl
     - out
     - control voltage, for test only
   * - order_iq, order_qi
     - out
     - sense of rotation: 0 and 1 with Q lagging
   * - vwin_low, vwin_high
     - out
     - vctrl below 0.40 V, above vdd - 0.40 V
   * - st_en
     - in
     - high powers and runs the self-test ring and its divider
   * - st_swap_iq, st_swap_pn
     - in
     - exchange I with Q, and p with n, at the samplers
   * - st_ratio2 to st_ratio0
     - in
     - ring divider ratio less 8
   * - st_ring_set1, st_ring_set0
     - in
     - ring setting, each step lengthens the ring's period by about 3.5%
   * - st_clk
     - out
     - sample clock, at most 125 MHz
   * - st_i, st_q
     - out
     - sampler outputs

.. list-table:: pll_ctrl
   :header-rows: 1
   :widths: 24 10 66

   * - Pin
     - Direction
     - Description
   * - clk_logic, clk_count, st_clk
     - in
     - the three clocks, asynchronous to each other
   * - rst_n
     - in
     - asynchronous reset, low active, released synchronously in each domain
   * - addr[7:0], wdata[15:0], write
     - in
     - register bus, synchronous to clk_logic
   * - rdata[15:0]
     - out
     - read data, registered, one cycle after its address
   * - order_iq, order_qi, vwin_low, vwin_high
     - in
     - analog flags, synchronised inside
   * - st_i, st_q
     - in
     - sampler outputs, captured on st_clk
   * - band[3:0], hold
     - out
     - to pll_analog
   * - lock, cal_fail, lost
     - out
     - status, also in the status register; lock falls and lost rises within 125 ns of the
       reference's last edge when the reference stops
   * - st_en, st_swap_iq, st_swap_pn, st_ring_set[1:0], st_ratio[2:0]
     - out
     - to pll_analog's self-test pins

Operation
---------

Start-up and calibration
   After reset the logic holds the loop open (hold high) and waits bias_wait cycles for
   the bias, then hold_wait cycles (20 µs) so that vctrl settles at vmid. The band search
   presets each bank bit from the MSB down, waits 32 cycles, counts clk_count over 256
   logic cycles and keeps the bit when the count is above 256. It then counts the chosen
   code and its neighbour over 1024 cycles each and keeps the one nearer to 1024. If the
   final count is further from 1024 than the pump can pull (reach, 9 counts), cal_fail
   is set with its cause in the status register.

Lock
   With the band chosen the logic releases hold and counts back-to-back 256-cycle windows,
   summing their errors without clearing. Lock is asserted once the sum has stayed within
   ±1 for 16 windows in a row with order_iq low and order_qi high. With the default
   waits the logic, run on the models, reports lock about 98.8 µs after reset at every
   corner (the model bench's cold start).

Loss of lock and band stepping
   The sum leaving ±2, a single window off by more than 2, or a wrong sense of rotation
   sets the sticky lost flag and restarts the search (three times in a row at most, then
   cal_fail). While locked, a vwin flag held for a whole window moves the band one step
   towards the centre and lets the loop settle again, which covers the QVCO's drift over
   temperature.

Loss of the reference
   A watchdog clocked from the QVCO's feedback takes lock low and lost high when the
   reference stops: 91 ns after its last edge in the logic bench of the CI run above,
   and within 122 ns by design. When the reference comes back the logic treats it as a loss of lock: it sets
   the sticky lost flag and restarts the search (or relocks in place with restart_enable
   off), and a search that the stop interrupted starts again from the settling wait.

Self-test
   Write 1 to st_control (10h) and poll st_status (11h) until busy clears. A measurement
   is four runs of 2^16 samples, one at each of the ring's four settings (st_ring_set),
   each setting 3 to 4.3% slower than the one before, and takes about 3.7 ms at typical
   (four runs of 2^16 samples at the ring bench's four frequencies, 0.854 to 0.768 GHz).
   done then means st_i_high to st_time hold the new results, and timeout means that the
   ring or its divider did not run. st_phase (18h) is the median over the four runs of the
   spacing of Q's rising edge after I's, less 90°, in units of 360/65536°, and st_duty_i
   and st_duty_q (16h, 17h) are the median duty errors in units of 1/65536 of a cycle.
   Each run's readings are corrected for the samplers' magnification, which the logic
   reads from the run's length in a table (st_gain, 1Eh). A run whose length lies outside
   the table, or runs whose magnifications spread by more than st_gain_agree (1Fh), flag
   the reading. phase_pass and duty_pass compare them with st_phase_limit and st_duty_limit (4.0° and
   2.0% after reset).

   The runs at four settings protect the reading from a ring that the VCO pulls onto a
   whole or simple fractional number of its cycles, where every sample falls on a few
   phases. A pulled run reads far off, and the median of the other three stands. When no
   three runs agree within st_phase_agree or st_duty_agree (1.5° and 0.8% after reset),
   untrusted is set, neither pass flag is set, and you should not use the figures. Run
   the self-test with the loop locked; the ring is off and draws only leakage otherwise.

Registers
---------

The bus is synchronous to clk_logic, and a read appears on rdata one cycle after its address.

.. list-table:: Registers, on the bus of pll_ctrl (clk_logic)
   :header-rows: 1
   :widths: 8 14 26 8 44

   * - Address
     - Register
     - Bits
     - Reset
     - Meaning
   * - 00h
     - control
     - 0 enable, 1 restart_enable, 2 step_enable, 8 start
     - 1, 1, 1, 0
     - start is write-only. It restarts from the bias wait and clears cal_fail, the restart count and the sticky flags
   * - 01h
     - status
     - 0 lock, 1 cal_fail, 2 lost, 3 order_fault, 4 band_stepped, 5 hold, 7:6 restarts, 10:8 fail cause, 14:12 state
     - 0
     - bits 2 to 4 are sticky and cleared by writing 1. Fail cause: 1 pump's reach, 2 window time-out, 3 restarts used up, 4 lock time-out with restarts off
   * - 02h
     - band
     - 3:0 band now, 7:4 code of the last search
     - 8, 8
     - 
   * - 03h
     - last_count
     - 15:0
     - 0
     - count of the latest window
   * - 04h
     - error_sum
     - 15:0, signed
     - 0
     - running sum of count errors
   * - 05h
     - bias_wait
     - 15:0
     - 200
     - logic cycles (2 µs)
   * - 06h
     - hold_wait
     - 15:0
     - 2000
     - logic cycles (20 µs, five time constants of the hold path at slow)
   * - 07h
     - lock_timeout
     - 7:0
     - 32
     - windows of 256 cycles, 0 turns it off
   * - 08h
     - reach
     - 7:0
     - 9
     - largest error allowed on a 1024-cycle count
   * - 10h
     - st_control
     - 0 start
     - 0
     - write-only. Starts a self-test measurement of four runs, ignored while one is busy
   * - 11h
     - st_status
     - 0 busy, 1 done, 2 phase_pass, 3 duty_pass, 4 timeout, 5 untrusted
     - 0
     - start clears bits 1 to 5. untrusted means that no three of the four runs agree
       within st_phase_agree or st_duty_agree, and then neither pass flag is set
   * - 12h
     - st_i_high
     - 15:0
     - 0
     - samples of the last run (ring setting 3) with I high, of 65536 (FFFFh for all of them)
   * - 13h
     - st_q_high
     - 15:0
     - 0
     - samples with Q high
   * - 14h
     - st_differ
     - 15:0
     - 0
     - samples with I differing from Q
   * - 15h
     - st_i_only
     - 15:0
     - 0
     - samples with I high and Q low
   * - 16h
     - st_duty_i
     - 15:0, signed
     - 0
     - duty error of I, the median over the four runs of (I high - 32768) times the run's
       magnification, in 1/65536 of a cycle (0.0015%)
   * - 17h
     - st_duty_q
     - 15:0, signed
     - 0
     - duty error of Q, the same from Q high
   * - 18h
     - st_phase
     - 15:0, signed
     - 0
     - spacing of Q's rising edge after I's less 90 degrees, the median of I high with Q
       low - 16384 less half the run's duty difference times 1 less its magnification, in
       360/65536 degrees (0.0055 degrees)
   * - 19h
     - st_time
     - 15:0
     - 0
     - length of the first run (ring setting 0) in units of 4 logic cycles (40 ns), from its
       start to the counts' hand-over
   * - 1Ah
     - st_phase_limit
     - 15:0
     - 728
     - phase_pass is set when the magnitude of st_phase is at most this (728 is 4.0 degrees)
   * - 1Bh
     - st_duty_limit
     - 15:0
     - 1311
     - duty_pass is set when both duty errors are at most this (1311 is 2.0%)
   * - 1Ch
     - st_phase_agree
     - 15:0
     - 273
     - the phase reading is trusted when three of the four runs lie within this (273 is 1.5
       degrees)
   * - 1Dh
     - st_duty_agree
     - 15:0
     - 524
     - each duty reading is trusted when three of the four runs lie within this (524 is 0.8%)
   * - 1Eh
     - st_gain
     - 11:0, 15 flag
     - 0
     - read-only. The magnification of the first run in 1/2048. Bit 15 is set when a run's
       length lay outside the table or the four runs' magnifications spread by more than
       st_gain_agree
   * - 1Fh
     - st_gain_agree
     - 11:0
     - 115
     - largest spread of the four runs' magnifications, in 1/2048 (115 is the table's largest
       step)

Electrical characteristics
--------------------------

The figures below come from the CI run on a clean clone of commit 686889a on 2026-12-23
(``.ci/run``, which runs ``signoff run`` on each configuration in ``signoff/``), at the
specification's corners: typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives
wcs) and fast (ff, 1.26 V, -40 °C, passives bcs). The source column says what each figure
was simulated on. "Extracted core" means the drawn QVCO core's extracted netlist with
every other block as its schematic; "model" means the loop model or the self-test model
fitted to transistor benches that CI ran at the same corner. The tables are written by
``doc/datasheet_tables.py`` from that run. Every build since commit ca1bb96 simulates
the same extracted netlist of the core, and the self-test, magnification and logic
figures of this run equal those recorded for the clean-clone run of e0d95a9, which
added the magnification correction.

.. include:: datasheet_figures.rst

The specification's power row (at most 32 mW at typical with the self-test idle) is the
sum in lock of the loop's transistors, the stopped self-test and the routed logic with the
activity of its own gate-level run into lock: 20.40 mW (lock bench) and 1.92 mW (flow
bench), 22.3 mW at typical. OpenSTA's estimate with every input of the routed logic
toggling once in ten cycles gives 14.83 mW, or 35.2 mW with the loop. It carries that
activity through registers whose clocks are gated in lock and through the magnification
table's product, so it is an upper estimate and not the row's figure. It exceeds the
10.1 mW that the project budgets for the logic (logic_power, on the pending list). A
running self-test adds the ring and its divider and the logic's st_clk domain.

The logic's slack is judged on the routed design with one corner's library at a time and a
5% derate on cells and nets, against clk_logic at 10 ns, clk_count at 8.6 ns and st_clk at
8.0 ns, which are asynchronous to each other. The flow's own ``make lvs`` fails as
installed and is not run. The constraints are in ``flow/pll_ctrl.sdc``.

Integration
-----------

Supply
   One 1.2 V supply, 1.14 to 1.26 V. The loop draws about 17 mA at typical. Keep the
   ring's supply quiet while the self-test runs, because its jitter sets how evenly the
   samples spread.

Outputs
   Each of i_p, i_n, q_p and q_n is specified into 60 fF. The self-test's exchange
   switches and sense stages add 14.7 fF to each inside pll_analog, the same on all four
   in every exchange state; every bench that measures the outputs carries them.

Reference
   200 MHz CMOS from vss to vdd. The benches drive it through 100 Ω with 100 ps edges.

Logic
   pll_ctrl needs clk_logic and clk_count from pll_analog and st_clk for the self-test.
   Hold the register bus to clk_logic. The flow placed it at 22% utilisation, so that
   detailed routing stays short; it can be placed far denser.

Drawn core
   The QVCO core is drawn (``layout/qvco_core.tcl``) and 148 by 175 µm. The coils are a
   pi model of 1.98 nH, Q 10 at 6.4 GHz, and are not drawn. Every other block is a
   schematic.

Self-test
   Run it with the loop locked. The phase reading is within 1.5° over injected errors
   of ±8° at the three corners (model, 1.21, 1.46 and 1.16° at typical, slow and fast),
   and 1.77° at one crossing of the specification's ranges (ff, 1.2 V, 27 °C with MIM
   at wcs). The duty reading is not held to its 0.8%. The logic undoes the samplers'
   magnification with a table read at each run's length, which lies within 0.04% of the
   magnification measured at the three corners but is off by -27.6 to +10.7% at the
   crossings. The crossings' figures come from ``make crossings`` on the working tree
   before commit e0d95a9, with the same table and benches. With those table errors
   carried to the corners, or with a
   ring setting held by the VCO, the duty reading is off by up to 0.95, 1.70 and 0.90%,
   and a duty error of ±3% moves the phase reading by up to 2.17, 3.77 and 2.41°. Treat
   the duty readings, and phase readings taken with a duty error present, as indications
   only. A run whose ring the VCO holds on a whole number of its cycles reads wrongly,
   and the median of the four runs leaves it out (see ``doc/design_review.rst``).

Plots
-----

.. figure:: tuning_curves.png

   Tuning curves of the 16 bands at typical (model bench of the CI run on a clean clone
   of ba3f5fb, before the reference watchdog; no analog block has changed since).

.. figure:: lock_transient.png

   Lock transient of the split run at typical (lock bench of the CI run on a clean
   clone of ba3f5fb): phase error at each reference edge, transistors against the model.

.. figure:: phase_noise.png

   Phase noise by source at slow (the model bench's jitter estimate in the CI run on a
   clean clone of ba3f5fb).

.. figure:: layout.png

   The drawn QVCO core (``make layout-png``; the drawing is unchanged since the third
   release).

Open items
----------

The rows that are not met are on the pending list (``signoff/pending``), which CI prints:

- the detector and pump's gain near lock, two rows out of reach after three recorded
  attempts
- the self-test's duty reading and its phase reading under a duty error, with the
  samplers' window and the spacing that the exchange states leave
- the logic's power at 0.1 activity, 14.83 mW against the project's 10.1 mW
- cases at the crossings of the specification's ranges: the detector's gain at three of
  them, the magnification table and the self-test's readings, the sampler array at
  slow_cold and a pulled ring at fast_hot
- the whole transistor loop's agreement with the model
- CI's CPU time. The run above, with nothing else on the machine, took 23.4 minutes on
  8 cores and 135.0 CPU minutes of benches, against the 100 CPU minutes that the project
  sets.
