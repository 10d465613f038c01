Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later by a
second reading of the plan against the specification. Each row below is a case that was worked
through by hand and shown to fail the plan as it then stood, with the fix and the run that covers it.
Where a case is not closed yet, the row says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The carrier run stopped at 10.5 us, before D0 of a late or 600 kHz frame.
     - Serious
     - The run stops half a slot into the stop bit, with a 22 us ceiling.
     - ``tag`` (word_carrier at every corner); bit reader test ``late-600k``
   * - With the MIM 11.5% high, regular-threshold rectifier devices reached 0.9 V only after 3.2 us.
     - Serious
     - Low-threshold devices in both stages, upper NMOS in deep n-well, 150 pF store, rectifier
       capacitance counted in the tank.
     - ``tag`` rail_settled_min at slow_cold; rail at 2 us printed by ``tag``
   * - A 1.35 V onset left no room for the rail at +10 dBm, slow_cold.
     - Serious
     - Onset moved to 1.3 V, gain stage on the shunt gate, shunt sized for 3.1 mA.
     - ``rail`` rail_peak_10dbm at every corner
   * - The shunt gate could not follow a dead-rail start at +10 dBm, so the rail overshot to 1.9 V.
     - Serious
     - Rail-to-gate capacitor and a gain stage that drives the gate both ways.
     - ``rail`` rail_peak_10dbm from a dead rail
   * - After each switch-on edge the shunt stayed on and drained the store.
     - Serious
     - A gain stage that drives the shunt gate both ways, and the clamp counted in the droop
       budget. The aim was a turn-off within 20 ns. Measured, the clamp took 46 ns at tt and
       133 ns at slow_cold, and the wider Miller capacitor that keeps its margin on the
       rectifier's store slowed it by about a third (design failures document, Clamp), so this
       case is still open.
     - ``rail`` min_v; ``tag`` rail_settled_min at fast_hot; open in ``signoff/pending``
       (``clamp_turn_off``)
   * - The bias line took 3 us to charge from 100 nA.
     - Serious
     - Start-up boost that switches itself off once the bias settles.
     - ``startup`` bias_startup at both ramps
   * - CI time did not close with whole-tag carrier runs in several benches.
     - Serious
     - Only the carrier run (and later the model's reference) simulates the whole tag at 1 GHz.
     - Wall time of the CI run, recorded in the README
   * - Detuning loss was given as 28 to 36%.
     - Minor
     - Corrected to 35 to 37% (A of 0.68 and 0.70 V).
     - ``mod`` and ``tag`` at slow_cold and fast_hot
   * - Clamp currents were overstated.
     - Minor
     - 0.73 mA at +3 dBm and 3.1 mA at +10 dBm.
     - ``clamp`` phase margin over that range
   * - The tank's common-mode level was undefined.
     - Minor
     - Tied to vss by the first rectifier stage.
     - ``mod`` at every corner
   * - Pins could change mid-frame and mix two words or rates.
     - Minor
     - A1, A2 and slow registered once a frame; reset release synchronised to the clock.
     - Logic testbench (not built yet)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the switch on at slow_cold, the cross-coupled rectifier conducts backwards at each
       tank peak and drains the store into the tank.
     - Serious
     - A PMOS between the rectifier and the store, turned off by mod. At slow_cold the late droop
       fell from 40 mV/us to 9.4 mV/us, which is the load alone.
     - ``rail`` min_v; ``tag`` rail_settled_min
   * - At fast_hot the rate was checked at 1.6 V while the tag runs near 1.0 V, and the bit reader
       adapted to any rate.
     - Serious
     - The bit reader counts a rate more than 40% off nominal as an error, so the carrier run fails
       on it. A rate row at the carrier run's own rail is still open (``rate_at_carrier_rail`` in
       ``signoff/pending``).
     - ``tag`` and ``words`` bit_errors; bit reader tests ``half-rate`` and ``gate-word3-fast-nominal``
   * - C-only extraction hides the metal resistance in the tank current path, which lowers Q.
     - Serious
     - The drawn core has its tank wiring as the kit's metal resistors, which the
       capacitance-only extraction keeps, and the tag's testbenches simulate that extraction.
     - ``tag``, ``rail`` and ``mod`` on the extracted core; ``mod`` of ``signoff/core.toml``
   * - The first frame after reset ignored the address and rate pins.
     - Serious
     - Reset leaves the counter in slot 6, so the first edge enters slot 7 and registers the pins.
       The words testbench reads the first frame and counts a wrong rate as an error.
     - ``words`` at each word and rate

Review of the first landing
---------------------------

The first landing was read again in full, with the words bench rerun with more nodes saved and
under other integration settings, the POR and the isolation device run alone, and a short window of
the carrier run timed.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Word 1 at 1 MHz, tt, read with 6 errors: at a clock edge the rate flip-flop took a 1 with
       both multiplexer inputs at 0, because the default truncation-error control with a 2 ns
       maximum step let the cell's latch settle on the wrong side.
     - Serious
     - Benches with standard cells and a nanosecond step (words, power, por) run with
       ``trtol=1``. Word 1 at 1 MHz with a 0.5 ns maximum step reads the same bits at 911.0 kHz
       against 911.5 kHz, with every edge within 1.5 ns once the start is aligned. The carrier
       run keeps its 100 ps step, which the time-step study covers.
     - ``words`` at all four words and both rates (words_typical)
   * - The ring stalls in a symmetric state under ``method=gear``.
     - Serious
     - Stage 1 has a ramp capacitor about 28% smaller than the others, so from rest it trips
       first. The startup testbench starts the ring from a dead rail (``uic``) under trap and
       under gear and reports the worse. Schematic runs give 0.81, 0.41 and 0.59 us at the 0.5 us
       ramp (tt, slow_cold, fast_hot), within 4 ns between the two methods.
     - ``startup`` at every corner under both methods
   * - The carrier run, the rail bench and the startup bench failed their operating point at
       slow_cold, and so did 5 of 30 rate samples.
     - Serious
     - Benches that start from a dead rail skip the operating point (``uic``, sources ramped
       from 0). The kit's well diode of the rectifier aborts even then, so it is left out (see
       the design failures document, Rectifier). Every rate sample now has a figure. The carrier
       run at slow_cold then ran but stalled near 0.8 V: its 100 ps step warps the tank about 3.3%
       low (design failures document, Carrier run). At 50 ps it reads the frame, but CI cannot
       yet afford that step (``timestep`` and ``cpu_budget`` in ``signoff/pending``).
     - Every row at slow_cold; ``rate`` with 30 samples
   * - On a 5 us or 50 us ramp, or a dip to 0.3 V, the POR gives no reset.
     - Serious
     - The delay is fed only above a rail of about 0.68 V (a level detector that draws nothing
       once released), and a peak-hold dip detector empties it and pulls rst_n low when the rail
       falls. Schematic runs give a release at a 0.70 to 1.60 V rail over the three ramps and
       corners, and a second release after the dip.
     - ``por`` at 0.5, 5 and 50 us ramps (por_release, por_release_rail) and ``por_dip``
       (por_dip_release_rail), at every corner
   * - The clamp sits behind the store isolation device, so the rectifier output reaches about
       2.0 V at +10 dBm, above the 1.8 V rating.
     - Serious
     - Not fixed in this landing. Moving the clamp changes the architecture and needs its own
       review first.
     - Open, listed in ``signoff/pending`` (``rectifier_overvoltage``)
   * - The clamp turns on too late after the last switch-off edge, so the rail peaks at 1.661 V
       at +10 dBm, tt.
     - Serious
     - A kick path in parallel with the gain stage: while the rail rises fast, the charging current
       of a 0.4 pF hold node is copied twenty times into the shunt gate through a follower. The
       rail testbench peaks at 1.543, 1.542 and 1.291 V at +10 dBm (tt, slow_cold, fast_hot), the
       third recorded attempt (design failures document, Clamp).
     - ``rail`` rail_peak_10dbm at every corner
   * - The clamp sense's deep n-well has no net and no junction.
     - Serious
     - Both stack diodes sit in the common p-well, and the upper one is half as long to offset its
       body effect, so the sense has no isolated well at all.
     - ``rail`` at slow_cold, ``clamp`` at every corner
   * - The rate ratio spreads from 1.925 to 2.108 over 25 samples.
     - Serious
     - Each unit is two 0.6/20 devices in series, and the stage mirror diode is four stage
       sources, two by two, whose common offset was the largest share of the spread. The trim
       resistor centres the ratio at 2.001 at tt. The units and the line's reference later moved
       to lvt for the start-up at the slow crossings, and over the 30 samples the ratio then spans
       1.945 to 2.048 with a mean of 1.993 (design failures document, Oscillator).
     - ``rate`` rate_ratio, 30 samples
   * - A carrier run costs about 35 CPU minutes, almost all of it in the standard cells.
     - Serious
     - Not fixed. The carrier runs use KLU, and the rate testbench is about half as long. Timed
       windows show where the time goes: with the sequencer replaced by resistors the circuit has
       1105 equations instead of 4254 and the same 4.8 Newton iterations a point, and costs a sixth
       of the time, so the cells cost by their number, not by extra iterations. Device bypass saved
       14% but moved the lowest rail of the rail testbench by 26 mV, a looser ``reltol`` moved the
       rail by 10 mV and saved nothing, and a filtered logic supply saved 5%; none was kept
       (simulation-time document). With the extracted core's fingers merged, a whole CI run took
       126 CPU minutes, the three carrier runs 68 of them, still over the aim of 120.
     - CPU times in the simulation-time document; open in ``signoff/pending``
       (``cpu_budget``)
   * - A1 and A2 were decoded into four word-line flip-flops straight from the pins, so a pin edge
       in the setup window could strobe two word lines or none.
     - Moderate
     - A1, A2 and slow are registered on the edge into slot 7, and the word line is decoded from
       the registered pair during slot 7.
     - ``words`` at all four words; the logic testbench with pins moving at every slot is not
       built yet
   * - The power bench averaged a fixed 8 us, while a frame at 911 kHz lasts 8.78 us.
     - Minor
     - The bench averages over one measured frame, from a start bit to the next.
     - ``power`` (load_power)
   * - The clamp bench's rectifier stand-in is an ideal 150 pF.
     - Minor
     - The testbench now feeds the clamp through 1.6 kohm, the rectifier's output resistance near
       10 uA (from runs of the core alone), into the rectifier's own store of ten 100/20 MOS
       capacitors. The margin on that load is 47.3 deg at tt (design failures document, Clamp,
       Margin read with a sign error).
     - ``clamp`` (clamp_stability at every corner, and at the crossings outside CI)
   * - The rectifier leaves out the deep n-well to substrate diode.
     - Minor
     - Still left out: the kit's well diode models fail in ngspice (design failures document,
       Rectifier).
     - Open, listed in ``signoff/pending`` (``well_junctions``)
   * - The Verilog-to-SPICE converter is written by hand, where the flow's ``write_cdl`` does
       the job.
     - Minor
     - The converter is gone. ``make all`` writes the sequencer's netlist from ``write_cdl`` of
       the routed design, and a short step in ``flow/run.tcl`` puts its ports in the tag's order.
     - ``tests/flow.test``, and every testbench that holds the sequencer
   * - The first review's table said that the shunt turns off within 20 ns, while the failure
       record gives 39 ns at tt and 132 ns at slow_cold.
     - Minor
     - That row of the first review now gives the measured times.
     - This document

Review of the clamp's place
---------------------------

Moving the clamp ahead of the store isolation device changes the architecture, so a reviewer who had
no part in the change read it with the specification and the Clamp section of the brisk-coil
architecture before it was built. The change read was the whole clamp, sense and shunt, on the
rectifier output. The reviewer ran short decks of the rail testbench's circuit with that wiring
(switch on for 1 us at +3 and +10 dBm, slow_cold, fast_hot and tt) and the clamp's loop-gain method
on the new node.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After each switch-off edge at fast_hot and +3 dBm the kick path turns the shunt on while the
       rectifier output is still below the rail, so the store drains backwards through the
       isolation device. The rail dips from 1.092 to 0.962 V within 60 ns (16 mV with the present
       wiring).
     - Serious
     - The sense stays on the rail and only the shunt moves to the rectifier output, so the sense
       sees only the store's slow edges. Built and run: the rail stays at 1.045 V or more after the
       switch-off edge at fast_hot.
     - Short decks of the rail testbench; the repair is not in the design yet (below)
   * - The clamp testbench clamps an ideal 150 pF and prints 180 deg plus the phase without
       folding it, so a crossing at +169 deg would print 349 deg and pass.
     - Serious
     - Fold the phase into plus or minus 180 deg, and give the testbench the rectifier's output
       resistance, the isolation device and the kit's store. The fold and the load (output
       resistance and store) are now in the clamp testbench; the isolation device comes with the
       repair.
     - ``clamp`` at every corner
   * - The rectifier output carries 0.05 to 0.19 V of carrier ripple into the sense, and the
       clamp sinks up to 1.9 mA below its onset during a start at fast_hot and +10 dBm.
     - Moderate
     - Avoided by keeping the sense on the rail.
     - Short decks of the rail testbench
   * - With the clamp ahead of the isolation device every thin-oxide device stays under 1.8 V at
       +10 dBm, but the output's crest reaches 1.608 V after a switch-off edge at slow_cold.
     - Moderate
     - A figure for the highest rectifier output at +10 dBm, with an own row at 1.8 V.
     - ``rail`` out_peak_v (not in the design yet)
   * - The isolation device's source-to-well junction is forward biased by up to 1.08 V for about
       30 ns during a dead start at +10 dBm.
     - Moderate
     - The well is switched to the higher of the rectifier output and the rail by two small PMOS.
       Built: at most 0.47 V of forward bias at slow_cold.
     - ``rail`` well_forward_v, printed and judged by no row (not in the design yet)
   * - At +10 dBm the rectifier output jumps to 1.465 V within 2 ns of a switch-on edge.
     - Moderate
     - 1.8 pF on the rectifier output. Built.
     - ``rail`` out_peak_v (not in the design yet)
   * - After the change the rail rows still judge the rail, the clamp's stability must be judged
       on the new loop, and the power testbench's separation of the shunt current must still
       work.
     - Moderate
     - The power testbench measures the shunt between the rectifier output and the shunt drain.
       With the repair it reads 12.65 uW at tt against 2.2 uW, which is not explained yet.
     - ``power`` (not in the design yet)
   * - With the whole clamp on the rectifier output the sense's supply collapses while the switch
       is on.
     - Minor
     - Avoided by keeping the sense on the rail.
     - Short decks of the rail testbench

The repair keeps the rectifier output at 1.704, 1.573 and 1.465 V at +10 dBm (tt, slow_cold,
fast_hot) with the rail peak at 1.575, 1.504 and 1.324 V (schematic runs of the rail testbench).
The clamp's margin on that loop was read with the clamp testbench's old current ratio, which had a
sign error, so it is not known. The repair is not in the design because of the
unexplained power reading, so finding 16 stays open in ``signoff/pending``
(``rectifier_overvoltage``).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The clamp testbench's current-injection ratio had a sign error. Read right, the margin
       was 40.5 deg at tt.
     - Moderate
     - Ratio corrected and tested on a known loop, 45 currents, kick path biased, Miller
       capacitor 13.5 um.
     - ``clamp`` (clamp_stability); ``tests/loop.test``
   * - With typical devices at 0 C the rail peaked at 1.630 V at +10 dBm after a switch-off
       edge.
     - Serious
     - The kick path's hold diode carries about 50 nA, so it follows the droop and re-trips
       early: 1.555 V.
     - ``rail`` (rail_peak_10dbm_cold)
