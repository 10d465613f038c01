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

One whole ``signoff run`` makes the runs below. The CPU time a run is from single ``signoff sim``
runs at tt on this machine while it ran three to eight other simulations, so the figures are
only good to about a factor of 1.5.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU a run
     - CPU in all
   * - ``tag``
     - 3
     - 42 to 70 min
     - about 165 min
   * - ``rail``
     - 4
     - 14.5 min
     - about 58 min
   * - ``words``
     - 8
     - 3.2 min (1 MHz) to 4.7 min (500 kHz)
     - about 32 min
   * - ``rate``
     - 33 (30 samples at tt and 3 corners)
     - 42 s
     - about 23 min
   * - ``power``
     - 1
     - 3.7 min
     - 3.7 min
   * - ``mod``
     - 3
     - 53 s
     - 2.7 min
   * - ``startup``
     - 6 (each runs trap and gear)
     - 15 s at the 0.5 us ramp
     - about 3 min
   * - ``por``
     - 9
     - 7 to 22 s
     - about 2 min
   * - ``por_dip``
     - 3
     - 7 to 10 s
     - 0.5 min
   * - ``clamp``
     - 3
     - 6 s
     - 0.3 min

The CI run of commit d34bee9 took 18,694 s of user CPU time in all (312 minutes) and 3861 s of
wall time on 8 cores. That misses the aim of 120 minutes of CPU time by more than two times, and on
a 2-core machine it would exceed CI's 120 minutes. This stands open in ``signoff/pending`` under
``cpu_budget``.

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

The bits are the same at every step that finished. Against the 50 ps run, the 100 ps run gives the
lowest rail within 4.1 mV and the rail at 2 us within 2.5 mV, but it reads the highest rail 32 mV
low, so 100 ps does not meet the rule that the rail stays within 5 mV of the finest step. The
shorter ``rail`` testbench showed the same at +3 dBm (peak 31 mV low at 100 ps against 25 ps). The
carrier run still uses 100 ps, because 50 ps costs about 1.45 times the CPU time, and three corners
at 50 ps would take the whole run well past CI's time on a small machine. The highest rail has
more than 0.2 V of room under its 1.6 V limit at tt and fast_hot. This stands open in
``signoff/pending`` under ``timestep``.
