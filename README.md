# brisk-coil

brisk-coil is a battery-less identification and backscatter macro for an implanted sensor chip, in
SKY130. A 1.04 GHz near-field carrier rings a tank made of an on-chip one-turn coil and a MIM
capacitor. A two-stage cross-coupled rectifier turns the tank voltage into the rail, and a shunt
clamp limits it. A power-on reset, a beta-multiplier-biased ring oscillator and a small sequencer then
read one of four 6-bit words from a NOR ROM and switch a load across the tank at 1 MHz or 500 kHz.
The reader sees the word as a change of the tank amplitude.

```
 coil_p ─┬──────────┬───────────────┬──────────────┐
  (2 nH) │ tankcap  │ rectifier     │ modswitch    │        rail ──┬── clamp
 coil_n ─┴──────────┴─ 2 stages ────┴── NMOS ──────┘               ├── por ──── rst_n ─┐
                         │ store, isolated by mod                  ├── osc ──── clk ───┤
                         └── rail                                  │      ↑ rate_slow  ├── sequencer
                                                                   └── rom  ←─ wl[3:0] ┤   a1 a2 slow
                                                                        d[5:0] ───────┘
```

The circuits are hand-written SPICE in `circuits/`, one block a file. The RF core (tank capacitor,
rectifier and modulation switch) is drawn by a short Magic Tcl script, `layout/core.tcl`, with the
kit's device generators, and every testbench that holds the core simulates its extraction. The
sequencer is SystemVerilog in `rtl/`. It goes through the stock OpenROAD flow (`flow/`), and the
testbenches simulate the routed design, written out by `write_cdl`, as the kit's transistor netlists. The testbenches in `benches/` are plain ngspice decks, and the bit
reader in `scripts/` is Tcl.

![Drawn core](doc/core_layout.png)

The drawn core, rendered from the GDS that `make layout` writes (`scripts/layout_png.py` renders it
and `make plots` frames it for `doc/`).

## Results

All figures below come from one `.ci/run` on a clean clone of commit 653dae8 (both
configurations, 2026-12-23). The RF core is simulated from its extraction, with the parallel
fingers merged, in every testbench that holds it: the carrier run and the rail, words, power and
modulation testbenches (E in the table). Every other block is its schematic (S). signoff's own
table calls every figure of `signoff/tag.toml` schematic, because that configuration is of kind
models. Where a row is not met, it stands in `signoff/pending` with its reason.

| Row | Limit | Netlist | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| Carrier run: word 110101 at the coil (bit errors) | 0 | E | 0 | no figure (no frame) | 0 | open (slow_cold) |
| Carrier run: lowest rail from 2 us | at least 0.9 V | E | 1.175 V | no figure (0.057 V at 2 us) | 1.004 V | open (slow_cold) |
| Carrier run: highest rail from 2 us | at most 1.6 V | E | 1.230 V | no figure (0.498 V at 22 us) | 1.195 V | open (slow_cold) |
| Carrier run: bit rate | | E | 908.3 kHz | | 1131 kHz | |
| Rail peak at +10 dBm | at most 1.6 V | E | 1.546 V | 1.513 V | 1.303 V | met |
| Rail at 0 dBm from 2 us (stretch) | at least 0.9 V | E | 0.997 V | | | met |
| Words from the bench rail, 4 words at 2 rates | 0 errors | E | 0 in all 8 reads | | | met |
| Fast rate | 600 to 1400 kHz | S | 902.1 kHz | 666.3 kHz | 1331.7 kHz | met |
| Slow rate | 300 to 700 kHz | S | 451.9 kHz | 337.7 kHz | 683.6 kHz | met |
| Rate ratio, 30 mismatch samples | 1.9 to 2.1 | S | 1.944 to 2.047 (mean 1.994) | | | met |
| Load power at 1.2 V, 1 MHz | at most 6 uW (stretch 3 uW) | E | 2.31 uW | | | met |
| Modulation depth at +3 dBm, core with the clamp | at least 20% | E | 83.9% | 24.6% | 79.8% | met |
| Modulation depth, extracted core alone (`signoff/core.toml`) | at least 20% | E | 88.8% | 26.5% | 84.5% | met |
| Reset release after 90% of the rail, 0.5 us ramp | at most 1 us | S | 0.37 us | 0.83 us | 0.19 us | met |
| Bias start-up, 0.5 us and 50 us ramps | at most 1 us | S | 0.75 us, 0 | 0.33 us, 0 | 0.59 us, 0 | met |
| Clamp phase margin, on the rectifier's store | at least 45 deg | S | 47.2 deg | 58.9 deg | 73.9 deg | met |
| Rail at reset release, 0.5, 5 and 50 us ramps (own row) | at least 0.6 V | S | 0.72 V or more | 0.74 V or more | 0.71 V or more | met |
| Rail at reset release after a dip to 0.3 V (own row) | at least 0.6 V | S | 1.20 V | 0.90 V | 1.60 V | met |
| Rail at reset release, 50 us ramp to 0.9 V (own row) | at least 0.6 V | S | | | 0.70 V | met |
| Fast and slow rate from a 0.9 V rail (own rows) | 600 to 1400 and 300 to 700 kHz | S | 812.0 and 407.6 kHz | 666.3 and 337.7 kHz | 1066.8 and 541.1 kHz | met |
| Model against transistors | at most 50 mV | | | | | not built yet |
| Logic testbench, reset test | | | | | | not built yet |

The drawn core passes DRC and LVS, its area is 145,770 um2, and both planted faults are caught: the
switch drawn with half its fingers (LVS) and the oscillator with one mirror unit dropped (the fast
rate at tt and slow_cold). `signoff/core.toml` ends SIGNOFF PASS and `signoff/tag.toml` SIGNOFF
OPEN.

At slow_cold the carrier run reads no frame. Its 100 ps step warps the tank's resonance about 3.3%
low, and at tt the same step reads the highest rail 133 mV under a 25 ps run (simulation-time
document). Finer steps give figures at slow_cold, but the start is still too slow there: the rail
reaches 0.86 V at 2 us in the modulation testbench at 25 ps. Both stand in `signoff/pending`.
The lowest rail at +10 dBm is 0.919 V at fast_hot, after the switch has been on for the longest run
of the word. The clamp's onset is 1.268 V at tt, 1.288 V at slow_cold and 1.066 V at fast_hot.
Over the 30 mismatch samples the fast rate spans 646 to 1134 kHz and the slow rate 326 to 566 kHz,
inside their rows. The crossings of the ranges are recorded in the crossings document.

The sequencer's flow is newer than that CI run. `signoff sim signoff/tag.toml flow --corner tt`
gives the figures below for the routed design with its extracted parasitics, at the slow
(ss_n40C_1v28) and fast (ff_100C_1v65) Liberty views with a 5% derate.

| Figure | Limit | Value |
|---|---|---|
| Routing and antenna violations | 0 | 0 |
| Worst setup slack | at least 0 ns | 59.35 ns |
| Worst hold slack | at least 0 ns | 0.0998 ns |

The routed netlist holds 41 cells and 618 transistors, against 38 cells and 590 transistors from
the plain Yosys mapping it replaces. The clock tree adds three clkbuf_2 (12 transistors) and the
hold repair one dlygate4sd3_1 (8 transistors) on the release of the reset synchroniser, which
drives the other registers' asynchronous resets. The ports are left unbuffered, and taps and fill
cells stay out of the netlist. The power testbench reads 2.35 uW at tt on it, where the CI run above read 2.31 uW on the Yosys netlist. One flow run takes about
65 s of wall time and 80 s of CPU time, and CI runs it twice (`make all` and the `flow` bench).

The CI run took 1681 s of wall time and 7556 s (126 minutes) of user CPU time on 8 cores, against
an aim of 120 minutes of CPU time. The simulation-time document gives the time of each testbench.

## Ports

| Block | Ports |
|---|---|
| tag | coil_p coil_n rail vss a1 a2 slow |
| core | coil_p coil_n rail vss mod (tankcap, rectifier and modswitch) |
| tankcap | p n |
| rectifier | rf_p rf_n mod rail vss |
| modswitch | rf_p rf_n mod rail vss |
| clamp | rail vss (clamp_sense rail vss gate, clamp_shunt gate rail vss) |
| por | rail vss rst_n |
| osc | rail vss rate_slow clk |
| rom | rail vss wl0 wl1 wl2 wl3 d0 d1 d2 d3 d4 d5 |
| sequencer | clk rst_n a1 a2 slow d0..d5 wl0..wl3 mod rate_slow rail vss |

A1, A2 and slow are rail-referenced inputs. A1A2 selects the word and slow selects 500 kHz.

| A1A2 | Word (D5 to D0) |
|---|---|
| 00 | 110101 |
| 01 | 110001 |
| 10 | 101111 |
| 11 | 101101 |

A frame has eight slots: a start bit (1), D5 to D0, and a stop bit (0). A 1 turns the switch on and
lowers the tank amplitude. The pins are registered once a frame, on the edge into the stop slot, and
the ROM word line is strobed during that slot. After reset the first edge enters the stop slot, so
the first frame already carries the word and rate that the pins select.

## Use

The project needs the tools of the machine image: ngspice, Yosys with `read_slang`, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh 8.6 with tcltest, Magic, a Python with KLayout's module (`$PYTHON_EXE`, default `python3`), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
`signoff` run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending` with its reason.

```
make tag CORNER=tt      # carrier run: rail, bits at the coil and rate (CORNER=ss for slow_cold)
make check              # builds everything, runs the Tcl tests and signoff run on both configurations
```

`make words CORNER=tt SPEED=500k WORD=11` reads one word from a bench rail. `make layout` draws the
core into `build/layout/` and renders its picture. `make extract` extracts it through `signoff
extract` (capacitance only; the tank's wiring resistance is drawn as the kit's metal resistors,
which the extraction keeps) and merges the parallel fingers of Magic's netlist into
`build/extracted/core_merged.spice`, which both configurations simulate. `make model` and
`make sweep-power` are not built yet and fail with that message.

`make plots` draws the datasheet's pictures into `doc/` with `scripts/plots.tcl` and gnuplot. The
target installs Debian's gnuplot-nox when gnuplot is missing. It runs no simulation but reads the
records that earlier runs left, and a picture whose record is missing or unreadable fails the
target. Each picture names the script, its source (model, schematic or extracted core) and the
record it came from.

| Picture | Record | Written by |
|---|---|---|
| `doc/rail_power.png` | `doc/sweep_power.csv` | `make sweep-power` |
| `doc/carrier_tt.png` | `envelope.txt` and `rail.txt` in `CARRIER_RUN` | the carrier testbench (tag) at tt |
| `doc/rate_rail.png` | `rate_transistor.csv` and `rate_model.csv` in `MODEL_RUN` | the model testbench at tt |
| `doc/core_layout.png` | `build/layout/core.png` | `make layout` |

`CARRIER_RUN` defaults to `build/signoff/tag/spec/tag/tt`, where `signoff run signoff/tag.toml`
leaves the carrier run. `signoff sim signoff/tag.toml tag --corner tt` leaves it in
`build/signoff/tag.sim.tag/spec/tag/tt` instead, so that run is drawn with
`make plots CARRIER_RUN=build/signoff/tag.sim.tag/spec/tag/tt`. `MODEL_RUN` defaults to
`build/signoff/tag/spec/model/tt`. The model testbench and `make sweep-power` are not built yet, so
their two pictures fail for now.

`make check` runs two configurations: `signoff/tag.toml` for the whole tag and `signoff/core.toml`
for the drawn core alone (DRC, LVS, the modulation depth on the extracted core, and a planted fault
that draws the switch with half its fingers). `signoff/crossings.toml` adds the crossings of the
ranges as corners for runs outside CI.

The locked corners are tt (1.2 V, 27 C), slow_cold (ss, 0.9 V, 0 C, resistors and capacitors high)
and fast_hot (ff, 1.6 V, 70 C, low). In the carrier runs the rail is made by the rectifier, so the
corner's supply does not set it.

## Documents

- `doc/design_review.rst`: the cases found by the reviews of the plan, with their fixes and runs.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/timing.rst`: CPU time of each testbench, where the carrier run's time goes, and the
  time-step study.
- `doc/corners.rst`: each block's shortest testbench at the crossings of the ranges.
