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
estimated wire loads, not yet a layout) from the named bench at the corner named. The loop rows come from the two runs of the
`loop` bench described in the design notes, section "Closing the loop": the settling run has a behavioural
oscillator and divider fitted to the tuning bench at that corner, and the ten-cycle run
has every block on transistors. Rows that are not met or not built stand in
`signoff/pending`.

| Row | Limit | typical | slow | fast | Bench, run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 0.85 | 0.689 | 0.650 | 0.570 | `tuning` |
| range_high (GHz) | at least 1.10 | 1.791 | 1.400 | 1.897 | `tuning` |
| band_overlap (%) | at least 1.0 | 7.39 | 8.75 | 7.54 | `tuning` |
| divider_margin (%) | at least 10 | 50 | 50 | 50 | `divider`, against the oscillator maximum it measures (1.79, 1.41, 1.90 GHz); 50% is the top of its grid, so a lower bound |
| bias_start (us) | at most 2 | 1.15 | 1.47 | 0.91 | `bias`, slower of supply ramp and `en` |
| spur (dBc) | at most -35 | -70.3 | -69.5 | -67.8 | `pump`, with 120 MHz/V |
| lock_typical, lock_corners (ps) | at most 100 | 30.4 | 25.8 | 42.7 | `loop`, settling run |
| power_analog (mW) | at most 24 | 7.72 | | | `loop`, ten cycles on transistors |
| duty, duty_mismatch | 47 to 53% | not built | | | waits for the extracted core |
| spread, jitter, lock_time, step_agreement | | not built | | | loop model |
| logic and flow rows | | not built | | | control logic, cocotb bench, flow |

The project's own rows, from the plan and the design review:

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| Kvco at vctrl 0.45 / 0.85 / 1.25 V (MHz/V) | 80 to 160, positive | 121 / 157 / 140 | 139 / 159 / 108 | 80 / 159 / **171** | `tuning` |
| Sweep over bands and trims (GHz) | 0.70 to 1.60 at typical | 0.689 to 1.791 | | | `tuning` |
| vgm settling after a 4-code step, `fast` high (cycles) | at most 8 | 4.6 | 6.6 | 3.3 | `vgm` |
| phase_err at zero / at 3.5 ns | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | `pfd` |
| Shortest clk_out pulse with `en` toggling (% of period) | at least 45 | 49.3 | 49.0 | 48.3 | `gate` |
| Oscillator cycles in each reference cycle | exactly 20 | 20 | 20 | 20 | `loop`, ten cycles on transistors |
| Fall of vctrl 10 ns after a 1 ns late reference (mV) | at least 1 | 20.0 | 20.5 | 17.3 | `loop`, ten cycles on transistors |
| Residual error, behavioural loop (ps) | at most 100 | 3 | 9 | 1 | `loop_behavioural` (model, with the kit filter) |

The figures were read from a whole `make test` on a clean clone, with an empty HOME,
made after the ngspice runner was fixed to write its `.spiceinit` atomically (design
failure "Parallel ngspice runs lost their settings"). It took 41 minutes on 8 cores, of
which the spec check took 40.7, and none of the ngspice logs of its spec check says that
it ran without the kit's compatibility modes. Its verdict is
SIGNOFF OPEN: everything that fails is on the pending list, so nothing here is signed off
yet.

## Using it

Two commands do everything on a fresh machine, set-up included:

| Command | What it does |
|---|---|
| `make` | the main job: the closed loop on transistors at the typical corner, with its results printed |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` |

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which `make test` prints at the end. The configuration is `signoff/sscg.toml`. It includes the locked limits `signoff/sscg.limits.toml`, which are a copy of the specification's and are never edited here.

The other tools come with the machine: ngspice 45, Icarus Verilog 13 and the SKY130 PDK under `$PDK_ROOT`. `scripts/setup.sh` checks for them and installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb).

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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
