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
     - The gain stage turns the shunt off within 20 ns; clamp counted in the droop budget.
     - ``rail`` min_v; ``tag`` rail_settled_min at fast_hot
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
     - The core netlist carries the tank's wiring resistance, counted in squares.
     - ``tag`` and ``mod`` (the core netlist)
   * - The first frame after reset ignored the address and rate pins.
     - Serious
     - Reset leaves the counter in slot 6, so the first edge enters slot 7 and registers the pins.
       The words testbench reads the first frame and counts a wrong rate as an error.
     - ``words`` at each word and rate
