#!/usr/bin/env python3
"""Writes the datasheet's characteristics tables from one run's bench output.

Usage: datasheet_tables.py BUILD_SIGNOFF RUN OUT, where BUILD_SIGNOFF is the build/signoff
tree of the run and RUN names it in the tables' captions (for example "clean-clone CI at
abc1234").
"""

import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MAIN = ("typical", "slow", "fast")
ALL = MAIN + ("hot", "cold")
CONFIG_OF = {"typical": "sscg", "slow": "sscg", "fast": "sscg", "hot": "crossings", "cold": "crossings"}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class TableError(RuntimeError):
    pass


@dataclass
class Entry:
    parameter: str
    condition: str
    unit: str
    bench: str
    figure: str                 # a name the bench prints, "row:NAME" for a signoff row, "samples:NAME" for its samples
    kind: str                   # model, schematic, extracted or routed netlist
    corners: tuple = ALL
    digits: int = 2
    scale: float = 1.0
    limit: str = ""
    column: str = ""            # the column of a figure that one corner's run prints for another condition
    sample_rows: dict = field(default_factory=dict)     # corner to the row of its samples, where not the figure's


SECTIONS = {
    "Frequency and tuning": [
        Entry("Lowest frequency, bottom band and trim", "vctrl 0.45 V", "GHz", "tuning", "range_low_ghz",
              "extracted", digits=3, limit="at most 0.85"),
        Entry("Highest frequency, top band and trim", "vctrl 1.25 V", "GHz", "tuning", "range_high_ghz",
              "extracted", digits=3, limit="at least 1.10"),
        Entry("Overlap of adjacent trim curves", "0.85 to 1.10 GHz", "%", "tuning", "band_overlap_pct",
              "extracted", MAIN, limit="at least 1.0"),
        Entry("Oscillator gain at the searched codes", "vctrl 0.45 V", "MHz/V", "tuning", "kvco_045_mhz_per_v",
              "extracted", digits=1, limit="80 to 160"),
        Entry("Oscillator gain at the searched codes", "vctrl 0.85 V", "MHz/V", "tuning", "kvco_085_mhz_per_v",
              "extracted", digits=1, limit="80 to 160"),
        Entry("Oscillator gain at the searched codes", "vctrl 1.25 V", "MHz/V", "tuning", "kvco_125_mhz_per_v",
              "extracted", digits=1, limit="80 to 160"),
        Entry("Searched codes' frequency against 1.0 GHz", "vctrl 0.85 V", "%", "model", "search_offset_pct",
              "extracted", limit="within 3.6"),
        Entry("Core supply current at the searched codes", "", "mA", "tuning", "core_ma", "extracted"),
    ],
    "Loop": [
        Entry("Charge-pump current", "", "uA", "model", "icp_ua", "schematic", digits=1, limit="33.2 to 83.8"),
        Entry("Phase margin", "vctrl 0.45 to 1.25 V", "degrees", "model", "phase_margin_deg", "model", digits=1,
              limit="at least 45"),
        Entry("Open-loop crossover, lowest", "vctrl 0.45 to 1.25 V", "MHz", "model", "crossover_low_mhz", "model",
              limit="at least 0.5"),
        Entry("Open-loop crossover, highest", "vctrl 0.45 to 1.25 V", "MHz", "model", "crossover_high_mhz", "model",
              limit="at most 2"),
        Entry("Lock time from reset, band search included", "", "us", "model", "lock_us", "model",
              limit="at most 20"),
        Entry("Residual phase error after a 1 ns step", "last 10 of 100 reference cycles", "ps", "loop",
              "lock_phase_ps", "behavioural oscillator and divider fitted to the extracted core", MAIN, digits=1,
              limit="at most 100"),
        Entry("vctrl monitor, high threshold", "", "V", "vctrl_mon", "row:vctrl_mon_high", "schematic", MAIN,
              digits=3, limit="1.21 to 1.29"),
        Entry("vctrl monitor, low threshold", "", "V", "vctrl_mon", "row:vctrl_mon_low", "schematic", MAIN,
              digits=3, limit="0.41 to 0.49"),
    ],
    "Spread": [
        Entry("Down-spread depth", "frequency averaged over 1 us", "%", "model", "spread_down_pct", "model", digits=4,
              limit="0.45 to 0.55"),
        Entry("Excursion above 1.0 GHz", "frequency averaged over 1 us", "%", "model", "spread_up_pct", "model",
              digits=4, limit="at most 0.05"),
        Entry("Triangle rate", "", "kHz", "model", "spread_rate_khz", "model", digits=3, limit="31.0 to 31.5"),
        Entry("Peak power in 100 kHz, reduction against integer mode", "", "dB", "model", "spread_peak_reduction_db",
              "model"),
    ],
    "Noise and spurs": [
        Entry("Integer-mode random jitter, 10 kHz to 25 MHz", "estimate", "ps rms", "model", "jitter_ps", "model",
              ("slow",), limit="at most 10 (stretch 8)"),
        Entry("Oscillator phase noise, free running, at 1 MHz", "estimate", "dBc/Hz", "model",
              "oscillator_free_dbc_1mhz", "model", ("slow",)),
        Entry("Reference spur at 50 MHz offset", "", "dBc", "pump", "spur_dbc", "extracted", MAIN, digits=1,
              limit="at most -35 (stretch -40)"),
    ],
    "Output and power": [
        Entry("clk_out duty cycle", "1.0 GHz, 100 fF", "%", "duty", "duty_pct", "extracted", MAIN,
              limit="47 to 53"),
        Entry("clk_out duty cycle over 12 mismatch samples", "1.0 GHz, 100 fF", "%", "duty",
              "samples:duty_mismatch", "extracted", ("typical",), limit="47 to 53"),
        Entry("clk_out duty cycle over mismatch samples, each at its own searched codes",
              "1.0 GHz, 100 fF, 30 samples at typical and 8 at the others", "%", "duty", "samples:duty_samples",
              "extracted", limit="47 to 53", sample_rows={"slow": "duty_samples_corners", "fast": "duty_samples_corners"}),
        Entry("Bias current over its nominal, mismatch samples", "as above", "", "duty", "samples:bias_samples",
              "schematic", digits=3, limit="0.85 to 1.15",
              sample_rows={"slow": "bias_samples_corners", "fast": "bias_samples_corners"}),
        Entry("Shortest clk_out pulse while the output is gated", "", "% of period", "gate", "gate_min_pulse_pct",
              "schematic", MAIN, limit="at least 45"),
        Entry("Bias start-up, current within 5%", "10 us supply ramp or en", "us", "bias", "start_us", "schematic",
              digits=3, limit="at most 2"),
        Entry("Power, analog blocks, locked", "", "mW", "loop", "power_mw", "extracted", ("typical",)),
        Entry("Power, control logic, routed", "Liberty tt_025C_1v80, every net at half the clock rate", "mW",
              "flow", "power_mw", "routed netlist", ("typical",)),
        Entry("Worst slack of the control logic, setup and hold", "Liberty ss_100C_1v60, 5% derate", "ns", "flow",
              "slack_slow_ns", "routed netlist", ("typical",), digits=3, limit="at least 0", column="slow"),
        Entry("Worst slack of the control logic, setup and hold", "Liberty ff_n40C_1v95, 5% derate", "ns", "flow",
              "slack_fast_ns", "routed netlist", ("typical",), digits=3, limit="at least 0", column="fast"),
    ],
}


def printed_figures(path):
    """Figures NAME = value that a bench printed into its command.log; comments are skipped."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: {line!r} is no number")
    return figures


def row_values(path):
    """Values of the rows in one configuration's values.csv, keyed by (row, corner)."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise TableError(f"{path}: not a values table")
    found = {}
    for row in rows:
        try:
            found[(row["row"], row["where"])] = float(row["value"])
        except ValueError:
            raise TableError(f"{path}: row {row['row']} at {row['where']} has {row['value']!r}")
    return found


class Run:
    def __init__(self, root):
        self.root = Path(root)
        self.logs = {}
        self.rows = {}

    def table_rows(self, config):
        if config not in self.rows:
            path = self.root / config / "spec" / "values.csv"
            if not path.exists():
                raise TableError(f"no {path}")
            self.rows[config] = row_values(path)
        return self.rows[config]

    def samples(self, entry, corner):
        """Values of a mismatch row's samples at CORNER, keyed by sample."""
        name = entry.sample_rows.get(corner, entry.figure.split(":", 1)[1])
        rows = self.table_rows(CONFIG_OF[corner])
        found = {where: value for (row, where), value in rows.items()
                 if row == name and where.startswith(f"{corner} sample ")}
        if not found:
            raise TableError(f"no samples of {name} at {corner}")
        return found

    def figure(self, entry, corner):
        config = CONFIG_OF[corner]
        if entry.figure.startswith("row:"):
            key = (entry.figure[4:], corner)
            rows = self.table_rows(config)
            if key not in rows:
                raise TableError(f"{config}: no row {key[0]} at {corner}")
            return rows[key]
        path = self.root / config / "spec" / entry.bench / corner / "command.log"
        if path not in self.logs:
            if not path.exists():
                raise TableError(f"no {path}")
            self.logs[path] = printed_figures(path)
        if entry.figure not in self.logs[path]:
            raise TableError(f"{path}: no figure {entry.figure}")
        value = self.logs[path][entry.figure] * entry.scale
        if not math.isfinite(value):
            raise TableError(f"{path}: {entry.figure} is {value}")
        return value


def cell(value, digits):
    return f"{value:.{digits}f}"


def figures(run, entry):
    """The entry's cells by column: each corner's figure, or the least to the greatest of its samples."""
    if entry.column and len(entry.corners) != 1:
        raise TableError(f"{entry.parameter}: a column is given for {len(entry.corners)} corners")
    if entry.figure.startswith("samples:"):
        spans = {}
        for corner in entry.corners:
            values = run.samples(entry, corner).values()
            spans[entry.column or corner] = f"{cell(min(values), entry.digits)} to {cell(max(values), entry.digits)}"
        return spans
    if entry.column:
        return {entry.column: cell(run.figure(entry, entry.corners[0]), entry.digits)}
    return {corner: cell(run.figure(entry, corner), entry.digits) for corner in entry.corners}


def table(run, title, entries, caption):
    lines = [f".. list-table:: {title} ({caption})", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Unit", "     - Limit",
             *(f"     - {corner.capitalize()}" for corner in ALL), "     - Bench, kind"]
    for entry in entries:
        cells = figures(run, entry)
        unknown = set(cells) - set(ALL)
        if unknown:
            raise TableError(f"{entry.parameter}: no column {', '.join(sorted(unknown))}")
        lines += [f"   * - {entry.parameter}", f"     - {entry.condition}", f"     - {entry.unit}",
                  f"     - {entry.limit}", *(f"     - {cells.get(corner, '')}" for corner in ALL),
                  f"     - ``{entry.bench}``, {entry.kind}"]
    return "\n".join(lines) + "\n"


def document(root, name, sections=SECTIONS):
    run = Run(root)
    caption = f"from the {name}"
    parts = [f".. Generated by doc/datasheet_tables.py from the bench output of the {name}. Do not edit.", ""]
    for title, entries in sections.items():
        parts.append(table(run, title, entries, caption))
    return "\n".join(parts)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    root, name, out = argv[1:]
    try:
        text = document(root, name)
    except (TableError, OSError) as error:
        raise SystemExit(f"datasheet_tables: {error}")
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
