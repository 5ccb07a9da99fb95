"""Tests of the wiring capacitance balance."""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import balance  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "balance.py")
CASE = os.path.join(HERE, "cases", "balance_two_pairs.spice")


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def ff(farads):
    return farads * 1e15


def sides(path, positive, negative):
    circuits = balance.read_subcircuits(str(path))
    found = balance.capacitances(str(path), circuits["cell"][1], "vss")
    return balance.pair_balance(found, positive, negative)


def written(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def renamed(tmp_path, text, swaps):
    """The case netlist with whole net names exchanged, in a new file."""
    pattern = re.compile(r"\b(" + "|".join(swaps) + r")\b")
    return written(tmp_path, pattern.sub(lambda match: swaps[match.group(1)], text))


def test_known_sides():
    print("checking each side of v1 and v2")
    v1 = sides(CASE, "v1p", "v1n")
    assert ff(v1["sides"]["v1p"]["vss"]) == pytest.approx(10)
    assert ff(v1["sides"]["v1n"]["vss"]) == pytest.approx(14)
    assert ff(v1["sides"]["v1p"]["v2n"]) == pytest.approx(4)
    assert ff(v1["sides"]["v1n"]["v2n"]) == pytest.approx(1)
    assert ff(v1["totals"]["v1p"]) == pytest.approx(19)
    assert ff(v1["totals"]["v1n"]) == pytest.approx(20)
    v2 = sides(CASE, "v2p", "v2n")
    assert ff(v2["sides"]["v2n"]["vss"]) == pytest.approx(15)
    assert ff(v2["sides"]["v2n"]["vdd"]) == pytest.approx(6.5)
    assert ff(v2["totals"]["v2p"]) == pytest.approx(26)
    assert ff(v2["totals"]["v2n"]) == pytest.approx(26.5)


def test_known_figures():
    print("running the script on the case netlist")
    result, figures = run(CASE)
    assert result.returncode == 0, result.stderr
    assert figures["balance_total_pct"] == pytest.approx(100 / 19.5, abs=1e-3)
    assert figures["balance_coupling_ff"] == pytest.approx(5.0, abs=1e-3)
    assert "vbp/vbn" not in result.stdout
    assert "over the limits: v1p/v1n" in result.stdout
    assert "over the limits: v2p/v2n, coupling to vss" in result.stdout


def test_swapped_sides(tmp_path):
    print("exchanging the sides of both pairs")
    path = renamed(tmp_path, open(CASE).read(), {"v1p": "v1n", "v1n": "v1p", "v2p": "v2n", "v2n": "v2p"})
    v1 = sides(path, "v1p", "v1n")
    assert ff(v1["totals"]["v1p"]) == pytest.approx(20)
    assert ff(v1["sides"]["v1p"]["v2p"]) == pytest.approx(1)
    assert ff(v1["sides"]["v1n"]["v2p"]) == pytest.approx(4)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["balance_total_pct"] == pytest.approx(100 / 19.5, abs=1e-3)
    assert figures["balance_coupling_ff"] == pytest.approx(5.0, abs=1e-3)


def test_swapped_pairs(tmp_path):
    print("exchanging the two pairs, so that each worst comes from the other place")
    swaps = {"v1p": "v2p", "v1n": "v2n", "v2p": "v1p", "v2n": "v1n"}
    result, figures = run(renamed(tmp_path, open(CASE).read(), swaps))
    assert result.returncode == 0, result.stderr
    assert figures["balance_total_pct"] == pytest.approx(100 / 19.5, abs=1e-3)
    assert figures["balance_coupling_ff"] == pytest.approx(5.0, abs=1e-3)
    assert "worst total in v2p/v2n, worst coupling in v1p/v1n" in result.stdout


def test_other_pair_worst(tmp_path):
    print("making v2 the worse pair on both figures")
    text = open(CASE).read().replace("C9 v2n 0 15f", "C9 v2n 0 35f")
    result, figures = run(written(tmp_path, text))
    assert result.returncode == 0, result.stderr
    assert figures["balance_total_pct"] == pytest.approx(100 * 20.5 / 36.25, abs=1e-3)
    assert figures["balance_coupling_ff"] == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    (("C4 v1p v2n 3e-15", "C4 v1p v2n three"), "cannot read the capacitor"),
    (("C4 v1p v2n 3e-15", "C4 v1p v2n"), "cannot read the capacitor"),
    (("C4 v1p v2n 3e-15", "C4 v1p v2n 3f tc1=1"), "cannot read the capacitor"),
    (("C4 v1p v2n 3e-15", "C4 v1p v2n c=3f"), None),
])
def test_capacitor_line(tmp_path, change, message):
    print(f"reading a netlist with '{change[1]}'")
    result, figures = run(written(tmp_path, open(CASE).read().replace(*change)))
    if message is None:
        assert result.returncode == 0, result.stderr
        assert figures["balance_total_pct"] == pytest.approx(100 / 19.5, abs=1e-3)
        return
    assert result.returncode != 0
    assert message in result.stderr
    assert "balance_total_pct" not in figures


def test_missing_netlist(tmp_path):
    print("reading a netlist that is not there")
    result, _ = run(tmp_path / "none.spice")
    assert result.returncode != 0
    assert "no netlist" in result.stderr


def test_no_capacitors(tmp_path):
    print("reading a netlist without C elements")
    text = "\n".join(line for line in open(CASE).read().splitlines() if not line.startswith(("C", "+")))
    result, figures = run(written(tmp_path, text))
    assert result.returncode != 0
    assert "no capacitor" in result.stderr
    assert not figures


def test_no_pair(tmp_path):
    print("reading a netlist whose ports hold no pair")
    text = open(CASE).read().replace(".subckt cell v1p v1n v2p v2n", ".subckt cell v1p v1x v2p v2x")
    result, figures = run(written(tmp_path, text))
    assert result.returncode != 0
    assert "no differential pair" in result.stderr
    assert not figures


def test_unknown_subcircuit():
    print("naming a subcircuit that is not there")
    result, _ = run(CASE, "--subckt", "other")
    assert result.returncode != 0
    assert "no subcircuit other" in result.stderr


MIRRORED = """* one pair and the two halves of a cell inside
.subckt cell v1p v1n vdd vss
C1 v1p vss 10f
C2 v1n vss 10f
C3 v1p x1_sa 5f
C4 v1n x1_sb 2f
C5 v1p xfp_s 1f
C6 v1n xfn_s 1f
C7 v1n x1_sa 0.5f
.ends cell
"""


def test_mirrored_halves_inside_a_cell(tmp_path):
    print("checking that each side is compared with its own half of a cell")
    path = written(tmp_path, MIRRORED)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    # v1p to x1_sa (5 fF) against v1n to x1_sb (2 fF), and v1p to x1_sb (0) against v1n to x1_sa (0.5 fF)
    assert figures["balance_coupling_ff"] == pytest.approx(3.0)
    assert "x1_sa (x1_sb)" in result.stdout


def test_mirrored_halves_either_way(tmp_path):
    print("checking the mirrored comparison with the sides exchanged")
    path = renamed(tmp_path, MIRRORED, {"x1_sa": "x1_sb", "x1_sb": "x1_sa"})
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["balance_coupling_ff"] == pytest.approx(3.0)


def test_mirror_names():
    print("checking which inside nets mirror each other")
    nets = {"v1p", "v1n", "x1_sa", "x1_sb", "xfp_s", "xfn_s", "x1_dout", "cmc_amp", "vss"}
    mirrors = balance.mirror_nets(nets, {"v1p", "v1n", "cmc_amp", "vss"})
    assert mirrors == {"x1_sa": "x1_sb", "x1_sb": "x1_sa", "xfp_s": "xfn_s", "xfn_s": "xfp_s"}
