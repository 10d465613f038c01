Simulation time
===============

The carrier run (testbench ``tag``) is the only run that simulates the whole tag at 1.04 GHz, so it
sets the length of CI. It starts from a dead rail and stops half a slot into the stop bit of the
first frame, with a ceiling of 22 us.

CPU time of the carrier run
---------------------------

The figures below are user CPU seconds of single carrier runs on the schematic, with
``.options klu``, made by ``signoff sim`` or within a whole ``signoff run``. The machine was running five to eight other simulations at the same time, which
inflates CPU time here by up to about two times against an idle machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuits
     - Ended at
     - Accepted / rejected points
     - Newton iterations
     - CPU
   * - ``tag`` tt, 100 ps
     - commit edeb17b
     - 12.42 us
     - 146,720 / 31,874
     - 623,199
     - 2819 s
   * - ``tag`` tt, 100 ps
     - commit f14e243 (new oscillator and POR)
     - 13.28 us
     - 155,294 / 36,900
     - 683,401
     - 3414 s
   * - ``tag`` fast_hot, 100 ps
     - commit f14e243
     - 10.44 us
     - 123,810 / 23,463
     - 521,922
     - 2734 s
   * - ``tag`` tt, 100 ps, in CI
     - commit d34bee9 (new clamp)
     - 13.52 us
     - 160,424 / 36,244
     - 685,605
     - 3171 s
   * - ``tag`` fast_hot, 100 ps, in CI
     - commit d34bee9
     - 11.34 us
     - 124,113 / 18,980
     - 510,027
     - 2492 s
   * - ``tag`` slow_cold, 100 ps, in CI
     - commit d34bee9
     - 22 us (ceiling, no frame)
     - 228,437 / 23,471
     - not printed
     - 3852 s

About three quarters of the time is spent loading the matrix, that is, evaluating the devices, and
the kit's cell transistors of the sequencer are most of the devices. The oscillator of commit f14e243
runs at 890 kHz in the carrier run against 914 kHz before, so its frame ends 0.9 us later.

CPU time of each testbench
--------------------------

The table gives the run time of every testbench run in one ``.ci/run`` on a clean clone of commit
1162322 on 8 cores, with nothing else running, read from the ``rusage`` line at the end of each
run's log (ngspice's elapsed time of the run, which equals its CPU time to within the load) and,
for the model testbench, from the times that it prints. The testbenches ran many at a time on the
eight cores, which slows each of them somewhat.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Time a run
     - Time in all
   * - ``tag`` (carrier run, 25 ps, co-simulated sequencer)
     - 3
     - 716 s (tt), 933 s (slow_cold), 632 s (fast_hot)
     - 2281 s
   * - ``rail``
     - 5 (+10 dBm at the three corners and at tt and 0 C, 0 dBm at tt)
     - 312 to 355 s
     - 1658 s
   * - ``model`` (block fits, the model in Icarus and its 25 ps reference)
     - 3
     - 440 to 445 s, of which the reference 262 to 271 s
     - 1327 s
   * - ``words``
     - 10
     - 96 to 249 s
     - 1285 s
   * - ``rate``
     - 36 (30 samples at tt, 3 corners, 3 at a 0.9 V rail)
     - 14 to 22 s
     - 640 s
   * - ``startup``
     - 6 (each runs trap and gear)
     - 5 to 44 s
     - 142 s
   * - ``power``
     - 1
     - 129 s
     - 129 s
   * - ``mod``
     - 3
     - 22 to 25 s
     - 71 s
   * - ``por``
     - 13
     - 2 to 10 s
     - 60 s
   * - ``clamp`` (45 currents)
     - 3
     - 7 to 19 s
     - 35 s
   * - ``por_dip``
     - 3
     - 3 to 4 s
     - 10 s
   * - ``flow`` (the stock OpenROAD flow)
     - 1
     - 66 s of wall time, from the times of its run folder's files
     - 66 s
   * - ``logic`` (Icarus)
     - 1
     - under 1 s
     - under 1 s
   * - the planted faults (``rate``, ``logic`` and ``clamp`` at their corners)
     -
     -
     - 31 s (signoff's figure for the check)

In all, ``.ci/run`` took 1229 s of wall time and 7,842 s of user CPU time (130.7 minutes), which
includes the flow in ``make all``, Magic, the extraction and ``signoff/core.toml`` (DRC, LVS, the
extraction, the modulation depth and its fault, under a minute in all). That is over the aim of
120 minutes and stands open in ``signoff/pending`` under ``cpu_budget``. The carrier runs are
about 29% of it.

The routed sequencer adds to each carrier run. A 0.3 us window of the carrier run at fast_hot took
39.1 s with the routed netlist (4595 equations) against 36.3 s with the plain Yosys netlist it
replaced (4221 equations), the same 3270 time points, so the routed cells cost about 8% more a run.

The extracted core
------------------

Magic's netlist of the drawn core holds every finger as a transistor of its own, about 210 in all
against 21 in the schematic. With it the modulation testbench took 126 s of CPU time at tt against
18 s for the schematic, and in a CI attempt the rail testbench at +10 dBm ran past signoff's
30-minute limit. ``make extract`` now merges the fingers that share model, nets and sizes into one
instance with m copies (``scripts/merge_fingers.tcl``), and the testbenches simulate that netlist.
The modulation testbench then takes 22 s and gives the same depth as Magic's own netlist to five
digits (single ``signoff sim`` runs at tt on an idle machine).

With the merged core in, a whole ``signoff run`` of ``signoff/tag.toml`` at commit 8327758 took
28 minutes of wall time and 7,492 s of user CPU time (125 minutes) on 8 cores, while two other
simulations ran beside it. The carrier runs took 1253 s (tt), 1164 s (fast_hot) and 1673 s
(slow_cold, to the 22 us ceiling, since no frame was read) of ngspice analysis time. ``signoff run
signoff/core.toml`` took 68 s of user CPU time. The earlier figures in this document were taken
while five to eight other simulations shared the machine, which is most of the difference.

Where the carrier run's time goes
---------------------------------

Short windows of the carrier run from a dead rail at tt, each made by ``signoff sim`` on a copy of
the testbench, with ``rusage`` at the end. The machine ran four to eight other simulations at the
same time.

.. list-table::
   :header-rows: 1

   * - Window and change
     - Equations
     - Accepted points
     - Newton iterations
     - CPU
     - Rail at the end
   * - 0 to 1.5 us, 100 ps, whole tag
     - 4254
     - 19,660
     - 96,234
     - 477 s
     - 1.2784 V
   * - 0 to 1.5 us, 100 ps, sequencer replaced by resistors
     - 1105
     - 19,718
     - 94,866
     - 76 s
     - 1.2762 V
   * - 0 to 1 us, 50 ps, whole tag
     - 4254
     - 20,751
     - 80,294
     - 414 s
     - 1.18584 V
   * - 0 to 1 us, 50 ps, ``bypass=1``
     - 4254
     - 20,759
     - 80,527
     - 356 s
     - 1.18586 V
   * - 0 to 1 us, 50 ps, ``bypass=1`` and ``reltol=3e-3``
     - 4254
     - 20,012
     - 72,224
     - 390 s
     - 1.17557 V
   * - 0 to 2 us, 50 ps, whole tag
     - 4254
     - 41,482
     - 161,578
     - 772 s
     - not printed
   * - 0 to 2 us, 50 ps, logic, ROM and oscillator behind 100 ohm and 10 pF
     - 4254
     - 41,476
     - 161,557
     - 735 s
     - not printed

The sequencer's 594 cell transistors make three quarters of the equations, because each kit
transistor brings about five internal nodes (its body resistor network and its drain and source
resistances). They do not add Newton iterations: with or without them a point takes about 4.8,
set by the rectifier. They cost by their number, about five sixths of the time. Device bypass
saved 14% here, but in the rail testbench at +10 dBm it saved 18% and moved the lowest rail from
1.1267 to 1.1528 V, so it is not used. A looser ``reltol`` moved the rail by 10 mV and saved
nothing, and a filtered supply for the logic saved 5%. None of these closes the gap to 120 minutes.

The carrier run at slow_cold with a 50 ps step (commit 7d48155 with the 50 ps step, one
``signoff sim`` on the loaded machine) ran to its 22 us ceiling in 5620 s of CPU time and 97
minutes of wall time, with 443,435 accepted points and 1,489,749 Newton iterations. It read 110101
at the coil (bit reader), so the slow_cold start needs this step, but CI cannot afford it yet.

Time-step study
---------------

The carrier sets the step, so a larger cap on the step saves almost nothing: at 200 ps the run
needs about as many accepted points as at 100 ps and rejects more. All runs at tt.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Circuits
     - rail_min_v
     - rail_max_v
     - Rail at 2 us
     - Bits (rate)
     - CPU
   * - 25 ps
     - commit edeb17b
     - no figure
     - no figure
     - no figure
     - stopped by signoff after 90 minutes of wall time
     - 5240 s
   * - 50 ps
     - commit edeb17b
     - 1.1989 V
     - 1.4075 V
     - 1.2890 V
     - 110101 (914.1 kHz)
     - 4102 s
   * - 100 ps
     - commit edeb17b
     - 1.2030 V
     - 1.3757 V
     - 1.2865 V
     - 110101 (914 kHz)
     - 2819 s
   * - 100 ps
     - commit f14e243
     - 1.2028 V
     - 1.3778 V
     - 1.2887 V
     - 110101 (889.9 kHz)
     - 3414 s
   * - 200 ps
     - commit f14e243
     - 1.2003 V
     - 1.3722 V
     - 1.2908 V
     - 110101 (892.1 kHz)
     - 3283 s

With the extracted core (commit 8327758, before the oscillator moved to lvt units) the step
matters more. Two carrier runs at tt, each made by ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - rail_min_v
     - rail_max_v
     - Rail at 2 us
     - Bits (rate)
     - Accepted points
     - CPU
   * - 25 ps
     - 1.1917 V
     - 1.3633 V
     - 1.2729 V
     - 110101 (888.3 kHz)
     - not printed
     - 4112 s
   * - 50 ps
     - 1.1954 V
     - 1.3513 V
     - 1.2729 V
     - 110101 (889.7 kHz)
     - 271,508
     - 2402 s
   * - 100 ps
     - 1.1734 V
     - 1.2307 V
     - 1.2202 V
     - 110101 (879.6 kHz)
     - 143,592
     - 1253 s

Against the 25 ps run, 50 ps reads the lowest rail 3.7 mV high and the rail at 2 us the same, but
the highest rail 12 mV low, so even 50 ps misses the rule's 5 mV. At 100 ps the highest rail reads
133 mV low, the lowest 18 mV high and the rail at 2 us 53 mV low. The 25 and 50 ps runs were made
while a whole ``signoff run`` shared the machine, so their CPU times are high by up to about 1.5
times. The 100 ps run was part of such a run. By the rule the carrier run needs 25 ps or close to
it, which costs about three times the CPU time of the 100 ps step that CI uses.

The bits are the same at every step that finished. Against the 50 ps run, the 100 ps run gives the
lowest rail within 4.1 mV and the rail at 2 us within 2.5 mV, but it reads the highest rail 32 mV
low, so 100 ps does not meet the rule that the rail stays within 5 mV of the finest step. The
shorter ``rail`` testbench showed the same at +3 dBm (peak 31 mV low at 100 ps against 25 ps). The
carrier run still uses 100 ps, because 50 ps costs about 1.45 times the CPU time, and three corners
at 50 ps would take the whole run well past CI's time on a small machine. The highest rail has
more than 0.2 V of room under its 1.6 V limit at tt and fast_hot. At slow_cold, however, the
100 ps step stalls the rail near 0.8 V, since it warps the tank's resonance about 3.3% low, and a
50 ps run reads the frame (design failures document, Carrier run). This stands open in
``signoff/pending`` under ``timestep``.

The words testbench
-------------------

The words testbench runs the whole tag from a bench rail, with no carrier, and reads the switch
gate with the bit reader. It is the testbench that proves the sequencer's cells at transistor level,
since it simulates the routed design (``build/sequencer.spice``, the kit's cell netlists as the flow
writes them) with the extracted core and the schematics of the other blocks. The rail is ramped in
0.5 us to ``rail_v`` (the corner's supply unless set), and the run stops half a slot after the stop
bit of the first whole frame. The stop is found on the ROM's word lines, which are strobed in the
stop slot, so it follows the ring's real rate at every corner and rail. The ceiling is 3 us and 18
nominal slots, enough for a rate 40% under the setting, the lowest that the bit reader accepts. A run
that sees no whole frame by then writes no waveform and prints an error, so it gives no figure (a
tt run with the ceiling set to 6 us ended there, and signoff reported the row as not measured).

The maximum step ``tmax`` (2 ns by default) and ``trtol`` (1) are parameters. Word 10 (101111) at
the 500 kHz setting holds the switch on longest and is the slowest frame, so the own rows at
slow_cold and fast_hot read it.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Rail
     - Step
     - Why this rail
   * - ``words_typical``
     - tt
     - 1.2 V
     - 2 ns
     - the corner's supply, all four words at both settings
   * - ``words_slow_cold``
     - slow_cold
     - 0.9 V
     - 2 ns
     - the rail's floor, where the cells are weakest and the ring slowest. The carrier run holds
       0.93 to 1.17 V here, and reads at 1.1 and 1.2 V give the same bits.
   * - ``words_fast_hot``
     - fast_hot
     - 1.2 V
     - 0.5 ns
     - the top of the rail that the clamp holds in the carrier run (about 1.0 to 1.2 V, onset
       1.07 V). The corner's 1.6 V is never reached with a carrier.

At fast_hot the 2 ns step reads word 10 exactly from 0.9 and 1.1 V but misreads from 1.2 V
(001100) and from 1.6 V (100100). A 1 ns step reads exactly from 1.2 V, but at 1.6 V it lost the
frame, and so did ``trtol=0.3`` at 2 ns, so neither is a safe saving. The row keeps 0.5 ns, which
reads exactly from 1.6 V too, and its edges are within 4 ns of a 0.25 ns run. The cells' misreads
are described in the design failures document (Sequencer).

Every run below is one ``signoff sim`` of the deck of commit 6d7f4e4, word 10 at the 500 kHz
setting unless noted, on the routed cells and the extracted core. The tt run of word 00 at 2 ns and
the fast_hot run from 1.1 V at 2 ns used the same deck with ``trtol=1`` set by ``.options``. CPU is the user time of the
``signoff sim`` command, with two to eight other simulations on the machine. Edges are the times
at which the switch gate crosses half its swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail
     - Step
     - Bits (rate)
     - Edges (us)
     - Accepted points
     - CPU
   * - tt, word 00 at 1 MHz
     - 1.2 V
     - 2 ns
     - 110101 (902.4 kHz)
     - 4.57 (start)
     - 7,715
     - 183 s
   * - tt, word 00 at 1 MHz
     - 1.2 V
     - 1 ns
     - 110101 (902.0 kHz)
     - 4.572, 7.894, 9.010, 10.112, 11.227, 12.330
     - 13,955
     - 295 s (1)
   * - tt
     - 1.2 V
     - 2 ns
     - 101111 (452.2 kHz)
     - 5.623, 10.042, 12.260, 21.104
     - 12,402
     - 268 s
   * - tt
     - 1.2 V
     - 1 ns
     - 101111 (452.1 kHz)
     - 5.623, 10.044, 12.262, 21.106
     - 23,280
     - 442 s
   * - slow_cold
     - 0.9 V
     - 2 ns
     - 101111 (348.0 kHz)
     - 8.220, 13.563, 17.088, 28.347
     - 15,441
     - 279 s
   * - slow_cold
     - 0.9 V
     - 1 ns
     - 101111 (347.8 kHz)
     - 8.222, 13.567, 17.094, 28.355
     - 30,254
     - 492 s
   * - slow_cold
     - 1.1 V
     - 2 ns
     - 101111 (360.2 kHz)
     - 
     - 14,925
     - 326 s
   * - slow_cold
     - 1.2 V
     - 2 ns
     - 101111 (373.7 kHz)
     - 6.546, 11.888, 14.579, 25.278
     - 14,554
     - 248 s
   * - fast_hot
     - 0.9 V
     - 2 ns
     - 101111 (542.2 kHz)
     - 5.032, 8.713, 10.570, 17.940
     - 10,348
     - 234 s
   * - fast_hot
     - 1.1 V
     - 2 ns
     - 101111 (578.5 kHz)
     - 4.602, 8.057, 9.791, 16.702
     - 9,967
     - 188 s
   * - fast_hot
     - 1.1 V
     - 0.5 ns
     - 101111 (578.1 kHz)
     - 4.603, 8.061, 9.796, 16.710
     - 35,922
     - 613 s
   * - fast_hot
     - 1.2 V
     - 2 ns
     - 001100, 3 errors (589.7 kHz)
     - 4.467, 6.161, 9.557, 12.945
     - 9,837
     - 213 s
   * - fast_hot
     - 1.2 V
     - 1 ns
     - 101111 (589.5 kHz)
     - 4.468, 7.859, 9.559, 16.341
     - 18,243
     - 269 s
   * - fast_hot
     - 1.2 V
     - 0.5 ns
     - 101111 (589.4 kHz)
     - 4.468, 7.860, 9.560, 16.344
     - 35,220
     - 493 s
   * - fast_hot
     - 1.2 V
     - 0.25 ns
     - 101111 (589.2 kHz)
     - 4.469, 7.862, 9.563, 16.348
     - 69,402
     - 867 s
   * - fast_hot
     - 1.6 V
     - 2 ns
     - 100100, 4 errors (700.3 kHz)
     - 2.071, 4.589, 7.602, 9.107, 15.138
     - 9,349
     - 223 s
   * - fast_hot
     - 1.6 V
     - 2 ns, ``trtol=0.3``
     - no frame (000000)
     - 0.171, 0.237
     - 9,980
     - 223 s
   * - fast_hot
     - 1.6 V
     - 1 ns
     - no frame (start edge only)
     - 2.851
     - 11,881
     - 225 s
   * - fast_hot
     - 1.6 V
     - 0.5 ns
     - 101111 (662.9 kHz)
     - 3.862, 6.879, 8.390, 14.421
     - 31,404
     - 474 s

(1) One ``signoff sim`` ran this case beside the same read from 0.9 and 1.1 V (110101 at 817.7 and
872.2 kHz), 891 s in all, so the time given is ngspice's analysis time of this run.

The rows add about 280 s (slow_cold) and 490 s (fast_hot) of CPU time to a CI run. The stop on the
first whole frame shortens the tt reads a little: word 00 at 1 MHz now ends at 12.9 us and word 10
at the 500 kHz setting at 22.2 us, against the 14 and 25 us of the fixed window.
