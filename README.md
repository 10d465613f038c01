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
testbenches simulate the routed design, written out by `write_cdl`, as the kit's transistor
netlists. `model/tag_model.sv` is a timed real-number model of the whole tag for the implant
chip's simulations, with the RTL inside it. The testbenches in `benches/` are plain ngspice decks,
and the bit reader, the clamp's loop-gain reader, the model's fits and the plots are Tcl in
`scripts/`. The datasheet (`doc/datasheet.rst`) gives the macro's figures and curves.

![Drawn core](doc/core_layout.png)

The drawn core, rendered from the GDS that `make layout` writes (`scripts/layout_png.py` renders it
and `make plots` frames it for `doc/`).

## Set-up

The project needs the tools of the machine image: ngspice, Yosys with `read_slang`, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, tclsh 8.6 with tcltest, Magic, a Python
with KLayout's module (`$PYTHON_EXE`, default `python3`), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff` run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its
reason. On a fresh clone, two commands set up the rest:

```
apt-get install gnuplot-nox   # only for make plots
make all extract              # routed sequencer netlist and the extracted core, which the testbenches simulate
```

## Use

```
make tag CORNER=tt                    # carrier run: rail, bits at the coil and rate (CORNER=ss for slow_cold)
make words CORNER=tt SPEED=500k WORD=11   # one word read from a bench rail
make model CORNER=tt                  # block fits, the model at +3 dBm and its transistor reference
make sweep-power                      # rail against available power on the model, -6 to +10 dBm, three corners
make plots                            # the datasheet's pictures from the run records
make check                            # builds everything, runs the Tcl tests and signoff run on both configurations
```

`make layout` draws the core into `build/layout/` and renders its picture. `make extract` extracts
it through `signoff extract` (capacitance only; the tank's wiring resistance is drawn as the kit's
metal resistors, which the extraction keeps) and merges the parallel fingers of Magic's netlist into
`build/extracted/core_merged.spice`, which both configurations simulate. The simulating targets
run it first when that file is missing.

`make model` prints the fitted parameters and both rails, and leaves the parameter file that the
model reads (`params.txt`) in `build/signoff/tag.sim.model/spec/model/CORNER`. `make sweep-power`
writes `doc/sweep_power.csv`, and the tag model document records its results.

`make plots` draws the datasheet's pictures into `doc/` with `scripts/plots.tcl` and gnuplot, and
installs Debian's gnuplot-nox when gnuplot is missing. It runs no simulation but reads the records
that earlier runs left, and a picture whose record is missing or unreadable fails the target. Each
picture names the script, its source (model, schematic or extracted core) and the record it came
from.

| Picture | Record | Written by |
|---|---|---|
| `doc/rail_power.png` | `doc/sweep_power.csv` | `make sweep-power` |
| `doc/carrier_tt.png` | `envelope.txt` and `rail.txt` in `CARRIER_RUN` | the carrier testbench (tag) at tt |
| `doc/rate_rail.png` | `rate_transistor.csv` and `rate_model.csv` in `MODEL_RUN` | the model testbench at tt |
| `doc/core_layout.png` | `build/layout/core.png` | `make layout` |

`CARRIER_RUN` defaults to `build/signoff/tag/spec/tag/tt` and `MODEL_RUN` to
`build/signoff/tag/spec/model/tt`, where `signoff run signoff/tag.toml` leaves them. A run of
`signoff sim` leaves them under `build/signoff/tag.sim.BENCH/` instead, for example
`make plots CARRIER_RUN=build/signoff/tag.sim.tag/spec/tag/tt`.

`make check` runs two configurations: `signoff/tag.toml` for the whole tag and `signoff/core.toml`
for the drawn core alone (DRC, LVS, the modulation depth on the extracted core, and a planted fault
that draws the switch with half its fingers). `signoff/crossings.toml` adds the crossings of the
ranges as corners for runs outside CI.

The locked corners are tt (1.2 V, 27 C), slow_cold (ss, 0.9 V, 0 C, resistors and capacitors high)
and fast_hot (ff, 1.6 V, 70 C, low). In the carrier runs the rail is made by the rectifier, so the
corner's supply does not set it.

## Results

All figures below come from one `.ci/run` on a clean clone of commit 1162322 (both
configurations, 2026-12-25). The RF core is simulated from its extraction, with the parallel
fingers merged, in every testbench that holds it: the carrier run and the rail, words, power,
modulation and model testbenches (E in the table). Every other block is its schematic (S), and M is
the model. signoff's own table calls every figure of `signoff/tag.toml` schematic, because that
configuration is of kind models. Where a row is not met, it stands in `signoff/pending` with its
reason.

| Row | Limit | Netlist | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| Carrier run: word 110101 at the coil (bit errors) | 0 | E | 0 | 0 | 0 | met |
| Carrier run: lowest rail from 2 us | at least 0.9 V | E | 1.177 V | 1.133 V | 1.007 V | met |
| Carrier run: highest rail from 2 us | at most 1.6 V | E | 1.372 V | 1.216 V | 1.105 V | met |
| Carrier run: bit rate | | E | 913.9 kHz | 745.5 kHz | 1129 kHz | |
| Rail peak at +10 dBm | at most 1.6 V | E | 1.488 V | 1.517 V | 1.277 V | met |
| Rail peak at +10 dBm, typical devices at 0 C (own row) | at most 1.6 V | E | 1.555 V | | | met |
| Rail at 0 dBm from 2 us (stretch) | at least 0.9 V | E | 1.056 V | | | met |
| Words from the bench rail, 4 words at 2 rates | 0 errors | E | 0 in all 8 reads | | | met |
| Word 10 at 500 kHz from the bench rail (own rows) | 0 errors | E | | 0 (0.9 V rail) | 0 (1.2 V rail) | met |
| Fast rate | 600 to 1400 kHz | S | 902.1 kHz | 666.3 kHz | 1331.7 kHz | met |
| Slow rate | 300 to 700 kHz | S | 451.9 kHz | 337.7 kHz | 683.6 kHz | met |
| Rate ratio, 30 mismatch samples | 1.9 to 2.1 | S | 1.944 to 2.047 | | | met |
| Load power at 1.2 V, 1 MHz | at most 6 uW (stretch 3 uW) | E | 2.40 uW | | | met |
| Modulation depth at +3 dBm, core with the clamp | at least 20% | E | 84.0% | 68.8% | 79.4% | met |
| Modulation depth, extracted core alone (`signoff/core.toml`) | at least 20% | E | 89.5% | 69.7% | 80.6% | met |
| Reset release after 90% of the rail, 0.5 us ramp | at most 1 us | S | 0.37 us | 0.83 us | 0.19 us | met |
| Bias start-up, 0.5 us and 50 us ramps | at most 1 us | S | 0.75 us, 0 | 0.33 us, 0 | 0.59 us, 0 | met |
| Clamp phase margin, on the rectifier's store | at least 45 deg | S | 47.3 deg | 53.7 deg | 56.7 deg | met |
| Settled rail at +3 dBm, model against transistors | at most 50 mV | M, E | 1.07 mV | 14.44 mV | 0.85 mV | met |
| Logic testbench: failures, and unknown outputs after reset | 0 and 0 | RTL | 0 and 0 | | | met |
| Flow: violations, setup and hold slack (5% derate) | 0, at least 0 ns | routed | 0, 59.35 ns, 0.0998 ns | | | met |
| Rail at reset release, 0.5, 5 and 50 us ramps (own row) | at least 0.6 V | S | 0.72 V or more | 0.74 V or more | 0.71 V or more | met |
| Rail at reset release after a dip to 0.3 V (own row) | at least 0.6 V | S | 1.20 V | 0.90 V | 1.60 V | met |
| Rail at reset release, 50 us ramp to 0.9 V (own row) | at least 0.6 V | S | | | 0.70 V | met |
| Fast and slow rate from a 0.9 V rail (own rows) | 600 to 1400 and 300 to 700 kHz | S | 812.0 and 407.6 kHz | 666.3 and 337.7 kHz | 1066.8 and 541.1 kHz | met |
| Clamp onset at 1 uA (own row) | 0.9 to 1.6 V | S | 1.265 V | 1.288 V | 1.047 V | met |
| Rail at which the clamp sinks 3.1 mA (own row) | at most 1.6 V | S | 1.275 V | 1.289 V | 1.146 V | met |

The drawn core passes DRC and LVS and its area is 145,370 um2. All four planted faults are caught:
the switch drawn with half its fingers (LVS), the oscillator with one mirror unit dropped (the fast
rate), the clamp's lower sense diode drawn 1.6 um long (the rail at which the clamp sinks 3.1 mA,
1.82 V at slow_cold), and the shift register sending D0 first (the logic testbench). Both
configurations end SIGNOFF PASS. Items that no row judges stand open in `signoff/pending`, among
them the crossings, the carrier run's time step and the CI time.

The carrier run steps at 25 ps and co-simulates the sequencer's RTL in Icarus through ngspice's
d_cosim, with the cells' supply current and drive stood in by fitted charges and resistances
(`benches/sequencer_cosim.spice`). Against 12.5 ps (commit 5e9c0b2) the same bits are read at
every corner, but the rails at slow_cold and fast_hot move by 15 to 33 mV (`timestep` in
`signoff/pending`). The stand-in does not draw what the cells draw while the rail comes up, so the
start is optimistic (`carrier_cosim_start`). The sequencer's routed netlist holds 41 cells and 618
transistors, against 38 cells and 590 from the plain Yosys mapping it replaced. The clock tree adds
three clkbuf_2 and the hold repair one dlygate4sd3_1. The model's rail against available power is
in the tag model document.

That CI run took 1229 s of wall time and 7,842 s (130.7 minutes) of user CPU time on 8 cores, with
nothing else running, against the aim of 120 minutes of CPU time. A second run, of commit fa9cb11
(the same circuits, with the store of the clamp testbenches shared), gave the same figures in
1478 s and 156.7 minutes. The simulation-time document
gives the time of each testbench, and `cpu_budget` stands open in `signoff/pending`.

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

## Documents

- `doc/design_review.rst`: the cases found by the reviews of the plan, with their fixes and runs.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/timing.rst`: CPU time of each testbench, where the carrier run's time goes, and the
  time-step study.
- `doc/corners.rst`: each block's shortest testbench at the crossings of the ranges.
- `doc/datasheet.rst`: the macro's datasheet, with its main curves.
- `doc/model.rst`: the tag model's equations, fits, agreement with the transistors and the power
  sweep.
