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


def buffer_with(stage):
    capacitance = dict(o1=1e-12, pin=1e-12, direct=1e-13, cc=1e-12, rz=1e3, up=1e-12,
                       down=1e-12, tail=1e-12)
    return model.Buffer(5.0, None, {}, stage, stage, stage, stage, capacitance)


def test_needed_o1_is_where_m6_balances_m7():
    assert buffer_with(stage_surface(0.9)).needed_o1(1.5) == pytest.approx(0.9, abs=1e-6)
    assert buffer_with(stage_surface(1.1)).needed_o1(1.5) == pytest.approx(1.1, abs=1e-6)


def test_stage_that_never_balances_fails():
    with pytest.raises(ModelError):
        buffer_with(stage_surface(2.5)).needed_o1(1.5)


def test_missing_capacitance_fails():
    capacitance = dict(o1=1e-12, pin=0.0, direct=1e-13, cc=1e-12, rz=1e3, up=1e-12,
                       down=1e-12, tail=1e-12)
    with pytest.raises(ModelError):
        model.Buffer(5.0, None, {}, stage_surface(0.9), None, None, None, capacitance)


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
    result = run_module("model", env={"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_bench_with_a_missing_netlist_fails(run_module, tmp_path):
    result = run_module("model", "--folder", tmp_path, "--header", tmp_path / "header.spice",
                        "--netlist", tmp_path / "missing.spice", "--vdd", "5.0")
    assert result.returncode == 1
    assert result.stdout == ""


def test_ngspice_error_in_a_block_log_fails():
    with pytest.raises(NetlistError):
        blocks.checked("Circuit: pair\nError: no such device or model name xm9\n", "pair_points")
    blocks.checked("Circuit: pair\nNo. of Data Rows : 201\n", "pair_points")
