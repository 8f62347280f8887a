# ---------------------------------------------------------------------------
# test_measure.py: known answers for the bench figures
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def write(folder, time, *vectors):
    lines = [" ".join(f"{t:.12g} {vector[index]:.12g}" for vector in vectors) for index, t in enumerate(time)]
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")


def steps(stop, count):
    return [stop * index / count for index in range(count + 1)]


def clocks(time, hertz):
    """Two clocks in antiphase about 0.3 V, 0.6 V peak to peak each."""
    phase = [2 * math.pi * hertz * t for t in time]
    return [0.3 + 0.3 * math.sin(p) for p in phase], [0.3 - 0.3 * math.sin(p) for p in phase]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_waves(tmp_path / "waves.txt", 2)


@pytest.mark.parametrize("name, says", [("garbled_waves.txt", "not numeric"),
                                        ("skewed_waves.txt", "different time points"),
                                        ("short_row_waves.txt", "columns")])
def test_garbled_file_fails(name, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.read_waves(CASES / name, 2)


def test_empty_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("\n")
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.read_waves(tmp_path / "waves.txt", 1)


def test_main_fails_on_missing_waves(tmp_path, capsys):
    assert measure.main(["measure.py", "loaded", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_refuses_unknown_bench():
    assert measure.main(["measure.py", "nobench", "."]) == 2


# ---------------------------------------------------------------------------
# Mean and slope
# ---------------------------------------------------------------------------

def test_mean_and_slope_of_a_ramp():
    time = steps(300e-9, 3000)
    ramp = [1.40 + 2e5 * t for t in time]
    assert measure.mean(time, ramp, 250e-9, 300e-9) == pytest.approx(1.40 + 2e5 * 275e-9, rel=1e-9)
    assert measure.slope(time, ramp, 250e-9, 300e-9) == pytest.approx(2e5, rel=1e-6)


def test_slope_keeps_its_sign():
    time = steps(300e-9, 300)
    falling = [1.45 - 1e5 * t for t in time]
    assert measure.slope(time, falling, 250e-9, 300e-9) == pytest.approx(-1e5, rel=1e-6)


def test_mean_on_uneven_steps():
    time = [0, 1e-9, 1.5e-9, 4e-9, 10e-9]
    square = [0, 0, 1, 1, 1]
    assert measure.mean(time, square, 0, 10e-9) == pytest.approx((0.5 * 0.5 + 8.5) / 10)


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.mean([0, 1e-9], [0, 1], 0.5e-9, 2e-9)


def test_loaded_known_answer(tmp_path):
    time = steps(300e-9, 30000)
    vout = [1.40 + 1e5 * t for t in time]
    iin = [-0.8e-3] * len(time)
    tail = [0.012] * len(time)
    clk, clkb = clocks(time, 0.93e9)
    gb = [0.60 + 1e4 * t for t in time]
    en = [0.25] * len(time)
    write(tmp_path, time, vout, iin, tail, clk, clkb, gb, en)
    figures = measure.loaded(tmp_path)
    assert figures["vout_v"] == pytest.approx(1.40 + 1e5 * 275e-9)
    assert figures["iin_ma"] == pytest.approx(0.8)
    assert figures["footer_drop_mv"] == pytest.approx(12)
    assert figures["vout_slope_mv_per_us"] == pytest.approx(100)
    assert figures["freq_ghz"] == pytest.approx(0.93, rel=0.01)
    assert figures["gb_v"] == pytest.approx(0.60 + 1e4 * 275e-9)
    assert figures["gb_change_mv"] == pytest.approx(1e4 * 250e-9 * 1e3)
    assert figures["en_change_mv"] == pytest.approx(0, abs=1e-9)


def test_loaded_still_clocks_give_no_frequency(tmp_path):
    time = steps(300e-9, 600)
    flat = [0.3] * len(time)
    write(tmp_path, time, [1.4] * len(time), [-0.8e-3] * len(time), [0.0] * len(time), flat, flat, flat, flat)
    assert measure.loaded(tmp_path)["freq_ghz"] == 0


def test_loaded_keeps_the_sign_of_the_input_current(tmp_path):
    time = steps(300e-9, 300)
    clk, clkb = clocks(time, 0.93e9)
    write(tmp_path, time, [1.4] * len(time), [0.8e-3] * len(time), [0.0] * len(time), clk, clkb, clk, clk)
    assert measure.loaded(tmp_path)["iin_ma"] == pytest.approx(-0.8)


def test_noload_takes_the_highest_point_of_the_window(tmp_path):
    time = steps(300e-9, 3000)
    vout = [1.95 - 1e5 * t + (0.02 if abs(t - 270e-9) < 1e-12 else 0.0) for t in time]
    write(tmp_path, time, vout)
    figures = measure.noload(tmp_path)
    assert figures["vout_max_v"] == pytest.approx(1.95 - 1e5 * 270e-9 + 0.02, abs=1e-6)
    assert figures["vout_slope_mv_per_us"] == pytest.approx(-100, rel=0.02)


def test_noload_ignores_a_peak_before_the_window(tmp_path):
    time = steps(300e-9, 3000)
    vout = [2.5 if t < 100e-9 else 1.90 for t in time]
    write(tmp_path, time, vout)
    assert measure.noload(tmp_path)["vout_max_v"] == pytest.approx(1.90)


# ---------------------------------------------------------------------------
# Delay to the first assertion
# ---------------------------------------------------------------------------

def delayed_edge(time, at, supply):
    return [supply if t >= at else 0.0 for t in time]


def test_delay_of_a_late_edge():
    time = steps(300e-9, 3000)
    vout = [0.95 + 2e5 * t for t in time]
    pg = [v if t >= 180e-9 else 0.0 for t, v in zip(time, vout)]
    assert measure.first_assertion(time, pg, vout) == pytest.approx(180e-9, abs=0.2e-9)


def test_output_high_at_start_fails():
    time = steps(300e-9, 300)
    vout = [0.95] * len(time)
    with pytest.raises(measure.MeasureError, match="starts at"):
        measure.first_assertion(time, vout, vout)


def test_no_edge_gives_none():
    time = steps(300e-9, 300)
    vout = [0.95] * len(time)
    assert measure.first_assertion(time, [0.0] * len(time), vout) is None


def test_only_an_edge_after_zero_counts():
    time = [-2e-9, -1e-9] + steps(300e-9, 300)
    vout = [0.95] * len(time)
    pg = [0.0, 0.9] + [0.0 if t < 100e-9 else 0.95 for t in time[2:]]
    pg[0] = 0.0
    pg[2] = 0.0
    assert measure.first_assertion(time, pg, vout) == pytest.approx(100e-9, abs=1.1e-9)


def test_falling_edge_is_not_an_assertion():
    time = steps(300e-9, 300)
    vout = [0.95] * len(time)
    pg = [0.0 if t < 50e-9 or t > 60e-9 else 0.95 for t in time]
    pg_falling_first = [0.0] * len(time)
    assert measure.first_assertion(time, pg, vout) == pytest.approx(50e-9, abs=1.1e-9)
    assert measure.first_assertion(time, pg_falling_first, vout) is None


def write_threshold(folder, rise):
    ramp = [1.2 * index / 1200 for index in range(1201)]
    detector = [level if level >= rise else 0.0 for level in ramp]
    lines = [f"{index * 1e-8:.6g} {level:.6g} {index * 1e-8:.6g} {value:.6g}" for index, (level, value) in enumerate(zip(ramp, detector))]
    (folder / "threshold.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("pg_at, pgt_at", [(120, 135), (135, 120)])
def test_startup_keeps_the_domains_apart(tmp_path, pg_at, pgt_at):
    write_threshold(tmp_path, 1.00)
    time = steps(300e-9, 3000)
    vout = [0.95] * len(time)
    vddio = [1.8] * len(time)
    write(tmp_path, time, vout, delayed_edge(time, pg_at * 1e-9, 0.95), delayed_edge(time, pgt_at * 1e-9, 1.8), vddio)
    figures = measure.startup(tmp_path)
    assert figures["t_pg_ns"] == pytest.approx(pg_at, abs=0.2)
    assert figures["t_pgt_ns"] == pytest.approx(pgt_at, abs=0.2)
    assert figures["vth_ramp_v"] == pytest.approx(1.00, abs=0.002)


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------

def triangle(peak, count):
    half = [peak * index / count for index in range(count + 1)]
    return half + half[-2::-1]


def comparator(vout, rise, fall):
    state, out = False, []
    for index, level in enumerate(vout):
        going_up = index == 0 or level >= vout[index - 1]
        if going_up and level >= rise:
            state = True
        if not going_up and level <= fall:
            state = False
        out.append(level if state else 0.0)
    return out


def test_thresholds_known_answer():
    vout = triangle(1.3, 1300)
    rise, fall = measure.thresholds(vout, comparator(vout, 1.00, 0.91))
    assert rise == pytest.approx(1.00, abs=0.002)
    assert fall == pytest.approx(0.91, abs=0.002)


def test_thresholds_in_both_orders():
    vout = triangle(1.3, 1300)
    low_first = measure.thresholds(vout, comparator(vout, 0.95, 0.85))
    high_first = measure.thresholds(vout, comparator(vout, 1.05, 0.98))
    assert low_first[0] < high_first[0]
    assert low_first[0] - low_first[1] == pytest.approx(0.10, abs=0.003)
    assert high_first[0] - high_first[1] == pytest.approx(0.07, abs=0.003)


def test_false_high_at_low_supply_reads_as_low_threshold(tmp_path):
    vout = triangle(1.3, 1300)
    pg = comparator(vout, 1.00, 0.91)
    for index, level in enumerate(vout[:700]):
        if 0.45 <= level <= 0.55:
            pg[index] = level
    write(tmp_path, list(range(len(vout))), vout, pg)
    figures = measure.pgood(tmp_path)
    assert figures["vth_rise_v"] == pytest.approx(0.45, abs=0.002)
    assert measure.pgstart(tmp_path)["false_pg_v"] == pytest.approx(0.55, abs=0.002)


def test_clean_detector_has_no_false_high(tmp_path):
    vout = triangle(1.3, 1300)
    write(tmp_path, list(range(len(vout))), vout, comparator(vout, 1.00, 0.91))
    assert measure.pgstart(tmp_path)["false_pg_v"] == 0.0
    assert measure.pgood(tmp_path)["hysteresis_mv"] == pytest.approx(90, abs=3)


def test_detector_that_never_trips_gives_no_threshold(tmp_path):
    vout = triangle(1.3, 1300)
    write(tmp_path, list(range(len(vout))), vout, [0.0] * len(vout))
    assert measure.pgood(tmp_path) == {}


# ---------------------------------------------------------------------------
# Oscillator swing and frequency
# ---------------------------------------------------------------------------

def tank(amplitude_clk, amplitude_clkb, frequency_hz, supply=0.3, stop=300e-9, step=5e-12):
    import math
    time = [index * step for index in range(int(stop / step) + 1)]
    clk = [supply + amplitude_clk * math.sin(2 * math.pi * frequency_hz * t) for t in time]
    clkb = [supply - amplitude_clkb * math.sin(2 * math.pi * frequency_hz * t) for t in time]
    return time, [supply] * len(time), clk, clkb


def test_oscstart_known_answer(tmp_path):
    time, supply, clk, clkb = tank(0.3, 0.3, 1.6e9)
    write(tmp_path, time, supply, clk, clkb)
    figures = measure.oscstart(tmp_path)
    assert figures["swing_ratio"] == pytest.approx(2.0, rel=0.01)
    assert figures["freq_ghz"] == pytest.approx(1.6, rel=0.01)


def test_oscstart_takes_the_smaller_side_in_both_orders(tmp_path):
    time, supply, clk, clkb = tank(0.3, 0.15, 1.2e9)
    write(tmp_path, time, supply, clk, clkb)
    first = measure.oscstart(tmp_path)
    write(tmp_path, time, supply, clkb, clk)
    second = measure.oscstart(tmp_path)
    assert first["swing_ratio"] == pytest.approx(1.0, rel=0.01)
    assert second["swing_ratio"] == pytest.approx(1.0, rel=0.01)
    assert first["freq_ghz"] == pytest.approx(1.2, rel=0.01)


def test_oscstart_noise_reads_as_no_oscillation(tmp_path):
    time, supply, clk, clkb = tank(0.001, 0.001, 1.6e9)
    write(tmp_path, time, supply, clk, clkb)
    figures = measure.oscstart(tmp_path)
    assert figures["freq_ghz"] == 0.0
    assert figures["swing_ratio"] == pytest.approx(0.00667, rel=0.02)


def test_frequency_ignores_a_single_edge():
    time = steps(20e-9, 2000)
    edge = [-1.0 if t < 10e-9 else 1.0 for t in time]
    assert measure.frequency(time, edge, 0, 20e-9, 0.25) == 0.0


def test_startup_measures_from_the_release(tmp_path):
    # the deck writes its waves from the release of the hold on
    write_threshold(tmp_path, 1.00)
    release = 1e-6
    time = [release + t for t in steps(300e-9, 3000)]
    vout = [0.95] * len(time)
    vddio = [1.8] * len(time)
    write(tmp_path, time, vout, delayed_edge(time, release + 120e-9, 0.95), delayed_edge(time, release + 135e-9, 1.8), vddio)
    figures = measure.startup(tmp_path)
    assert figures["t_pg_ns"] == pytest.approx(120, abs=0.2)
    assert figures["t_pgt_ns"] == pytest.approx(135, abs=0.2)


@pytest.mark.parametrize("rise, start, says", [(0.30, 0.25, "below 0.88"), (1.00, 0.90, "not 50 mV below")])
def test_startup_refuses_a_bad_start(tmp_path, rise, start, says):
    write_threshold(tmp_path, rise)
    time = steps(300e-9, 300)
    write(tmp_path, time, [start] * len(time), [0.0] * len(time), [0.0] * len(time), [1.8] * len(time))
    with pytest.raises(measure.MeasureError, match=says):
        measure.startup(tmp_path)


def test_startup_needs_its_threshold_run(tmp_path):
    time = steps(300e-9, 300)
    write(tmp_path, time, [0.95] * len(time), [0.0] * len(time), [0.0] * len(time), [1.8] * len(time))
    with pytest.raises(measure.MeasureError, match="threshold.txt is missing"):
        measure.startup(tmp_path)


# ---------------------------------------------------------------------------
# Running after power-good
# ---------------------------------------------------------------------------

def write_running(folder, vout, pg, step=1e-9, release=1e-6):
    time = [release + index * step for index in range(len(vout))]
    rest = [0.2] * len(time)
    write(folder, time, vout, pg, rest, vout, rest, rest, rest)


def running_case(peak, end, ripple=0.0, count=6001):
    """vout from 0.95 V up to peak at 1 us after the release, then straight
    to end at 6 us; pg follows a 1.00 V rise and 0.90 V fall threshold on
    the output without its ripple."""
    vout, pg, high = [], [], False
    for index in range(count):
        t = index * 1e-9
        level = 0.95 + (peak - 0.95) * t / 1e-6 if t < 1e-6 else peak + (end - peak) * (t - 1e-6) / 5e-6
        high = level >= 1.00 or (high and level > 0.90)
        level += ripple * (1 if index % 2 else -1) if index else 0.0
        vout.append(level)
        pg.append(level if high else 0.0)
    return vout, pg


def test_running_holding_output_has_a_positive_margin(tmp_path):
    write_threshold(tmp_path, 1.00)
    write_running(tmp_path, *running_case(1.20, 1.20))
    figures = measure.running(tmp_path)
    assert figures["t_pg_ns"] == pytest.approx(200, abs=1.5)
    assert figures["pg_low_ns"] == 0
    # lowest 10 ns mean starts 200 ns after pg: 1.0 + 0.25 * 0.2 + half a window
    assert figures["vout_margin_mv"] == pytest.approx(50 + 1.25, abs=0.5)


def test_running_falling_output_reads_negative_and_pg_low(tmp_path):
    write_threshold(tmp_path, 1.00)
    write_running(tmp_path, *running_case(1.20, 0.80))
    figures = measure.running(tmp_path)
    assert figures["vout_margin_mv"] == pytest.approx(-200, abs=2)
    # vout passes 0.90 V at 4.75 us after the release and stays below
    assert figures["pg_low_ns"] == pytest.approx(1250, abs=2)


def test_running_output_sagging_inside_the_band_fails_with_pg_high(tmp_path):
    # pg stays high in the hysteresis band, but vout is below the rising threshold
    write_threshold(tmp_path, 1.00)
    write_running(tmp_path, *running_case(1.20, 0.95))
    figures = measure.running(tmp_path)
    assert figures["pg_low_ns"] == 0
    assert figures["vout_margin_mv"] == pytest.approx(-50, abs=1)


def test_running_ignores_the_ripple(tmp_path):
    write_threshold(tmp_path, 1.00)
    write_running(tmp_path, *running_case(1.20, 1.20, ripple=0.02))
    assert measure.running(tmp_path)["vout_margin_mv"] == pytest.approx(51.25, abs=0.5)


def test_running_without_power_good_gives_no_margin(tmp_path):
    write_threshold(tmp_path, 1.00)
    write_running(tmp_path, [0.95] * 6001, [0.0] * 6001)
    assert "vout_margin_mv" not in measure.running(tmp_path)


def test_running_refuses_a_short_run(tmp_path):
    write_threshold(tmp_path, 1.00)
    write_running(tmp_path, *running_case(1.20, 1.20, count=3001))
    with pytest.raises(measure.MeasureError, match="not 6 us"):
        measure.running(tmp_path)


def test_window_means_of_a_ramp():
    time = steps(100e-9, 1000)
    values = [t * 1e7 for t in time]
    means = measure.window_means(time, values, 5e-9, 100e-9, 10e-9)
    assert len(means) == 9
    assert means[0] == pytest.approx(0.1, abs=1e-9)
    assert means[-1] == pytest.approx(0.9, abs=1e-9)
