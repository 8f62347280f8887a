# ---------------------------------------------------------------------------
# test_model.py: known answers for the model and its bench
# ---------------------------------------------------------------------------

import importlib.util
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure  # noqa: E402
from model import detector, oscillator, pump, startup, table  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = pathlib.Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

# vin 0.3 V, a 0.8, Vc 0.5 V, f 1 GHz, C 1 pF, R_out 1 kohm
PUMP = dict(vin=0.3, a=0.8, Vc=0.5, f=1e9, C=1e-12, R_out=1e3)


def test_open_circuit_voltage():
    assert pump.open_circuit_voltage(0.3, 0.8, 0.5) == pytest.approx(2.7)
    assert pump.voltage(0.0, **PUMP) == pytest.approx(2.7)


def test_output_slope():
    # 6 / (2 f C) = 3 kohm, plus 1 kohm
    assert pump.output_resistance(1e9, 1e-12, 1e3) == pytest.approx(4e3)
    assert pump.voltage(10e-6, **PUMP) == pytest.approx(2.7 - 0.04)


def test_current_inverts_voltage_and_keeps_its_sign():
    assert pump.current(2.66, **PUMP) == pytest.approx(10e-6)
    assert pump.current(2.74, **PUMP) == pytest.approx(-10e-6)
    assert pump.current(pump.voltage(3e-6, **PUMP), **PUMP) == pytest.approx(3e-6)


def test_ripple():
    assert pump.ripple(10e-6, 1e9, 5e-12) == pytest.approx(1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_stage_line_in_either_order(order):
    points = [(0.2, 40e-6), (0.3, -20e-6)]
    first, second = points if order == 0 else points[::-1]
    intercept, slope = pump.stage_line(*first, *second)
    assert slope == pytest.approx(0.1 / 60e-6)
    assert intercept == pytest.approx(0.2 + 40e-6 * 0.1 / 60e-6)


def test_stage_line_with_equal_currents_fails():
    with pytest.raises(ValueError, match="same current"):
        pump.stage_line(0.2, 10e-6, 0.3, 10e-6)


def test_coupling_ratio_and_parasitic():
    assert pump.coupling_ratio(0.4, 0.5) == pytest.approx(0.8)
    assert pump.parasitic_capacitance(300e-15, 0.8) == pytest.approx(75e-15)
    assert pump.parasitic_capacitance(300e-15, 0.5) == pytest.approx(300e-15)


def test_stage_resistance():
    # 1 / (2 f C) = 500 ohm
    assert pump.stage_resistance(1600, 1e9, 1e-12) == pytest.approx(1100)
    assert pump.stage_resistance(400, 1e9, 1e-12) == 0.0


def test_stage_conductance():
    # 20 uA over 0.5 x 0.4 V less a 0.1 V step
    assert pump.headroom(0.1, 0.5, 0.4) == pytest.approx(0.1)
    assert pump.stage_conductance(20e-6, 0.1, 0.5, 0.4) == pytest.approx(200e-6)


def test_stage_without_headroom_fails():
    with pytest.raises(ValueError, match="no headroom"):
        pump.stage_conductance(20e-6, 0.25, 0.5, 0.4)


def test_capacitor_conductance():
    # 1 / (2 f C) = 500 ohm, plus 1 kohm / 6
    assert pump.capacitor_conductance(1e9, 1e-12) == pytest.approx(2e-3)
    assert pump.capacitor_conductance(1e9, 1e-12, 1e3) == pytest.approx(1 / (500 + 1e3 / 6))


def test_along_interpolates_and_holds_its_ends():
    outputs, values = [0.9, 1.1, 1.4], [0.3, 0.5, 0.8]
    assert pump.along(1.0, outputs, values) == pytest.approx(0.4)
    assert pump.along(1.3, outputs, values) == pytest.approx(0.7)
    assert pump.along(0.5, outputs, values) == 0.3
    assert pump.along(2.0, outputs, values) == 0.8


def test_along_of_a_bad_curve_fails():
    with pytest.raises(ValueError, match="must rise"):
        pump.along(1.0, [1.1, 0.9], [0.5, 0.3])
    with pytest.raises(ValueError, match="outputs against"):
        pump.along(1.0, [0.9, 1.1], [0.3])


# clocks from 0.3 to 0.5 V and G from 100 to 300 uS between 0.9 and 1.1 V
FOLLOWING = dict(vout=[0.9, 1.1], vin=[0.4, 0.4], Vc=[0.3, 0.5], G=[100e-6, 300e-6])


def test_following_current_midway():
    # Vc 0.4 V and G 200 uS at 1.0 V, headroom 0.5 x 0.4 V less 0.6 V / 6
    assert pump.following_current(1.0, FOLLOWING, 0.5) == pytest.approx(20e-6)


def test_following_current_below_its_clocks_is_zero():
    assert pump.following_current(0.89, FOLLOWING, 0.5) == 0.0
    assert pump.following_current(0.9, FOLLOWING, 0.5) == pytest.approx(100e-6 * (0.15 - 0.5 / 6))


def test_following_current_of_fixed_clocks_is_the_fixed_pump():
    G = pump.capacitor_conductance(1e9, 1e-12, 1e3)
    fixed = dict(vout=[0.0], vin=[0.3], Vc=[0.5], G=[G])
    for V in (1.0, 2.66, 2.74):
        assert pump.following_current(V, fixed, 0.8) == pytest.approx(pump.current(V, **PUMP))
    assert pump.following_current(2.74, fixed, 0.8) < 0


@pytest.mark.parametrize("model, transistor, error", [(110, 100, 10), (90, 100, 10), (100, 50, 100)])
def test_error_pct(model, transistor, error):
    assert pump.error_pct(model, transistor) == pytest.approx(error)


def test_error_against_no_current_is_infinite():
    assert pump.error_pct(1e-6, 0.0) == math.inf


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def test_charge_time_closed_form():
    # integral of C dV / ((Voc - V) / R - I) = R C ln((Voc - R I) / (Voc - R I - Vth))
    C, V_oc, R, I, V_th = 5e-12, 2.0, 10e3, 1e-6, 1.0

    def I_net(V):
        return (V_oc - V) / R - I

    expected = R * C * math.log((V_oc - R * I) / (V_oc - R * I - V_th))
    assert startup.charge_time(C, V_th, I_net) == pytest.approx(expected, rel=1e-6)


def test_charge_time_at_constant_current():
    assert startup.charge_time(5e-12, 1.0, lambda V: 10e-6) == pytest.approx(500e-9)


def test_charge_time_from_a_start():
    assert startup.charge_time(5e-12, 1.0, lambda V: 10e-6, start=0.5) == pytest.approx(250e-9)
    assert startup.charge_time(5e-12, 1.0, lambda V: -1e-6, start=1.2) == 0.0
    assert startup.charge_time(5e-12, 1.0, lambda V: 10e-6 if V >= 0.9 else 0.0, start=0.9) == pytest.approx(50e-9)
    assert startup.charge_time(5e-12, 1.0, lambda V: 10e-6 if V >= 0.9 else 0.0) == math.inf


def test_charge_time_stops_where_the_net_current_vanishes():
    assert startup.charge_time(5e-12, 1.0, lambda V: (0.9 - V) / 10e3) == math.inf
    assert startup.charge_time(5e-12, 1.0, lambda V: -1e-6) == math.inf


def test_cold_start_time_adds_its_phases():
    assert startup.cold_start_time(10e-9, 50e-9, 400e-9, 100e-9, 80e-9) == pytest.approx(640e-9)
    assert startup.cold_start_time(10e-9, math.inf, 400e-9, 100e-9, 80e-9) == math.inf
    assert startup.cold_start_time(10e-9, 50e-9, math.inf, 0.0, 80e-9) == math.inf


def test_operating_point():
    def I_net(V):
        return (2.0 - V) / 10e3 - 1e-6

    assert startup.operating_point(I_net, 3.0) == pytest.approx(1.99, abs=1e-5)
    assert startup.operating_point(lambda V: -1e-6, 3.0) == 0.0
    assert startup.operating_point(lambda V: 1e-6, 3.0) == 3.0


def test_operating_point_above_a_dead_band():
    # no clocks below 0.9 V, so the pump only holds the load above it
    def I_net(V):
        return -1e-6 if V < 0.9 else (1.5 - V) / 1e4

    assert startup.operating_point(I_net, 2.0) == pytest.approx(1.5, abs=1e-5)


# ---------------------------------------------------------------------------
# Oscillator and detector
# ---------------------------------------------------------------------------

def test_tank_capacitance():
    f = 1 / (2 * math.pi * math.sqrt(10e-9 * 1e-12))
    assert oscillator.tank_capacitance(f, 10e-9) == pytest.approx(1e-12)


def test_noise_amplitude():
    assert oscillator.noise_amplitude(1e-12, 300) == pytest.approx(math.sqrt(1.380649e-23 * 300 / 1e-12))


def test_growth_time():
    assert oscillator.growth_time(1e8, 0.2, 2e-5) == pytest.approx(math.log(1e4) / 1e8)
    assert oscillator.growth_time(0.0, 0.2, 2e-5) == math.inf
    assert oscillator.growth_time(-6e8, 0.2, 2e-5) == math.inf


def test_threshold_spread():
    mean, deviation = detector.spread([0.99, 1.00, 1.01])
    assert mean == pytest.approx(1.0)
    assert deviation == pytest.approx(0.01)


def test_threshold_spread_of_one_sample_fails():
    with pytest.raises(ValueError, match="at least two"):
        detector.spread([1.0])


# ---------------------------------------------------------------------------
# Bench readers
# ---------------------------------------------------------------------------

def test_echoes_of_a_known_log():
    values = bench.read_echoes((CASES / "model_echo.log").read_text(), ["c_internal_f", "c_flying_f"])
    assert values == {"c_internal_f": pytest.approx(605.25e-15), "c_flying_f": pytest.approx(295.245e-15)}


@pytest.mark.parametrize("name, says", [("c_internal_f", "reads nan"), ("c_flying_f", "not a number")])
def test_garbled_echo_fails(name, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.read_echoes((CASES / "model_echo_garbled.log").read_text(), [name])


def test_missing_or_repeated_echo_fails():
    log = (CASES / "model_echo.log").read_text()
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.read_echoes(log, ["c_wire_f"])
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.read_echoes(log + "c_flying_f = 1e-13\n", ["c_flying_f"])


def test_failed_run_is_caught():
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.check_log("stage1", 0, (CASES / "model_timestep.log").read_text())
    with pytest.raises(bench.BenchError, match="exited 1"):
        bench.check_log("stage1", 1, "")
    bench.check_log("loads", 0, (CASES / "model_echo.log").read_text())


def sine(time, offset, amplitude, f, phase=0.0, rate=0.0):
    return [offset + amplitude * math.exp(rate * t) * math.sin(2 * math.pi * f * t + phase) for t in time]


def test_clock_swing_and_frequency():
    time = [k * 5e-12 for k in range(12001)]
    clk = sine(time, 0.3, 0.25, 1.2e9)
    clkb = sine(time, 0.3, 0.25, 1.2e9, math.pi)
    swing, f = bench.clocks(time, clk, clkb, 20e-9)
    assert swing == pytest.approx(0.5, rel=1e-3)
    assert f == pytest.approx(1.2e9, rel=1e-3)


def test_still_clocks_fail():
    time = [k * 5e-12 for k in range(12001)]
    with pytest.raises(bench.BenchError, match="do not oscillate"):
        bench.clocks(time, [0.3] * len(time), [0.3] * len(time), 20e-9)
    assert bench.clocks(time, [0.3] * len(time), [0.3] * len(time), 20e-9, must_run=False) == (0.0, 0.0)


@pytest.mark.parametrize("rate", [-6e8, 2e8])
def test_envelope_rate_keeps_its_sign(rate):
    time = [k * 5e-12 for k in range(2001)]
    ringing = sine(time, 0.0, 0.01, 1.3e9, 0.3, rate)
    assert bench.envelope_rate(time, ringing, 1e-9, 10e-9, 1e-7) == pytest.approx(rate, rel=0.01)


def test_envelope_of_too_few_peaks_fails():
    time = [k * 5e-12 for k in range(2001)]
    ringing = sine(time, 0.0, 0.01, 1.3e9, 0.3, -6e9)
    with pytest.raises(bench.BenchError, match="peaks"):
        bench.envelope_rate(time, ringing, 1e-9, 10e-9, 1e-4)


def test_follow_time_of_a_lagging_follower():
    time = [k * 1e-9 for k in range(301)]
    en = [0.25 * (1 - math.exp(-t / 2e-9)) for t in time]
    ng = [0.25 * (1 - math.exp(-t / 20e-9)) for t in time]
    # the lag falls under 20 mV once exp(-t / 20 ns) - exp(-t / 2 ns) < 0.08
    assert bench.follow_time(time, ng, en, 0.02) == pytest.approx(51e-9, abs=1e-12)
    assert bench.follow_time(time, [0.0] * len(time), en, 0.02) == math.inf
    assert bench.follow_time(time, en, en, 0.02) == 0.0


def test_growth_end_of_a_growing_sine():
    time = [k * 5e-12 for k in range(30001)]
    ringing = [min(1e-3 * math.exp(5e7 * t), 0.2) * math.sin(2 * math.pi * 1.3e9 * t) for t in time]
    # the envelope reaches 0.06 V when exp(5e7 t) = 60
    assert bench.growth_end(time, ringing, 0.3) == pytest.approx(math.log(60) / 5e7, abs=1e-9)
    with pytest.raises(bench.BenchError, match="still"):
        bench.growth_end(time, [0.0] * len(time), 0.3)


def test_load_line_removes_the_ramp_current():
    time = [k * 10e-9 for k in range(1001)]
    ramp = [1e5 * t for t in time]
    # 1 uA of load plus 1 pF at 0.1 V/us, delivered by the source
    source = [-(1e-6 + 1e-12 * 1e5)] * len(time)
    voltages, currents = bench.load_line(time, ramp, source, 1e-12)
    assert voltages[0] == pytest.approx(1e-3)
    assert all(current == pytest.approx(1e-6) for current in currents)


def test_load_line_of_a_flat_ramp_fails():
    time = [k * 10e-9 for k in range(11)]
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.load_line(time, [0.5] * len(time), [0.0] * len(time), 1e-12)


# ---------------------------------------------------------------------------
# Netlist readers
# ---------------------------------------------------------------------------

NETLIST = (CASES / "model_pump.spice").read_text()


def test_flying_capacitor_size():
    assert bench.flying_capacitor(NETLIST) == (11.0, 12.0)


def test_wire_capacitance_on_vout():
    assert bench.wire_capacitance(NETLIST, "pump", "vout") == pytest.approx(1.5e-15 + 20e-15 + 0.5e-12)
    assert bench.wire_capacitance(NETLIST, "osc", "vout") == pytest.approx(12e-15)


def test_held_pump_exposes_the_stage_outputs():
    held = bench.held_pump(NETLIST)
    assert held.splitlines()[0] == ".subckt pumpheld vin clk clkb vout vss node1 node2 node3 node4 node5 topgate"
    assert held.rstrip().endswith(".ends pumpheld")


def test_missing_subcircuit_or_net_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit pump"):
        bench.held_pump(NETLIST.replace("pump", "pmp"))
    with pytest.raises(bench.BenchError, match="no net topgate"):
        bench.held_pump(NETLIST.replace("topgate", "top"))


@pytest.mark.parametrize("word, value", [("30f", 30e-15), ("1.5meg", 1.5e6), ("2.95e-13", 2.95e-13), ("12.6", 12.6)])
def test_spice_number(word, value):
    assert bench.spice_number(word) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(bench.BenchError, match="not a SPICE number"):
        bench.spice_number("1.2.3f")


def test_pump_levels_of_the_first_stage():
    lines = bench.pump_levels("x.", 0.3, 1.5, 0.5).splitlines()
    assert "v(x.node1)=0.5" in lines[0] and "v(x.topgate)=1.7" in lines[0]
    assert "v(x.xs1_ngate_a)=0.925" in lines[1] and "v(x.xs1_pgate_b)=0.075" in lines[1]


def test_start_swing_and_curve_names():
    assert bench.start_swing(0.3) == pytest.approx(0.57)
    assert [bench.curve_name(V) for V in (0.95, 0.975, 1.025, 1.4)] == ["950", "975", "1025", "1400"]


def test_stage_deck_holds_its_supply_and_start():
    context = {"vdd": 0.3, "header": "h.spice", "netlist": "n.spice", "held_pump": "p.spice"}
    deck = bench.stage_deck(context, "stage975", 0.1, 0.4, 1.2e9, 0.29, 150e-9)
    assert "vsupply  supply   0        0.29" in deck
    assert "sin(0.29 0.2 1.2e+09 0 0 0)" in deck
    assert "tran 25p 1.5e-07 0 25p" in deck
    # boost nodes start for 0.57 V clocks, 0.2565 V above 0.29 + 2 x 0.1 V
    assert "v(xpump.xs1_ngate_a)=0.7465" in deck


def test_stage_reading_of_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        bench.stage_reading(tmp_path, "stage975")
    (tmp_path / "stage975.txt").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        bench.stage_reading(tmp_path, "stage975")


def test_curve_through_the_comparison_point_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "V_CURVE", (0.95, 1.0, 1.4))
    with pytest.raises(bench.BenchError, match="leave out 1.0 V"):
        bench.bench({"dir": tmp_path})
    monkeypatch.setattr(bench, "V_CURVE", (0.95, 1.1))
    with pytest.raises(bench.BenchError, match="must hold 1.4 V"):
        bench.bench({"dir": tmp_path})


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def parameters(**changes):
    curve = dict(vout=[0.0], vin=[0.3], Vc=[0.5], f=[1e9], G=[pump.capacitor_conductance(1e9, 1e-12, 1e3)])
    values = dict(corner="tt", vdd=0.3, a=0.8, C_out=5e-12, V_th=1.0, t_en=100e-9, t_osc=math.inf,
                  t_start=400e-9, t_det=50e-9, curve=curve, V_low=0.0, load_v=[0.0, 3.0], I_internal=[0.0, 0.0])
    values.update(changes)
    return values


def test_table_figures_of_a_known_pump():
    values = table.figures(parameters(), 10e-6)
    assert values["V_out"] == pytest.approx(2.66, abs=1e-5)
    assert values["ripple"] == pytest.approx(10e-6 / (2 * 1e9 * 5e-12))
    # 4 kohm and 5 pF from 2.66 V of open circuit, less the load's 40 mV
    expected = 4e3 * 5e-12 * math.log(2.66 / 1.66) + 50e-9
    assert values["t_pump"] == pytest.approx(expected, rel=1e-6)
    assert values["t_cold"] == math.inf


def test_table_figures_from_the_lowest_running_output():
    curve = dict(vout=[0.9, 1.1], vin=[0.3, 0.3], Vc=[0.3, 0.5], f=[1e9, 1e9], G=[100e-6, 300e-6])
    values = table.figures(parameters(curve=curve, V_low=0.9, t_osc=0.0), 0.0)
    # no clocks below 0.9 V, so the start from rest must bring the output there
    assert values["t_cold"] == pytest.approx(100e-9 + 400e-9 + values["t_pump"], rel=1e-9)
    assert table.figures(parameters(curve=curve, V_low=0.9, t_osc=0.0, t_start=math.inf), 0.0)["t_cold"] == math.inf
    assert math.isfinite(values["t_pump"]) and values["t_pump"] > 50e-9
    # held at 0.5 V clocks above 1.1 V, so open circuit at 0.3 + 6 x 0.8 x 0.5 V
    assert values["V_out"] == pytest.approx(2.7, abs=1e-5)


def test_table_reads_a_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    assert table.read_parameters(path)["curve"]["Vc"] == [0.5]
    broken = parameters()
    del broken["curve"]["G"]
    path.write_text(json.dumps(broken))
    with pytest.raises(table.TableError, match="no curve"):
        table.read_parameters(path)
    uneven = parameters()
    uneven["curve"]["G"] = [1e-3, 2e-3]
    path.write_text(json.dumps(uneven))
    with pytest.raises(table.TableError, match="different lengths"):
        table.read_parameters(path)
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(table.TableError, match="lacks"):
        table.read_parameters(path)
    path.write_text("{")
    with pytest.raises(table.TableError, match="not JSON"):
        table.read_parameters(path)
    with pytest.raises(table.TableError, match="missing"):
        table.read_parameters(tmp_path / "none.json")


def test_table_reads_signoff_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "pg_threshold,tt temp=27.0,1.006,V,schematic\n"
                    "pg_threshold_mismatch,tt temp=27.0 sample 1,0.99,V,schematic\n"
                    "pg_threshold_mismatch,tt temp=27.0 sample 2,1.01,V,schematic\n")
    pairs = table.read_values(path, "pg_threshold_mismatch")
    assert [value for _, value in pairs] == [0.99, 1.01]
    assert table.spread_3sigma(pairs) == pytest.approx(3 * math.sqrt(2) * 0.01)
    path.write_text("row,where,value\npg_threshold_mismatch,tt,abc\n")
    with pytest.raises(table.TableError, match="reads 'abc'"):
        table.read_values(path, "pg_threshold_mismatch")
    path.write_text("a,b\n1,2\n")
    with pytest.raises(table.TableError, match="columns"):
        table.read_values(path, "pg_threshold_mismatch")
