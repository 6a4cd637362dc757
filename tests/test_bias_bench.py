"""Bias bench figures"""

from __future__ import annotations

import math

import pytest

from sanlyx.analysis import bias_bench
from sanlyx.analysis.bias_bench import BenchError, settling_time


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def wrdata(scale, *vectors):
    """Rows as ngspice's wrdata writes them: a (scale, value) pair for each vector."""
    return [[item for vector in vectors for item in (scale[index], vector[index])] for index in range(len(scale))]


def ramp_to(final, reach, times):
    """A current that rises linearly from 0 at t = 0 to final at t = reach, then stays."""
    return [final * min(1.0, time / reach) for time in times]


def log(folder, text="No. of Data Rows : 1\n"):
    (folder / "run.log").write_text(text)


TIMES = [step * 0.1e-6 for step in range(0, 1201)]


# Settling: a linear rise reaches 95 % of 25 uA at 0.95 of its rise time
def test_settling_reads_the_crossing_of_the_band():
    print("rise of 52.6316 us reaches 95 % at 50.0 us")
    current = ramp_to(25e-6, 50.0e-6 / 0.95, TIMES)
    assert settling_time(TIMES, current, 0.0, 25e-6, 0.05 * 25e-6) == pytest.approx(50.0e-6, abs=1e-12)


def test_a_crossing_at_exactly_50_us_passes_and_at_50_1_us_fails_the_row():
    for crossing, within in ((50.0e-6, True), (50.1e-6, False)):
        current = ramp_to(25e-6, crossing / 0.95, TIMES)
        settle = settling_time(TIMES, current, 0.0, 25e-6, 0.05 * 25e-6) * 1e6
        print(f"crossing {crossing * 1e6:.1f} us read as {settle:.4f} us")
        assert (settle <= 50.0) is within


def test_a_waveform_that_never_settles_fails():
    current = [25e-6 * (1 + 0.2 * math.sin(time * 1e6)) for time in TIMES]
    with pytest.raises(BenchError, match="not settled"):
        settling_time(TIMES, current, 0.0, 25e-6, 0.05 * 25e-6)


def test_an_overshoot_that_comes_back_is_read_at_its_last_exit():
    # Reaches the band at 10 us, overshoots to 130 % from 20 to 30 us, back inside at 30 us
    current = []
    for step in range(len(TIMES)):
        if step < 200:
            current.append(25e-6 * min(1.0, step / 100))
        elif step < 300:
            current.append(25e-6 * 1.3)
        else:
            current.append(25e-6)
    settle = settling_time(TIMES, current, 0.0, 25e-6, 0.05 * 25e-6)
    print(f"overshoot read as {settle * 1e6:.4f} us")
    # The last sample outside is at 29.9 us; 1.05 lies 5/6 of the way down to the next one at 30 us
    assert settle == pytest.approx(29.9e-6 + 0.1e-6 * 0.25 / 0.3, abs=1e-12)


def test_a_value_inside_the_band_at_start_settles_at_once():
    current = [25e-6] * len(TIMES)
    assert settling_time(TIMES, current, 5e-6, 25e-6, 1e-7) == 0.0


@pytest.mark.parametrize("bad", ["short", "falling", "outside", "band"])
def test_a_malformed_waveform_fails(bad):
    times, values, start, band = [0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.5, 0.1
    if bad == "short":
        times, values = [0.0], [1.0]
    elif bad == "falling":
        times = [0.0, 2.0, 1.0]
    elif bad == "outside":
        start = 3.0
    else:
        band = 0.0
    with pytest.raises(BenchError):
        settling_time(times, values, start, 1.0, band)


@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_the_worse_of_two_settling_times_is_reported_in_either_order(order):
    assert bias_bench.worst(list(order)) == 7.0


@pytest.mark.parametrize("order", [(-0.3, 0.2), (0.2, -0.3)])
def test_the_ratio_error_of_greatest_magnitude_keeps_its_sign(order):
    assert bias_bench.worst_signed(list(order)) == -0.3


# Start-up records
def startup_folder(tmp_path, reach, final=25e-6, dc=25e-6, ramp_end=11e-6):
    times = [ramp_end + step * 0.5e-6 for step in range(-22, 201)]
    times = [time for time in times if time >= 0]
    current = [final * min(1.0, max(0.0, time - ramp_end) / reach) if time > ramp_end else 0.0 for time in times]
    write(tmp_path / "startup.txt", wrdata(times, current))
    write(tmp_path / "startup_dc.txt", wrdata([3.3], [dc], [ramp_end]))
    log(tmp_path)
    return tmp_path


def test_startup_figures(tmp_path):
    figures = bias_bench.startup(startup_folder(tmp_path, reach=20e-6 / 0.95))
    print(figures)
    assert figures["startup_us"] == pytest.approx(20.0, abs=1e-6)
    assert figures["iref_end_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["iref_dc_ua"] == pytest.approx(25.0)


def test_startup_end_against_dc_value(tmp_path):
    figures = bias_bench.startup(startup_folder(tmp_path, reach=5e-6, final=25.5e-6))
    assert figures["iref_end_pct"] == pytest.approx(2.0, rel=1e-9)


def test_startup_refuses_a_missing_record(tmp_path):
    startup_folder(tmp_path, reach=5e-6)
    (tmp_path / "startup_dc.txt").unlink()
    with pytest.raises(BenchError, match="missing"):
        bias_bench.startup(tmp_path)


def test_startup_refuses_a_garbled_record(tmp_path):
    startup_folder(tmp_path, reach=5e-6)
    (tmp_path / "startup.txt").write_text("0.0 1.0\n1e-6 nan-ish\n")
    with pytest.raises(BenchError):
        bias_bench.startup(tmp_path)


def test_a_record_with_a_wrong_column_count_fails(tmp_path):
    startup_folder(tmp_path, reach=5e-6)
    (tmp_path / "startup.txt").write_text("0.0 1.0 2.0\n")
    with pytest.raises(BenchError, match="columns"):
        bias_bench.startup(tmp_path)


def test_the_transient_fallback_is_refused(tmp_path):
    startup_folder(tmp_path, reach=5e-6)
    log(tmp_path, "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(BenchError, match="fallback"):
        bias_bench.startup(tmp_path)


def test_a_missing_log_is_refused(tmp_path):
    startup_folder(tmp_path, reach=5e-6)
    (tmp_path / "run.log").unlink()
    with pytest.raises(BenchError, match="run.log"):
        bias_bench.startup(tmp_path)


# Ratio records: code, IA1, IA2, IF, IB for each of four operating points
def ratio_folder(tmp_path, code, rows):
    write(tmp_path / "slice_ratio.txt", [[3.3, code, 3.3, a, 3.3, b, 3.3, f, 3.3, ib] for a, b, f, ib in rows])
    log(tmp_path)
    return tmp_path


@pytest.mark.parametrize("error, within", [(0.5, True), (0.51, False), (-0.5, True), (-0.51, False)])
def test_a_ratio_just_past_the_limit(tmp_path, error, within):
    ia = 25e-6
    sink = -(2 * ia) * (4 / 2) * (1 + error / 100)
    figures = bias_bench.ratio(ratio_folder(tmp_path, 4, [(ia, ia, ia, -4 * ia)] * 3 + [(ia, ia, ia, sink)]))
    print(figures)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=1e-9)
    assert (abs(figures["ratio_error_pct"]) <= 0.5 + 1e-12) is within


def test_leakage_at_code_0_is_the_largest_leg(tmp_path):
    figures = bias_bench.ratio(ratio_folder(tmp_path, 0, [(1e-9, -3e-9, 2e-9, 0.5e-9), (0, 0, 0, 10.1e-9)] * 2))
    assert figures == {"leak_na": pytest.approx(10.1)}


def test_mixed_codes_are_refused(tmp_path):
    ratio_folder(tmp_path, 2, [(25e-6, 25e-6, 25e-6, -50e-6)] * 4)
    text = (tmp_path / "slice_ratio.txt").read_text().splitlines()
    text[1] = text[1].replace("2.000000000000e+00", "3.000000000000e+00", 1)
    (tmp_path / "slice_ratio.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError, match="codes"):
        bias_bench.ratio(tmp_path)


def test_a_missing_ratio_record_fails(tmp_path):
    log(tmp_path)
    with pytest.raises(BenchError, match="missing"):
        bias_bench.ratio(tmp_path)


# Switch records: IB of the stepped slice, then 28 legs of the others
def switch_folder(tmp_path, spike=0.0, late=False):
    on, off = 10e-6, 80e-6
    times = [step * 0.25e-6 for step in range(0, 601)]
    stepped = []
    for time in times:
        if on < time <= off:
            stepped.append(-50e-6 * min(1.0, (time - on) / 4e-6))
        elif time > off:
            stepped.append(-50e-6 * max(0.0, 1 - (time - off) / (8e-6 if late else 2e-6)))
        else:
            stepped.append(0.0)
    others = [[25e-6] * len(times) for _ in range(28)]
    index = 80
    others[5][index] = 25e-6 * (1 + spike / 100)
    write(tmp_path / "switch.txt", wrdata(times, stepped, *others))
    write(tmp_path / "switch_times.txt", wrdata([3.3], [on], [off]))
    log(tmp_path)
    return tmp_path


@pytest.mark.parametrize("late", [False, True])
def test_switch_reports_the_worse_edge(tmp_path, late):
    figures = bias_bench.switch(switch_folder(tmp_path, late=late))
    print(figures)
    # On: within 1 % of 50 uA at 0.99 of the 4 us rise; off: under 0.5 uA at 0.99 of the fall
    expected = 0.99 * 8.0 if late else 0.99 * 4.0
    assert figures["switch_settle_us"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("spike, within", [(0.5, True), (0.51, False), (-0.51, False)])
def test_a_disturbance_just_past_the_limit(tmp_path, spike, within):
    figures = bias_bench.switch(switch_folder(tmp_path, spike=spike))
    assert figures["disturb_pct"] == pytest.approx(abs(spike), abs=1e-9)
    assert (figures["disturb_pct"] <= 0.5 + 1e-12) is within


def test_a_switch_record_with_edges_outside_fails(tmp_path):
    switch_folder(tmp_path)
    write(tmp_path / "switch_times.txt", wrdata([3.3], [10e-6], [500e-6]))
    with pytest.raises(BenchError, match="edges"):
        bias_bench.switch(tmp_path)


def test_the_command_fails_with_a_message(tmp_path, capsys):
    assert bias_bench.main(["ratio", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
