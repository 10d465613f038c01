Crossings
=========

The three locked corners put slow devices at the low rail and in the cold, and fast devices at the
high rail and in the heat, with the passives moving the same way. The ranges also allow the
crossings below, which ``signoff/crossings.toml`` adds as corners for runs outside CI. Each block's
shortest testbench was run once at each of them with ``signoff sim signoff/crossings.toml BENCH
--corner NAME`` on schematic netlists. The POR and start-up runs use commit 4611acc, and the
words and rate runs the commit before it (7d48155), whose oscillator, ROM and logic are the same.
The clamp runs use commit 53be099.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Rail
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.6 V
     - 0 C
     - high
   * - fast_hot_low
     - ff
     - 0.9 V
     - 70 C
     - low
   * - slow_passives_low
     - ss
     - 0.9 V
     - 0 C
     - low
   * - fast_passives_high
     - ff
     - 1.6 V
     - 70 C
     - high

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 15 15

   * - Testbench and figure
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - ``por`` release after 90% of the rail, 0.5 us ramp
     - at most 1 us
     - 0.38 us
     - 0.40 us
     - 0.58 us
     - 0.38 us
   * - ``por`` lowest rail at release over 0.5, 5 and 50 us ramps
     - at least 0.6 V
     - 0.767 V
     - 0.701 V
     - 0.749 V
     - 0.694 V
   * - ``por_dip`` rail at the second release
     - at least 0.6 V
     - 1.600 V
     - 0.900 V
     - 0.900 V
     - 1.599 V
   * - ``rate`` fast and slow rate
     - 600 to 1400 and 300 to 700 kHz
     - 861.9 and 433.6 kHz
     - 1018 and 515.5 kHz
     - 841.4 and 428.3 kHz
     - 1049.9 and 539.9 kHz
   * - ``startup`` settling, 0.5 and 50 us ramps
     - at most 1 us
     - 0.922 us and 0
     - 0.405 us and 0
     - 0.861 us and 0
     - 0.887 us and 0
   * - ``clamp`` phase margin, on the rectifier's store
     - at least 45 deg
     - 53.7 deg
     - 56.7 deg
     - 47.0 deg
     - 63.0 deg
   * - ``mod`` depth at +3 dBm, extracted core with the clamp
     - at least 20%
     - 25.0%
     - 80.1%
     - 73.3%
     - 42.7%
   * - ``words`` word 0 at 1 MHz, bit errors
     - 0
     - 1 (missed)
     - 0
     - 2 (missed)
     - 3 (missed)

The clamp figures come from its testbench with the rectifier's store and output resistance as the
load, 45 currents from 10 uA to 3.1 mA and the corrected current-injection ratio, on the clamp with
the 13.5 um Miller capacitor and the biased kick path (design failures document, Clamp). The rate
and startup figures at slow_cold_high and slow_passives_low come from the oscillator with lvt units
and the rate testbench that stops at 18 us. The other rate figures come from the rate testbench
before it was shortened. The modulation testbench ran on the extracted core with the 96 um switch
(commit 8327758 with the testbench body shared by both modulation testbenches). The rail testbench
ran at the two passive crossings, with the figures in the sections below. The POR's figures are
from its netlist after the fix below. The runs of the table took about 20 minutes of CPU time in
all.

What the crossings found
------------------------

- **The reset released at a 0.45 V rail** at fast_hot_low on a 50 us ramp, because leakage of the
  feed device filled the delay before the level detector tripped. The feed is now two devices in
  series (design failures document, Power-on reset). The case is kept as the own row
  ``por_release_rail_hot_low``, which runs the POR testbench at fast_hot with the rail ramped to
  0.9 V in 50 us (0.701 V, met).
- **The words misread** at three crossings with the 2 ns step of the words testbench, and read
  exactly at slow_cold_high and fast_passives_high with a 0.5 ns step. A 1 ns step still misread at
  fast_passives_high. The logic testbenches need a step control that resolves the cells at every
  corner (design failures document, Sequencer). Open in ``signoff/pending`` under ``crossings``.
- **The bias start-up** missed 1 us with slow devices in the cold: 1.016 us at slow_cold_high and
  1.020 and 1.177 us at slow_passives_low, against 0.41 us at slow_cold. The ratio line's reference
  left its PMOS copy too little headroom, and the boost let go away from the line's final level.
  With lvt units and reference it gives 0.922 and 0.861 us there (design failures document,
  Oscillator).
- **The rail misses 0.9 V at both passive crossings** at +3 dBm: the rail testbench gives a lowest
  rail of 0.875 V at slow_passives_low and 0.857 V at fast_passives_high (section Rail at +10 dBm
  over temperature, last paragraph). The tank's tuning holds the rail down there (section Tank
  plates tuned at +3 dBm). Open in ``signoff/pending`` under ``crossings``.
- **The start fails by more with the sequencer's flip-flop on mod.** The rail testbench drives mod
  from an ideal source that holds it at vss until the first slot. With mod driven instead by the
  sequencer's output flip-flop (sky130_fd_sc_hd__dfrtp_1, held in reset by the POR) at
  slow_passives_low, +3 dBm and 25 ps, the rail is 0.627 V at 2 us and 0.780 V at 3 us, against
  0.918 V at 2 us with mod held at vss. On a low rail the flip-flop cannot hold mod low, and the
  core couples the rectifier's nodes onto it. mod sits up to 0.27 V above the rail in the first
  microsecond and near 0.57 V until 2.5 us, so the store's isolation device, whose gate it is,
  conducts little, and the rectifier's output stands 0.43 V above the rail at 2 us. These are
  scratch runs of the rail testbench of commit 53be099, with that one change and with mod, the
  rectifier's output and the rail written out. The carrier run with the sequencer's cells, which
  would show the same start with the routed netlist, does not run at slow_passives_low: ngspice
  stops on a negative Pclm in the hvt PFET of the hold-repair delay cell
  (sky130_fd_sc_hd__dlygate4sd3_1). Both are open in ``signoff/pending`` under ``crossings``.
- The clamp's margin, the bit rates and the modulation depth hold at every crossing. The depth is
  lowest with slow devices and high capacitance (25.0% at slow_cold_high, the same as at slow_cold,
  since the rail comes from the carrier and not from the corner's supply).

Tank plates tuned at +3 dBm
---------------------------

The tank's resonance depends on the rectifier's state. While the first stage conducts, for part of
every carrier cycle, its devices add capacitance that a small-signal run with the rectifier off
does not see. The MIM capacitance also moves by about 11.5% between its corners, so we tune the
plate length for the best lowest rail over the corners that pull the tank apart: slow_cold and
fast_passives_high (MIM high) against slow_passives_low (MIM low), with tt and fast_hot checked at
the chosen length.

Each point below is one run of the rail testbench at +3 dBm on the extracted core (``signoff sim
signoff/crossings.toml rail --corner NAME --at pin_dbm=3 --at tmax=25p``), after ``make extract``
at that plate length, with the clamp and testbench of commit 4b0fed7. The lowest rail is taken from
2 us, the peak over the run. The step is 25 ps, because the trapezoidal rule resonates the tank
0.87% low at 50 ps and 0.22% low at 25 ps, and that shift moves the optimum by about 0.1 um. Each
run took about 640 s of CPU time.

.. list-table:: Lowest rail from 2 us (peak), +3 dBm, extracted core, 25 ps
   :header-rows: 1

   * - Plates
     - slow_cold
     - slow_passives_low
     - fast_passives_high
     - tt
     - fast_hot
   * - 20.2 um
     - 1.143 V (1.234 V)
     - 0.806 V (1.058 V)
     - 0.887 V (0.987 V)
     -
     -
   * - 20.3 um
     - 1.100 V (1.210 V)
     - 0.875 V (1.104 V)
     - 0.860 V (0.969 V)
     - 1.175 V (1.384 V)
     - 1.007 V (1.108 V)
   * - 20.4 um
     -
     -
     - 0.830 V (0.951 V)
     -
     -

slow_passives_low gains about 0.69 V per um of plate and fast_passives_high loses about 0.27 V per
um, so the two cross near 20.28 um at about 0.864 V, and no length holds 0.9 V at both. We draw
20.3 um, where fast_passives_high is lowest at 0.860 V, 40 mV short of 0.9 V, and slow_passives_low
reads 0.875 V. slow_cold, tt and fast_hot hold 0.9 V with room. fast_hot was not swept, since in
earlier runs at 50 ps with the ungated kick its lowest rail moved by only 6 mV between 20.0 and
20.75 um. Both passive crossings stay
open with these figures.

The shunt's charge over the frame (from 2 us to the end of the run) shows that the clamp acts at
+3 dBm only where the rail passes its onset: 344 pC at tt, 5.8 pC at fast_hot, and 0.07 pC or less
at slow_cold and at both passive crossings.

At +10 dBm, with the 50 ps step of CI, the 20.3 um plates gave peaks of 1.564, 1.532 and 1.324 V
(tt, slow_cold, fast_hot) with the clamp of commit 4b0fed7. The present clamp's peaks are in the
section below. The drawn core at 20.3 um passes DRC, LVS
and extraction (``signoff run signoff/core.toml``, SIGNOFF PASS), with a modulation depth of 69.7%
at slow_cold on the extracted core alone.

The resonance testbench of the core (``signoff/core.toml``) prints two frequencies: the small-signal
one with the rectifier off and the rail held at 1.3 V, and the working one, timed over the first
three cycles of the ring-down after a +3 dBm drive is cut, with the rail held at 1.2 V and a
12.5 ps step. With 20.3 um plates at tt they are 1048.5 and 1047.7 MHz. The transient costs about
3 s of CPU time.

Rail at +10 dBm over temperature
--------------------------------

The rail must stay at or below 1.6 V at +10 dBm over the whole 0 to 70 C range, while the locked
corners put slow devices only in the cold and fast devices only in the heat. The clamp's knee is
highest with typical devices in the cold, so the rail testbench was run once at +10 dBm with each
kind of device at both ends of the range (``signoff sim signoff/tag.toml rail --corner NAME --at
pin_dbm=10 --at temp=T``, extracted core, 50 ps, commit 53be099). The ss and ff runs keep the
passives of slow_cold and fast_hot. Each run took about 6 minutes of CPU time.

.. list-table:: Highest rail at +10 dBm, present clamp
   :header-rows: 1

   * - Devices
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 1.555 V
     - 1.488 V
     - 1.385 V
   * - ss
     - 1.517 V
     -
     - 1.379 V
   * - ff
     - 1.497 V
     -
     - 1.277 V

Typical devices at 0 C give the highest peak, and the own row ``rail_peak_10dbm_cold`` runs that
case in CI. The same runs of the clamp before its kick path was biased (design failures document,
Peak at +10 dBm with typical devices in the cold, commit 000b51d) read 1.630 V there, over the
limit.

With the present clamp (commit 53be099) the rail testbench at +3 dBm and 25 ps gives a lowest
rail of 0.875 V at slow_passives_low and 0.857 V at fast_passives_high (0.875 and 0.860 V
before), and the shunt's charge over the frame stays at 0.1 pC or less at both.
