"""Shared entry point of the post scripts."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import post  # noqa: E402


def test_supply_inside_the_corners():
    assert post.corner_supply({"SIGNOFF_VDD": "1.08"}) == 1.08
    assert post.corner_supply({"SIGNOFF_VDD": "1.32"}) == 1.32
    for text in ("12", "0.12", "-1.2", "nan", "inf"):
        with pytest.raises(post.PostError, match="outside"):
            post.corner_supply({"SIGNOFF_VDD": text})
    with pytest.raises(post.PostError, match="not a number"):
        post.corner_supply({"SIGNOFF_VDD": "1,2"})
    with pytest.raises(post.PostError, match="not set"):
        post.corner_supply({})


def test_main_prints_figures_and_lines(tmp_path, capsys):
    status = post.main("probe", lambda folder: ({"gain_db": 1.5, "errors": 0}, ["window 1"]), [str(tmp_path)])
    out = capsys.readouterr().out.splitlines()
    assert status == 0 and out == ["window 1", "gain_db = 1.5000", "errors = 0"]


def test_main_fails_on_bad_input(tmp_path, capsys):
    def broken(folder):
        raise ValueError(f"{folder / 'run.txt'}: garbled")

    assert post.main("probe", broken, [str(tmp_path)]) == 1
    assert "run.txt: garbled" in capsys.readouterr().err
    assert post.main("probe", lambda folder: {"x": 1.0}, [str(tmp_path / "missing")]) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert post.main("probe", lambda folder: {"x": float("nan")}, [str(tmp_path)]) == 1
    assert "x is nan" in capsys.readouterr().err
