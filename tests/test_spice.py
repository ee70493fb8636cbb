import numpy as np
import pytest

from homagc.measure import settled_amplitude
from homagc.spice import SpiceError, read_complex, read_wrdata, run_deck


def test_deck_runs_and_returns_its_log(tmp_path):
    (tmp_path / "divider.sp").write_text(
        "v1 in 0 1\nr1 in out 3k\nr2 out 0 1k\n.control\nop\necho \"out = $&v(out)\"\n.endc\n")
    text = run_deck(tmp_path, "divider", "divider", [tmp_path / "divider.sp"])
    assert "out = 0.25" in text
    assert (tmp_path / "divider_run.sp").exists()


def test_failed_deck_raises(tmp_path):
    (tmp_path / "broken.sp").write_text("r1 in 0 1k\nx1 in 0 nosuch\n.control\nop\n.endc\n")
    with pytest.raises(SpiceError):
        run_deck(tmp_path, "broken", "broken", [tmp_path / "broken.sp"])


def test_missing_include_raises(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(tmp_path, "missing", "missing", [tmp_path / "absent.sp"])


def test_wrdata_columns_come_back_in_order(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 -1\n1e-6 2 1e-6 -2\n2e-6 3 2e-6 -3\n")
    time, first, second = read_wrdata(path, 2)
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(first) == [1, 2, 3]
    assert list(second) == [-1, -2, -3]


def test_wrdata_with_the_wrong_vector_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 -1\n1e-6 2 1e-6 -2\n")
    with pytest.raises(SpiceError):
        read_wrdata(path, 1)
    path.write_text("")
    with pytest.raises(SpiceError):
        read_wrdata(path, 2)


def test_read_complex_splits_each_vector(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e3 1 2 1e3 3 -4\n1e4 5 6 1e4 -7 8\n")
    frequency, (first, second) = read_complex(path, 2)
    assert list(frequency) == [1e3, 1e4]
    assert list(first) == [1 + 2j, 5 + 6j]
    assert list(second) == [3 - 4j, -7 + 8j]


def test_read_complex_refuses_a_wrong_count_or_a_short_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e3 1 2 1e3 3 -4\n1e4 5 6 1e4 -7 8\n")
    with pytest.raises(SpiceError):
        read_complex(path, 1)
    with pytest.raises(SpiceError):
        read_complex(path, 2, least=3)
    with pytest.raises(SpiceError):
        read_complex(tmp_path / "missing.txt", 2)


def write_record(path, time, value):
    path.write_text("".join(f"{t:.5e} {v:.6e}\n" for t, v in zip(time, value)))


def sine_record(time):
    return 0.125 * np.sin(2 * np.pi * 2e6 * time + 0.3)


def test_repeated_time_stamps_give_the_clean_amplitude(tmp_path):
    # as wrdata prints it: six digits, and near an edge steps finer than that, whose times
    # print alike
    time = np.linspace(0, 10e-6, 2001)
    fine = 7.85020e-06 + np.array([1e-12, 2e-12, 3e-12])
    crowded = np.sort(np.concatenate((time, fine)))
    write_record(tmp_path / "clean.txt", time, sine_record(time))
    write_record(tmp_path / "crowded.txt", crowded, sine_record(crowded))
    text = (tmp_path / "crowded.txt").read_text().split("\n")
    assert len(set(line.split()[0] for line in text if line)) < len(crowded)

    clean = read_wrdata(tmp_path / "clean.txt", 1)
    merged = read_wrdata(tmp_path / "crowded.txt", 1)
    assert np.all(np.diff(merged[0]) > 0)
    expected = settled_amplitude(*clean, 2e6, 10e-6, 4e-6)
    assert settled_amplitude(*merged, 2e6, 10e-6, 4e-6) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(0.25, rel=2e-3)


def test_time_running_backwards_fails(tmp_path):
    time = np.linspace(0, 10e-6, 2001)
    time[1000], time[1001] = time[1001], time[1000]
    write_record(tmp_path / "backwards.txt", time, sine_record(time))
    with pytest.raises(SpiceError, match="backwards"):
        read_wrdata(tmp_path / "backwards.txt", 1)


def test_wrdata_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 -1\n1e-6 2 1e-6 x\n2e-6 3 2e-6 -3\n")
    with pytest.raises(SpiceError):
        read_wrdata(path, 2)
