import pytest

from kedss import corebench
from kedss.corebench import CoreBench
from kedss.measure import MeasureError


def bare(folder):
    bench = object.__new__(CoreBench)
    bench.folder = folder
    return bench


def test_logic_links_the_built_file(tmp_path, monkeypatch):
    monkeypatch.setattr(corebench, "ROOT", tmp_path)
    (tmp_path / "build/cosim").mkdir(parents=True)
    (tmp_path / "build/cosim/search.vvp").write_text("built")
    run = tmp_path / "run"
    run.mkdir()
    link = bare(run).logic("search.vvp")
    assert link == run / "search.vvp" and link.read_text() == "built"
    # a second bench in the same folder replaces the link
    assert bare(run).logic("search.vvp").read_text() == "built"


def test_missing_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(corebench, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasureError, match="not built"):
        bare(run).logic("search.vvp")
    assert not (run / "search.vvp").exists()
