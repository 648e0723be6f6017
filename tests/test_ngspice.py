import pytest

from mearung.ngspice import NgspiceError, Run, parse_figures, read_table, run

GOOD = """* divider
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k
.control
op
echo "vb = $&v(b)"
.endc
.end
"""

MISMATCH = """* one gaussian draw
.param x = agauss(0, 1, 1)
v1 a 0 {x}
r1 a 0 1k
.control
op
echo "draw = $&v(a)"
.endc
.end
"""


def test_good_run_prints_figures(tmp_path):
    job = run(Run("divider", GOOD, tmp_path / "good"))
    assert job.figures["vb"] == pytest.approx(0.75)


def test_failed_run_raises_with_log(tmp_path):
    broken = GOOD.replace("r2 b 0 3k", "x2 b 0 nosuchcell")
    with pytest.raises(NgspiceError) as error:
        run(Run("broken", broken, tmp_path / "broken"))
    assert "broken.sp" in str(error.value)


def test_missing_vector_is_not_a_zero(tmp_path):
    deck = GOOD.replace('echo "vb = $&v(b)"', 'echo "vc = $&v(nosuch)"')
    with pytest.raises(NgspiceError):
        run(Run("missing", deck, tmp_path / "missing"))


def test_seed_fixes_mismatch_draws(tmp_path):
    first = run(Run("draw", MISMATCH, tmp_path / "a", seed=7)).figures["draw"]
    again = run(Run("draw", MISMATCH, tmp_path / "b", seed=7)).figures["draw"]
    other = run(Run("draw", MISMATCH, tmp_path / "c", seed=8)).figures["draw"]
    assert first == again
    assert first != other


def test_parse_figures_skips_prose():
    figures = parse_figures("gain = 4.5\nNote: no such thing\nv(out) = -1e-3\n")
    assert figures == {"gain": 4.5, "v(out)": -1e-3}


def test_read_table_refuses_bad_input(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(NgspiceError, match="not found"):
        read_table(path, 2)
    path.write_text("")
    with pytest.raises(NgspiceError, match="empty"):
        read_table(path, 2)
    path.write_text("1 2\n3 x\n")
    with pytest.raises(NgspiceError, match="unparsed line"):
        read_table(path, 2)
    path.write_text("1 2\n3 4 5\n")
    with pytest.raises(NgspiceError, match="3 columns, expected 2"):
        read_table(path, 2)
    path.write_text("1 2\n3 4\n")
    assert read_table(path, 2) == [[1.0, 2.0], [3.0, 4.0]]
