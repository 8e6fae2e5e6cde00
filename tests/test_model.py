import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from bafsett import blocks, model, modelbench
from bafsett.model import ModelError
from bafsett.netlist import NetlistError

R, C = 2e3, 30e-12


def step_response(sections, resistance=R, capacitance=C, level=2.3, duration=8e-6):
    time = np.linspace(0.0, duration, 8001)
    result = solve_ivp(lambda t, x: model.line_derivatives(level, x, resistance, capacitance),
                       (0.0, duration), np.zeros(sections), t_eval=time, method="LSODA",
                       rtol=1e-9, atol=1e-12)
    assert result.success
    return result.t, result.y


# a line driven by an ideal source

def test_one_section_is_a_single_pole():
    time, nodes = step_response(1)
    exact = 2.3 * (1 - np.exp(-time / (R * C)))
    assert np.max(np.abs(nodes[0] - exact)) < 1e-6


def test_one_section_settles_in_tau_log_step_over_band():
    time, nodes = step_response(1, duration=1e-6)
    outside = np.flatnonzero(np.abs(nodes[0] - 2.3) > 0.010)
    settled = time[outside[-1] + 1]
    assert settled == pytest.approx(R * C * math.log(2.3 / 0.010), rel=2e-3)


def test_far_end_elmore_delay_of_five_sections():
    # first moment of the far end's step response: R C (5 + 4 + 3 + 2 + 1)
    time, nodes = step_response(5, duration=20e-6)
    delay = np.trapezoid(1 - nodes[-1] / 2.3, time)
    assert delay == pytest.approx(15 * R * C, rel=2e-3)


def test_doubled_capacitance_doubles_the_delay():
    time, nodes = step_response(5, duration=30e-6, capacitance=2 * C)
    delay = np.trapezoid(1 - nodes[-1] / 2.3, time)
    assert delay == pytest.approx(30 * R * C, rel=2e-3)


def test_five_sections_match_the_ladder_solution():
    from scipy.linalg import expm
    conductance = np.zeros((5, 5))
    for node in range(5):
        conductance[node, node] = 2 / R if node < 4 else 1 / R
        if node:
            conductance[node, node - 1] = conductance[node - 1, node] = -1 / R
    source = np.zeros(5)
    source[0] = 2.3 / R
    final = np.linalg.solve(conductance, source)
    time, nodes = step_response(5, duration=4e-6)
    for index in (1000, 4000, 8000):
        exact = final - expm(-conductance / C * time[index]) @ final
        assert np.max(np.abs(nodes[:, index] - exact)) < 1e-6


# offsets

def test_systematic_offset_from_stage_gains():
    offset = model.systematic(balanced=0.880, needed=0.890, gm1=100e-6, g1=1e-6, clamp=0.0)
    assert offset == pytest.approx(0.1e-3)


def test_doubled_output_conductance_doubles_the_offset():
    one = model.systematic(0.880, 0.890, 100e-6, 1e-6, 0.0)
    two = model.systematic(0.880, 0.890, 100e-6, 2e-6, 0.0)
    assert two == pytest.approx(2 * one)


def test_clamp_current_into_o1_pulls_the_pin_below_the_input():
    assert model.systematic(0.880, 0.880, 100e-6, 1e-6, 1e-9) == pytest.approx(-10e-6)


def test_random_offset_of_one_device():
    assert model.random_sigma([(1.0, 12.0e-3, 1.0)]) == pytest.approx(12.0e-3)


def test_random_offset_adds_in_power_and_halves_with_four_times_area():
    pair = [(1.0, 12.0e-3, 256.0)] * 2
    assert model.random_sigma(pair) == pytest.approx(math.sqrt(2) * 12.0e-3 / 16)
    assert model.random_sigma([(1.0, 12.0e-3, 1024.0)] * 2) == pytest.approx(
        model.random_sigma(pair) / 2)


# block results

def coupling(direct, cc, rz):
    frequency = np.logspace(5, 9, 81)
    omega = 2 * math.pi * frequency
    return frequency, 1j * omega * direct + 1j * omega * cc / (1 + 1j * omega * rz * cc)


def test_coupling_fit_recovers_cc_and_rz():
    direct, cc, rz = model.fit_coupling(*coupling(0.15e-12, 1.5e-12, 6.5e3))
    assert direct == pytest.approx(0.15e-12, rel=1e-3)
    assert cc == pytest.approx(1.5e-12, rel=1e-3)
    assert rz == pytest.approx(6.5e3, rel=1e-3)


def test_coupling_fit_follows_a_doubled_cc():
    _, cc, _ = model.fit_coupling(*coupling(0.15e-12, 3.0e-12, 6.5e3))
    assert cc == pytest.approx(3.0e-12, rel=1e-3)


def test_coupling_that_is_not_capacitive_fails():
    frequency = np.logspace(5, 9, 81)
    with pytest.raises(ModelError):
        model.fit_coupling(frequency, -1e-6 + 0j * frequency)


def stage_surface(balance):
    o1 = np.linspace(0.2, 1.8, 161)
    out = np.linspace(0.1, 3.7, 19)
    values = np.array([[1e-3 * (balance - v) for v in o1] for _ in out])
    return model.Surface(o1, out, values)


DEPTHS = np.linspace(0.0, 2.5, 26)
CAPACITANCE = dict(o1=1e-12, pin=1e-12, direct=1e-13, cc=1e-12, rz=1e3, tail=1e-12)
NO_DELAYS = {"up": (0.0, 0.0), "down": (0.0, 0.0)}


def gate(capacitance=2e-12, pin=0.0):
    return model.Gate(DEPTHS, np.full(26, capacitance), np.full(26, pin))


def buffer_with(stage, delays=NO_DELAYS):
    return model.Buffer(5.0, None, {}, stage, stage, stage, stage, CAPACITANCE,
                        {"up": gate(), "down": gate()}, delays)


def test_needed_o1_is_where_m6_balances_m7():
    assert buffer_with(stage_surface(0.9)).needed_o1(1.5) == pytest.approx(0.9, abs=1e-6)
    assert buffer_with(stage_surface(1.1)).needed_o1(1.5) == pytest.approx(1.1, abs=1e-6)


def test_stage_that_never_balances_fails():
    with pytest.raises(ModelError):
        buffer_with(stage_surface(2.5)).needed_o1(1.5)


def test_missing_capacitance_fails():
    capacitance = dict(CAPACITANCE, pin=0.0)
    with pytest.raises(ModelError):
        stage = stage_surface(0.9)
        model.Buffer(5.0, None, {}, stage, stage, stage, stage, capacitance,
                     {"up": gate(), "down": gate()}, NO_DELAYS)


def test_surface_with_a_nan_fails():
    values = np.ones((3, 4))
    values[1, 2] = np.nan
    with pytest.raises(ModelError):
        model.Surface(np.arange(4.0), np.arange(3.0), values)


def test_surface_of_the_wrong_shape_fails():
    with pytest.raises(ModelError):
        model.Surface(np.arange(4.0), np.arange(3.0), np.ones((4, 3)))


def test_dead_zone_edges_in_both_orders():
    errors = np.linspace(-0.5, 0.5, 1001)
    up = 1e-3 * np.maximum(errors - 0.079, 0.0)
    down = 1e-3 * np.maximum(-errors - 0.094, 0.0)
    rising, falling = model.edges(errors, up, down)
    assert rising == pytest.approx(0.080, abs=1e-4)
    assert falling == pytest.approx(0.095, abs=1e-4)
    falling, rising = model.edges(errors, down[::-1], up[::-1])
    assert (rising, falling) == (pytest.approx(0.080, abs=1e-4), pytest.approx(0.095, abs=1e-4))


def test_collapsed_edge_reads_below_zero():
    # the pull-down already carries 1 uA with the pin 20 mV above the input's other side
    errors = np.linspace(-0.5, 0.5, 1001)
    up = 1e-3 * np.maximum(errors - 0.079, 0.0)
    down = 1e-3 * np.maximum(-errors + 0.021, 0.0)
    rising, falling = model.edges(errors, up, down)
    assert rising == pytest.approx(0.080, abs=1e-4)
    assert falling == pytest.approx(-0.020, abs=1e-4)


def test_device_that_never_conducts_has_no_edge():
    errors = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(ModelError):
        model.edges(errors, np.zeros_like(errors), np.ones_like(errors) * 1e-3)


def test_flat_noise_integrates_over_the_band():
    frequency = np.linspace(1e3, 1e7, 10001)
    density = np.full_like(frequency, 10e-9)
    huge = np.full_like(frequency, 1e9, dtype=complex)
    rms = model.output_noise(frequency, density, density, huge, huge)
    assert rms == pytest.approx(10e-9 * math.sqrt(frequency[-1] - frequency[0]), rel=1e-6)


def test_sweep_of_the_wrong_length_fails(cases):
    with pytest.raises(NetlistError):
        blocks.read_sweep(cases / "model_sweep_short.txt", "i(vo1)", [0.0, 0.1, 0.2], [0.5, 1.0])


def test_sweep_off_its_grid_fails(cases):
    with pytest.raises(NetlistError):
        blocks.read_sweep(cases / "model_sweep_short.txt", "i(vo1)", [0.0, 0.2, 0.4], [0.5])


def test_garbled_sweep_fails(cases):
    from bafsett.waveform import ExtractionError
    with pytest.raises(ExtractionError):
        blocks.read_sweep(cases / "model_sweep_garbled.txt", "i(vo1)", [0.0, 0.1, 0.2], [0.5])


def test_negative_noise_density_fails(cases):
    with pytest.raises(NetlistError):
        blocks.spectrum(cases / "model_noise_negative.txt")


def test_node_run_without_its_prints_fails(cases):
    with pytest.raises(NetlistError):
        blocks.node_admittances("real(n0_o1) = 1.0\n", cases / "model_sweep_short.txt")


def test_bench_without_its_signoff_variables_fails(run_module):
    result = run_module("modelbench", env={"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_bench_with_a_missing_netlist_fails(run_module, tmp_path):
    result = run_module("modelbench", "--folder", tmp_path, "--header", tmp_path / "header.spice",
                        "--netlist", tmp_path / "missing.spice", "--vdd", "5.0")
    assert result.returncode == 1
    assert result.stdout == ""


def test_ngspice_error_in_a_block_log_fails():
    with pytest.raises(NetlistError):
        blocks.checked("Circuit: pair\nError: no such device or model name xm9\n", "pair_points")
    blocks.checked("Circuit: pair\nNo. of Data Rows : 201\n", "pair_points")


def test_model_module_runs_no_bench(run_module):
    result = run_module("model")
    assert result.returncode == 0
    assert result.stdout == ""


# leaf ports

def test_ports_of_a_commented_subckt_with_a_continuation(cases):
    text = (cases / "model_ports.spice").read_text()
    assert blocks.subckt_ports(text, "bafsett_output_stage") == [
        "vdd", "vss", "vbp", "vbn", "o1", "up_n", "out"]
    assert blocks.subckt_ports(text, "bafsett_auxiliary") == ["vdd", "vss", "up_n", "dn", "out"]


def test_stage_with_an_enable_is_wired_to_up_n(cases):
    leaves = blocks.Leaves((cases / "model_ports.spice").read_text())
    assert leaves.has("bafsett_output_stage", "up_n")
    assert leaves.line("xout", "bafsett_output_stage") == (
        "xout vdd 0 vbp vbn o1 up_n out bafsett_output_stage")
    assert leaves.line("xfeedback", "bafsett_input_pair", inn="out", o1="o1x") == (
        "xfeedback vdd 0 tail inp out o1x bafsett_input_pair")


def test_stage_without_an_enable_is_wired_as_before(cases):
    text = (cases / "model_ports.spice").read_text().replace("**+ up_n out", "**+ out")
    leaves = blocks.Leaves(text)
    assert not leaves.has("bafsett_output_stage", "up_n")
    assert leaves.line("xout", "bafsett_output_stage") == (
        "xout vdd 0 vbp vbn o1 out bafsett_output_stage")


def test_missing_cell_fails(cases):
    text = (cases / "model_ports.spice").read_text().replace("bafsett_bias", "bafsett_bios")
    with pytest.raises(NetlistError):
        blocks.Leaves(text)


def test_unknown_or_missing_port_fails(cases):
    text = (cases / "model_ports.spice").read_text()
    with pytest.raises(NetlistError):
        blocks.Leaves(text.replace("**+ up_n out", "**+ up_n enable out"))
    with pytest.raises(NetlistError):
        blocks.Leaves(text.replace("**+ up_n out", "**+ up_n"))


# auxiliary gates

def test_gate_slope_is_current_over_capacitance():
    assert gate(2e-12).slope(10e-6, 0.0, 1.0) == pytest.approx(5e6)
    assert gate(4e-12).slope(10e-6, 0.0, 1.0) == pytest.approx(2.5e6)
    assert gate(2e-12).slope(-10e-6, 0.0, 1.0) == pytest.approx(-5e6)


def test_pin_couples_its_share_into_the_gate():
    # 0.5 pF of 2 pF to the pin, pin rising at 1 V/us: the gate follows by a quarter
    assert gate(2e-12, 0.5e-12).slope(0.0, 1e6, 1.0) == pytest.approx(0.25e6)
    assert gate(2e-12, 0.5e-12).slope(0.0, -1e6, 1.0) == pytest.approx(-0.25e6)


def test_gate_capacitance_follows_depth():
    found = model.Gate(DEPTHS, 2e-12 - 0.2e-12 * DEPTHS, np.zeros(26))
    assert found.capacitance(0.0) == pytest.approx(2e-12)
    assert found.capacitance(2.5) == pytest.approx(1.5e-12)


def test_gate_without_capacitance_fails():
    with pytest.raises(ModelError):
        gate(0.0)
    with pytest.raises(ModelError):
        gate(1e-12, 1e-12)
    with pytest.raises(ModelError):
        gate(1e-12, -1e-12)


def test_gate_run_prints_read_as_capacitance():
    omega = 2 * math.pi * blocks.GATE_FREQUENCY
    text = ("g0_self_vup = {0}\ng0_self_vup_dn = 0\ng0_self_vdn = 0\ng0_self_vdn_dn = {1}\n"
            "g0_pin_vout = {2}\ng0_pin_vout_dn = {3}\n").format(
                -omega * 2e-12, -omega * 1.6e-12, -omega * 20e-15, omega * 25e-15)
    table = blocks.gate_table(text, [0.0])
    assert table["up"][0] == pytest.approx(2e-12)
    assert table["down"][0] == pytest.approx(1.6e-12)
    assert table["up_pin"][0] == pytest.approx(20e-15)
    assert table["down_pin"][0] == pytest.approx(25e-15)


def test_gate_run_without_its_prints_fails():
    with pytest.raises(NetlistError):
        blocks.gate_table("g0_self_vup = 1e-5\n", [0.0])


# comparator onset

def step_time(end=1.5e-6):
    return np.arange(-10e-9, end, 0.2e-9)


def test_onset_of_a_delayed_step_is_its_delay():
    time = step_time()
    current = np.where(time >= 40e-9, -9e-6, 0.0)
    assert model.onset(time, current) == pytest.approx(40e-9, abs=0.3e-9)
    assert model.onset(time, -current) == pytest.approx(40e-9, abs=0.3e-9)


def test_onset_of_a_first_order_rise():
    time = step_time()
    tau = 30e-9
    current = 10e-6 * (1 - np.exp(-np.maximum(time, 0.0) / tau))
    expected = tau * (1 - math.exp(-model.ONSET_WINDOW / tau))
    assert model.onset(time, current) == pytest.approx(expected, rel=1e-3)
    assert model.onset(time, 2 * current) == pytest.approx(expected, rel=1e-3)


def test_current_that_overshoots_has_an_early_onset():
    time = step_time()
    current = np.where(time >= 10e-9, 10e-6, 0.0) + np.where((time >= 10e-9) & (time < 60e-9),
                                                             4e-6, 0.0)
    assert model.onset(time, current) == pytest.approx(10e-9 - 0.4 * 50e-9, abs=0.3e-9)


def test_release_from_a_standing_current():
    time = step_time()
    current = np.where(time >= 90e-9, 0.0, 10e-6)
    assert model.onset(time, current) == pytest.approx(90e-9, abs=0.3e-9)


def test_current_that_never_moves_has_no_onset():
    time = step_time()
    with pytest.raises(ModelError):
        model.onset(time, np.full_like(time, 3e-6))


def test_current_still_moving_at_the_end_fails():
    time = step_time()
    with pytest.raises(ModelError):
        model.onset(time, 10e-6 * time / time[-1])


def test_waveform_shorter_than_the_window_fails():
    time = step_time(100e-9)
    with pytest.raises(ModelError):
        model.onset(time, np.where(time >= 0, 10e-6, 0.0))


def test_onset_with_a_nan_fails():
    time = step_time()
    current = np.where(time >= 40e-9, 10e-6, 0.0)
    current[100] = np.nan
    with pytest.raises(ModelError):
        model.onset(time, current)


def test_onset_delay_is_the_transistors_less_the_table():
    assert model.onset_delay(42e-9, 2e-9) == pytest.approx(40e-9)
    assert model.onset_delay(2e-9, 42e-9) == 0.0
    with pytest.raises(ModelError):
        model.onset_delay(math.nan, 0.0)


def test_rising_comparator_sees_the_larger_drive_with_the_longer_release():
    # onset 10 ns, release 90 ns: on by the early error, still on by the late one
    assert model.seen_error(0.3, 0.0, (10e-9, 90e-9), 1.0) == 0.3
    assert model.seen_error(0.0, 0.3, (10e-9, 90e-9), 1.0) == 0.3
    assert model.seen_error(0.3, 0.0, (90e-9, 10e-9), 1.0) == 0.0
    assert model.seen_error(0.0, 0.3, (90e-9, 10e-9), 1.0) == 0.0


def test_falling_comparator_sees_the_larger_drive_downward():
    assert model.seen_error(-0.3, 0.0, (10e-9, 90e-9), -1.0) == -0.3
    assert model.seen_error(0.0, -0.3, (10e-9, 90e-9), -1.0) == -0.3
    assert model.seen_error(-0.3, 0.0, (90e-9, 10e-9), -1.0) == 0.0


def test_history_holds_the_settled_pin_before_the_step():
    history = model.History(0.0, 0.5)
    assert history(-1e-9) == 0.5
    assert history(5e-9) == 0.5
    history.add(10e-9, lambda t: np.array([0.0, 0.5 + 1e8 * t]))
    history.add(20e-9, lambda t: np.array([0.0, 1.5 + 2e8 * (t - 10e-9)]))
    assert history(5e-9) == pytest.approx(1.0)
    assert history(15e-9) == pytest.approx(2.5)
    assert history(30e-9) == pytest.approx(3.5)


def test_negative_delay_fails():
    with pytest.raises(ModelError):
        buffer_with(stage_surface(0.9), {"up": (-1e-9, 0.0), "down": (0.0, 0.0)})
    with pytest.raises(ModelError):
        buffer_with(stage_surface(0.9), {"up": (1e-9,), "down": (0.0, 0.0)})


# comparator overshoot

def overshooting_step(delay=20e-9, terms=((1.8, 170e-9),), final=-2.7e-6):
    time = np.arange(-10e-9, 1.5e-6, 0.2e-9)
    after = np.clip(time - delay, 0.0, None)
    raised = 1 + sum(gain * np.exp(-after / constant) for gain, constant in terms)
    return time, np.where(time >= delay, final * raised, 0.0)


def test_fit_recovers_delay_gain_and_time_constant():
    time, current = overshooting_step()
    delay, ((gain, constant), second) = model.fit_lead(time, current)
    assert delay == pytest.approx(20e-9, abs=1.5e-9)
    assert gain == pytest.approx(1.8, rel=0.05)
    assert constant == pytest.approx(170e-9, rel=0.05)
    assert second == (0.0, 0.0)


def test_fit_follows_a_doubled_gain_of_a_rising_current():
    time, current = overshooting_step(delay=3e-9, terms=((3.6, 60e-9),), final=2.5e-6)
    delay, ((gain, constant), _) = model.fit_lead(time, current)
    assert delay == pytest.approx(3e-9, abs=1.5e-9)
    assert gain == pytest.approx(3.6, rel=0.05)
    assert constant == pytest.approx(60e-9, rel=0.05)


def test_fit_splits_a_spike_from_a_slow_decay():
    # the falling comparator's shape: a spike of ten times its final current that falls
    # within nanoseconds, then a part that decays over a hundred
    time, current = overshooting_step(delay=4e-9, terms=((10.0, 6e-9), (2.5, 80e-9)),
                                      final=2e-6)
    delay, (fast, slow) = model.fit_lead(time, current)
    assert delay == pytest.approx(4e-9, abs=1.5e-9)
    assert fast[0] == pytest.approx(10.0, rel=0.1)
    assert fast[1] == pytest.approx(6e-9, rel=0.1)
    assert slow[0] == pytest.approx(2.5, rel=0.1)
    assert slow[1] == pytest.approx(80e-9, rel=0.1)


def test_fit_of_the_same_spike_falling_is_the_same():
    time, current = overshooting_step(delay=4e-9, terms=((10.0, 6e-9), (2.5, 80e-9)),
                                      final=2e-6)
    rising_delay, rising = model.fit_lead(time, current)
    falling_delay, falling = model.fit_lead(time, -current)
    assert falling_delay == pytest.approx(rising_delay, rel=1e-3)
    assert np.array(falling) == pytest.approx(np.array(rising), rel=1e-3)


def test_fit_of_a_plain_step_has_no_gain():
    time, current = overshooting_step(terms=((0.0, 170e-9),))
    _, terms = model.fit_lead(time, current)
    assert sum(gain for gain, _ in terms) < 0.05


def test_fit_of_noise_or_a_garbled_step_fails():
    time, current = overshooting_step()
    noisy = current + np.random.default_rng(1).normal(0.0, 10e-6, len(time))
    with pytest.raises(ModelError):
        model.fit_lead(time, noisy)
    with pytest.raises(ModelError):
        model.fit_lead(time, np.zeros(len(time)))
    with pytest.raises(ModelError):
        model.fit_lead(time[:100], current[:100])
    current[50] = np.nan
    with pytest.raises(ModelError):
        model.fit_lead(time, current)


ONE_TERM = ((1.5, 100e-9), (0.0, 0.0))
RISING, FALLING = -1.0, 1.0


def test_overshoot_raises_the_table_by_the_gain_and_decays():
    table, reference = -2e-6, -3e-6
    current, slopes = model.overshoot(table, reference, [0.0, 0.0], ONE_TERM, RISING)
    assert current == pytest.approx(2.5 * table)
    assert slopes == pytest.approx([reference / 100e-9, 0.0])
    current, slopes = model.overshoot(table, reference, [reference, 0.0], ONE_TERM, RISING)
    assert current == pytest.approx(table)
    assert slopes == pytest.approx([0.0, 0.0])
    assert model.overshoot(table, reference, [0.5 * reference, 0.0], ONE_TERM, RISING)[0] == \
        pytest.approx(1.75 * table)


def test_overshoot_terms_add():
    table, reference = 2e-6, 2e-6
    lead = ((10.0, 6e-9), (2.5, 80e-9))
    current, slopes = model.overshoot(table, reference, [0.0, 0.0], lead, FALLING)
    assert current == pytest.approx(13.5 * table)
    assert slopes == pytest.approx([reference / 6e-9, reference / 80e-9])

    # the fast term spent, the slow one half way
    current, _ = model.overshoot(table, reference, [reference, 0.5 * reference], lead, FALLING)
    assert current == pytest.approx(2.25 * table)


def test_overshoot_follows_the_on_direction():
    lead = ((10.0, 6e-9), (0.0, 0.0))
    assert model.overshoot(2e-6, 2e-6, [0.0, 0.0], lead, FALLING)[0] == pytest.approx(22e-6)
    assert model.overshoot(2e-6, 2e-6, [0.0, 0.0], lead, RISING)[0] == pytest.approx(2e-6)
    assert model.overshoot(-2e-6, -2e-6, [0.0, 0.0], lead, RISING)[0] == pytest.approx(-22e-6)


def test_released_comparator_has_no_overshoot():
    # the reference has fallen back through zero while the lags still hold the step
    lead = ((10.0, 6e-9), (2.5, 80e-9))
    current, slopes = model.overshoot(-0.5e-6, -0.5e-6, [2e-6, 2e-6], lead, FALLING)
    assert current == pytest.approx(-0.5e-6)
    assert all(slope < 0 for slope in slopes)


def test_overshoot_near_the_edge_is_limited():
    current, _ = model.overshoot(1e-7, 1e-8, [-5e-6, 0.0], ((2.0, 100e-9), (0.0, 0.0)), FALLING)
    assert current == pytest.approx(3e-7)


def test_half_time_of_a_release_with_a_lingering_sixth():
    time = np.arange(-10e-9, 1.5e-6, 0.2e-9)
    current = np.where(time < 8e-9, 3e-6, np.where(time < 300e-9, 0.5e-6, 0.0))
    assert model.half_time(time, current) == pytest.approx(8e-9, abs=0.3e-9)
    assert model.half_time(time, -current) == pytest.approx(8e-9, abs=0.3e-9)


def test_half_time_follows_a_later_step_in_either_direction():
    time = np.arange(-10e-9, 1.5e-6, 0.2e-9)
    assert model.half_time(time, np.where(time < 30e-9, 0.0, 4e-6)) == pytest.approx(
        30e-9, abs=0.3e-9)
    assert model.half_time(time, np.where(time < 15e-9, 4e-6, 0.0)) == pytest.approx(
        15e-9, abs=0.3e-9)


def test_half_time_of_a_flat_or_garbled_current_fails():
    time = np.arange(-10e-9, 1.5e-6, 0.2e-9)
    with pytest.raises(ModelError):
        model.half_time(time, np.full(len(time), 2e-6))
    current = np.where(time < 8e-9, 3e-6, 0.0)
    current[100] = np.nan
    with pytest.raises(ModelError):
        model.half_time(time, current)
    with pytest.raises(ModelError):
        model.half_time(time[60:], current[60:])


def test_lead_must_be_two_gains_and_time_constants():
    for lead in ((-1.0, 1e-7), ((-1.0, 1e-7), (0.0, 0.0)), ((1.0, 1e-7),), ((1.0, math.nan), (0.0, 0.0))):
        with pytest.raises(ModelError):
            model.Buffer(5.0, None, {}, stage_surface(0.9), stage_surface(0.9), None, None,
                         CAPACITANCE, {"up": gate(), "down": gate()}, NO_DELAYS,
                         {"up": lead, "down": ((0.0, 0.0), (0.0, 0.0))})


# high clamp's enable from up_n

def clamp_table(values):
    o1 = np.linspace(0.2, 1.8, 17)
    return np.array([np.full(len(o1), value) for value in values]), o1


def test_clamp_enable_follows_the_depth_and_not_the_pin():
    depths = [0.0, 0.5, 1.0, 1.5, 2.0]
    values, o1 = clamp_table([0.0, -5e-6, -10e-6, -20e-6, -30e-6])
    clamps = model.Clamps(o1, depths, values)
    assert clamps(1.0, 1.5, 1.0) == pytest.approx(-10e-6, abs=1e-9)
    assert clamps(1.0, 0.5, 1.0) == clamps(1.0, 3.0, 1.0)
    assert clamps(1.0, 1.5, 2.0) < clamps(1.0, 1.5, 0.5) < 0
    assert clamps(1.0, 1.5, 3.0) == pytest.approx(-30e-6, abs=1e-9)
    assert clamps(1.0, 1.5, -1.0) == pytest.approx(0.0, abs=1e-9)


def test_stage_without_an_enable_ignores_up_n():
    values, o1 = clamp_table([-7e-6])
    clamps = model.Clamps(o1, [0.0], values)
    assert clamps(1.0, 1.5, 0.0) == clamps(1.0, 1.5, 2.0) == pytest.approx(-7e-6)


def test_clamp_tables_that_do_not_match_their_depths_fail():
    values, o1 = clamp_table([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ModelError):
        model.Clamps(o1, [0.0, 1.0], values)
    with pytest.raises(ModelError):
        model.Clamps(o1, [3.0, 2.0, 1.0, 0.0], values)


def enable_sweep(centre=1.05, width=0.08, size=-45e-6):
    depths = blocks.grid(0.0, 3.0, 0.01)
    return depths, size / (1 + np.exp(-(depths - centre) / width))


def test_enable_layers_crowd_where_the_clamp_moves():
    depths, current = enable_sweep()
    layers = blocks.enable_layers(depths, current)
    assert layers[0] == 0.0 and layers[-1] == 3.0
    inside = layers[(layers > 0.7) & (layers < 1.4)]
    assert len(inside) >= 7
    assert len(layers[(layers > 1.6) & (layers < 3.0)]) == 0


def test_enable_layers_follow_a_shifted_enable_of_either_sign():
    depths, current = enable_sweep(centre=2.0, size=30e-6)
    layers = blocks.enable_layers(depths, current)
    assert len(layers[(layers > 1.7) & (layers < 2.4)]) >= 7
    assert len(layers[(layers > 0.0) & (layers < 1.4)]) == 0


def test_clamp_that_never_moves_fails():
    depths, _ = enable_sweep()
    with pytest.raises(NetlistError):
        blocks.enable_layers(depths, np.full(len(depths), 5e-6))
    with pytest.raises(NetlistError):
        blocks.enable_layers(depths, np.full(len(depths), np.nan))
    with pytest.raises(NetlistError):
        blocks.enable_layers(depths[:5], np.zeros(5))


# boost peaks of the transistor run

def test_transistor_peaks_on_each_edge_in_both_orders(cases):
    for name in ("model_peaks_rise_first.txt", "model_peaks_fall_first.txt"):
        rising, falling = modelbench.transistor_peaks(cases / name)
        assert rising == pytest.approx(450e-6)
        assert falling == pytest.approx(260e-6)


def test_transistor_run_without_the_pull_down_fails(cases):
    from bafsett.waveform import ExtractionError
    with pytest.raises(ExtractionError):
        modelbench.transistor_peaks(cases / "model_peaks_missing.txt")


def test_peak_outside_the_record_fails():
    with pytest.raises(ModelError):
        model.peak(np.arange(10.0), np.arange(10.0), 20.0, 30.0)


# comparator tables read at the corners of a sense ramp

def test_ramp_corners_one_step_apart_on_continuation_lines():
    text = blocks.ramp_text(blocks.grid(1.0, 1.1, 0.005), 1e-3, per_line=8)
    lines = text.split("\n")
    assert len(lines) == 3 and all(line.startswith("+ ") for line in lines[1:])
    values = [float(field) for field in text.replace("+", " ").split()]
    assert values[:4] == [0.0, 1.0, 1e-3, 1.005]
    assert values[-2:] == [pytest.approx(20e-3), pytest.approx(1.1)]


def test_ramp_reads_the_current_into_each_gate(cases):
    up, down = blocks.read_ramp(cases / "model_ramp.txt", blocks.grid(1.0, 1.025, 0.005))
    assert up == pytest.approx([3e-6, 2e-6, -1e-6, -2e-6, -2.5e-6, -2.6e-6])
    assert down == pytest.approx([1e-7, 2e-7, 3e-7, 4e-7, 5e-7, 6e-7])


def test_ramp_off_its_grid_or_without_a_column_fails(cases):
    sense = blocks.grid(1.0, 1.025, 0.005)
    with pytest.raises(NetlistError):
        blocks.read_ramp(cases / "model_ramp_off_grid.txt", sense)
    with pytest.raises(NetlistError):
        blocks.read_ramp(cases / "model_ramp.txt", sense[:5])
    with pytest.raises(NetlistError):
        blocks.read_ramp(cases / "model_ramp_missing.txt", sense)


# drive lost to a moving sense

def held_ramp(held=-1.35e-6, kept=0.6, duration=170e-9):
    time = np.arange(-100e-9, duration + 300e-9, 0.2e-9)
    inside = (time >= 0.0) & (time <= duration)
    return time, np.where(inside, kept * held, held), duration


def test_sense_loss_of_a_held_current():
    time, current, duration = held_ramp()
    loss, held = model.sense_loss(time, current, duration)
    assert loss == pytest.approx(0.4, abs=1e-9)
    assert held == pytest.approx(1.35e-6)
    time, current, duration = held_ramp(held=2e-6, kept=0.2)
    assert model.sense_loss(time, current, duration) == pytest.approx((0.8, 2e-6))


def test_sense_loss_of_a_garbled_or_short_ramp_fails():
    time, current, duration = held_ramp()
    with pytest.raises(ModelError):
        model.sense_loss(time[time >= 0.0], current[time >= 0.0], duration)
    with pytest.raises(ModelError):
        model.sense_loss(time[time < duration / 2], current[time < duration / 2], duration)
    with pytest.raises(ModelError):
        model.sense_loss(time, np.full(len(time), 1e-9), duration)
    current[600] = np.nan
    with pytest.raises(ModelError):
        model.sense_loss(time, current, duration)


def test_loss_reaches_no_more_than_the_replica_path():
    # in the replica path's range the whole current falls by the loss
    assert model.driven(-1e-6, -1.0, 0.5, 1.35e-6) == pytest.approx(-0.5e-6)
    # the onset branch's part is kept
    assert model.driven(-35e-6, -1.0, 0.5, 1.35e-6) == pytest.approx(-35e-6 + 0.675e-6)
    assert model.driven(3e-6, 1.0, 2.0, 1e-6) == pytest.approx(2e-6)


def test_loss_leaves_an_off_comparator_alone():
    assert model.driven(0.8e-6, -1.0, 0.5, 1.35e-6) == 0.8e-6
    assert model.driven(-0.8e-6, 1.0, 0.5, 1.35e-6) == -0.8e-6
    assert model.driven(-0.8e-6, -1.0, -0.5, 1.35e-6) == -0.8e-6


def test_loss_must_be_a_rate_and_a_current():
    for loss in ((-1e-8, 1e-6), (1e-8,), (math.inf, 1e-6)):
        with pytest.raises(ModelError):
            model.Buffer(5.0, None, {}, stage_surface(0.9), stage_surface(0.9), None, None,
                         CAPACITANCE, {"up": gate(), "down": gate()}, NO_DELAYS, None,
                         {"up": loss, "down": (0.0, 0.0)})


def test_bilinear_surface_holds_a_cliff_without_ringing():
    # a current that drops from 30 uA to 1 uA between two depths
    depths = np.arange(0.0, 2.51, 0.1)
    errors = np.linspace(-0.5, 0.5, 5)
    values = np.array([np.full(len(errors), -30e-6 if depth <= 1.0 else -1e-6)
                       for depth in depths])
    surface = model.Surface(errors, depths, values, degree=1)
    assert surface(0.3, 1.05) == pytest.approx(-15.5e-6)
    inside = [surface(0.3, depth) for depth in np.linspace(1.1, 2.5, 57)]
    assert max(inside) == pytest.approx(-1e-6) and min(inside) == pytest.approx(-1e-6)


def test_step_depth_lies_inside_the_onset_branch():
    # the onset branch carries 30 uA from 0.2 V to 1.0 V of depth, and the replica path's
    # current falls through zero at 2.0 V
    depths = np.arange(0.0, 2.51, 0.1)
    errors = np.linspace(-0.5, 0.5, 5)
    replica = 1e-6 * (depths - 2.0)
    onset = np.where((depths >= 0.2) & (depths <= 1.0), -30e-6, 0.0)
    values = np.array([np.full(len(errors), value) for value in replica + onset])
    surface = model.Surface(errors, depths, values, degree=1)
    probe = buffer_with(stage_surface(0.9))
    depth = modelbench.onset_depth(probe, surface, 0.5, 0.05, -1.0)
    assert 0.2 <= depth <= 1.0
    # the same branch pushing the other way is never chosen
    assert modelbench.onset_depth(probe, model.Surface(errors, depths, -values, degree=1),
                                  0.5, 0.05, -1.0) == pytest.approx(2.0, abs=0.05)
