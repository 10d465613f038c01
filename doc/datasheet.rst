brisk-coil datasheet
====================

brisk-coil is a battery-less identification and backscatter macro for an implanted sensor chip, in
SKY130. A reader's 1.04 GHz near-field carrier rings a tank made of an on-chip one-turn coil and a
MIM capacitor. A two-stage cross-coupled rectifier turns the tank voltage into the rail, and a shunt
clamp limits it. Once the rail is up, a power-on reset releases a small sequencer, clocked by a
beta-multiplier-biased ring, which reads one of four 6-bit words from a NOR ROM and switches a load
across the tank at 1 MHz or 500 kHz. The reader sees the word as a dip of the tank amplitude. The
macro needs no battery, no trim and no external part other than the coil.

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
     - the rectified and clamped rail, for the macro's own blocks and a light load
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
that moves mid-frame never mixes two words or two rates, and the first frame after reset already
carries the word and rate that the pins select.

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

ELECTRICAL

Main curves
-----------

CURVES

Model
-----

``model/tag_model.sv`` is a timed real-number model of the whole macro for the implant chip's own
simulations. It takes the carrier's envelope and the pins and gives the rail, the tank amplitude and
the backscattered bits, and its sequencer is the RTL itself. Its parameters come from block
simulations at one corner (``make model CORNER=tt`` prints and writes them). The tag model document
gives its equations, fits and agreement with the transistors.

OPEN
