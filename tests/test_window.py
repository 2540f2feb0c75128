import pytest

from girsa import post, window
from girsa.measure import MeasureError

NS = 1e-9


def ramp(moments, start, slope, top, floor=0.0):
    return [top if moment < start else max(floor, top - slope * (moment - start)) for moment in moments]


def grid(end=10 * NS, step=0.001 * NS):
    return [k * step for k in range(int(round(end / step)) + 1)]


def test_the_window_opens_when_a_falling_read_of_1_passes_the_margin():
    moments = grid()
    rbl = ramp(moments, 1 * NS, 1.0 / NS, 1.8)
    reference = [1.6] * len(moments)
    zero = [1.8 - level for level in reference]
    one = [level - low for level, low in zip(reference, rbl)]
    opening, closing, closed = window.window(moments, zero, one, 1 * NS)

    # RBL falls 1 V/ns from 1.8 V, so it lies 50 mV under 1.6 V after 0.25 ns
    assert opening == pytest.approx(0.25 * NS, abs=0.002 * NS)
    assert closing == pytest.approx(9 * NS)
    assert not closed


def test_a_droop_in_the_read_of_0_closes_the_window():
    moments = grid()
    zero = ramp(moments, 0, 0.01 / NS, 0.2)
    one = [0.3] * len(moments)
    opening, closing, closed = window.window(moments, zero, one, 0)

    # 0.2 V falls under 50 mV after 15 ns at 10 mV/ns, so this run of 10 ns ends open; a steeper droop closes it
    assert opening == 0 and closing == pytest.approx(10 * NS) and not closed
    zero = ramp(moments, 0, 0.1 / NS, 0.2)
    opening, closing, closed = window.window(moments, zero, one, 0)
    assert closing == pytest.approx(1.5 * NS, abs=0.002 * NS) and closed


@pytest.mark.parametrize("difference, opens", [(0.0499, False), (0.0501, True)])
def test_the_margin_is_50_mv(difference, opens):
    moments = grid(1 * NS)
    steady = [difference] * len(moments)
    if opens:
        assert window.window(moments, steady, [0.2] * len(moments), 0)[0] == 0
        assert window.window(moments, [0.2] * len(moments), steady, 0)[0] == 0
    else:
        with pytest.raises(MeasureError, match="never reaches 50 mV"):
            window.window(moments, steady, [0.2] * len(moments), 0)
        with pytest.raises(MeasureError, match="never reaches 50 mV"):
            window.window(moments, [0.2] * len(moments), steady, 0)


def test_nothing_before_the_start_counts():
    moments = grid(2 * NS)
    assert window.window(moments, [0.1] * len(moments), [0.1] * len(moments), 1 * NS)[0] == pytest.approx(0, abs=1e-21)


@pytest.mark.parametrize("moments, zero, one, message", [
    ([0, 1, 2], [0.1, 0.1], [0.1, 0.1, 0.1], "differ in length"),
    ([0, 2, 1], [0.1] * 3, [0.1] * 3, "do not rise"),
])
def test_bad_waveforms_fail(moments, zero, one, message):
    with pytest.raises(MeasureError, match=message):
        window.window(moments, zero, one, 0)


@pytest.mark.parametrize("windows", [[(0.3 * NS, 50 * NS), (0.1 * NS, 0.9 * NS)],
                                     [(0.1 * NS, 0.9 * NS), (0.3 * NS, 50 * NS)]])
def test_the_common_window_is_the_latest_opening_and_the_earliest_close(windows):
    assert window.common(windows) == (0.3 * NS, 0.9 * NS)


@pytest.mark.parametrize("windows", [[(0.3 * NS, 0.9 * NS), (0.9 * NS, 2 * NS)], [(1 * NS, 2 * NS), (0, 0.999 * NS)], []])
def test_windows_that_share_nothing_fail(windows):
    with pytest.raises(MeasureError):
        window.common(windows)


def test_windows_that_share_a_little_pass():
    assert window.common([(0.3 * NS, 0.9 * NS), (0.899 * NS, 2 * NS)]) == (0.899 * NS, 0.9 * NS)


def test_a_rising_time_is_interpolated():
    assert window.rising_time([0, 1, 2], [0, 0, 1.8], 0.9) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="never rises"):
        window.rising_time([0, 1, 2], [0, 0, 0.5], 0.9)


def write_reads(folder, zero_lines, one_lines):
    for name, lines in (("read0.txt", zero_lines), ("read1.txt", one_lines)):
        (folder / name).write_text("\n".join(lines) + "\n")


HEADER = "time v(rwl) v(rbl_fixed) v(rblr_fixed) v(rbl_replica) v(rblr_replica) v(sae)"


def reads(rbl_one):
    """A read of 0 and of 1 on a 1 ns grid, RWL rising at 1 ns, SAE at 2 ns, the reference at 1.5 V."""
    zero, one = [HEADER], [HEADER]
    for k in range(6):
        rwl = 1.8 if k >= 2 else (0.9 if k == 1 else 0.0)
        sae = 1.8 if k >= 3 else 0.0
        zero.append(f"{k}e-9 {rwl} 1.8 1.5 1.8 1.5 {sae}")
        one.append(f"{k}e-9 {rwl} {rbl_one[k]} 1.5 {rbl_one[k]} 1.5 {sae}")
    return zero, one


def test_the_study_reads_both_schemes(tmp_path):
    write_reads(tmp_path, *reads([1.8, 1.8, 1.6, 1.2, 0.8, 0.4]))
    figures = window.study(tmp_path)

    # RWL crosses 0.9 V at 1 ns, and the read of 1 is first found under 1.45 V at 3 ns, so the window opens 2 ns later
    assert figures["fixed_open_ns"] == pytest.approx(2)
    assert figures["fixed_close_ns"] == pytest.approx(4)
    assert figures["fixed_closed"] == 0
    assert figures["replica_sae_ns"] == pytest.approx(1.5)


def test_the_post_command_prints_the_study(tmp_path, capsys):
    write_reads(tmp_path, *reads([1.8, 1.8, 1.6, 1.2, 0.8, 0.4]))
    assert post.main(["study_reference", str(tmp_path)]) == 0
    assert "fixed_open_ns = 2\n" in capsys.readouterr().out


def test_the_post_command_fails_on_a_missing_read(tmp_path, capsys):
    assert post.main(["study_reference", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("girsa.post study_reference: ") and len(err.splitlines()) == 1


def test_a_study_with_a_missing_read_fails(tmp_path):
    zero, _ = reads([1.8] * 6)
    (tmp_path / "read0.txt").write_text("\n".join(zero) + "\n")
    with pytest.raises(MeasureError, match="no such file"):
        window.study(tmp_path)


def test_a_study_with_a_garbled_read_fails(tmp_path):
    zero, one = reads([1.8, 1.8, 1.6, 1.2, 0.8, 0.4])
    write_reads(tmp_path, zero, one[:3] + ["2e-9 1.8 1.2 oops 1.2 1.5 0"] + one[4:])
    with pytest.raises(MeasureError, match="not a number"):
        window.study(tmp_path)


def test_a_study_without_a_sae_edge_fails(tmp_path):
    zero, one = reads([1.8, 1.8, 1.6, 1.2, 0.8, 0.4])
    write_reads(tmp_path, [line.rsplit(" ", 1)[0] + (" 0" if i else " v(sae)") for i, line in enumerate(zero)], one)
    with pytest.raises(MeasureError, match="never rises"):
        window.study(tmp_path)
