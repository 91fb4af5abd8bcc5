import re
from pathlib import Path

import numpy as np
import pytest

from clockgen import logic_power
from clockgen.logic_power import Activity, LogicPower, LogicPowerError

CASES = Path(__file__).parent / "cases"
TOGGLE_REGISTERS = (Activity("count", r"^count$", per_bit=1.0), Activity("other", r""))
TOGGLE_INPUTS = (Activity("clock", r"^fref_b$", per_bit=2.0, clock=True), Activity("other", r""))


def two_cells():
    return logic_power.read_liberty(CASES / "liberty_two_cells.lib")


def test_liberty_two_cells():
    library = two_cells()
    assert set(library.cells) == {"inv", "dff"}
    assert library.voltage == pytest.approx(1.2)
    inverter = library.cells["inv"]
    assert inverter.leakage == pytest.approx(10e-12)
    assert inverter.pins["A"].capacitance == pytest.approx(2e-15)
    # mean of a 1 fJ rise and a 3 fJ fall
    assert inverter.pins["Y"].arcs[0].energy(0.1e-9, 5e-15) == pytest.approx(2e-15)
    flop = library.cells["dff"]
    assert flop.sequential and flop.state == ("IQ", "IQN")
    assert flop.pins["CLK"].clock
    assert flop.pins["CLK"].arcs[0].rise(0.1e-9, 0) == pytest.approx(4e-15)
    assert flop.pins["CLK"].arcs[0].fall(0.1e-9, 0) == pytest.approx(6e-15)


def test_garbled_liberty_fails():
    with pytest.raises(LogicPowerError):
        logic_power.read_liberty(CASES / "liberty_garbled.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LogicPowerError):
        logic_power.read_liberty(tmp_path / "none.lib")


def test_kit_liberty_reads():
    library = logic_power.read_liberty(logic_power.liberty_path("typ"))
    assert library.voltage == pytest.approx(1.2)
    assert library.cells["sg13g2_nand2_1"].leakage == pytest.approx(81.2456e-12)
    # rise energy of Y from A at the table's first slew and load, 1.66701 fJ
    arc = next(arc for arc in library.cells["sg13g2_nand2_1"].pins["Y"].arcs if arc.related == "A")
    assert arc.rise(0.0186e-9, 0.001e-12) == pytest.approx(1.66701e-15)


def test_netlist_cell_count():
    netlist = logic_power.read_netlist(CASES / "netlist_toggle.json")
    assert netlist.counts() == {"dff": 1, "inv": 2}
    assert netlist.names[3] == ["count"]


def test_toggle_energy():
    netlist = logic_power.read_netlist(CASES / "netlist_toggle.json")
    energy = logic_power.cycle_energy(netlist, two_cells(), TOGGLE_REGISTERS, TOGGLE_INPUTS, output_load=10e-15)
    # clock pin 2 x 5 fJ, flop output 2 fJ, two inverters 2 fJ each
    assert energy.clock_pins == pytest.approx(10e-15)
    assert energy.registers == pytest.approx(2e-15)
    assert energy.logic == pytest.approx(4e-15)
    # half C V^2 a transition at 1.2 V: clock 3 fF twice, count 2 fF, next 3 fF, y 10 fF
    assert energy.nets == pytest.approx(0.72e-15 * (2 * 3 + 2 + 3 + 10))
    assert energy.total == pytest.approx(31.12e-15)
    assert energy.leakage_power == pytest.approx(50e-12)
    assert energy.flops == 1


def test_held_register_draws_only_its_clock():
    netlist = logic_power.read_netlist(CASES / "netlist_toggle.json")
    held = (Activity("count", r"^count$"), Activity("other", r""))
    energy = logic_power.cycle_energy(netlist, two_cells(), held, TOGGLE_INPUTS, output_load=10e-15)
    assert energy.registers == 0 and energy.logic == 0
    assert energy.clock_pins == pytest.approx(10e-15)
    assert energy.nets == pytest.approx(0.72e-15 * 2 * 3)


def test_cell_missing_from_liberty_fails():
    netlist = logic_power.read_netlist(CASES / "netlist_toggle.json")
    library = two_cells()
    del library.cells["inv"]
    with pytest.raises(LogicPowerError, match="inv"):
        logic_power.cycle_energy(netlist, library, TOGGLE_REGISTERS, TOGGLE_INPUTS)


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "ctrl.json"
    broken.write_text((CASES / "netlist_toggle.json").read_text()[:300])
    with pytest.raises(LogicPowerError):
        logic_power.read_netlist(broken)


def test_synthesis_cell_count(tmp_path):
    liberty = logic_power.liberty_path("typ")
    netlist = logic_power.read_netlist(logic_power.synthesize([CASES / "toggle.sv"], liberty, tmp_path, "toggle"),
                                       "toggle")
    assert netlist.counts() == {"sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 1}


def test_failed_synthesis_raises(tmp_path):
    with pytest.raises(LogicPowerError, match="yosys failed"):
        logic_power.synthesize([CASES / "broken.sv"], logic_power.liberty_path("typ"), tmp_path, "broken")


def test_missing_yosys_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicPowerError, match="not installed"):
        logic_power.synthesize([CASES / "toggle.sv"], CASES / "liberty_two_cells.lib", tmp_path, "toggle")


def pwl_points(line):
    numbers = [float(value) for value in re.search(r"PWL\((.*)\)", line)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_pwl_charge_per_cycle():
    power = LogicPower("typ", Path("x.lib"), 1.2, charge=68e-12, leakage=2e-6)
    edges = [5e-9 + 20e-9 * cycle for cycle in range(6)]
    lines = logic_power.current_lines(power, edges, delay=0.3e-9)
    time, current = pwl_points(next(line for line in lines if line.startswith("Ilogic ")))
    assert np.trapezoid(current, time) == pytest.approx(68e-12 * len(edges), rel=1e-6)
    # each pulse starts at its edge plus the delay and carries the whole charge of its cycle
    for edge in edges:
        inside = (time > edge + 0.3e-9 - 1e-12) & (time < edge + 0.3e-9 + power.end + 1e-12)
        assert np.trapezoid(current[inside], time[inside]) == pytest.approx(68e-12, rel=1e-6)
        assert time[inside][0] == pytest.approx(edge + 0.3e-9)
    assert any(line.startswith("Ilogic_leak vdd_pll 0 DC 2.0") for line in lines)


def test_pulse_refuses_bad_edges():
    with pytest.raises(ValueError):
        logic_power.pulse([], 1e-12)
    with pytest.raises(ValueError):
        logic_power.pulse([10e-9, 5e-9], 1e-12)
    with pytest.raises(ValueError):
        logic_power.pulse([5e-9, 6e-9], 1e-12)
