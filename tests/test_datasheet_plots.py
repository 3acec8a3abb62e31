import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from converter_metrics import ideal_codes, ramp_record, sine_record  # noqa: E402
from datasheet_plots import main  # noqa: E402

VALUES = """row,where,value,unit,netlist
dnl,tt sample 1,0.0,LSB,extracted
sndr,tt sample 1,60.9,dB,extracted
offset_trimmed,tt sample 1,0.21,mV,schematic
offset_trimmed,tt sample 2,0.05,mV,schematic
offset_trimmed,fast_hot sample 1,0.33,mV,schematic
"""


def signoff_folder(root, log="cycles = 83\n"):
    """An output folder as signoff leaves it, with one model run of an ideal converter."""
    (root / "spec").mkdir(parents=True)
    (root / "spec" / "values.csv").write_text(VALUES)
    run = root / "spec" / "model" / "tt_sample_1"
    run.mkdir(parents=True)
    numpy.savetxt(run / "ramp_codes.txt", ideal_codes(ramp_record()), fmt="%d")
    numpy.savetxt(run / "sine_codes.txt", ideal_codes(sine_record(83, 4096, 0.4)), fmt="%d")
    (run / "command.log").write_text(log)
    return root, run


def test_plots_of_a_complete_folder(tmp_path):
    folder, _ = signoff_folder(tmp_path / "run")
    assert main([str(folder), "--out", str(tmp_path / "plots")]) == 0
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == ["linearity.png", "offset_trimmed.png", "spectrum.png"]


def test_missing_values_fail(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 1
    assert "values.csv" in capsys.readouterr().err


@pytest.mark.parametrize("plot, missing", [("linearity", "ramp_codes.txt"), ("spectrum", "sine_codes.txt"),
                                           ("spectrum", "command.log")])
def test_missing_run_file_fails(tmp_path, capsys, plot, missing):
    folder, run = signoff_folder(tmp_path / "run")
    (run / missing).unlink()
    assert main([str(folder), "--only", plot]) == 1
    assert missing in capsys.readouterr().err


@pytest.mark.parametrize("log", ["sndr_db = 60\n", "cycles = 83\ncycles = 79\n", "cycles = many\n"])
def test_log_without_one_cycle_count_fails(tmp_path, log):
    folder, _ = signoff_folder(tmp_path / "run", log)
    assert main([str(folder), "--only", "spectrum"]) == 1


def test_missing_model_run_fails(tmp_path, capsys):
    folder, _ = signoff_folder(tmp_path / "run")
    assert main([str(folder), "--only", "linearity", "--run", "fast_hot sample 4"]) == 1
    assert "fast_hot_sample_4" in capsys.readouterr().err


def test_footer_names_the_run_and_no_folder(tmp_path):
    from datasheet_plots import run_label
    label = run_label(tmp_path / "out" / "spec" / "model" / "fast_hot_sample_20")
    assert label == "model, fast_hot sample 20"
    assert str(tmp_path) not in label
