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
sequencer is SystemVerilog in `rtl/`, synthesised with Yosys to sky130_fd_sc_hd cells and simulated
as the kit's transistor netlists. The testbenches in `benches/` are plain ngspice decks, and the bit
reader in `scripts/` is Tcl.

![Drawn core](doc/core_layout.png)

The drawn core, rendered from the GDS that `make layout` writes (`scripts/layout_png.py` generates
the picture).

## Results

@RESULTS@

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
make check              # builds everything, runs the Tcl tests and signoff run on both configurations
```

`make words CORNER=tt SPEED=500k WORD=11` reads one word from a bench rail. `make layout` draws the
core into `build/layout/` and renders its picture. `make extract` extracts it through `signoff
extract` (capacitance only; the tank's wiring resistance is drawn as the kit's metal resistors,
which the extraction keeps) and merges the parallel fingers of Magic's netlist into
`build/extracted/core_merged.spice`, which both configurations simulate. `make model` and
`make sweep-power` are not built yet and fail with that message.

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
