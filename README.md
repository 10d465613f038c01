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
kit's device generators. Its own configuration, `signoff/core.toml`, simulates the extracted core;
the testbenches of the whole tag still simulate its schematic.
The sequencer is SystemVerilog in `rtl/`, synthesised with Yosys to sky130_fd_sc_hd cells and
simulated as the kit's transistor netlists. The testbenches in `benches/` are plain ngspice decks,
and the bit reader in `scripts/` is Tcl.

![Drawn core](doc/core_layout.png)

The drawn core, rendered from the GDS that `make layout` writes (`scripts/layout_png.py` generates
the picture).

## Results

All figures below come from one `signoff run` of `signoff/tag.toml` in a clean clone (CI run of
2026-12-23 on commit d34bee9, schematic netlists with estimated wire loads; nothing is extracted
yet). Where a row is not met, it stands in `signoff/pending` with its reason.

The core is now drawn. A `signoff run` of `signoff/core.toml` (extracted core) gives DRC and LVS
clean, the planted half-finger switch caught by LVS, a core area of 146,790 um2, and the
modulation depth given in `signoff/pending` and the design failures document. The whole tag's
testbenches still simulate the schematic core: with the extracted core, a CI attempt on commit
04fc644 read all eight words exactly at tt, but its rail testbench at +10 dBm ran past its
30-minute limit, so the extracted core waits for the CPU time to be found. The table below is the
schematic CI run of commit d34bee9.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Carrier run: word 110101 at the coil (bit errors) | 0 | 0 | no figure | 0 | open (slow_cold) |
| Carrier run: lowest rail from 2 us | at least 0.9 V | 1.193 V | no figure (0.300 V at 2 us) | 1.013 V | open (slow_cold) |
| Carrier run: highest rail from 2 us | at most 1.6 V | 1.353 V | no figure (0.825 V) | 1.173 V | open (slow_cold) |
| Carrier run: bit rate | | 890 kHz |  | 1089 kHz | |
| Carrier run: reset release after the rail reaches 90% | | 0.10 us |  | 0 (before 90%) | |
| Rail peak at +10 dBm | at most 1.6 V | 1.544 V | 1.542 V | 1.290 V | met |
| Rail at 0 dBm from 2 us (stretch) | at least 0.9 V | 1.061 V | | | met |
| Words from the bench rail, 4 words at 2 rates | 0 errors | 0 in all 8 reads | | | met |
| Fast rate | 600 to 1400 kHz | 874 kHz | 647 kHz | 1273 kHz | met |
| Slow rate | 300 to 700 kHz | 437 kHz | 328 kHz | 652 kHz | met |
| Rate ratio, 30 mismatch samples | 1.9 to 2.1 | 1.964 to 2.034 | | | met |
| Load power at 1.2 V, 1 MHz | at most 6 uW (stretch 3 uW) | 2.20 uW | | | met |
| Modulation depth at +3 dBm | at least 20% | 73.9% | 50.4% | 65.0% | met |
| Reset release after 90% of the rail, 0.5 us ramp | at most 1 us | 0.35 us | 0.72 us | 0.18 us | met |
| Rail at reset release, 0.5, 5 and 50 us ramps (own row) | at least 0.6 V | 0.71 V or more | 0.71 V or more | 0.70 V or more | met |
| Rail at reset release after a dip to 0.3 V (own row) | at least 0.6 V | 1.20 V | 0.90 V | 1.60 V | met |
| Bias start-up, 0.5 us and 50 us ramps | at most 1 us | 0.81 us, 0 | 0.41 us, 0.17 us | 0.59 us, 0 | met |
| Clamp phase margin | at least 45 deg | 51.4 deg | 66.5 deg | 74.1 deg | met |
| Model against transistors | at most 50 mV | | | | not built yet |
| Logic testbench, reset test, flow | | | | | not built yet |

The rate ratio holds over the 30 samples, but the absolute rate does not: the fast rate spans 564 to
1011 kHz over the same samples, so one sample falls under 600 kHz (and under 300 kHz at the slow setting). No row holds the rate under
mismatch yet, and `signoff/pending` lists it. The clamp's onset is 1.268 V at tt, 1.288 V at
slow_cold and 1.066 V at fast_hot, and at 1.2 V and tt it draws 255 nA.

The CI run took 3861 s of wall time on 8 cores and 18,694 (312 minutes) s of CPU time in all, against an aim
of 120 minutes of CPU time, which is not met. At slow_cold the carrier run's rail rises to only
0.825 V by 18 us, so no frame is read there; the cause is not found yet (`signoff/pending`). The simulation-time document gives the CPU time of each testbench.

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

The project needs the tools of the machine image: ngspice, Yosys with `read_slang`, tclsh 8.6 with
tcltest, Magic, a Python with KLayout's module (`$PYTHON_EXE`, default `python3`), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
`signoff` run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending` with its reason.

```
make tag CORNER=tt      # carrier run: rail, bits at the coil and rate (CORNER=ss for slow_cold)
make check              # builds everything, runs the Tcl tests and signoff run on signoff/tag.toml
```

`make words CORNER=tt SPEED=500k WORD=11` reads one word from a bench rail. `make layout` draws the
core into `build/layout/` and renders its picture, and `make extract` extracts it through
`signoff extract signoff/core.toml` (capacitance only; the tank's wiring resistance is drawn as the
kit's metal resistors, which the extraction keeps). `make model` and `make sweep-power` are not
built yet and fail with that message.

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
