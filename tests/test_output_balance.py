import subprocess
import sys
from pathlib import Path

import pytest

CHECKER = Path("layout/output_balance.py")
CASES = Path(__file__).parent / "cases"


def check(netlist):
    return subprocess.run([sys.executable, str(CHECKER), str(netlist)], capture_output=True, text=True)


def test_balanced_outputs_pass():
    result = check(CASES / "output_balance_balanced.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "balanced" in result.stdout


def test_unequal_gate_coupling_fails():
    result = check(CASES / "output_balance_gate_skew.spice")
    assert result.returncode != 0
    assert "capacitance to gates differs" in result.stdout


def test_dac_to_dac_coupling_fails(tmp_path):
    text = (CASES / "output_balance_balanced.spice").read_text()
    netlist = tmp_path / "cross.spice"
    netlist.write_text(text.replace("C18 dan dbp 0.5f", "C18 dan dbp 2.5f"))
    result = check(netlist)
    assert result.returncode != 0
    assert "dan-dbp is 2.50 fF" in result.stdout


def test_missing_output_fails(tmp_path):
    lines = (CASES / "output_balance_balanced.spice").read_text().splitlines()
    netlist = tmp_path / "missing.spice"
    netlist.write_text("\n".join(line for line in lines if "dbn" not in line.split()[1:3]) + "\n")
    result = check(netlist)
    assert result.returncode != 0
    assert "missing nets dbn" in result.stderr


@pytest.mark.parametrize(
    "text",
    [
        "",
        "* nothing but a title\n.end\n",
        "C0 dap vss\nC1 dan vss 1f\n",
        "C0 dap vss twenty\n",
        "\x00\x9f\xff garbage",
    ],
    ids=["empty", "no capacitors", "short line", "bad value", "binary"],
)
def test_unreadable_netlist_fails(tmp_path, text):
    netlist = tmp_path / "broken.spice"
    netlist.write_bytes(text.encode("latin-1"))
    result = check(netlist)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_missing_file_fails(tmp_path):
    assert check(tmp_path / "absent.spice").returncode != 0


def figures_of(netlist):
    result = subprocess.run([sys.executable, str(CHECKER), "--figures", str(netlist)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


def test_figures_of_a_balanced_array():
    found = figures_of(CASES / "output_balance_balanced.spice")
    assert found["output_spread_ff"] == pytest.approx(0.02, abs=1e-3)
    assert found["output_cross_ff"] == pytest.approx(0.5, abs=1e-3)


def test_figures_take_the_worst_whichever_output_carries_it(tmp_path):
    assert figures_of(CASES / "output_balance_gate_skew.spice")["output_spread_ff"] == pytest.approx(4.0, abs=1e-3)
    text = (CASES / "output_balance_gate_skew.spice").read_text()
    moved = text.replace("C5 dbn b_x0_b 14f", "C5 dbn b_x0_b 10f").replace("C0 dap a_s0 6f", "C0 dap a_s0 10f")
    moved = moved.replace("C9 dbn vss 16f", "C9 dbn vss 20f").replace("C6 dap vss 20f", "C6 dap vss 16f")
    netlist = tmp_path / "skew_on_dap.spice"
    netlist.write_text(moved)
    assert figures_of(netlist)["output_spread_ff"] == pytest.approx(4.0, abs=1e-3)
    cross = tmp_path / "cross.spice"
    cross.write_text((CASES / "output_balance_balanced.spice").read_text().replace("C17 dap dbn 0.5f", "C17 dap dbn 3f"))
    assert figures_of(cross)["output_cross_ff"] == pytest.approx(3.0, abs=1e-3)


def test_figures_refuse_an_unreadable_netlist(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    result = subprocess.run([sys.executable, str(CHECKER), "--figures", str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
