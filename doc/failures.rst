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

Well diode model fails in ngspice
    Started from a dead rail with ``uic`` at slow_cold, the rail testbench stopped at its first time
    point on the p-well to deep n-well diode of the upper stage. A deck with the kit's diode alone and
    a 1 kohm resistor shows why. Its operating point fails at 0 V, and its transient aborts at about
    0.3 V of forward bias, which the p-well (mid) sees during a dead-rail start because mid charges
    before out. The junction (about 0.27 pF between mid and out, which carry 7 pF and 150 pF) is
    left out of the netlist.

Modulation switch too narrow
    At 24 um the slow_cold depth was 21.5% on the schematic. At 48 um it was 75% there, and the
    extracted core later needed 96 um (Drawn core, Modulation depth at slow_cold on the extracted
    core).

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

Peak at +10 dBm after the last switch-off edge
    The rail testbench at +10 dBm peaked at 1.73 V at tt with the first clamp, not at the dead-rail
    start but at 9.06 us, just after the last switch-off edge, while the rail recovers from 1.16 V at
    about 10 mV/ns. The comparator's trip node never fell far: the lvt input at a 0.8 V tap only just
    out-pulled the limiting PMOS, whose current grows with the rail. Three attempts are recorded.

    1. A skewed driver (long, weak pull-down and a wide pull-up) gave 1.661 V at tt in CI (1.545 V
       at fast_hot). Missed. On the way, a shunt twice as wide did not lower the peak and broke the
       margin at slow_cold, a capacitor from the trip node to vss locked the start at 0.7 to 0.8 V,
       a second overvoltage path engaged only at 1.49 V, and a 2 fF Miller capacitor left 35 degrees.
    2. Both stack diodes in the common p-well (the upper one half as long, which also removes the
       isolated well of the sense), a regular-threshold comparator input, a 20 um pull-up and a 12 um
       pull-down gave 1.580 V at tt and 1.600 V at slow_cold, with 49 degrees of margin at tt. Met
       with no room.
    3. A kick path added to that: a PMOS diode charges a 0.4 pF hold node, and while the rail rises
       fast a PMOS twenty times wider copies the charging current into the shunt gate, through a
       follower whose gate is on the rail. It gives 1.543, 1.542 and 1.291 V (tt, slow_cold,
       fast_hot), with 51, 67 and 74 degrees of margin. Met.

Kick path stalls a slow start
    With the kick mirror on the shunt gate directly, a slow ramp at slow_cold held the gate near the
    rail and the rail stalled at 0.75 to 0.8 V for over 1 us. At 0.7 mV/ns the kick gives about 0.7 uA,
    more than the gate pull-down sinks at a low rail. The follower between the kick and the gate
    fixed it.

Kick path fades over the modulation slots
    Without a way down for the hold node, every overshoot left it high, so each later rise had to
    climb back before the diode conducted. The tt peak was then 1.579 V, no better than attempt 2,
    and on a 13-slot stand-in it climbed from 1.49 to 1.60 V. Two 0.42/4 lvt diodes from the hold
    node to vss bring it back. They carry about 4 nA at 1.2 V, which the kick copies twenty times,
    so the clamp's current at 1.2 V, tt, rose from 167 to 255 nA. On the stand-in, slow_cold still
    climbs over about 26 us, so a run longer than the 9.5 us testbench would show how much of the
    58 mV slow_cold margin lasts.

Margin on the rectifier's store
    The clamp testbench fed the clamp from a 1 kohm Norton source on an ideal 150 pF. With the
    rectifier's own store (ten 100/20 MOS capacitors) and its output resistance near 10 uA
    (1.6 kohm, worked from runs of the core alone) the margin at 10 uA fell from 55.7 to 40.9 deg at
    tt. The source resistance puts the rail's pole near 0.7 MHz, below the loop's 1.3 MHz crossover.
    The Miller capacitor was widened from 7 to 12 um (about 16 to 28 fF). Widths of 10, 14 and
    18 um gave 44.9, 49.3 and 53.1 deg at tt. Removing or doubling the rail-to-gate capacitor moved
    the margin by under 0.5 deg, and a shorter comparator limit device (9 instead of 14 um) lowered
    it to 41.3 deg and raised the onset to 1.31 V.

    .. list-table::
       :header-rows: 1

       * - Run
         - Corner
         - 7 um Miller capacitor
         - 12 um Miller capacitor
       * - ``clamp`` margin
         - tt, slow_cold, fast_hot
         - 40.9, 49.7, 71.0 deg
         - 47.2, 58.9, 73.9 deg
       * - ``clamp`` margin (crossings)
         - slow_cold_high, fast_hot_low, slow_passives_low, fast_passives_high
         -
         - 58.9, 73.9, 51.8, 75.7 deg
       * - ``rail`` peak at +10 dBm
         - tt, slow_cold, fast_hot
         - 1.5335, 1.5268, 1.2923 V
         - 1.5458, 1.5132, 1.3025 V
       * - ``rail`` lowest rail at +10 dBm
         - fast_hot
         - 0.9324 V
         - 0.9184 V
       * - ``rail`` lowest rail at 0 dBm
         - tt
         - 0.9937 V
         - 0.9976 V
       * - ``power`` load power
         - tt
         - 2.2765 uW
         - 2.2760 uW
       * - Turn-off on a +3 dBm stand-in
         - tt, slow_cold, fast_hot
         - 55, 99, 69 ns
         - 73, 132, 92 ns

    The figures with the 7 um capacitor at +10 and 0 dBm and for power are from commit 8327758,
    except the lowest rail at fast_hot, which comes from the same clamp at commit 175b99e. No row
    judges the lowest rail at +10 dBm, but with the wider capacitor it is 14 mV lower at fast_hot
    and only 18 mV above 0.9 V. The turn-off stand-in feeds 0.7 mA into the store and a 1.4 uA
    load and cuts it within 1 ns, and the time runs until the shunt falls under 10 uA. It is a
    scratch deck and not the one behind the 46 and 133 ns below. The larger capacitor slows the
    turn-off by about a third, which costs 12 mV (tt) and 18 mV (slow_cold) more droop over the
    0.5 us after the cut.

Slow turn-off (open)
    After the rectifier stops, the first clamp took 39 ns at tt and 132 ns at slow_cold to turn off,
    against 20 ns, because the comparator output is pulled up only by its 0.3 uA reference through
    the Miller capacitor. With the switch held on for 8 us this drains about 70 mV at tt and 158 mV
    at slow_cold from the store. The present clamp takes 46 ns at tt and 133 ns at slow_cold on a
    +3 dBm stand-in, because its Miller capacitor and gate node are larger. The wider Miller
    capacitor for the rectifier's store (above) makes it about a third slower again. Not fixed.

    On the turn-off stand-in the trip node does not rise after the cut. It falls with the rail, so
    the pull-up stays on and the gate comes down on the small balance between pull-up and
    pull-down. The pull-up's gate (20 by 0.5 um, about 90 fF) ties the trip node to the rail, and
    with the rail falling at about 4 mV/ns it needs nearly 0.4 uA just to hold its place against
    the rail, more than the comparator's 0.3 uA reference. The comparator gives little more as the
    rail falls, since its input is in weak inversion and the tap falls by only half the rail's step.

    We tried six changes, all on the stand-in and the clamp testbench.

    1. A second pull-down on the gate (0.84/2 lvt, gate on the trip node) in series with a device
       switched by the shunt gate, so that it is off during a turn-on. It slowed the turn-off to
       112, 202 and 158 ns (tt, slow_cold, fast_hot). The pull-up carries the extra current, so the
       trip node sits lower and has further to go.
    2. A pull-up on the trip node copied from the shunt gate through a PMOS mirror. The input must
       sink that current too, so the clamp held 0.7 mA only at 1.58 V, and the loop had no unity-gain
       crossing to measure.
    3. A rail-to-gate capacitor of 10 by 10 um. It adds to the gate's load, so the turn-off took 97,
       181 and 114 ns, and the margin at tt fell to 34.0 deg.
    4. A capacitor from the trip node to vss (7 by 7 um, about 0.1 pF), with its lower plate
       switched to vss by a 0.42/0.5 lvt device on the shunt gate. While the shunt is on it holds the
       trip node against the falling rail, so the pull-up turns off. The switch leaves the capacitor
       floating below the onset, because a plain capacitor there once locked the start at 0.7 to
       0.8 V (Peak at +10 dBm after the last switch-off edge, attempt 1). Alone it gave 51.4, 81.8
       and 58.4 ns with 58.2, 67.1 and 62.8 deg. The margin it adds at tt and slow_cold let the
       Miller capacitor go down to 6 um and the pull-down to 6 um length, which gives 36.2, 55.8
       and 40.2 ns with 54.5, 62.0 and 55.5 deg. That is the best trade-off found. Switching the
       capacitor on the tap instead of the shunt gate changed little, and a 10 by 10 um capacitor
       (switched on the tap, same Miller capacitor and pull-down) gave 32.0, 51.4 and 32.9 ns but
       only 40.7 to 41.4 deg, worst at 1 and 3.1 mA.
    5. The capacitor of attempt 4 with a comparator three times wider in its input and reference.
       The onset fell to 1.207 V at tt, the current at 1.2 V rose to 686 nA and the margin at tt fell
       to 39.5 deg, for 52, 98 and 54 ns.
    6. A second comparator on the tap, enabled by the shunt gate and sized to pull the gate down
       hard once the rail had fallen some 30 mV. At fast_hot it fired while the clamp held the rail
       (margin -112 deg at 100 uA), at tt it never fired (88 ns), and its input's gate on the tap
       cost 13 deg at tt. A threshold set by the ratio of two branches does not hold over the
       corners.

    None reaches 20 ns. The rail falls by only 60 to 65 mV in the first 20 ns, the shunt gate must
    fall by about 0.25 V, and the comparator's slew is tied to its bandwidth by its weak-inversion
    input, so a closed-loop turn-off this fast needs a turn-off path that is not linear in the rail.
    No change is in the design. Attempt 4 (with the 6 um Miller capacitor and pull-down) then
    failed its first start check. In the modulation testbench, which starts from a dead rail at
    +3 dBm, the rail stood at 0.714 V at tt and 0.672 V at slow_cold when the switch turned on at
    2 us, against 1.273 and 0.857 V with the present clamp, and the depth fell to -1.7% and
    -1.2%. During the start the rail-to-gate capacitor and the kick path lift the shunt gate enough
    to close the switch, the capacitor then anchors the trip node and the clamp holds the rail
    down. The rail and power testbenches were stopped unfinished once this was seen.

    .. list-table::
       :header-rows: 1

       * - Run
         - Corner
         - Present clamp
         - Attempt 4
       * - Turn-off on a +3 dBm stand-in
         - tt, slow_cold, fast_hot
         - 73.2, 132.0, 92.3 ns
         - 36.2, 55.8, 40.2 ns
       * - ``clamp`` margin
         - tt, slow_cold, fast_hot
         - 47.2, 58.9, 73.9 deg
         - 54.5, 62.0, 55.5 deg
       * - ``clamp`` margin (crossings)
         - slow_cold_high, fast_hot_low, slow_passives_low, fast_passives_high
         - 58.9, 73.9, 51.8, 75.7 deg
         - 62.0, 55.5, 62.7, 55.7 deg
       * - ``clamp`` onset
         - tt, slow_cold, fast_hot
         - 1.268, 1.288, 1.067 V
         - 1.268, 1.288, 1.073 V
       * - ``clamp`` current at 1.2 V
         - tt
         - 254.8 nA
         - 255.1 nA

Shunt on the rectifier output (not taken in yet)
    To keep the rectifier output within 1.8 V, the shunt was moved ahead of the store isolation
    device, with the sense left on the rail. At +10 dBm and tt the output then reached 1.883 V 22 ns
    after the first switch-off edge, since the sense lets go while the switch is on and about 4 mA
    recharges the store through the 40 um isolation device. At 120 um, with 1.8 pF on the output to
    stop the wider gate coupling the mod edge into it (a 0.35 V step within 2 ns), and with the
    device's well switched to the higher of the output and the rail (the junction was forward biased
    by up to 1.1 V on a dead start), the rail testbench gave 1.704, 1.573 and 1.465 V on the output
    at tt, slow_cold and fast_hot. With the kit's store and the rectifier's output resistance in the
    clamp testbench the margin fell to 39.8 deg at tt, and a Miller capacitor of 43 fF brought it to
    51.8 deg. The power testbench then read 12.65 uW at tt against 2.2 uW, which is not explained, so
    the repair is not in the design.

Kick path drained the store below the onset
    The kick answered the rail's slope and not its level, so every recharge after a switch-off edge
    at +3 dBm lifted the shunt gate, although the rail never reached the onset. On the extracted
    core with 20.2 um plates at fast_passives_high (rail testbench, +3 dBm, 50 ps) the lowest rail
    from 2 us was 0.763 V with the clamp and 0.870 V without it. The kick device is now fed through
    a PMOS switch that a second comparator, a small copy of the first on the same tap, opens only at
    or above the onset. With 20.75 um plates at fast_passives_high the shunt's charge over the frame
    fell from 3.04 to 2.25 pC and the lowest rail rose from 0.628 to 0.631 V (runs before and after
    commit 4b0fed7). The rail there is mostly held down by the tank's tuning (Crossings document,
    Tank plates tuned at +3 dBm).

Margin read with a sign error
    The clamp testbench formed the current-injection ratio as i/(i - 1), where i is the current
    into the sense output through the injection source. The 1 A is injected on the shunt side, so
    the current into the shunt gate is 1 - i and the ratio is i/(1 - i). The wrong sign overstates
    the margin wherever the driver's output impedance is comparable to the shunt gate's, as it is
    here. The testbench also took the worst of four currents, while at tt the margin dips between
    10 and 100 uA. Read right, over 45 currents from 10 uA to 3.1 mA, the clamp had 40.5, 50.6 and
    55.9 deg (tt, slow_cold, fast_hot), worst near 28 uA at tt, and 37.0 deg at tt and 0 C. The
    margins given earlier in this document were read with the old ratio.

    The testbench now writes both injections to a file, and ``scripts/loop.tcl`` forms the ratio
    and the margin. Its test simulates a known loop (20 dB, poles at 159 kHz and 1.59 MHz, a
    100 kohm driver into 1 pF) wired as in the testbench, which has 59.3 deg and which the old ratio
    reads as 123.0 deg.

    We tried four repairs of the margin, on scratch copies of the clamp testbench (23 currents)
    and of the clamp edges testbench (rectifier stand-ins, ``signoff/crosscheck.toml``). The
    table gives the committed testbenches' figures for the design before and after (commits
    000b51d and 53be099).

    1. A wider Miller capacitor. 16 and 24 um gave 44.1 and 50.2 deg at tt, but the turn-off at
       tt rose from 74 to 88 and 113 ns, more than a tenth.
    2. A resistor of 1 to 6 Mohm in series with the Miller capacitor, for a zero near the rail's
       pole. The margin fell to 30 deg and below. The Miller capacitor here works mostly as a
       path from the rail, which the trip node follows through the pull-up's gate, into the shunt
       gate, and the resistor cuts that path.
    3. A capacitor of 7 to 14 um square from the trip node to vss, switched in by an lvt device on
       the tap. It speeds both edges, but it anchors the trip node and removes the same path, and
       the margin fell to 24.7 to 33.1 deg at tt.
    4. More standing current in the kick path's hold diode (below, Peak at +10 dBm with typical
       devices in the cold) and the Miller capacitor at 13.5 um. The biased kick path is a
       feedforward from the rail into the shunt gate, and it lifts the margin at low currents.
       This is in the design, with the follower at 4 um and without the rail-to-gate capacitor.

    .. list-table::
       :header-rows: 1

       * - Run
         - Corner
         - Before
         - After
       * - ``clamp`` margin
         - tt, slow_cold, fast_hot
         - 40.5, 50.6, 55.9 deg
         - 47.3, 53.7, 56.7 deg
       * - ``clamp`` onset
         - tt, slow_cold, fast_hot
         - 1.267, 1.288, 1.068 V
         - 1.265, 1.288, 1.047 V
       * - ``clamp`` current at 1.2 V
         - tt
         - 276 nA
         - 302 nA
       * - ``clamp_edges`` turn-off
         - tt, slow_cold, fast_hot
         - 74.0, 136.4, 89.1 ns
         - 78.0, 147.2, 92.4 ns

    The margin with typical devices at 0 C is 42.9 deg after the change (a run of the clamp
    testbench outside CI), under 45 deg. No row judges that case.

Peak at +10 dBm with typical devices in the cold
    With typical devices at 0 C the clamp's knee is at its highest (3.1 mA at 1.315 V, against
    1.275 V at 27 C, clamp testbench), and the rail testbench at +10 dBm peaked at 1.630 V, 60 ns after the last
    switch-off edge. No testbench ran that case, since the locked corners put slow devices in the
    cold. While the switch is on, the rail droops by about 0.15 V and the shunt lets go. The hold
    node of the kick path sits on two long diodes that carry about 4 nA, so it stays where the
    higher rail left it, and when the rail recovers at about 10 mV/ns the hold diode conducts only
    once the rail has climbed some 0.3 V. The kick then comes together with the comparator, too
    late. Two 2/0.5 um diodes carry about 50 nA at the knee at tt, so the hold node follows the droop
    and the kick acts early in the recovery. The case is kept as the own row
    ``rail_peak_10dbm_cold``.

    .. list-table:: Rail testbench, highest rail at +10 dBm, extracted core, 50 ps, commits 000b51d and 53be099
       :header-rows: 1

       * - Devices and temperature
         - Before
         - After
       * - tt, 0 C
         - 1.630 V
         - 1.555 V
       * - tt, 27 C
         - 1.564 V
         - 1.488 V
       * - tt, 70 C
         - 1.447 V
         - 1.385 V
       * - ss, 0 C (slow_cold)
         - 1.532 V
         - 1.517 V
       * - ss, 70 C
         - 1.438 V
         - 1.379 V
       * - ff, 0 C
         - 1.554 V
         - 1.497 V
       * - ff, 70 C (fast_hot)
         - 1.324 V
         - 1.277 V

    The ss and ff runs keep the passives of slow_cold and fast_hot. On the clamp edges testbench
    the highest rail after the switch-off edges fell from 1.642 to 1.562 V at tt and 0 C. The
    lowest rail of the rail testbench at +10 dBm and fast_hot, which no row judges, is 0.917 V
    (0.921 V before).

Power-on reset
--------------

rst_n lifted during the ramp at slow_cold
    rst_n rose to 0.23 V while the rail ramped. Fixed with wider pull-ups and a wider output
    pull-down. Pull-ups at 0.35 um length raised the fast_hot leakage to 181 nA, so they are 0.5 um
    long (30 nA).

No reset on a slow or dipping rail
    The first POR charged its delay from the rail through about 110 kohm, and its Schmitt trigger
    ran from the rail too. On a 5 us ramp rst_n followed the rail up from about 0.6 V, on a 50 us
    ramp it was 0.30 V at a 0.30 V rail, and a dip to 0.3 V for 5 us never asserted it. The delay
    is now fed only once a level detector sees a rail of about 0.68 V, and a dip detector empties
    it when the rail falls.

Level detector too close to the slow_cold rail
    A divider into an lvt sense device tripped at 0.88 to 0.90 V of rail at slow_cold, so the
    release came 1.17 us after the 90% point on a 5 us ramp and 3.95 us after it on a 50 us ramp.
    Its trip follows one lvt threshold. The detector now compares a regular-threshold device,
    gated by the rail, with a pmos-mirrored resistor reference whose drop moves the other way over
    the corners. It trips at 0.67 to 0.69 V at all three.

Idle current at fast_hot
    The first gated version drew 300 nA at fast_hot once released. Short lvt devices sat across the
    full rail (a pmos supply switch, the dip pmos, the trigger pull-up held at the rail by its pmos
    feedback, and the 0.15 um output nmos), and an lvt pmos at 0.5 um leaks about 35 nA/um at ff,
    70 C and 1.6 V. An nmos footer replaced the supply switch, the pmos feedback went, and the
    devices on the peak node and the output nmos got longer. It now draws 1.6 nA.

Dip not seen at slow_cold
    A peak node charged through a pmos diode reached only 0.63 V by 5 us with the rail at 0.9 V, so
    the dip device saw 0.33 V with the rail at 0.3 V and stayed off. A diode-charged node stays a
    subthreshold drop short. A switch now ties the peak node to the rail during reset, and the wells
    of the devices on it sit on the peak node. At a 0.3 V rail the trigger's pull-ups are too weak
    to act, so the dip signal lifts the trigger output through a source follower and pulls rst_n
    down directly.

Reset released at 0.45 V at fast and hot devices on a low rail
    At the crossing of ff and 70 C with the rail ramped to 0.9 V in 50 us, rst_n rose at a 0.45 V
    rail, before the level detector had tripped. The delay node followed the rail at about three
    quarters of it, fed by the off-state leakage of the lvt feed device, which the clear device,
    barely on through the footer at that rail, could not hold down. On a 50 us ramp to 1.6 V the
    rail passes the same levels in half the time and the release came at 0.70 V. The feed is now
    two 2/0.5 devices in series, whose stacked leakage is far smaller. The release then comes at a
    0.70 V rail at that crossing, and at 0.83 us after 90% of the rail at slow_cold on a 0.5 us
    ramp (0.72 us before). The crossing is kept as the own row por_release_rail_hot_low.

rst_n lifted on a fast ramp
    With the trigger's pmos feedback gone, rst_n reached 0.34 V at a 0.48 V rail at tt. The coupling
    of the reset pins to the rail lifts rst_n before anything conducts. Wider trigger pull-ups, a
    regular-threshold output pmos and 20 fF each from the rail to the trigger output and from rst_n
    to vss keep it at least 111 mV under 30% of the rail from a 0.5 V rail on.

Oscillator
----------

Model bin with negative channel-length modulation at ss
    Every bench with the oscillator stopped at slow_cold ("Pclm negative", or under ``uic`` only
    "Timestep too small" at the first time point). The 0.42/20 regular-threshold units fall in the
    kit's bin for widths of 0.42 to 0.55 um and lengths of 8 to 20.2 um, where the narrower
    effective width at ss takes pclm below zero. The units are now 0.6 um wide, in a bin whose pclm
    stays positive at ss.

Ring stalls under gear
    Started from rest under ``method=gear``, all three ramps charged together, tripped at the same
    moment and sat with their phases at 0.73 V. Each stage is reset by the one before, so a
    symmetric trip has no winner. Stage 1 has a ramp capacitor about 28% smaller and trips first.
    The startup testbench runs both methods from a dead rail and reports the worse.

Beta multiplier nearly dead on a slow ramp
    On a 50 us ramp at slow_cold the clock stopped, with the multiplier's drains at 0 V and bias_p at
    0.52 V on a 0.9 V rail. The cascode bias branch had its own near-zero state, and the start-up
    kick had faded by the time the rail was up. The cascodes were removed.

Slow setting crept
    The slow period moved from 2607 to 2508 ns over about 10 us at slow_cold. With the unit switch
    on the source side, the idle unit kept drawing a decaying subthreshold current. The switch now
    sits on the drain side.

Ratio line late
    The stage bias took up to 3 us to settle, because about 60 um2 of unit gate hung on a 90 nA line
    and the gate step lifted the units' middle nodes. The line now gets a boost of about 1 uA that
    the line itself releases, and the middle nodes are held at 0 V while it rises.

Rate ratio spread
    Units of 0.42/20 spread the ratio from 1.925 to 2.108 over 25 samples. Two 0.6/20 devices in
    series a unit brought sigma to 1.22%, and offset runs then put about half of the rest on the stage
    mirror diode, whose offset is common to all three stages and moves the stage current's share of
    the period. The diode is now four stage sources, two by two, and sigma is 0.96% (1.962 to 2.034).

Rate spread under mismatch (open)
    Over 30 samples at tt the fast rate spans 564 to 1123 kHz (sigma 15.5%), and sample 28 falls
    under 600 and 300 kHz. Runs with a 3 mV offset on one device at a time put most of it on the
    2/2 lvt PMOS of the multiplier and their copy into the ratio line (0.8 to 1.9% of rate per mV
    each), with the multiplier NMOS and the stage mirror adding 3 to 5% each. Not fixed, because
    larger devices break the start-up (next entry).

Start-up slowed by larger bias devices
    With the multiplier PMOS at 2/8 and the NMOS at 5/2, the rate spread fell to sigma 7.5% (612 to
    888 kHz), but bias_startup reached 1.56 us at tt and 1.99 us at slow_cold. The extra gate on
    bias_p holds the line low for longer under the kick, the ratio line overshoots to 0.95 V against
    0.74 V final, and it then relaxes on about 100 nA. The change was not taken. The start-up leg
    has to change first, for example by discharging the ratio line when the kick lets go.

Multiplier current fell with longer NMOS
    With the multiplier NMOS at 5/2 instead of 2.5/1 the fast rate fell from 874 to 585 kHz, as the
    longer devices lose drain-induced barrier lowering. Four resistors instead of six restored
    840 kHz.

Regular-threshold PMOS in the multiplier
    At 2/2 and about 100 nA a regular-threshold PMOS needs about 1 V of source-gate voltage, and
    bias_p settled at 0.198 V on a 1.2 V rail at tt. It cannot work from a 0.9 V rail and was dropped.

Rate testbench too slow
    The rate testbench took 53 s of CPU time at tt and up to 76 s at the other corners, 33 times in a
    whole run. It now measures the slow setting first and stops at 15.5 us instead of 21 us, and its
    clock load is one flip-flop and a gate pair of the same input area instead of two flip-flops and
    ten inverters, which moved the rates by under 0.2%. A run costs about 28 s, within 0.2% of a
    run with a 0.25 ns maximum step. A 2 ns step moved the fast rate by 0.45% and saved little, so
    the 1 ns step stays.

Rate testbench silent when the fast setting runs slow
    With the switched unit left out of a copy (the planted fault mirror_unit_dropped), the rate
    testbench printed nothing at slow_cold. The fast window from 11.5 to 15.5 us held one clock edge
    at 327.5 kHz, and neither rate was printed when one window had too few edges. Each rate is now
    printed on its own, and the run stops at 18 us, so the fast window holds two periods near
    300 kHz. The faulty copy of the present oscillator reads 451.9 kHz at tt and 337.9 kHz at
    slow_cold (674.9 kHz at fast_hot, inside the row). A run at slow_cold costs about 33 s of CPU
    time instead of 28 s.

Bias start-up slow at the crossings
    bias_startup gave 1.177 us at slow_passives_low on a 50 us ramp, and 1.016 us (slow_cold_high)
    and 1.020 us (slow_passives_low) on 0.5 us ramps. On the slow ramp nothing started late. The
    regular-threshold reference of the ratio line sat at 0.719 V on a 0.81 V rail and 0.735 V at
    0.9 V, so its PMOS copy had only 0.09 to 0.17 V and the stage current still rose by 16% over the
    last tenth of the ramp. Low resistance raises the multiplier current, and the reference's gate
    voltage with it. On the fast ramps the boost let go away from the final level (at 0.71 V against
    0.735 V at slow_passives_low, and with an overshoot to 0.81 V at slow_cold_high), and the line
    then moved on about 100 nA. The reference, the units and the boost's release device are now lvt,
    which puts the line near 0.63 V at slow_passives_low. With the release device at 0.6 um the
    line overshot at slow_cold (1.003 us), so it is 1.2 um wide. bias_startup now gives 0.753,
    0.328 and 0.590 us at tt, slow_cold and fast_hot on 0.5 us ramps, 0.922 us at slow_cold_high and
    0.861 us at slow_passives_low, and 0 on every 50 us ramp.
    The rates rose by 3 to 6% (902 and 452 kHz at tt, 1331 and 683 kHz at fast_hot), and over
    30 samples at tt the ratio spans 1.945 to 2.048 with a mean of 1.993 and a sigma of 1.33%,
    against 0.96% with regular-threshold units.

Sequencer
---------

Words misread at a clock edge
    Words 1 to 3 read wrong from the bench rail at tt, while word 0 read exactly. A rerun of word 1
    with more nodes saved showed the rate flip-flop taking a 1 at the edge from slot 5 to slot 6 with
    both inputs of its multiplexer at 0, so the clock slowed to 560 kHz. The logic was right. ngspice's default truncation-error control
    with a 2 ns maximum step let the cell's latch settle on the wrong side of the edge. The benches
    with standard cells and a nanosecond step (words, power and por) now run with ``trtol=1``, and
    all eight word reads are exact.

Simulation time of the logic
    The first netlist had 671 transistors, and the logic costs about 6.6 us of CPU per transistor per
    25 ps step, so a carrier run took about 40 minutes. The shift register now shifts on every slot but
    the load and has no reset, which brought the netlist to 562 transistors.

Words misread at the crossings (open)
    Word 0 at 1 MHz from the bench rail read with 1, 2 and 3 bit errors at the crossings slow_cold_high,
    slow_passives_low and fast_passives_high (crossings document), with the 2 ns maximum step and
    ``trtol=1`` that read all eight words exactly at tt. A 5 ns step misread at tt.

    We reran the words testbench at fast_passives_high (commit 8327758) with the clock, slot, word,
    reset and mod nets saved, with the local clocks and latch nodes of the slot 0 flip-flop, and with
    the ring's phases and the clock buffer. The flip-flops do not go wrong at the clock edge. Each of
    the eight upsets falls in one accepted step of 0.46 to 0.76 ns, seven of them right after a 2 ns
    step, and 0.5 to 4 ns before a rising or a falling edge of clk. At both ends of that step clk,
    the rail, the ring's phases and the local clocks are steady, yet several flip-flops take their D
    input at once. At 3.014 us, for example, the counter went from slot 7 to slot 1 and the word was
    loaded 4 ns before clk fell, while the slot 0 flip-flop kept its state. The synchroniser's
    reset_sync1 also rose between two edges. The flipped nodes then swing about zero from point to
    point (0.125, -0.051, 0.040 V), as the trapezoidal rule does on a stiff node.

    We think Newton's iteration settles the latches in their other stable state during that step.
    The kit's cell netlist gives no junction area, so a latch node carries about a femtofarad, and
    at a step of half a nanosecond its companion conductance is a few microsiemens. That is far
    below the transistors' own conductance, so the capacitor barely holds the node during the
    iteration. What moves the solution within the step was not traced, since the oscillator's trip
    nodes were not saved. A tighter truncation control did not help (table below), which fits, as
    the wrong state is smooth once it is reached.

    Each control below ran the same case (word 0 at 1 MHz, fast_passives_high). The run with a
    0.25 ns maximum step serves as the reference. Its mod edges are at 4.634, 7.572, 8.554, 9.532,
    10.514, 11.492 and 12.474 us (110101 at 1020 kHz), and the flip-flops change only within 0.5 ns
    after a rising edge of clk.

    .. list-table::
       :header-rows: 1

       * - Step control
         - Bit errors
         - Accepted points
         - User CPU time
       * - ``trtol=1``, 2 ns (the testbenches now)
         - 3
         - 8,098
         - 107 s
       * - ``trtol=1 chgtol=1e-16``, 2 ns
         - 4
         - 12,973
         - 161 s
       * - ``trtol=1 method=gear maxord=2``, 2 ns
         - 7
         - 9,194
         - 137 s
       * - ``trtol=1 xmu=0.3``, 2 ns
         - 3
         - 8,546
         - 120 s
       * - ``trtol=1 itl4=5``, 2 ns
         - 3
         - 8,098
         - 98 s
       * - ``trtol=1``, 0.5 ns
         - 0
         - 29,057
         - 288 s
       * - ``trtol=1``, 0.25 ns
         - 0
         - 56,806
         - 650 s

    With ``itl4=5`` the run was the same as the present one point for point, so the wrong state is
    reached within a few iterations. The 0.5 ns step puts every mod edge within 3 ns of the
    reference, and the crossings runs read exactly with it at slow_cold_high too, but it takes 2.7
    times the CPU time of the present testbench, while the CI run must shrink (cpu_budget in the
    pending list). So no control was taken, and the testbenches keep ``trtol=1`` and the 2 ns step.
    Every run in the table is one run at fast_passives_high. Apart from the earlier 0.5 ns run at
    slow_cold_high, none of these controls was run at the other crossings or at tt. An earlier
    single run with ``chgtol=1e-16`` and the default ``trtol`` read exactly at fast_passives_high and was not repeated. Estimated wire loads
    of 3 fF on each of the sequencer's 50 nets made the reads worse, with 5 bit errors at
    fast_passives_high and 3 at slow_passives_low (one run each, commit 175b99e). Not fixed yet. Two
    directions are left. The cells can be given the junction areas of their layout, so that each
    latch node carries the capacitance that holds it in silicon. The step can also be held short
    for a few nanoseconds ahead of each stage trip, for example from the oscillator's ramp, while
    the rest of the slot keeps 2 ns.

Words window too short at slow_cold
    Word 10 at the 500 kHz setting read one error at slow_cold, because the words testbench ran for
    3 us and eleven nominal slots, which ends before D0 at the corner's 348 kHz. The testbench now
    stops half a slot after the stop bit of the first whole frame, found on the ROM's word lines,
    and reads 101111 there at 348.0 kHz (2 ns step, 0.9 V rail, commit 6d7f4e4).

Words misread at fast_hot
    With the window set by the real rate, a 2 ns step reads word 10 at the 500 kHz setting exactly
    from a 0.9 or 1.1 V rail at fast_hot, but misreads from 1.2 V (001100) and 1.6 V (100100). At
    1.6 V neither a 1 ns step nor ``trtol=0.3`` at 2 ns helped, since both lost the frame, while a
    0.5 ns step read it exactly. The fast_hot row reads from 1.2 V with a 0.5 ns step (simulation-time document, The words
    testbench). The cause is the one of the misreads at the crossings, and it is not fixed.

Drawn core
----------

Generators misdrawn in micron units
    Under ``units microns`` the 18-finger devices came out about 8 fingers wide and the MIM arrays as
    single plates, because the kit's generators read box sizes in internal units. The script keeps
    internal units and gives every coordinate with a ``um`` suffix.

Switch gate in two halves
    LVS found a gate net of its own and six devices against five. Gates under 0.26 um get poly
    contacts on alternate ends, so one bar reached half the fingers. Both gate bars are now joined in
    metal 4 on the axis.

Coupling capacitors at half area
    LVS gave 1800 um2 against 3600 um2, as two plates a side had been drawn instead of four.

Switch wiring resistors narrow
    The switch resistors were extracted at 4.85 by 20.15 um, because narrower metal 4 met the
    resistor body. A full-width stub now ends each one.

Rule errors in the first drawing
    The guard rings had contacts on four sides and broke the contact spacing and metal 1 width at
    their corners, so they now have contacts on the left and right only. An unused gate contact of
    the driver broke the metal 1 minimum area. The 100 um storage fingers put n-diffusion more than
    15 um from its tap, so they are now 25 um fingers in four rows of five a side. A via beside the
    generator's own via column broke metal 3 spacing.

Source reached only through a well
    The first-stage PMOS was reported as reaching the rest of its net only through the well, as the
    p-well taps of the deep n-well were taken for substrate taps. The isolated-substrate marker is
    now drawn over the deep n-well.

Resonance moved by extraction
    With 21.9 um plates the extracted tank resonated at 1014.5 MHz with the bench coil at tt, against
    1049.8 MHz for the schematic without wire loads. The plates are now 20.75 um, which gives
    1038.5 MHz on the extracted core with the wider switch (resonance testbench, tt).

Tank tuned on a small-signal run
    The 20.75 um plates centred the small-signal resonance at tt with the rectifier off. At +3 dBm
    the conducting first stage adds capacitance, and at slow_cold the MIM is 11.5% high, so the rail
    there fell to 0.654 V (rail testbench, extracted core, 50 ps). The plates are now tuned from the
    rail testbench at +3 dBm and 25 ps for the best worst corner, which puts them at 20.3 um (Crossings
    document, Tank plates tuned at +3 dBm). The passive crossings pull in opposite directions and
    both stay under 0.9 V (0.875 and 0.860 V).

Modulation depth at slow_cold on the extracted core
    With the plates retuned to 20.75 um and the 48 um switch, the extracted core gave 18.5% at
    slow_cold (signoff sim of signoff/core.toml, mod). A run with the switch nodes saved showed why.
    The tank's common mode sits near 0.25 V, so with the 0.86 V rail on its gate the switch had little
    overdrive and left 0.52 V of the 0.64 V amplitude. The switch is now 96 um (eight 12 um fingers),
    which gives 26.5% at slow_cold, 88.8% at tt and 84.5% at fast_hot on the extracted core. It adds
    about 0.2% to the tank capacitance (1039.5 against 1038.5 MHz).

Extracted core too slow to simulate
    Magic writes every finger of a transistor and every unit of a MIM array as a device of its own,
    so the extracted core held about 210 transistors where the schematic holds 21. The modulation
    testbench took 126 s against 18 s for the schematic, and the rail testbench at +10 dBm ran past
    signoff's 30-minute limit in a CI attempt. Fingers with the same model, nets and sizes are now
    merged into one instance with m copies (``scripts/merge_fingers.tcl``, run by ``make extract``),
    and signoff simulates that netlist. The modulation testbench then took 22 s at tt and gave the
    same depth to five digits (72.512%) as Magic's own netlist.

Carrier run
-----------

Operating point at slow_cold
    The carrier run at slow_cold stopped before its first step, because the operating point failed
    on the kit's p-well to deep n-well diode of the rectifier's upper stage. A dead rail is a known
    state, so the benches that start from one now skip the operating point (``uic``, all nodes at
    0 V, sources ramped from 0). The diode itself could not be kept (see Rectifier).

Stop condition written with ``>``
    In ngspice's control language ``>`` redirects output, so ``let done = time > ceiling`` wrote a file
    named after the expression and left ``done`` unset. The first carrier run then stopped after the
    first word-line strobe. The condition now uses ``gt``.

Rail stays low at slow_cold
    In the carrier run at slow_cold the rail was 0.30 V at 2 us and reached only 0.825 V by 18 us, so
    the bit reader found no frame (CI run of commit d34bee9). Four-microsecond windows of the carrier
    run at slow_cold showed a differential tank amplitude of 0.51 V with a 100 ps maximum step and
    0.63 V with 50 ps, the same as the rail testbench, which runs at 50 ps and reached 1.1 V by 4 us.
    Worked from the frequency warp of the trapezoidal rule, a 100 ps step (about ten points a cycle)
    resonates the tank about 3.3% below its true frequency, and with the loaded Q near 11 that
    detuning alone takes a fifth off the amplitude. At tt the rectifier has room for that, but at
    slow_cold the tank is already detuned by the high capacitance corner and the devices are near
    threshold. At 50 ps the warp is under 1%, and a carrier run at slow_cold read 110101 at the coil,
    but it took 94 CPU minutes, so the carrier run in CI stays at 100 ps. This is open in
    ``signoff/pending`` under timestep.

Model
-----

Reference slower than the model at slow_cold
    The first model testbench compared the model with a transistor reference run at a 50 ps step,
    while the core's fits ran at 25 ps. At slow_cold the model's rail was 1.080 V from 4 to 5 us and
    the reference's 0.904 V, 176 mV apart. The core alone from a dead rail reached 0.67 V at 2 us
    with a 50 ps step and 0.88 V with 25 ps: the coarser step warps the tank further onto the steep
    low side of its response at that corner (see Carrier run), which the fits did not share. The
    reference now runs at 25 ps, the step of the fits.

Clamp onset row blind to a short sense diode
    A sense stack with its lower diode 1.6 um long in place of 16 um moved the clamp's 1 uA onset only
    to 1.42 V at tt (1.55 V at slow_cold), inside the 0.9 to 1.6 V of the onset row, because the
    comparator then switches the shunt on gradually. The 10 uA point moved to 1.72 V. The clamp
    testbench now also prints the rail at which the clamp sinks 3.1 mA, all that the rectifier gives
    at +10 dBm, which that slip moves to 1.81 V at slow_cold.
