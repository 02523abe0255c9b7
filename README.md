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

Every figure below is a schematic figure (transistor circuits with junction areas and
estimated wire loads, not yet a layout) or a model figure, as its row says, from the named
bench at the corner named. The corners are typical (tt, 1.80 V, 27 C), slow (ss, 1.71 V,
125 C, high R and C) and fast (ff, 1.89 V, -40 C, low R and C), and the crossings hot (ff,
1.71 V, 125 C, low R and C) and cold (ff, 1.89 V, -40 C, high R and C). The loop rows come
from the two runs of the `loop` bench described in the design notes, section "Closing the
loop": the settling run has a behavioural oscillator and divider fitted at that corner, and
the ten-cycle run has every block on transistors with the control logic through d_cosim.
The model rows come from the `model` bench, which measures the blocks at its corner and
runs the loop model from reset (see "Loop model"). Rows that are not met or not built stand
in `signoff/pending`.

Every figure in the two tables comes from one clean-clone run of `make test` at commit
b1593ee, made by the CI script with an empty HOME and a copy of the locked limits beside
the clone (see the end of this section), unless its row names another run.

| Row | Limit | typical | slow | fast | hot | cold | Bench, kind |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 0.85 | 0.482 | 0.344 | 0.640 | 0.594 | 0.416 | `tuning`, schematic |
| range_high (GHz) | at least 1.10 | 2.016 | 1.415 | 2.626 | 2.362 | 1.787 | `tuning`, schematic |
| band_overlap (%) | at least 1.0 | 8.04 | 8.51 | 6.22 | | | `tuning`, schematic |
| divider_margin (%) | at least 10 | 50 | 50 | 50 | | | `divider`, against the oscillator maximum it measures; 50% is the top of its grid, so a lower bound |
| bias_start (us) | at most 2 | 1.142 | 1.449 | 0.898 | 0.979 | 1.416 | `bias`, slower of supply ramp and `en`, schematic |
| spur (dBc) | at most -35 | -70.5 | -68.2 | -70.2 | | | `pump`, with the Kvco it measures, schematic |
| lock_time (us) | at most 20 | 13.92 | 13.94 | 14.46 | 14.02 | 14.08 | `model`, model from the measured blocks |
| jitter (ps rms, 10 kHz to 25 MHz) | at most 10 (stretch 8), slow only | | **11.73** | | | | `model`, estimate from the simulated ISF, device noise and measured loop gain of the schematic |
| lock_typical, lock_corners (ps) | at most 100 | 41.2 | 47.2 | 24.0 | | | `loop`, settling run, schematic |
| step_agreement (%) | at most 20 | 4.45 | 4.16 | 8.25 | | | `loop` settling run against the model |
| power_analog (mW) | at most 24 | 7.92 | | | | | `loop`, ten cycles on transistors |
| logic_failures | 0 | 0 | | | | | `logic`, RTL on Icarus against the model's fits; one listed miss prints with its outcome and does not count (dr2_spread_held, because the spread is not built) |
| logic_reset_unknowns | 0 | 0 | | | | | `logic`, RTL on Icarus |
| duty (%) | 47 to 53 | 49.77 | 49.46 | 50.02 | | | `duty`, the schematic core driving the converter at the search's codes, `signoff sim` at each corner |
| duty_mismatch (%), worst of 12 samples | 47 to 53 | **1 of 12 stops**, the rest 48.08 to 50.73 | | **4 of 12 stop**, the rest 48.59 to 51.34 | | | `duty`, as above. A sample stops in the band search where the core swings below 100 mV at band 8 |
| spread_down, spread_up, spread_rate | | not built | | | | | triangle profile |
| slack, route_violations, power_logic | | not built | | | | | flow |

The project's own rows, from the plan and the design review:

| Row | Limit | typical | slow | fast | hot | cold | Bench |
|---|---|---|---|---|---|---|---|
| Kvco at vctrl 0.45 / 0.85 / 1.25 V (MHz/V) | 80 to 160, positive | 117 / 112 / 93 | 127 / 134 / 88 | 97 / 90 / 116 | | | `tuning` |
| Sweep over bands and trims (GHz) | 0.70 to 1.60 at typical | 0.482 to 2.016 | | | | | `tuning` |
| Trim codes that do not raise the frequency | 0 | 0 | 0 | 0 | 0 | 0 | `tuning` |
| Coverage of 0.85 to 1.10 GHz by the search (%) | 100 | 100 | 100 | 100 | 100 | 100 | `tuning` |
| Tails' Vds margin at trim 31 (mV) | at least 50 | 374 | 127 | 601 | 143 | 639 | `tuning` |
| Hold of the filter onto vhold (us) | at most 2 | 0.85 | 1.26 | 0.55 | | | `bias`, real pump and filter |
| vgm settling after a 4-code step, `fast` high (cycles) | at most 8 | 3.8 | 4.8 | 2.9 | | | `vgm` |
| vgm time constant, `fast` low (us) | 1.44 to 16 | 10.7 | 14.5 | 8.4 | | | `vgm` |
| vgm time constant, `fast` high (ns) | at most 50 | 21.0 | 26.9 | 17.0 | | | `vgm` |
| Monitor thresholds referred to 1.8 V (V) | 1.25 and 0.45, within 0.04 | 1.255, 0.447 | 1.254, 0.446 | 1.255, 0.448 | | | `vctrl_mon` (8 mismatch samples at typical: 1.249 to 1.261, 0.436 to 0.456) |
| phase_err at zero / at 3.5 ns | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | | | `pfd` |
| Reset pulse, shorter of up and dn (ps) | at least 250 | 532 | 585 | 355 | | | `pfd` (8 mismatch samples at typical: 505 to 548) |
| Pump current (uA) | 33.2 to 83.8 | 53.2 | 58.8 | 49.3 | | | `pump_match` |
| Pump up against dn (%) | within 5 | -2.7 | -3.0 | -3.4 | | | `pump`; 8 mismatch samples at typical: -4.84 to 2.38 (`pump_match`) |
| Phase margin (degrees) | at least 45 | 59.9 | 55.0 | 49.2 | 55.2 | 59.9 | `model` |
| Crossover over vctrl 0.45 to 1.25 V (MHz) | 0.5 to 2 | 0.89 to 0.98 | 1.15 to 1.48 | 0.51 to 0.89 | 0.65 to 1.12 | 0.69 to 0.81 | `model` |
| Shortest clk_out pulse with `en` toggling (% of period) | at least 45 | 49.74 | 49.47 | 49.59 | | | `gate`, `signoff sim` at each corner with the output latch |
| Oscillator cycles in each reference cycle | exactly 20 | 20 | 20 | 20 | | | `loop`, ten cycles on transistors |
| First correction over the fall that the dn current and filter predict | 0.7 to 1.3 | 0.868 | 0.857 | 0.896 | | | `loop`, ten cycles on transistors |

Bold figures miss their row and stand in `signoff/pending`. The jitter estimate comes from
32 charge kicks and `.noise` at eight points of the cycle (see "Noise"). On the present
core it is 11.73 ps at slow. The oscillator's own devices give 46.1% of the jitter power,
the vgm path 33.2%, the vpair path 20.0% and the pump 0.6%. The vpair filter, which gave
most of the 44.1 ps of the redesigned core's first estimate, now has its pole at a few
kHz and is shorted by `fast` during the search (design failure "Noise on vpair", which
lists the five attempts). The crossover at fast reaches down to 0.51 MHz over the vctrl window,
2% inside its row.

The shortest benches also ran at six more crossings outside CI (`make crossings`, schematic),
recorded in "Corner crossings". Every row is met there except the phase_err flag, which
stays clear at 3.5 ns at ff, 1.89 V, -40 C with high R and C and is set at 2.0 ns at ss,
1.71 V, 125 C with low R and C (pending). The divider reaches exactly its 10% at ss,
1.71 V, -40 C with low R and C, and the gate's shortest pulse is 48.42 to 49.66% with the output latch (gate bench at f616a6a).

The clean-clone run took 25.8 minutes of wall time on 8 cores and 134.6 CPU minutes (520%
of a core on average), within the plan's 30 minutes and 200 CPU minutes. The crossings
configuration ended SIGNOFF PASS. The main configuration ended SIGNOFF OPEN: every item
that failed is on the pending list, and the four planted faults were caught.

## Using it

Two commands do everything on a fresh machine, set-up included:

| Command | What it does |
|---|---|
| `make` | the main job: the closed loop on transistors at the typical corner, with its results printed |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` |

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which `make test` prints at the end. The configurations are `signoff/sscg.toml` (the three corners) and `signoff/crossings.toml` (the crossings hot and cold). Each includes its locked limits (`signoff/sscg.limits.toml`, `signoff/crossings.limits.toml`), which are copies of the specification's and are never edited here. `signoff/vco_core.toml` judges the drawn oscillator core (DRC, LVS, extraction and the core bench on the extracted netlist) against `signoff/vco_core.limits.toml`. `make layout` draws its GDS into `build/gds/`, and `make test` does so first.

The other tools come with the machine: ngspice 45, Icarus Verilog 13, Verilator, yosys and the SKY130 PDK under `$PDK_ROOT`. `scripts/setup.sh` checks for them and installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb and gdstk).

Two more targets are not part of CI. `make crossings` runs the shortest benches at six more corner crossings, keeps their figures in the generated `doc/crossings_values.csv` and writes the generated table in `doc/crossings.rst` (`python3 scripts/crossings.py --bench NAME` runs one bench again and keeps the others' figures). `make lint` runs Verilator's lint and a latch-free yosys synthesis of the control logic (the unit tests run it too).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file; `mmd` and `sscg_analog` only wire leaf blocks together |
| `rtl/` | synthesisable SystemVerilog |
| `cosim/` | the Icarus image of the loop logic for ngspice's d_cosim |
| `bench/` | the command benches (`python3 bench/sscg.py BENCH`), their measurements and ngspice runner, and the plain ngspice decks |
| `model/` | the loop model, the MASH model and the sizing tables |
| `tests/` | unit tests; our own inputs in `tests/cases/` |
| `doc/` | design notes, the design review and one note for each design failure in `doc/failures/` |
| `layout/` | the gdstk scripts of the drawn oscillator core and of its resistors and MIM capacitors |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
