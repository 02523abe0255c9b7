import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "figures"))

import datasheet_plots as plots  # noqa: E402
import spread  # noqa: E402

# plots_tuning_curves.csv is part of the tuning bench's output at typical and
# plots_noise_spectra.csv a model bench's at slow. The profile and loop cases are made up: a
# triangle from the top and a damped 1 ns step.
PLOTS = ("tuning_curves.png", "spread_profile.png", "spread_spectrum.png", "lock_transient.png",
         "phase_noise_by_source.png")

# the model bench's grid: 3200 samples of 20 ns, 15.625 kHz bins
SAMPLES, SAMPLE_S = 3200, 20e-9


def made_up_spectra():
    """A tone against a flat spread over -5 to 0 MHz (320 bins), each on the full grid."""
    offsets = np.fft.fftshift(np.fft.fftfreq(SAMPLES, SAMPLE_S))
    tone = np.where(offsets == 0, 1.0, 0.0)
    flat = np.where((offsets >= -5e6) & (offsets < 0), 1 / 320, 0.0)
    return offsets, {"integer": tone, "spread": flat}


def write_spectra(path, low=-8e6, high=3e6):
    offsets, spectra = made_up_spectra()
    inside = (offsets >= low) & (offsets <= high)
    lines = ["mode,offset_hz,power_share"]
    for mode, power in spectra.items():
        lines += [f"{mode},{f:.1f},{p:.4e}" for f, p in zip(offsets[inside], power[inside])]
    path.write_text("\n".join(lines) + "\n")


def build_tree(root, tuning="plots_tuning_curves.csv"):
    """A build/signoff tree of case files, the same tuning file at every corner."""
    files = {plots.PROFILE: "plots_spread_profile.csv", plots.TRANSIENT: "plots_lock_transient.csv",
             plots.NOISE: "plots_noise_spectra.csv"}
    files.update({plots.TUNING.format(corner=corner): tuning for corner in plots.CORNERS})
    for place, case in files.items():
        (root / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, root / place)
    (root / plots.SPECTRUM).parent.mkdir(parents=True, exist_ok=True)
    write_spectra(root / plots.SPECTRUM)
    return root


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_case_files_draw_every_plot_small(tmp_path, capsys):
    tree = build_tree(tmp_path / "signoff")
    assert plots.main(["datasheet_plots.py", str(tree), str(tmp_path / "out")]) == 0
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == sorted(PLOTS)
    for name in PLOTS:
        path = tmp_path / "out" / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100e3
    assert len(capsys.readouterr().out.splitlines()) == len(PLOTS)


def test_garbled_tuning_file_fails_with_no_plot(tmp_path, capsys):
    tree = build_tree(tmp_path / "signoff", tuning="plots_tuning_garbled.csv")
    assert plots.main(["datasheet_plots.py", str(tree), str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "line 6: frequency_hz is not a number" in error and "Traceback" not in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("place", [plots.TRANSIENT, plots.NOISE, plots.TUNING.format(corner="fast")])
def test_missing_file_fails_with_no_plot(tmp_path, capsys, place):
    tree = build_tree(tmp_path / "signoff")
    (tree / place).unlink()
    (tmp_path / "out").mkdir()
    assert plots.main(["datasheet_plots.py", str(tree), str(tmp_path / "out")]) == 1
    assert Path(place).name in capsys.readouterr().err
    assert list((tmp_path / "out").iterdir()) == []


def test_tuning_file_needs_exactly_one_lock_code(tmp_path):
    text = (CASES / "plots_tuning_curves.csv").read_text().splitlines()
    twice = [line[:-1] + "1" if line.startswith("2,16,") else line for line in text]
    (tmp_path / "twice.csv").write_text("\n".join(twice) + "\n")
    with pytest.raises(plots.InputError, match="2 lock codes"):
        plots.read_tuning(tmp_path / "twice.csv")
    none = [line[:-1] + "0" if line.endswith(",1") else line for line in text]
    (tmp_path / "none.csv").write_text("\n".join(none) + "\n")
    with pytest.raises(plots.InputError, match="0 lock codes"):
        plots.read_tuning(tmp_path / "none.csv")
    (tmp_path / "doubled.csv").write_text("\n".join(text + text[-1:]) + "\n")
    with pytest.raises(plots.InputError, match="twice"):
        plots.read_tuning(tmp_path / "doubled.csv")
    assert plots.read_tuning(CASES / "plots_tuning_curves.csv")["lock_code"] == (4, 15)


def test_band_power_sums_100_khz_as_the_model_bench_does():
    offsets, spectra = made_up_spectra()
    middles, tone = plots.band_power(offsets, spectra["integer"])
    _, flat = plots.band_power(offsets, spectra["spread"])
    assert tone.max() == pytest.approx(1.0)
    assert flat.max() == pytest.approx(6 / 320)
    assert 10 * np.log10(tone.max() / flat.max()) == pytest.approx(17.27, abs=0.01)
    for power in spectra.values():
        assert plots.band_power(offsets, power)[1].max() == pytest.approx(spread.peak_share(power, SAMPLE_S))
    # the tone's six bands are centred within 47 kHz of it, none beside it
    assert np.all(np.abs(middles[tone > 0.5]) < 47e3)


def test_spectrum_in_coarse_or_uneven_bins_fails(tmp_path):
    offsets = np.arange(-8e6, 3e6 + 1, 250e3)
    with pytest.raises(plots.InputError, match="wider than 100 kHz"):
        plots.band_power(offsets, np.ones(offsets.size))
    with pytest.raises(plots.InputError, match="not evenly spaced"):
        plots.band_power(np.delete(np.arange(0, 1e6, 15625.0), 3), np.ones(63))
    path = tmp_path / "coarse.csv"
    path.write_text("mode,offset_hz,power_share\n" + "".join(
        f"{mode},{f:.1f},1.0e-3\n" for mode in ("spread", "integer") for f in offsets))
    with pytest.raises(plots.InputError, match="spread: .*wider"):
        plots.read_spectrum(path)


def test_spectrum_file_needs_both_modes_and_no_other(tmp_path):
    write_spectra(tmp_path / "both.csv")
    text = (tmp_path / "both.csv").read_text()
    (tmp_path / "one.csv").write_text("\n".join(line for line in text.splitlines() if not line.startswith("integer")))
    with pytest.raises(plots.InputError, match="no integer spectrum"):
        plots.read_spectrum(tmp_path / "one.csv")
    (tmp_path / "other.csv").write_text(text + "ideal,0.0,1.0\n")
    with pytest.raises(plots.InputError, match="ideal"):
        plots.read_spectrum(tmp_path / "other.csv")


def test_short_row_and_wrong_header_fail(tmp_path):
    text = (CASES / "plots_lock_transient.csv").read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(text[:4] + [text[4].rsplit(",", 1)[0]] + text[5:]) + "\n")
    with pytest.raises(plots.InputError, match="line 5: 3 fields"):
        plots.read_transient(tmp_path / "short.csv")
    (tmp_path / "header.csv").write_text("\n".join(["time_s,model_error_s,run_error_s,vctrl_v"] + text[1:]) + "\n")
    with pytest.raises(plots.InputError, match="header"):
        plots.read_transient(tmp_path / "header.csv")



def test_noise_file_with_a_value_missing_fails(tmp_path):
    text = (CASES / "plots_noise_spectra.csv").read_text().splitlines()
    fields = text[3].split(",")
    (tmp_path / "gap.csv").write_text("\n".join(text[:3] + [",".join(fields[:2] + ["nan"] + fields[3:])] + text[4:]))
    with pytest.raises(plots.InputError, match="not finite"):
        plots.read_noise(tmp_path / "gap.csv")
