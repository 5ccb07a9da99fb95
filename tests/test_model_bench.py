"""Tests of the model bench's block figures."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402

FREQUENCY = np.logspace(3, 8, 101)


def test_spice_numbers():
    assert bench.spice_number("18.15u") == pytest.approx(18.15e-6)
    assert bench.spice_number("3meg") == pytest.approx(3e6)
    assert bench.spice_number("1.454e-17") == pytest.approx(1.454e-17)
    assert bench.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(bench.BenchError):
        bench.spice_number("abc")
    with pytest.raises(bench.BenchError):
        bench.spice_number("1.2xyz")


def test_transconductance_recovers_gm_and_sign_of_cubic():
    vd = np.arange(-0.6, 0.6001, 0.01)
    for g3 in (-2e-7, 3e-7):
        gm, fitted = bench.transconductance(vd, 3.3e-6 * vd + g3 * vd ** 3 + 1e-9)
        assert gm == pytest.approx(3.3e-6, rel=1e-6)
        assert fitted == pytest.approx(g3, rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.transconductance(vd, -3.3e-6 * vd)


def test_load_admittance_of_conductance_and_capacitance():
    omega = 2 * math.pi * FREQUENCY
    load = 2e-7 + 1j * omega * 5e-12
    # the pin currents flow out of the sources, so i_p - i_n = -Y v
    conductance, capacitance = bench.load_admittance(FREQUENCY, -load / 2, load / 2)
    assert conductance == pytest.approx(2e-7, rel=1e-6)
    assert capacitance == pytest.approx(5e-12, rel=1e-6)
    conductance, capacitance = bench.load_admittance(FREQUENCY, load / 2, -load / 2)
    assert capacitance == pytest.approx(-5e-12, rel=1e-6)


def test_internal_pole():
    for pole in (5e6, 10e6):
        transadmittance = 3.3e-6 / (1 + 1j * FREQUENCY / pole)
        assert bench.internal_pole(FREQUENCY, transadmittance, 3.3e-6) == pytest.approx(pole, rel=1e-3)
    lead = bench.internal_pole(FREQUENCY, 3.3e-6 / (1 - 1j * FREQUENCY / 5e6), 3.3e-6)
    assert lead == pytest.approx(-5e6, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.internal_pole(FREQUENCY, np.full(len(FREQUENCY), 3.3e-6 + 0j), 3.3e-6)


def test_noise_fit():
    frequency = np.logspace(1, 6, 51)
    density = np.sqrt(4e-14 * (1 + 2e3 / frequency))
    white, corner = bench.noise_fit(frequency, density)
    assert white == pytest.approx(4e-14, rel=1e-6)
    assert corner == pytest.approx(2e3, rel=1e-6)


def test_buffer_figures():
    for gain, pole in ((0.998, 2e6), (0.95, 4e6)):
        response = gain / (1 + 1j * FREQUENCY / pole)
        dc, found = bench.buffer_figures(FREQUENCY, response / 2, -response / 2)
        assert dc == pytest.approx(gain, rel=1e-3)
        assert found == pytest.approx(pole, rel=0.02)
    with pytest.raises(bench.BenchError):
        bench.buffer_figures(FREQUENCY, np.ones(FREQUENCY.size) / 2, -np.ones(FREQUENCY.size) / 2)


NETLIST = """\
.subckt gmc_int2 v2p v2n v1p v1n cmc_amp vss
X4 v2p v2n cap_cmim l=18.15u w=18.15u
X6 v2n v2p cap_cmim l=18.15u w=18.15u
X3 vss vss cap_cmim l=18.15u w=18.15u
X30 v2p cmc_amp cap_cmim l=18.3u w=18.3u
X31 v2p vss cap_cmim l=4u w=4u
Cw1 v2p v2n 1f
Cw2 v1p v2n 2e-15
X9 v2p v1p v2n vss cell
.ends
"""


def test_node_capacitors():
    lines = bench.subckt_lines(NETLIST, "gmc_int2")
    floating_sizes, floating_values, ground_sizes, ground_values = bench.node_capacitors(lines, "v2p", "v2n")
    assert floating_sizes == [(pytest.approx(18.15e-6), pytest.approx(18.15e-6))] * 2
    assert floating_values == [pytest.approx(1e-15)]
    assert ground_sizes == [(pytest.approx(4e-6), pytest.approx(4e-6))]
    assert ground_values == [pytest.approx(2e-15)]
    with pytest.raises(bench.BenchError):
        bench.subckt_lines(NETLIST, "gmc_int1")
    with pytest.raises(bench.BenchError):
        bench.node_capacitors(["X1 v2p v2n cap_cmim w=4u"], "v2p", "v2n")


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{f:g} {f * 1e-3:g} 0.5\n" for f in (1e3, 2e3, 3e3, 4e3)))
    scale, (values,) = bench.read_table(str(good), 1, True)
    assert values[1] == pytest.approx(2 + 0.5j)
    with pytest.raises(bench.BenchError):
        bench.read_table(str(tmp_path / "missing.txt"), 1, True)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 x\n" * 4)
    with pytest.raises(bench.BenchError):
        bench.read_table(str(garbled), 1, True)
    with pytest.raises(bench.BenchError):
        bench.read_table(str(good), 2, True)


def test_overload_voltage_in_both_signs():
    vd = np.arange(-1, 1.0001, 0.01)
    for edge in (0.6, 0.8):
        current = 3.3e-6 * np.clip(vd, -edge, edge)
        assert bench.overload_voltage(vd, current) == pytest.approx(edge, abs=0.011)
    asymmetric = 3.3e-6 * np.clip(vd, -0.5, 0.8)
    assert bench.overload_voltage(vd, asymmetric) == pytest.approx(0.5, abs=0.011)
    assert bench.overload_voltage(vd, 3.3e-6 * np.clip(vd, -0.8, 0.5)) == pytest.approx(0.5, abs=0.011)
    with pytest.raises(bench.BenchError):
        bench.overload_voltage(vd, 3.3e-6 * vd)


def test_integrator_lines_prefer_the_supplied_netlist(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "gmc_int1.spice").write_text(
        ".subckt gmc_int1 v1p v1n vss\nxc1a v1p v1n cap_cmim w=36.06u l=36.06u\n.ends\n")
    (cells / "gmc_int3.spice").write_text(
        ".subckt gmc_int3 v3p v3n vss\nxc3a v3p v3n cap_cmim w=36.06u l=36.06u\n"
        "xc3b v3n v3p cap_cmim w=36.06u l=36.06u\n.ends\n")
    extracted = ".SUBCKT gmc_int1 v1p v1n vss\nX1 v1n v1p cap_cmim l=36.06u w=36.06u\nC1 v1p vss 3e-14\n.ENDS\n"

    # the netlist's integrator wins, with its wiring capacitance
    lines = bench.integrator_lines(extracted, "gmc_int1", str(tmp_path))
    floating_sizes, _, _, ground_values = bench.node_capacitors(lines, "v1p", "v1n")
    assert floating_sizes == [(pytest.approx(36.06e-6), pytest.approx(36.06e-6))]
    assert ground_values == [pytest.approx(3e-14)]

    # an integrator missing from the netlist comes from cells/, both halves counted
    lines = bench.integrator_lines(extracted, "gmc_int3", str(tmp_path))
    floating_sizes, _, _, ground_values = bench.node_capacitors(lines, "v3p", "v3n")
    assert len(floating_sizes) == 2
    assert ground_values == []

    # an integrator in neither place fails
    with pytest.raises(bench.BenchError):
        bench.integrator_lines(extracted, "gmc_int2", str(tmp_path))
