"""benches/time_table.py: CPU minutes by bench and corner from signoff's run folders."""
import pytest

from benches import time_table


def write(spec, bench, run, text):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_samples_add_into_their_corner_and_a_missing_line_fails(tmp_path):
    spec = tmp_path / "spec"
    write(spec, "phases", "tt_sample_1", "spacing_err_ps = 1\nbench_cpu_min = 0.100   # note\n")
    write(spec, "phases", "tt_sample_2", "bench_cpu_min = 0.150\n")
    write(spec, "ring", "ss_hot", "fmin_mhz = 3\nbench_cpu_min = 2.000\n")
    write(spec, "flow", "none", "bench_cpu_min = 9.000\n")
    got = time_table.table(spec)
    assert got == {"phases": {"tt": pytest.approx(0.25)}, "ring": {"ss_hot": 2.0}, "flow": {"none": 9.0}}
    text = time_table.markdown(got)
    assert "| flow (none) | 9.0 |" in text and text.rstrip().endswith("11.2 |")
    write(spec, "spur", "tt", "spur_dbc = -70\n")
    with pytest.raises(SystemExit, match="no bench_cpu_min"):
        time_table.table(spec)
