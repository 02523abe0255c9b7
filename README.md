# sscg: spread-spectrum fabric clock

sscg is a charge-pump PLL on SKY130 at 1.8 V that makes the 1.0 GHz fabric clock of a network-on-chip switch die from a 50 MHz reference, with an optional 0.5% triangle down-spread at 31.25 kHz, from -40 to 125 C. Its oscillator is a differential gyrator-C active inductor with a switched res_high_po feedback bank for the coarse bands, a Vgm transconductance trim for the fine bands and nfet_01v8 varactors on the loop's control voltage. Logic at the reference rate calibrates the bands, detects lock and runs the MASH 1-1-1 and the triangle profile. A sampled z-domain model in Python predicts what the transistor runs are too slow to show. The datasheet (`doc/datasheet.rst`) describes the IP as an SoC integrator uses it, with the pins, registers, programming and interface timing.

```
 ref_clk ─► ref buffer ─► PFD ─up/dn─► CP ─► LPF ── vctrl ──┬─► VCO core ─► CML-to-CMOS ─┬─► clk_out (gated until lock)
 50 MHz                   ▲   └ phase_err       ▲ hold       │     ▲ band ▲ vgm ▲ vvar    │
                          │                     │       vctrl_mon  │      │              ▼
                          └──────── ck_div ◄─── MMD 2/3 × 4 (16..31) ◄─────┼────────── clk_fb
                                         │           ▲ div_p[3:0]   │   Vgm DAC ◄ trim[4:0], fast
  bias (beta multiplier) ─► CP, DAC, buffer, vhold, vvar
                 logic: sequencer, search, tracking, lock detect, watchdog, registers (ck_ref)
                        MASH 1-1-1, triangle profile, reference watchdog (ck_div)
```

## Summary

Every figure comes from the clean-clone CI run at commit 19b2927 (`.ci/run` with an empty HOME), the crossings' from its `crossings` configuration, except the area, which is read from the GDS that `make layout` draws at 9a327ef.

| Parameter | Limit | Figure | Run | Kind |
|---|---|---|---|---|
| Frequency | 1.0 GHz from 50 MHz, 0.85 to 1.10 GHz reached at every corner | lowest at most 0.569 GHz, highest at least 1.241 GHz | `tuning`, five corners | extracted |
| Spread depth | 0.45 to 0.55% down | 0.4999 to 0.5019% | `model`, five corners | model |
| Spread rate | 31.0 to 31.5 kHz | 31.239 to 31.268 kHz | `model`, five corners | model |
| Random jitter, 10 kHz to 25 MHz | at most 10 ps rms at slow (stretch 8) | **11.14 ps**, pending | `model`, slow | model (estimate, extracted core) |
| Lock time from reset | at most 20 us | 14.00 to 15.12 us | `model`, five corners | model |
| Reference spur | at most -35 dBc (stretch -40) | -64.6 dBc or lower | `pump`, three corners | extracted |
| Duty cycle | 47 to 53% | 48.72% at the worst of 12 samples at typical; over each sample's own search 48.50 to 51.77% (30 samples at typical, 8 at each other corner) | `duty`, five corners | extracted |
| Power at typical | at most 24 mW | 13.73 mW (9.24 analog, 4.49 logic) | `loop` and `flow`, typical | analog on ten transistor cycles with the extracted core, logic on the routed netlist with every net at half the clock rate (an upper bound) |
| Area | | oscillator core 142.07 by 245.87 um (0.0349 mm2), the routed logic not measured, the other blocks not drawn | `make layout` at 9a327ef, bounding box of the GDS | drawn layout |
| Supply | 1.8 V, 5% either way | simulated at 1.71, 1.80 and 1.89 V | the five corners | as each row |
| Temperature | -40 to 125 C | simulated at -40, 27 and 125 C | the five corners | as each row |
| Model against the loop, 1 ns phase step | at most 20% | 5.52 to 10.29% | `loop`, three corners | model against the behavioural settling run |

Bold figures miss their row and stand in `signoff/pending`.

## Using it

Two commands do everything on a fresh machine, set-up included:

| Command | What it does |
|---|---|
| `make` | the main job: the closed loop on transistors at the typical corner, with its results printed |
| `make test` | the unit tests, beside `signoff run` on every configuration in `signoff/`; the configurations run side by side, and each log is printed whole as its run ends (also kept in `build/logs/`) |

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which `make test` prints at the end. The configurations are `signoff/sscg.toml` (the three corners) and `signoff/crossings.toml` (the crossings hot and cold). Each includes its locked limits (`signoff/sscg.limits.toml`, `signoff/crossings.limits.toml`), which are copies of the specification's and are never edited here. `signoff/vco_core.toml` judges the drawn oscillator core (DRC, LVS, extraction and the core bench on the extracted netlist) against `signoff/vco_core.limits.toml`. `make layout` draws its GDS into `build/gds/`, `make extraction` extracts it for the loop's configurations, and `make test` and `make` do both first.

## Results

The corners are typical (tt, 1.80 V, 27 C), slow (ss, 1.71 V, 125 C, high R and C) and fast (ff, 1.89 V, -40 C, low R and C), and the crossings hot (ff, 1.71 V, 125 C, low R and C) and cold (ff, 1.89 V, -40 C, high R and C). Figures marked extracted ran on the oscillator core's extracted layout with the other blocks as schematics. The loop rows come from the `loop` bench's settling run, with a behavioural oscillator and divider fitted at that corner, and its ten cycles on transistors. The whole loop on transistors runs outside CI and is recorded in "Whole transistor loop at every corner". The design history (`doc/design_history.rst`) tells how each bench is built and which attempts moved the figures. Every figure below comes from the clean-clone CI run at commit 19b2927.

| Row | Limit | typical | slow | fast | hot | cold | Bench, kind |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 0.85 | 0.431 | 0.307 | 0.569 | 0.486 | 0.375 | `tuning`, extracted |
| range_high (GHz) | at least 1.10 | 1.762 | 1.241 | 2.342 | 1.826 | 1.748 | `tuning`, extracted |
| core_range_high (GHz) | at least 1.10 | 1.767 | 1.242 | 2.357 | | | `core` in `signoff/vco_core.toml`, the core alone, extracted |
| band_overlap (%) | at least 1.0 | 8.59 | 10.09 | 6.73 | | | `tuning`, extracted |
| divider_margin (%) | at least 10 | 10 | 10 | 10 | | | `divider`, against the extracted core's maximum, a lower bound (see the design history) |
| bias_start (us) | at most 2 | 1.142 | 1.449 | 0.901 | 0.983 | 1.413 | `bias`, slower of supply ramp and `en`, schematic |
| spur (dBc) | at most -35 | -66.9 | -64.6 | -66.4 | | | `pump`, with the Kvco that it measures on the extracted core |
| lock_time (us) | at most 20 | 14.00 | 14.08 | 15.12 | 14.06 | 14.50 | `model`, model from the measured blocks |
| jitter (ps rms, 10 kHz to 25 MHz) | at most 10 (stretch 8), slow only | | **11.14** | | | | `model`, estimate from the simulated ISF, device noise and measured loop gain, extracted core |
| lock_typical, lock_corners (ps) | at most 100 | 60.71 | 62.03 | 49.08 | | | `loop`, settling run |
| step_agreement (%) | at most 20 | 6.23 | 5.49 | 10.30 | | | `loop` settling run against the model |
| power_analog (mW) | at most 24 | 9.24 | | | | | `loop`, ten cycles on transistors, extracted core |
| power_logic (mW) | at most 24 | 4.49 | | | | | `flow`, routed netlist at typical, every net at half the clock rate (an upper bound) |
| power_total (mW), goal | at most 24 | 13.73 | | | | | the two above |
| slack_slow, slack_fast (ns) | at least 0 | +0.319, +0.103 | | | | | `flow`, stock OpenROAD flow on sky130hd, 5% derate, routed netlist |
| route_violations | 0 | 0 | | | | | `flow`, after detailed routing |
| logic_failures | 0 | 0 | | | | | `logic`, RTL on Icarus against the model's fits, 1142206 checks with no listed miss |
| logic_reset_unknowns | 0 | 0 | | | | | `logic`, RTL on Icarus |
| duty (%) | 47 to 53 | 50.26 | 50.18 | 50.35 | | | `duty`, the extracted core driving the converter at the search's codes |
| duty_mismatch (%), worst of 12 samples | 47 to 53 | 48.72 (the twelve give 48.72 to 50.88) | | | | | `duty`, as above, twelve fixed-seed samples at typical |
| spread_down (%) | 0.45 to 0.55 | 0.5012 | 0.5014 | 0.5014 | 0.5019 | 0.4999 | `model`, the spread on the loop model at the measured blocks (see "Spread") |
| spread_up (%) | at most 0.05 | 0.0043 | 0.0039 | 0.0048 | 0.0044 | 0.0045 | `model`, as above, the turn-offs included |
| spread_rate (kHz) | 31.0 to 31.5 | 31.244 | 31.244 | 31.239 | 31.242 | 31.268 | `model`, as above |

The project's own rows, from the plan and the design review:

| Row | Limit | typical | slow | fast | hot | cold | Bench |
|---|---|---|---|---|---|---|---|
| Kvco at vctrl 0.45 / 0.85 / 1.25 V (MHz/V) | 80 to 160, positive | 134.4 / 120.4 / 96.0 | 138.7 / 146.6 / 95.0 | 126.7 / 96.9 / 112.6 | **58.2** / 84.3 / **67.5** | 154.5 / 109.9 / 121.3 | `tuning`, extracted (short mode at hot and cold) |
| Sweep over bands and trims (GHz) | 0.70 to 1.60 at typical | 0.431 to 1.762 | | | | | `tuning`, extracted |
| Trim codes that do not raise the frequency | 0 | 0 | 0 | 0 | 0 | 0 | `tuning`, extracted |
| Coverage of 0.85 to 1.10 GHz by the search (%) | 100 | 100 | 100 | 100 | 100 | 100 | `tuning`, extracted |
| Tails' Vds margin at trim 31 (mV) | at least 50 | 362 | 139 | 572 | 129 | 608 | `tuning`, extracted |
| Hold of the filter onto vhold (us) | at most 2 | 0.85 | 1.26 | 0.55 | | | `bias`, real pump and filter |
| vgm settling after a 4-code step, `fast` high (cycles) | at most 8 | 3.8 | 4.8 | 2.9 | | | `vgm` |
| vgm time constant, `fast` low (us) | 1.44 to 16 | 10.7 | 14.5 | 8.4 | | | `vgm` |
| vgm time constant, `fast` high (ns) | at most 50 | 21.0 | 27.3 | 16.7 | | | `vgm` |
| Monitor thresholds referred to 1.8 V (V) | 1.25 and 0.45, within 0.04 | 1.255, 0.447 | 1.254, 0.446 | 1.255, 0.448 | | | `vctrl_mon` (8 mismatch samples at typical: 1.249 to 1.261, 0.436 to 0.456) |
| phase_err at zero / at 2 ns / at 3.5 ns | 0 / 0 / 1 | 0 / 0 / 1 | 0 / 0 / 1 | 0 / 0 / 1 | | | `pfd`, at eight phases of clk_fb and both signs, schematic |
| phase_err first set, lowest and highest over the phases (ns) | | 2.38 to 3.25 | 2.38 to 3.38 | 2.25 to 3.13 | | | `pfd`, as above |
| Reset pulse, shorter of up and dn (ps) | at least 250 | 531 | 583 | 354 | | | `pfd` (8 mismatch samples at typical: 501 to 558) |
| Pump current (uA) | 33.2 to 83.8 | 53.2 | 57.2 | 50.8 | | | `pump_match` |
| Pump up against dn (%) | within 5 | -2.7 | -3.0 | -3.3 | | | `pump`; 8 mismatch samples at typical: -4.74 to 2.39 (`pump_match`) |
| Phase margin (degrees) | at least 45 | 59.8 | 55.1 | 56.4 | 57.5 | 59.1 | `model`, at the search's codes with the tuning bench's Kvco, extracted core |
| Crossover over vctrl 0.45 to 1.25 V (MHz) | 0.5 to 2 | 0.87 to 1.17 | 1.02 to 1.47 | 0.77 to 0.97 | 0.78 to 1.07 | 0.78 to 1.05 | `model`, as above |
| Phase margin over the whole Kvco window, 80 to 160 MHz/V (degrees) | at least 45 | 58.8 | 53.9 | 53.8 | | | `loop_gain`, model from the measured pump and filter |
| Crossover over the whole Kvco window (MHz) | 0.5 to 2 | 0.73 to 1.38 | 0.87 to 1.59 | 0.65 to 1.20 | | | `loop_gain`, as above |
| Searched codes' frequency against 1.0 GHz (%) | within 3.6 | -0.31 | -0.15 | 0.10 | 0.52 | 0.14 | `model`, the tuning bench's search |
| Fresh fit against the committed table (%) | at most 1 | 0.009 | 0.004 | 0.019 | 0.009 | 0.005 | `model` |
| Spread turned off at the bottom or top, above 1.0 GHz (%) | at most 0.05 | 0.0043 | 0.0039 | 0.0048 | 0.0044 | 0.0045 | `model`, loop model |
| Stop rule's wait after 86 triangles (cycles) | at most 1028, MASH stopped | 483, stopped | 483, stopped | 483, stopped | 483, stopped | 483, stopped | `model`, profile model |
| Peak power in 100 kHz, spread against integer mode (dB) | | 13.52 | 13.53 | 13.48 | 13.51 | 13.54 | `model`, loop model |
| Shortest clk_out pulse with `en` toggling (% of period) | at least 45 | 49.42 | 49.60 | 49.04 | | | `gate`, with the output latch, schematic |
| Oscillator cycles in each reference cycle | exactly 20 | 20 | 20 | 20 | | | `loop`, ten cycles on transistors |
| First correction over the fall that the dn current and filter predict | 0.7 to 1.3 | 0.858 | 0.857 | 0.884 | | | `loop`, ten cycles on transistors |
| Ten transistor cycles against the loop model (%) | at most 20 | 10.80 | 6.57 | 14.88 | | | `loop`, cycle by cycle from the same preset and 1 ns step, tuning bench's Kvco |
| Flops in the routed netlist | at least 400 | 581 | | | | | `flow`; a MASH folded by a constant fraction would leave 242 |
| Divider codes from the MASH against the model, frac 0.5 and after a second reset at frac 0x555555 (cycles differing) | 0, over at least 48 cycles each | 0 of 48, 0 of 48 | 0 of 48, 0 of 48 | 0 of 48, 0 of 48 | | | `logic_cosim`, RTL on Icarus through d_cosim at the kit buffers |
| p while reset is low; band and trim presets at the buffers | 4; 6 and 19 | 4; 6, 19 | 4; 6, 19 | 4; 6, 19 | | | `logic_cosim`, as above |
| Residual phase error 4 us after a 1 ns step, behavioural loop (ps) | at most 100 | 3 | 9 | 1 | | | `loop_behavioural`, model blocks in ngspice |
| Jump of vgm when `fast` falls (trim steps at mid code) | at most 0.25 | 0.074 | 0.086 | 0.048 | | | `vgm` |
| Hysteresis of the monitor's high and low comparators (mV) | 30 to 50 | 41.2, 39.0 | 38.5, 36.8 | 43.3, 40.0 | | | `vctrl_mon` |
| Duty cycle at each mismatch sample's own codes, 30 samples at typical, 8 elsewhere (%) | 47 to 53 | 48.72 to 51.29 | 48.50 to 50.97 | 48.66 to 50.87 | 49.48 to 51.77 | 48.90 to 50.90 | `duty`, each sample's own search, extracted core |
| Tank swing at those codes, least over the samples (mV) | at least 100 | 212 | 374 | 156 | 243 | 163 | `duty`, as above |
| DAC current from the bias over its value without mismatch, over the samples | 0.85 to 1.15 | 0.893 to 1.079 | 0.953 to 1.058 | 0.922 to 1.097 | 0.957 to 1.051 | 0.922 to 1.101 | `duty`, as above |
| Fit at the other end of the temperature range against the committed table (%) | at most 1 | | -40 C: 0 | 125 C: 0.008 | | | `model` at that corner's devices, supply and passives |

Bold figures miss their row and stand in `signoff/pending`.

## Layout

The oscillator core is the one drawn block. `layout/vco_core.py` draws it with gdstk, with
its resistors and MIM capacitors from `layout/passives.py`, and `make layout` writes
`build/gds/vco_core.gds`. `signoff/vco_core.toml` checks it (zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match and the extraction) and holds
core_range_high on the extracted core alone. `make extraction` also writes the netlist with
merged fingers that the sscg and crossings configurations simulate. The picture below is
drawn from the GDS by `scripts/layout_png.py` (run by `$PYTHON_EXE`, which has the klayout
module); the floorplan is described in the oscillator notes, section "Layout".

![vco_core layout](doc/figures/vco_core_layout.png)

## Other targets and tools

The other tools come with the machine: ngspice 45, Icarus Verilog 13, Verilator, yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (the `flow` bench runs its stock flow on the control logic, see `doc/flow.rst`) and the SKY130 PDK under `$PDK_ROOT`. `scripts/setup.sh` checks for them and installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb and gdstk).

Four more targets are not part of CI. `make loop-transistors` runs the whole transistor loop's settling run at every corner and writes the generated `doc/loop_transistors.csv`, `doc/loop_transistors.rst` and `doc/figures/loop_transistors.png` (`python3 scripts/loop_transistors.py --corner NAME` runs one corner again and keeps the others' lines). `make plots` draws the datasheet's plots from the bench output under `build/signoff` into `doc/figures/`, and `python3 doc/datasheet_tables.py build/signoff RUN doc/datasheet_values.rst` writes its tables of characteristics from the same output. `make crossings` runs the shortest benches at six more corner crossings, keeps their figures in the generated `doc/crossings_values.csv` and writes the generated table in `doc/crossings.rst` (`python3 scripts/crossings.py --bench NAME` runs one bench again and keeps the others' figures). `make lint` runs Verilator's lint and a latch-free yosys synthesis of the control logic (the unit tests run it too).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file; `mmd` and `sscg_analog` only wire leaf blocks together |
| `rtl/` | synthesisable SystemVerilog |
| `cosim/` | the Icarus image of the loop logic for ngspice's d_cosim |
| `flow/` | the stock OpenROAD flow of the control logic on sky130hd: its configuration, constraints and hooks |
| `bench/` | the command benches (`python3 bench/sscg.py BENCH`), their measurements and ngspice runner, and the plain ngspice decks |
| `model/` | the loop model, the MASH model and the sizing tables |
| `tests/` | unit tests; our own inputs in `tests/cases/` |
| `doc/` | the datasheet, design notes, the design history, the spread, the design review and one note for each design failure in `doc/failures/` |
| `layout/` | the gdstk scripts of the drawn oscillator core and of its resistors and MIM capacitors |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

## Later work

A duty-cycle corrector at the output is the next block, as the specification plans. Until
then the output's duty cycle rests on the converter's latch, which takes one edge from each
side of the tank, and its spread over mismatch samples on the converter's first taps and the
stages before them (design failure "Converter: the duty cycle's spread under mismatch").
After it come the jitter with margin, more drawn blocks and more modes.
