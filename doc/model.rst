Tag model
=========

``model/tag_model.sv`` is a timed, real-number SystemVerilog model of the whole tag, written for the
implant chip's own simulations and for the records that are too long for transistors, such as the
rail against available power. The sequencer inside it is ``rtl/sequencer.sv`` itself, so the frame,
the word and the rate follow the same logic as the silicon.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``carrier_v``
     - in, real
     - open-circuit peak of the reader's matched source (288 ohm), in V. For an available power P it
       is sqrt(8 R P), 2.144 V at +3 dBm. A time-varying value is the carrier's envelope.
   * - ``a1``, ``a2``, ``slow``
     - in
     - the tag's pins, as on the transistors
   * - ``rail``
     - out, real
     - the rail, in V
   * - ``amplitude``
     - out, real
     - the differential tank amplitude (peak), in V, which is what the reader sees
   * - ``mod``
     - out
     - the backscattered bit. A 1 shorts the tank.
   * - ``rst_n``, ``clk``
     - out
     - the reset and the ring's clock, for observation

The parameters of one corner are read at time 0 from the file named by
``+brisk_coil_params=FILE``, one ``name value`` pair a line. The model stops with an error when a
parameter is missing or unknown. ``make model CORNER=tt`` writes such a file into the model
testbench's run folder (``params.txt``).

Equations
---------

The model steps every 50 ps. The tank is quasi-static at the carrier, with its envelope settling
at the loaded time constant:

* amplitude toward ``carrier_v / sqrt((1 + R G)^2 + B^2)``, with R = 288 ohm and the time constant
  2 C / (G + 1/R), C = 11.71 pF (2 nH at 1.04 GHz)
* conductance ``G = tank_g0 + tank_k * I_rect / A``, plus ``switch_g * (rail - switch_v)`` while
  mod is high
* normalised susceptance ``B = tank_b0 + tank_b1 * A + tank_b2 * rail``, the detuning by the MIM
  corner and by the capacitance that the rectifier's devices add while they conduct

The rectifier's output current ``I_rect(A, rail)`` is a cubic surface in amplitude and rail,
fitted inside the box of the block runs. Outside that box it is held at the box's edge, and below
the smallest fitted amplitude it is scaled down with the amplitude. It is zero while mod is
high, because the isolation device cuts the rectifier off from the store, and its reverse current
is left out. The store then integrates

* ``C_store(rail) d rail/dt = I_rect - I_clamp(rail) - I_load(rail)``
* ``C_store`` rises from ``store_low`` to ``store_high`` about ``store_vmid`` (the MOS store
  inverting)
* ``I_clamp`` is the shunt alone: an exponential idle current below the onset ``clamp_von``, a
  ramp over ``clamp_width`` to ``clamp_ion``, then a line of slope ``clamp_gon``
* ``I_load = load_i0 + load_g * rail``, the tag's own load with the clamp's sense part

The reset is released once the rail has stayed above ``por_trip`` for ``por_delay``, and it is
asserted again as soon as the rail falls under the trip. The ring runs at
``fast_slope * (rail - fast_v0)``, or at ``slow_slope * (rail - slow_v0)`` once the sequencer has
registered the slow pin. The ROM answers the strobed word line at once.

Fits
----

The model testbench (``scripts/model_bench.tcl``, the command bench ``model``) simulates each block
through the corner's header and netlists that signoff gives it, in folders of its own under the run
folder, and fits the parameters there. Nothing is cached between runs.

.. list-table::
   :header-rows: 1

   * - Block run
     - Deck
     - Parameters
   * - core (extracted) at -6, 0, +3, +6 and +10 dBm, rail held at seven levels with the switch
       off and two with it on, 200 ns each, 25 ps step
     - ``model/core_fit.spice``
     - ``rect_*``, ``tank_*``, ``switch_*``
   * - the shunt's drain current on a swept rail, driven by its sense part
     - ``model/clamp_fit.spice``
     - ``clamp_*``
   * - store charged by 50 uA
     - ``model/store_fit.spice``
     - ``store_*``
   * - ring at rails of 0.9, 1.2 and 1.5 V, both settings
     - ``model/osc_fit.spice``
     - ``fast_*``, ``slow_*``
   * - reset on ramps of 0.5 and 10 us to 1.2 V
     - ``model/por_fit.spice``
     - ``por_*``
   * - the tag's top level (``tag_body``) from held rails of 0.9 and 1.5 V, word 00 at 1 MHz, mean
       supply current from 3 to 6 us
     - ``model/load_fit.spice``
     - ``load_*``

The tank is fitted on the amplitude, with the measured rectifier current as its input, so that an
error of the tank and one of the rectifier do not add up at the rail.

Agreement with the transistors
------------------------------

The testbench then runs the model in Icarus from a dead rail at +3 dBm, word 00 at 1 MHz, for
5 us, and writes the edges of its ``mod``. Its transistor reference is the rail testbench's body
(the extracted core, the clamp, the reset, the ring and the logic's loads) at +3 dBm for 5 us at a
25 ps step, the step of the core's fits, with its switch driven in the model's own pattern. The
reference stands the logic in with the rail testbench's loads rather than the sequencer's cells,
because 5 us of the cells at a 25 ps step would cost more than a whole carrier run (worked from the
carrier run's time a point). The settled rail is the mean from 4 to
5 us on both, and ``rail_error_mv`` is their difference.

.. list-table:: Settled rail at +3 dBm, mean from 4 to 5 us (CI run of commit 4e2150d)
   :header-rows: 1

   * - Corner
     - Model
     - Transistors, extracted core
     - rail_error_mv (at most 50)
   * - tt
     - 1.2731 V
     - 1.2722 V
     - 0.87
   * - slow_cold
     - 1.0795 V
     - 1.0791 V
     - 0.38
   * - fast_hot
     - 1.0960 V
     - 1.0856 V
     - 10.40

At tt and fast_hot the clamp holds the rail, so the settled rail is the clamp's onset, and the fits
of the shunt carry it. At fast_hot the model sits 10 mV high because its load line, fitted between
rails of 0.9 and 1.5 V, draws less than the clamp's sense part does just above its onset. At
slow_cold the rectifier sets the rail, and both runs are still rising there by about 30 mV/us, so
that corner tests the start as much as the settled rail.

The start differs more than the settled rail. The model's rail reaches 1.220 V at 0.5 us at tt where
the transistors reach 1.015 V, and 0.951 V at 2 us at slow_cold where they reach 0.848 V (same CI
run). The fits give the rectifier's current with the rail held still at each level, and at slow_cold the cubic
surface misses the held points by up to 25 uA at +3 dBm (75.7 against 51.0 uA on a 0.2 V rail) and
by up to 70 uA at +6 dBm, so part of the gap is the surface. The rest was not isolated. The model is therefore optimistic about the first microseconds
of a start, and the settled rail is the figure it is held to.

Rail against available power
----------------------------

``make sweep-power`` runs the model testbench at the three corners and then the model at every dB
from -6 to +10 dBm with those fits (``scripts/sweep_power.tcl``). It writes
``doc/sweep_power.csv``, where the transistor column holds the reference run at +3 dBm of the same
corner.

``make sweep-power`` was run on a clean clone of commit 4e2150d (19 minutes of wall time beside a CI
run, 36 CPU-minutes with the build, the extraction and the three model testbenches). The model's
rail from 4 to 5 us:

.. list-table:: Rail against available power on the model (V)
   :header-rows: 1

   * - dBm
     - tt
     - slow_cold
     - fast_hot
   * - -2
     - 0.890
     - 0.001
     - 0.666
   * - -1
     - 0.993
     - 0.000
     - 0.802
   * - 0
     - 1.091
     - 0.000
     - 0.903
   * - +1
     - 1.190
     - 0.554
     - 0.982
   * - +2
     - 1.273
     - 0.893
     - 1.065
   * - +3
     - 1.273 (transistors 1.272)
     - 1.080 (transistors 1.079)
     - 1.096 (transistors 1.086)
   * - +4
     - 1.273
     - 1.209
     - 1.094
   * - +6
     - 1.273
     - 1.288
     - 1.093
   * - +10
     - 1.264
     - 1.289
     - 1.092

Above +3 dBm the clamp holds every corner between 1.09 and 1.29 V. The +10 dBm point at tt is 9 mV
lower than at +9 dBm because the faster start brings its first start bit forward to 3.8 us, against
4.9 us at +9 dBm, so the switch is on in part of the window. The whole sweep, every dB, is in ``doc/sweep_power.csv``.

The sweep fails below the rectifier's threshold. There the rectifier delivers less than the error of
its fitted surface (about 10 uA), and the surface is held at its lowest fitted rail of 0.2 V, so the
model's rail stays near 0 V at -6 and -5 dBm at tt, from -5 to 0 dBm at slow_cold and from -6 to
-4 dBm at fast_hot, and at slow_cold it climbs to 0.27 V at -6 dBm, which is not monotonic. The
core's own runs put the open-circuit rail at those powers near 0.2 V, far under the 0.9 V at which
the tag works, so the model must not be used to judge a start below about 0 dBm at tt and +2 dBm
at slow_cold.
