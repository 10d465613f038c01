brisk-coil datasheet
====================

brisk-coil is a battery-less identification and backscatter macro for an implanted sensor chip, in
SKY130. A reader's 1.04 GHz near-field carrier rings a tank made of an on-chip one-turn coil and a
MIM capacitor. A two-stage cross-coupled rectifier turns the tank voltage into the rail, and a shunt
clamp limits it. Once the rail is up, a power-on reset releases a small sequencer, clocked by a
beta-multiplier-biased ring, which reads one of four 6-bit words from a NOR ROM and switches a load
across the tank at 1 MHz or 500 kHz. The reader sees the word as a dip of the tank amplitude. The
macro needs no battery and no trim, and it starts at the terminals of the one-turn coil.

Block diagram
-------------

::

   coil_p ─┬──────────┬───────────────┬──────────────┐
    (2 nH) │ tankcap  │ rectifier     │ modswitch    │        rail ──┬── clamp
   coil_n ─┴──────────┴─ 2 stages ────┴── NMOS ──────┘               ├── por ──── rst_n ─┐
                           │ store, isolated by mod                  ├── osc ──── clk ───┤
                           └── rail                                  │      ↑ rate_slow  ├── sequencer
                                                                     └── rom  ←─ wl[3:0] ┤   a1 a2 slow
                                                                          d[5:0] ───────┘

The RF core (tank capacitor, rectifier with its 150 pF store, and the modulation switch) is drawn
in Magic and simulated from its extraction. The clamp, reset, ring and ROM are hand-written SPICE,
and the sequencer is SystemVerilog taken through the stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - ``coil_p``, ``coil_n``
     - analog
     - the coil's terminals. The tank, the rectifier and the switch sit across them.
   * - ``rail``
     - supply out
     - the rectified and clamped rail, for the macro's own blocks; the figures hold with no other
       load
   * - ``vss``
     - ground
     - the substrate and the tank's common return
   * - ``a1``, ``a2``
     - digital in, rail-referenced
     - the word address (00 to 11), registered once a frame
   * - ``slow``
     - digital in, rail-referenced
     - 0 for 1 MHz, 1 for 500 kHz, registered once a frame

.. list-table:: Stored words
   :header-rows: 1

   * - A1A2
     - Word (D5 to D0)
   * - 00
     - 110101
   * - 01
     - 110001
   * - 10
     - 101111
   * - 11
     - 101101

A frame has eight slots: a start bit (1), D5 to D0, and a stop bit (0). A 1 turns the switch on,
which lowers the tank amplitude. The pins are registered on the edge into the stop slot, so a pin
that moves mid-frame never mixes two words. A new rate takes effect from the stop slot of the frame
in which it is registered. The first frame after reset already carries the word and rate that the
pins select.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Carrier
     - 1.04 GHz, from a source matched to the unloaded tank (288 ohm)
   * - Coil (bench model)
     - 2 nH, 0.593 ohm (Q of 22.0), 88 fF
   * - Available power
     - +3 dBm for a full rail, up to +10 dBm
   * - Rail
     - 0.9 to 1.6 V, made by the macro
   * - Temperature
     - 0 to 70 C
   * - Corners judged
     - tt (1.2 V, 27 C), slow_cold (ss, 0.9 V, 0 C, resistors and capacitors high) and fast_hot
       (ff, 1.6 V, 70 C, low). In the carrier runs the rail is the rectifier's, so the corner's
       supply does not set it.

Electrical characteristics
--------------------------

The figures come from one ``.ci/run`` on a clean clone of commit 1162322, except where a row names
another run. The netlist column says what was simulated: E for the extracted core with the other
blocks as schematics, S for schematics alone, M for the model.

.. list-table::
   :header-rows: 1
   :widths: 30 16 10 12 12 12 8

   * - Parameter
     - Limit
     - Netlist
     - tt
     - slow_cold
     - fast_hot
     - Row
   * - Lowest rail from 2 us, +3 dBm, carrier run with word 00 at 1 MHz
     - at least 0.9 V
     - E
     - 1.177 V
     - 1.133 V
     - 1.007 V
     - rail_settled_min
   * - Highest rail from 2 us, same run
     - at most 1.6 V
     - E
     - 1.372 V
     - 1.216 V
     - 1.105 V
     - rail_settled_max
   * - Word 110101 read at the coil, same run (bit errors)
     - 0
     - E
     - 0
     - 0
     - 0
     - word_carrier
   * - Bit rate in the carrier run
     -
     - E
     - 913.9 kHz
     - 745.5 kHz
     - 1129 kHz
     -
   * - Highest rail at +10 dBm
     - at most 1.6 V
     - E
     - 1.488 V
     - 1.517 V
     - 1.277 V
     - rail_peak_10dbm
   * - Highest rail at +10 dBm, typical devices at 0 C
     - at most 1.6 V
     - E
     - 1.555 V
     -
     -
     - rail_peak_10dbm_cold
   * - Lowest rail from 2 us at 0 dBm (stretch)
     - at least 0.9 V
     - E
     - 1.056 V
     -
     -
     - rail_0dbm
   * - Settled rail at +3 dBm, switch off (model testbench's reference)
     -
     - E
     - 1.272 V
     - 1.213 V
     - 1.086 V
     -
   * - Modulation depth at +3 dBm, core with the clamp
     - at least 20%
     - E
     - 84.0%
     - 68.8%
     - 79.4%
     - mod_depth
   * - Modulation depth at +3 dBm, drawn core alone
     - at least 20%
     - E
     - 89.5%
     - 69.7%
     - 80.6%
     - mod_depth_extracted
   * - Load power from a 1.2 V rail at 1 MHz, less the shunt (stretch 3 uW)
     - at most 6 uW
     - E
     - 2.40 uW
     -
     -
     - load_power
   * - Bit rate, 1 MHz setting
     - 600 to 1400 kHz
     - S
     - 902.1 kHz
     - 666.3 kHz
     - 1331.7 kHz
     - rate_fast
   * - Bit rate, 500 kHz setting
     - 300 to 700 kHz
     - S
     - 451.9 kHz
     - 337.7 kHz
     - 683.6 kHz
     - rate_slow
   * - Rate ratio over 30 mismatch samples
     - 1.9 to 2.1
     - S
     - 1.944 to 2.047
     -
     -
     - rate_ratio
   * - Bit rates from a 0.9 V rail
     - as above
     - S
     - 812.0 and 407.6 kHz
     - 666.3 and 337.7 kHz
     - 1066.8 and 541.1 kHz
     - own rows
   * - Reset release after 90% of the rail, 0.5 us ramp
     - at most 1 us
     - S
     - 0.37 us
     - 0.83 us
     - 0.19 us
     - por_release
   * - Bias start-up, 0.5 and 50 us ramps
     - at most 1 us
     - S
     - 0.75 us, 0
     - 0.33 us, 0
     - 0.59 us, 0
     - bias_startup
   * - Clamp loop phase margin
     - at least 45 deg
     - S
     - 47.3 deg
     - 53.7 deg
     - 56.7 deg
     - clamp_stability
   * - Clamp onset (1 uA) and rail at 3.1 mA
     - 0.9 to 1.6 V, at most 1.6 V
     - S
     - 1.265 and 1.275 V
     - 1.288 and 1.289 V
     - 1.047 and 1.146 V
     - own rows
   * - Settled rail, model against transistors
     - at most 50 mV
     - M, E
     - 1.07 mV
     - 14.44 mV
     - 0.85 mV
     - model_agreement

The words testbench reads all four words at both rates exactly from a bench rail at tt (E). The
sequencer's self-checking testbench and its reset test in Icarus find no failure and no unknown
output, and the stock flow routes it with no violation, 59.35 ns of setup slack and 0.0998 ns of
hold slack at the slow (ss_n40C_1v28) and fast (ff_100C_1v65) Liberty views with a 5% derate. The
Liberty goes no lower than 1.28 V, so the logic's function on a 0.9 V rail is shown by the
transistor runs above.

The carrier run steps at 25 ps, which resonates the tank 0.22% low, and co-simulates the
sequencer's RTL with a stand-in for the cells' supply current and drive. Against 12.5 ps it reads
the same bits at every corner, with the rails at slow_cold and fast_hot 15 to 33 mV apart
(simulation-time document). The model testbench's reference also runs at 25 ps, and it puts the
settled rail at tt on the clamp's onset, 1.272 V.

Main curves
-----------

The pictures are drawn by ``make plots`` (``scripts/plots.tcl``) from the records named in each.

.. figure:: rail_power.png

   Rail against available power on the model at the three corners, with the transistor reference
   at +3 dBm (``make sweep-power`` on a clean clone of commit 4e2150d). Below the rectifier's
   threshold the model's rail is not meaningful (tag model document, Rail against available power).

.. figure:: carrier_tt.png

   The carrier run at tt, extracted core, from a dead rail through the first frame of word 00 at
   1 MHz (CI run of commit 1162322). The tank envelope dips for each 1 of 110101.

.. figure:: rate_rail.png

   Bit rate against the rail at both settings: the oscillator's schematic at tt (markers) and the
   model's fitted lines (model testbench at tt in the CI run of commit 1162322).

.. figure:: core_layout.png

   The drawn core: tank capacitor halves, the two rectifier stages with the store, and the switch
   on the axis. DRC clean and LVS matched, 145,370 um2 (CI run of commit 1162322).

Model
-----

``model/tag_model.sv`` is a timed real-number model of the whole macro for the implant chip's own
simulations. It takes the carrier's envelope and the pins and gives the rail, the tank amplitude and
the backscattered bits, and its sequencer is the RTL itself. Its parameters come from block
simulations at one corner (``make model CORNER=tt`` prints and writes them). The tag model document
gives its equations, fits and agreement with the transistors.

Open items
----------

Every row above is met, and both configurations end SIGNOFF PASS. The carrier run's time step, the
CI time, the crossings and the other items of ``signoff/pending`` stand open. Only a ``signoff`` run
that ends SIGNOFF PASS is signed off.
