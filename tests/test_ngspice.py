import pytest

from pestle import ngspice

GOOD = """* divider
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
wrdata wave.txt v(out)
.endc
.end
"""


def write(folder, text):
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")


def test_run_returns_cpu_and_leaves_the_output(tmp_path):
    write(tmp_path, GOOD)
    assert ngspice.run(tmp_path, "wave.txt") >= 0
    assert float((tmp_path / "wave.txt").read_text().split()[-1]) == pytest.approx(0.5)


def test_run_that_writes_nothing_fails_and_leaves_no_older_output(tmp_path):
    write(tmp_path, GOOD.replace("wrdata wave.txt v(out)\n", ""))
    (tmp_path / "wave.txt").write_text("0 0.5\n")
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed"):
        ngspice.run(tmp_path, "wave.txt")
    assert not (tmp_path / "wave.txt").exists()


def test_run_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, "wave.txt")
