# ============================================================================
# test_samples.py -- tests of the mismatch sample table
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import samples  # noqa: E402

GOOD = {"inc_events": 24, "dec_events": 24, "code_return": 0, "window_steps": 1.5,
        "mean_up_step_mv": 10.9, "mean_down_step_mv": 10.9}


def write_samples(folder, records):
    for index, figures in enumerate(records, 1):
        path = folder / f"tt_sample_{index}"
        path.mkdir()
        (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_yield_counts_only_passing_samples(tmp_path, capsys):
    write_samples(tmp_path, [GOOD, dict(GOOD, dec_events=23, code_return=1), dict(GOOD, window_steps=2.05)])
    assert samples.main(["samples.py", str(tmp_path), "3"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "untrimmed yield = 1 of 3"


def test_split_is_down_over_up(tmp_path, capsys):
    write_samples(tmp_path, [dict(GOOD, mean_up_step_mv=10.0, mean_down_step_mv=10.5)])
    assert samples.main(["samples.py", str(tmp_path), "1"]) == 0
    assert "+5.00 %" in capsys.readouterr().out


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [GOOD])
    assert samples.main(["samples.py", str(tmp_path), "2"]) == 1


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [{name: value for name, value in GOOD.items() if name != "code_return"}])
    assert samples.main(["samples.py", str(tmp_path), "1"]) == 1


def test_garbled_line_fails(tmp_path):
    write_samples(tmp_path, [GOOD])
    with open(tmp_path / "tt_sample_1" / "post.log", "a") as log:
        log.write("window_steps 1.5\n")
    assert samples.main(["samples.py", str(tmp_path), "1"]) == 1
