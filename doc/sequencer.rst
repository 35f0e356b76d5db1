Wake-up sequencer bench
=======================

``rtl/wake_seq.sv`` is checked by one command bench, ``seq_bench`` (``python3 -m tb.seq_bench``),
which gives the figures of the rows sequencer_bench (``failures``) and sequencer_reset
(``unknown_outputs``). Its timing in cycles is the table in the README. The bench has two parts: a
cosimulation of the sequencer around the channel's Verilog-A model in ngspice, and a reset test in
Icarus Verilog. ``make rtl`` builds both from source, and ``make model`` builds the model.

Cosimulation
------------

``tb/wake_seq_bench.sv`` holds the sequencer and its scoreboard, ``tb/wake_seq_checker.sv``. It is
built for d_cosim by ngspice's ``vlnggen`` script into ``build/wake_seq_bench.so``. Because vlnggen
reorders the ports of the top module, the top has one input vector (CLK, RESET_N, EN_REQ,
HOLD_CYCLES[3:0] and the bench's own FINISH) and one output vector (EN, HOLD, DRIVE, READY).

The deck ``benches/seq_bench.sp`` places the model ``wake_tia`` at its default parameters, which are
typical-corner values, in the photodiode and load fixture of the wake bench
(``benches/fixture_channel.spice``) with 20 µA of photocurrent and a 1.8 V supply. Every pin passes
through XSPICE bridges with 2 ns edges and 1 kΩ of series resistance, as in the wake bench. The
script writes the stimulus into ``stimulus.spice`` beside the deck. Every input changes 5 ns after a
clock edge, except RESET_N, which changes 40 ns after one. The reference current follows EN_REQ.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Stimulus
   * - Power-up
     - RESET_N low for the first 0.2 µs.
   * - Hold counts
     - One wake for every count from 0 to 15, each 48 cycles long and followed by 16 cycles asleep.
   * - Count pins moved
     - A wake with a count of 12 whose count pins change to 2 two cycles after EN rises. The count
       taken on the wake's first edge must stand.
   * - Request dropped
     - A count of 8, with EN_REQ low at the edges 4 and 5 cycles after EN rises and then high
       again. The sequencer must start a new wake with the whole hold.
   * - Reset in the hold
     - A count of 8, with RESET_N low for one cycle from 40 ns after the edge 3 cycles after EN
       rises. EN_REQ stays high, so a new wake starts on the first edge after the release.
   * - Reset before READY
     - The same with RESET_N low for two cycles from 40 ns after the edge 10 cycles after EN rises,
       once HOLD has fallen.

The run is 158 µs long and takes about 3 s.

Checks
------

Each check that fails adds one to ``failures``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Checks
   * - Scoreboard
     - A reference model of the timing, written apart from the RTL, gives the expected EN, HOLD,
       DRIVE and READY after every edge. On each clock edge the scoreboard compares all four
       outputs with it, and at each change of HOLD, DRIVE and READY it checks the cycle (the length
       of HOLD, the rise of DRIVE and of READY, and READY at least 7 cycles after HOLD fell).
   * - Pins
     - ``measure/sequencer.py`` finds each edge of EN, HOLD, DRIVE and READY at vdd/2 on the channel's
       pins. Every edge must come within 20 ns after the clock edge or the reset that the plan
       gives it, and no other edge may occur after the power-up reset. The pins must rest at their
       reset levels at 0.2 µs.
   * - OUT held
     - Wherever EN and HOLD are both above 90% of vdd, OUT must lie within 20 mV of the board's
       mid-rail (5% of the 0.4 V step).
   * - OUT settled
     - When READY rises, OUT must lie within 1% of the step from its final value. The final value is
       the mean of OUT over the last microsecond of the wake, and the step is taken from the mean of
       VCM there.

The scoreboard sees the sequencer's outputs inside the cosimulation, so it cannot see the bridges or
the order of bits in the cosimulated vectors. The pin checks can. The 20 ns window also shows that
reset acts asynchronously, because the next clock edge comes 85 ns after RESET_N falls.

HOLD and DRIVE change on the same edge for counts of 1 to 4. The model's logic inputs switch over
about 0.1 V, so DRIVE starts to turn the output stage on while HOLD is still just above vdd/2, and
OUT then moves toward VCM within a nanosecond. The 90% level keeps that edge out of the hold check.

The bench stops with an error, and gives no figures, if ngspice fails, the run ends early, the
scoreboard prints no summary, a hold count from 0 to 15 never reaches READY, the scoreboard saw fewer
dropped requests or resets than were sent, OUT still drifts by more than 0.1% of the step per
microsecond at the end of a wake, or a built file is missing or older than its sources.

Reset test
----------

``tb/wake_seq_reset.sv`` runs the sequencer alone in Icarus (``iverilog -g2012``, built into
``build/wake_seq_reset.vvp``). Every input is unknown until RESET_N falls with no clock running.
The outputs are sampled 1 ns later, then twice in each cycle through two cycles of reset with
unknown inputs, the release, and a wake with every count from 0 to 15. ``unknown_outputs`` is the
number of outputs that were X or Z in any sample. Verilator has two states, so this test is the
only one that can see an unknown.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``failures``
     - Sum of the scoreboard, pin and OUT failures
   * - ``unknown_outputs``
     - Outputs that were unknown in the reset test
   * - ``checks``
     - Every check made, with the reset test's samples
   * - ``scoreboard_checks``, ``scoreboard_failures``
     - Comparisons and cycle checks of the scoreboard
   * - ``pin_checks``, ``pin_failures``
     - Pin edges and reset levels
   * - ``analog_checks``, ``analog_failures``
     - Hold and settling checks of OUT
   * - ``reset_samples``
     - Samples of the four outputs in the reset test
   * - ``hold_offset_mv``
     - Largest distance of OUT from the board's mid-rail while EN and HOLD are high
   * - ``ready_error_pct``
     - Largest distance of OUT from its final value at READY, in percent of the step

Results
-------

The seq_bench run of ``signoff run signoff/wake.toml``, on the current RTL and model:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - unknown_outputs
     - 0
   * - checks
     - 6453 (5394 scoreboard, 174 pin, 42 OUT, 843 reset samples)
   * - hold_offset_mv
     - 14.1
   * - ready_error_pct
     - 0.021

The largest hold offset comes from the wake that restarts after the reset before READY. The reset
turns DRIVE off while OUT is 0.4 V above mid-rail, and the load's 10 kΩ and 10 pF have not returned
it fully when the new wake begins about 0.34 µs later. Every other wake stays within 10.6 mV.

The model runs at its typical parameters only, so this bench shows the logic and its timing
against the channel, and the transistor benches (wake, pulse) show the settling at every corner.

Planted fault
-------------

``tests/faults/wake_counter_from_one.patch`` starts the sequencer's cycle counter at one on the
edge that raises EN. HOLD then ends a cycle early for every count above one, and READY rises a
cycle early for every count. Its ``[[fault]]`` entry rebuilds the RTL with ``make -B rtl`` and
expects the row sequencer_bench to fail. ``signoff run signoff/wake.toml --only faults`` caught it
with 244 failures (116 from the scoreboard, 116 from the pins and 12 from OUT).
