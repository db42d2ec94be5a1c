import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import coupling  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_couplings_add_up():
    pairs = coupling.capacitances(read("coupling_sampler.spice"))
    assert pairs[frozenset(("inp", "botp"))] == pytest.approx(0.06, abs=1e-6)
    assert pairs[frozenset(("a1n", "sumn"))] == pytest.approx(0.2, abs=1e-6)
    assert pairs[frozenset(("inn", "vss"))] == pytest.approx(3000, rel=1e-9)


def test_worst_pair_leaves_out_cs():
    table, worst = coupling.coupling(coupling.capacitances(read("coupling_sampler.spice")))
    assert worst == ("a1n", "sumn", pytest.approx(0.2, abs=1e-6))
    assert ("b2p", "botp", pytest.approx(25.0)) in table


@pytest.mark.parametrize("first, second", [(0.07, 0.09), (0.09, 0.07)])
def test_worst_pair_in_both_orders(first, second):
    pairs = {frozenset(("inp", "botp")): first, frozenset(("inn", "botn")): second}
    _, worst = coupling.coupling(pairs)
    assert worst[2] == pytest.approx(0.09)
    assert worst[:2] == (("inn", "botn") if second > first else ("inp", "botp"))


def test_garbled_value_fails():
    with pytest.raises(coupling.CouplingError, match="unreadable"):
        coupling.capacitances(read("coupling_garbled.spice"))


def test_missing_summing_net_fails():
    with pytest.raises(coupling.CouplingError, match="sumn"):
        coupling.capacitances(read("coupling_no_sumn.spice"))


def test_other_cell_fails():
    with pytest.raises(coupling.CouplingError, match="no subcircuit"):
        coupling.capacitances(read("coupling_sampler.spice"), cell="mdac")


def test_script_prints_the_worst_and_fails_without_a_netlist():
    script = os.path.join(ROOT, "benches", "coupling.py")
    run = subprocess.run([sys.executable, script, os.path.join(CASES, "coupling_sampler.spice")],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "coupling_max_ff = 0.2000" in run.stdout
    assert "c_inp_botp_ff = 0.0600" in run.stdout
    assert "c_t2n3_sump_ff = 0.0000" in run.stdout
    run = subprocess.run([sys.executable, script, os.path.join(CASES, "coupling_absent.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "coupling_max_ff" not in run.stdout


def test_missing_input_net_fails():
    with pytest.raises(coupling.CouplingError, match="a2n"):
        coupling.capacitances(read("coupling_no_a2n.spice"))
