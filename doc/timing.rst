Simulation time
===============

The carrier run (testbench ``tag``) is the only run that simulates the whole tag at 1.04 GHz, so it
sets the length of CI. It starts from a dead rail and stops half a slot into the stop bit of the
first frame, with a ceiling of 22 us.

CPU time of the carrier run
---------------------------

At tt with a maximum step of 100 ps the run ended at 12.33 us, after 150,055 time points (82 ps on
average), in about 35 minutes of CPU on a machine that was running six to ten other simulations at
the same time. Its figures (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - rail_min_v (from 2 us)
     - 1.221 V
   * - rail_max_v (from 2 us)
     - 1.386 V
   * - rail at 2 us
     - 1.321 V
   * - reset release after the rail reaches 90%
     - 0.19 us
   * - bits seen at the coil
     - 110101, bit_errors = 0
   * - bit rate
     - 995.5 kHz

Almost all of the cost is in the logic. A 1 us probe of the core and clamp alone took 14 s, and adding
six sky130_fd_sc_hd__dfrtp_1 flip-flops (144 transistors) took it to 67 s. The kit's cell transistors
cost about 7 to 9 us of CPU each per time step here, and the sequencer has 562 of them, so every
time step of the carrier run costs about 5 ms.

Time-step study
---------------

The carrier forces steps of about 80 ps even with no cap, so the maximum step decides the CPU time
almost alone. Three caps were run at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Maximum step
     - Result
   * - ``tag`` at tt
     - 25 ps
     - ended by hand after about 75 minutes, in slot 1 of the frame, with no figures
   * - ``tag`` at tt
     - 50 ps
     - ended by hand at the same time, in slot 1, with no figures
   * - ``tag`` at tt
     - 100 ps
     - finished, figures above
   * - ``rail`` at tt, +3 dBm, 4 us
     - 25 ps
     - rail at 4 us 1.2376 V, peak 1.409 V, 161,416 points, 451 s
   * - ``rail`` at tt, +3 dBm, 4 us
     - 50 ps
     - rail at 4 us 1.2389 V, peak 1.404 V, 83,107 points, 278 s
   * - ``rail`` at tt, +3 dBm, 4 us
     - 100 ps
     - rail at 4 us 1.2445 V, peak 1.378 V, 47,440 points, 214 s

On the shorter ``rail`` testbench the rail at 50 ps lies within 1.3 mV of the 25 ps run (peak within
5 mV), and at 100 ps within 7 mV (peak 31 mV lower). By the rule that we keep the largest step whose
rail is within 5 mV of the finest, the carrier run should use 50 ps. It uses 100 ps for now, because
at 50 ps a carrier run takes about 1.75 times as many steps and three corners no longer fit CI's
time. The bits of the carrier run were not compared across steps, because the 25 ps and 50 ps
carrier runs did not finish. This gap stands in ``signoff/pending`` under ``timestep``.
