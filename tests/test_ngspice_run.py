import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import ngspice_run  # noqa: E402

DIVIDER = """* divider
v1 a 0 2
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_a_run_writes_its_log_and_gives_its_figures(tmp_path):
    output = ngspice_run.run_ngspice(DIVIDER, tmp_path, "divider", tmp_path)
    assert (tmp_path / "divider.log").read_text() == output
    assert ngspice_run.read_measures(output, ["half"])["half"] == pytest.approx(1.0)


def test_two_runs_at_once_both_finish(tmp_path):
    runs = [ngspice_run.start_ngspice(DIVIDER, tmp_path, name, tmp_path) for name in ("one", "two")]
    outputs = [ngspice_run.finish_ngspice(run) for run in reversed(runs)]
    assert all(ngspice_run.read_measures(text, ["half"])["half"] == pytest.approx(1.0) for text in outputs)


def test_a_deck_with_an_error_fails(tmp_path):
    broken = DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\nq9 b c")
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.run_ngspice(broken, tmp_path, "broken", tmp_path)


def test_a_cosim_path_with_capitals_is_linked_by_a_lowercase_name(tmp_path):
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    root = tmp_path / "Project"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Seq.vvp").write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text('* title\n.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/Seq.vvp"]\n.end\n')
    text = ngspice_run.compose(deck, "header.spice", "cells.spice", root, folder)
    assert 'sim_args=["./cosim_seq"]' in text
    assert (folder / "cosim_seq").resolve() == (root / "build" / "Seq.vvp").resolve()
    assert str(root) not in text.splitlines()[3]


def test_other_lines_keep_their_root(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('* title\n.include "$ROOT/spice/Haibdi.spice"\n.end\n')
    text = ngspice_run.compose(deck, "h", "n", tmp_path / "Root", tmp_path)
    assert f'.include "{tmp_path}/Root/spice/Haibdi.spice"' in text
