import numpy as np
import pytest

from clockgen import supply


def test_decap_capacitance():
    # 64 units of 70 um square: 7.35 pF of area and 11.2 fF of edge each
    assert supply.decap_capacitance("typ") == pytest.approx(64 * 7.3612e-12, rel=1e-6)
    assert supply.decap_capacitance("slow") > supply.decap_capacitance("typ") > supply.decap_capacitance("fast")


def test_network_lines():
    lines = supply.network_lines(1.14)
    assert lines[0].split()[:4] == ["Vdd", "vdd_board", "0", "1.14"]
    assert sum(line.startswith("Xdecap") and " vdd_pll 0 cap_cmim " in line for line in lines) == 64
    assert not any(" m=" in line for line in lines)
    with pytest.raises(supply.SupplyError):
        supply.network_lines(1.2, node="vdd")


def sines(reference, clock, start=0.0, cycles=8):
    time = np.linspace(start, start + cycles * 20e-9, 40001)
    return time, 1.2 + reference * np.sin(2 * np.pi * 50e6 * time) + clock * np.cos(2 * np.pi * 600e6 * time)


@pytest.mark.parametrize("reference, clock", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_ripple_amplitudes(reference, clock):
    time, value = sines(reference, clock)
    figures = supply.ripple(time, value, 50e6, [50e6, 100e6, 600e6], start=0.0)
    assert figures[50e6] == pytest.approx(reference, rel=1e-3)
    assert figures[600e6] == pytest.approx(clock, rel=1e-3)
    assert figures[100e6] < 1e-6
    assert figures["mean"] == pytest.approx(1.2, abs=1e-6)


def test_ripple_refuses_bad_records():
    time, value = sines(1e-3, 1e-3)
    with pytest.raises(ValueError):
        supply.ripple(time[::-1], value, 50e6, [50e6], start=0.0)
    with pytest.raises(ValueError):
        supply.ripple(time[:100], value[:100], 50e6, [50e6], start=0.0)
    with pytest.raises(ValueError):
        supply.ripple(time, value, 50e6, [75e6], start=0.0)
    value[10] = np.nan
    with pytest.raises(ValueError):
        supply.ripple(time, value, 50e6, [50e6], start=0.0)


def test_ring_current_averages_the_analog_power():
    rise, fall = supply.ring_current_lines("typ")
    fields = rise.split("PULSE(")[1].rstrip(")").split()
    peak, rising, falling, width, period = (float(value.replace("f", "e-15").replace("p", "e-12"))
                                            for value in fields[1:2] + fields[3:7])
    assert width > 0
    # two triangles a period, each peak x (rise + fall) / 2
    assert 2 * peak * (rising + falling) / 2 / period == pytest.approx(1.66e-3 / 1.2, rel=1e-3)
