# sscg: spread-spectrum fabric clock

sscg is a charge-pump PLL on SKY130 at 1.8 V that makes the 1.0 GHz fabric clock of a network-on-chip switch die from a 50 MHz reference, with an optional 0.5% triangle down-spread at 31.25 kHz, from -40 to 125 C. Its oscillator is a differential gyrator-C active inductor with a switched res_high_po feedback bank for the coarse bands, a Vgm transconductance trim for the fine bands and nfet_01v8 varactors on the loop's control voltage. Logic at the reference rate calibrates the bands, detects lock and runs the MASH 1-1-1 and the triangle profile. A sampled z-domain model in Python predicts what the transistor runs are too slow to show.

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

## Results

The oscillator core is drawn (see "Layout" below), and every bench that simulates it runs
on its extracted layout: Magic's capacitance-only extraction, with each transistor's
fingers merged into one instance. Those figures are marked "extracted". The other blocks
are still schematics (transistor circuits with junction areas and estimated wire loads),
and model figures are marked "model". The corners are typical (tt, 1.80 V, 27 C), slow (ss,
1.71 V, 125 C, high R and C) and fast (ff, 1.89 V, -40 C, low R and C), and the crossings
hot (ff, 1.71 V, 125 C, low R and C) and cold (ff, 1.89 V, -40 C, high R and C). The loop
rows come from the two runs of the `loop` bench described in the design notes, section
"Closing the loop": the settling run has a behavioural oscillator and divider fitted at that
corner, and the ten-cycle run has every block on transistors, the extracted core among them,
with the control logic through d_cosim. The model rows come from the `model` bench, which
measures the blocks at its corner and runs the loop model from reset (see "Loop model").
Rows that are not met or not built stand in `signoff/pending`.

Every figure in the two tables below comes from the clean-clone CI run at commit 6c258c1
(`.ci/run` with an empty HOME), the crossings' from its `crossings` configuration. The model
bench's fits of the extracted core were refitted at 8818d99 with the codes of the tuning
bench's search, and that run's fresh fits match them at every corner.

| Row | Limit | typical | slow | fast | hot | cold | Bench, kind |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 0.85 | 0.436 | 0.310 | 0.580 | 0.493 | 0.383 | `tuning`, extracted |
| range_high (GHz) | at least 1.10 | 1.790 | 1.250 | 2.376 | 1.867 | 1.769 | `tuning`, extracted |
| core_range_high (GHz) | at least 1.10 | 1.795 | 1.251 | 2.392 | | | `core` in `signoff/vco_core.toml`, the core alone, extracted |
| band_overlap (%) | at least 1.0 | 9.11 | 10.64 | 7.04 | | | `tuning`, extracted |
| divider_margin (%) | at least 10 | 10 | 10 | 10 | | | `divider`, against the extracted core's maximum; the bench runs the bar alone (1.10 times the maximum), so a lower bound; a second step at 1.50 times also passed at every corner at 2491905 |
| bias_start (us) | at most 2 | 1.142 | 1.449 | 0.898 | 0.979 | 1.416 | `bias`, slower of supply ramp and `en`, schematic |
| spur (dBc) | at most -35 | -69.5 | -67.0 | -69.3 | | | `pump`, with the Kvco that it measures on the extracted core |
| lock_time (us) | at most 20 | 13.98 | 13.92 | 14.34 | 14.04 | 14.04 | `model`, model from the measured blocks |
| jitter (ps rms, 10 kHz to 25 MHz) | at most 10 (stretch 8), slow only | | **10.36** | | | | `model`, estimate from the simulated ISF, device noise and measured loop gain, extracted core |
| lock_typical, lock_corners (ps) | at most 100 | 40.5 | 46.5 | 30.6 | | | `loop`, settling run |
| step_agreement (%) | at most 20 | 4.68 | 5.33 | 7.93 | | | `loop` settling run against the model |
| power_analog (mW) | at most 24 | 8.29 | | | | | `loop`, ten cycles on transistors, extracted core |
| logic_failures | 0 | 0 | | | | | `logic`, RTL on Icarus against the model's fits, 604044 checks with no listed miss |
| logic_reset_unknowns | 0 | 0 | | | | | `logic`, RTL on Icarus |
| duty (%) | 47 to 53 | 49.80 | 49.45 | 49.95 | | | `duty`, the extracted core driving the converter at the search's codes |
| duty_mismatch (%), worst of 12 samples | 47 to 53 | 51.91 (the twelve give 49.18 to 51.91) | | | | | `duty`, as above, twelve fixed-seed samples at typical |
| spread_down (%) | 0.45 to 0.55 | 0.5014 | 0.5016 | 0.5014 | 0.5020 | 0.4998 | `model`, the spread on the loop model at the measured blocks (see "Spread") |
| spread_up (%) | at most 0.05 | 0.0042 | 0.0040 | 0.0049 | 0.0043 | 0.0048 | `model`, as above, the turn-offs included |
| spread_rate (kHz) | 31.0 to 31.5 | 31.244 | 31.244 | 31.238 | 31.241 | 31.268 | `model`, as above |
| slack, route_violations, power_logic | | not built | | | | | flow |

The project's own rows, from the plan and the design review:

| Row | Limit | typical | slow | fast | hot | cold | Bench |
|---|---|---|---|---|---|---|---|
| Kvco at vctrl 0.45 / 0.85 / 1.25 V (MHz/V) | 80 to 160, positive | 140.3 / 125.8 / 100.5 | 146.4 / 155.0 / 100.3 | 130.0 / 99.6 / 116.4 | | | `tuning`, extracted |
| Sweep over bands and trims (GHz) | 0.70 to 1.60 at typical | 0.436 to 1.790 | | | | | `tuning`, extracted |
| Trim codes that do not raise the frequency | 0 | 0 | 0 | 0 | 0 | 0 | `tuning`, extracted |
| Coverage of 0.85 to 1.10 GHz by the search (%) | 100 | 100 | 100 | 100 | 100 | 100 | `tuning`, extracted |
| Tails' Vds margin at trim 31 (mV) | at least 50 | 362 | 123 | 586 | 140 | 623 | `tuning`, extracted |
| Hold of the filter onto vhold (us) | at most 2 | 0.85 | 1.26 | 0.55 | | | `bias`, real pump and filter |
| vgm settling after a 4-code step, `fast` high (cycles) | at most 8 | 3.8 | 4.8 | 2.9 | | | `vgm` |
| vgm time constant, `fast` low (us) | 1.44 to 16 | 10.7 | 14.5 | 8.4 | | | `vgm` |
| vgm time constant, `fast` high (ns) | at most 50 | 21.0 | 26.9 | 17.0 | | | `vgm` |
| Monitor thresholds referred to 1.8 V (V) | 1.25 and 0.45, within 0.04 | 1.255, 0.447 | 1.254, 0.446 | 1.255, 0.448 | | | `vctrl_mon` (8 mismatch samples at typical: 1.249 to 1.261, 0.436 to 0.456) |
| phase_err at zero / at 3.5 ns | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | | | `pfd` |
| Reset pulse, shorter of up and dn (ps) | at least 250 | 532 | 585 | 355 | | | `pfd` (8 mismatch samples at typical: 505 to 548) |
| Pump current (uA) | 33.2 to 83.8 | 53.2 | 58.8 | 49.3 | | | `pump_match` |
| Pump up against dn (%) | within 5 | -2.7 | -3.0 | -3.4 | | | `pump`; 8 mismatch samples at typical: -4.84 to 2.38 (`pump_match`) |
| Phase margin (degrees) | at least 45 | 59.7 | 54.1 | 56.3 | 58.4 | 59.3 | `model`, at the search's codes with the tuning bench's Kvco, extracted core |
| Crossover over vctrl 0.45 to 1.25 V (MHz) | 0.5 to 2 | 0.91 to 1.22 | 1.10 to 1.58 | 0.77 to 0.96 | 0.84 to 1.11 | 0.76 to 1.03 | `model`, as above |
| Phase margin over the whole Kvco window, 80 to 160 MHz/V (degrees) | at least 45 | 58.8 | 53.5 | 53.4 | | | `loop_gain`, model from the measured pump and filter |
| Crossover over the whole Kvco window (MHz) | 0.5 to 2 | 0.73 to 1.38 | 0.89 to 1.63 | 0.63 to 1.17 | | | `loop_gain`, as above |
| Searched codes' frequency against 1.0 GHz (%) | within 3.6 | -0.32 | 0.38 | -0.05 | 0.53 | -0.08 | `model`, the tuning bench's search |
| Fresh fit against the committed table (%) | at most 1 | 0 | 0 | 0 | 0 | 0 | `model` |
| Spread turned off at the bottom or top, above 1.0 GHz (%) | at most 0.05 | 0.0042 | 0.0040 | 0.0049 | 0.0043 | 0.0048 | `model`, loop model |
| Stop rule's wait after 86 triangles (cycles) | at most 1028, MASH stopped | 483, stopped | 483, stopped | 483, stopped | 483, stopped | 483, stopped | `model`, profile model |
| Peak power in 100 kHz, spread against integer mode (dB) | | 13.52 | 13.53 | 13.48 | 13.50 | 13.54 | `model`, loop model |
| Shortest clk_out pulse with `en` toggling (% of period) | at least 45 | 49.74 | 49.47 | 49.59 | | | `gate`, with the output latch, schematic |
| Oscillator cycles in each reference cycle | exactly 20 | 20 | 20 | 20 | | | `loop`, ten cycles on transistors |
| First correction over the fall that the dn current and filter predict | 0.7 to 1.3 | 0.844 | 0.841 | 0.870 | | | `loop`, ten cycles on transistors |

Bold figures miss their row and stand in `signoff/pending`. The jitter estimate comes from
32 charge kicks and `.noise` at eight points of the cycle (see "Noise"). On the extracted
core it is 10.36 ps at slow at the search's codes (band 12, trim 17), against 10.56 ps at
trim 16, where the highest measured code below 1.0 GHz had put it, and 11.73 ps on the
schematic. The oscillator's own
devices give 46.8% of the jitter power, the vgm path 24.6%, the vpair path 27.7% and the
pump 0.9%.
The vpair filter, which gave most of the 44.1 ps of the redesigned core's first estimate,
now has its pole at a few kHz and is shorted by `fast` during the search (design failure
"Noise on vpair", which lists the five attempts on the schematic).

The extraction first took half of Kvco, through the coupling of the Rf bank's switches to
the tank and the tank's wiring to vss. Narrower switches and larger switched gyrator
capacitors won it back in four recorded attempts (design failure "the extracted core lost
half of its Kvco"). The tightest margin left is kvco_085 at slow, 155.0 against 160 MHz/V.

The shortest benches also ran at six more crossings outside CI (`make crossings`), recorded
in "Corner crossings", on the schematic core with estimated wire loads and the output
converter before its latch. They have not been run again on the extracted core. Every row
was met there except the phase_err flag, which stays clear at 3.5 ns at ff, 1.89 V, -40 C
with high R and C and is set at 2.0 ns at ss, 1.71 V, 125 C with low R and C (pending). The
gate's shortest pulse there is 48.42 to 49.66% with the output latch (gate bench at
f616a6a).

The clean-clone run of `.ci/run` at commit 6c258c1, with an empty HOME and a copy of the
locked limits beside the clone, ended SIGNOFF PASS for the crossings and the drawn core and
SIGNOFF OPEN for the main configuration, whose every failure is on the pending list (the
jitter and the four rows of the flow) and whose four planted faults were caught. The 542 unit
tests passed. It took 20.1 minutes of wall time on 8 cores and 117.6 CPU minutes, within the
plan's 30 minutes and 200 CPU minutes (design failure "CI ran over its time"). A second
clean-clone run at 29d3df5, after changes to the docs, the plots and the logic bench's list of
misses only, gave the same verdicts and the same figures in 15.8 minutes and 93.5 CPU
minutes.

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

## Using it

Two commands do everything on a fresh machine, set-up included:

| Command | What it does |
|---|---|
| `make` | the main job: the closed loop on transistors at the typical corner, with its results printed |
| `make test` | the unit tests, beside `signoff run` on every configuration in `signoff/`; the configurations run side by side, and each log is printed whole as its run ends (also kept in `build/logs/`) |

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which `make test` prints at the end. The configurations are `signoff/sscg.toml` (the three corners) and `signoff/crossings.toml` (the crossings hot and cold). Each includes its locked limits (`signoff/sscg.limits.toml`, `signoff/crossings.limits.toml`), which are copies of the specification's and are never edited here. `signoff/vco_core.toml` judges the drawn oscillator core (DRC, LVS, extraction and the core bench on the extracted netlist) against `signoff/vco_core.limits.toml`. `make layout` draws its GDS into `build/gds/`, `make extraction` extracts it for the loop's configurations, and `make test` and `make` do both first.

The other tools come with the machine: ngspice 45, Icarus Verilog 13, Verilator, yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (the `flow` bench runs its stock flow on the control logic, see `doc/flow.rst`) and the SKY130 PDK under `$PDK_ROOT`. `scripts/setup.sh` checks for them and installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb and gdstk).

Two more targets are not part of CI. `make crossings` runs the shortest benches at six more corner crossings, keeps their figures in the generated `doc/crossings_values.csv` and writes the generated table in `doc/crossings.rst` (`python3 scripts/crossings.py --bench NAME` runs one bench again and keeps the others' figures). `make lint` runs Verilator's lint and a latch-free yosys synthesis of the control logic (the unit tests run it too).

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
| `doc/` | design notes, the spread, the design review and one note for each design failure in `doc/failures/` |
| `layout/` | the gdstk scripts of the drawn oscillator core and of its resistors and MIM capacitors |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
