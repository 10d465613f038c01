Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
runs at the corner named.

Rectifier
---------

Slow start at slow_cold
    With 10 and 20 um rectifier devices at minimum length, the rail was 0.30 V at 1.5 us and 0.56 V at
    4 us. Near threshold at ss and 0 C the lvt devices are weak, and the tank's common mode sank, so
    each stage saw about half the swing. Fixed with 180 um devices at 0.35 um length, which carry about
    3.3 times more current there than at 0.15 um (1.054 V at 1.5 us).

Coupling capacitors too small
    At 3.6 pF a side, the second stage's gate load took most of its swing. Doubling them raised the
    slow_cold rail at 1.5 us from 0.70 to 0.96 V.

Reverse conduction with the switch on
    With the modulation switch on, the tank falls below the rail and both stages conduct backwards at
    every peak. The rail fell by 40 mV/us (about 4.6 uA) at slow_cold and at tt. Fixed with a PMOS
    between the rectifier and the store, turned off by mod. The late droop is then 9.4 mV/us at
    slow_cold, which is the load alone.

Deep n-well diode stalled the transient
    The kit's deep n-well to substrate diode froze the transient when a bench started with the
    rectifier output below ground, which an ideal current sink on the rail causes. The diode was left
    out, and bench loads fade out near 0 V.

Modulation switch too narrow
    At 24 um the slow_cold depth was 21.5%. At 48 um it is 75%.

Clamp
-----

Zero-TC sense with a long-channel sink chain
    A diode with a sink of eight regular NMOS at 20 um length held the onset at 1.31 V within 10 mV
    over the corners in DC, but failed in transient. The inner nodes of chains of devices 8 um long or
    more swung to 10 to 30 V during a fast ramp, a charge error of the model on nodes of about 1 fF,
    and the chain took about 1 us to respond, so the rail latched at 1.03 V after an overshoot.
    Replaced by a two-diode stack that splits the rail.

Model bin with negative channel-length modulation
    Regular NMOS and PMOS 0.42 to 0.55 um wide and 8 to 20 um long get a negative pclm at ss and
    ngspice aborts. The clamp avoids that bin.

Relaxation oscillation
    Without compensation the loop oscillated between 1.19 and 1.59 V. Fixed with a Miller capacitor on
    the comparator.

Tap lag on a fast rail edge
    The tap lagged the rail and the dead-rail peak reached 1.93 V. A lead capacitor fixed tt but
    latched the rail at 0.82 V at ss. Fixed with a PMOS balance device that matches the input's gate
    load.

Slow turn-off (open)
    After the rectifier stops, the shunt takes 39 ns at tt and 132 ns at slow_cold to turn off, against
    20 ns. The comparator output is pulled up only by the 0.3 uA reference through the Miller
    capacitor. With the switch held on for 8 us this drains about 70 mV at tt and 158 mV at slow_cold
    from the store. This stands in ``signoff/pending`` under the rows it moves.

Power-on reset
--------------

rst_n lifted during the ramp at slow_cold
    rst_n rose to 0.23 V while the rail ramped. Fixed with wider pull-ups and a wider output
    pull-down. Pull-ups at 0.35 um length raised the fast_hot leakage to 181 nA, so they are 0.5 um
    long (30 nA).

Sequencer
---------

Simulation time of the logic
    The first netlist had 671 transistors, and the logic costs about 6.6 us of CPU per transistor per
    25 ps step, so a carrier run took about 40 minutes. The shift register now shifts on every slot but
    the load and has no reset, which brought the netlist to 562 transistors.
