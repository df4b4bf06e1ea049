# Loop bench: double injection and the loop figures

import math
from pathlib import Path

import numpy as np
import pytest

from luzquad import measure, post
from luzquad.measure import MeasureError

FREQUENCY = np.logspace(1, 9, 161)


def loaded_break(frequency, gain=2000.0, first=1e3, sign=1.0, output=10e3, load=10e3, load_capacitance=31.831e-12):
    """Injection readings at a break between a driver (gain over a 1 kHz pole, with its output
    resistance) and a load (R parallel C): (voltage return, voltage forward, current return,
    current forward), and the true return ratio, gain times the load's share."""
    s = 2j * np.pi * frequency
    forward_gain = sign * gain / (1 + s / (2 * np.pi * first))
    load_impedance = load / (1 + s * load * load_capacitance)
    # voltage injection, forward side at 1: the driver's side reads -(A + Zo/Zi)
    voltage_return = -(forward_gain + output / load_impedance)
    voltage_forward = np.ones_like(s)
    # current injection, break node at 1: the driver gives (-A - 1)/Zo towards the load, which takes 1/Zi
    current_return = (-forward_gain - 1) / output
    current_forward = 1 / load_impedance
    true = forward_gain * load_impedance / (load_impedance + output)
    return (voltage_return, voltage_forward, current_return, current_forward), true


def exact_margin():
    """Margin of 1000 / ((1 + jf/1k)(1 + jf/1M)) by bisection on the crossing."""
    low, high = 1e5, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if 1000 / abs((1 + 1j * middle / 1e3) * (1 + 1j * middle / 1e6)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / 1e3)) - math.degrees(math.atan(low / 1e6)), low


def test_double_injection_gives_the_loaded_return_ratio():
    readings, true = loaded_break(FREQUENCY)
    ratio = measure.double_injection(*readings)
    assert np.allclose(ratio, true, rtol=1e-12, atol=0)
    # the load's share adds the second pole at 1 MHz, so the margin is 51.9 deg
    margin, unity = measure.phase_margin(FREQUENCY, ratio)
    expected, crossing = exact_margin()
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(crossing, rel=5e-3)


def test_double_injection_against_either_injection_alone():
    readings, _ = loaded_break(FREQUENCY)
    voltage_alone = -readings[0] / readings[1]
    current_alone = -readings[2] / readings[3]
    # Tv = A + Zo/Zi never falls below one; Ti crosses late at 1 MHz
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQUENCY, voltage_alone)
    margin, _ = measure.phase_margin(FREQUENCY, current_alone)
    assert margin > exact_margin()[0] + 1


def test_double_injection_of_a_positive_loop_reads_negative():
    readings, _ = loaded_break(FREQUENCY, sign=-1.0)
    margin, _ = measure.phase_margin(FREQUENCY, measure.double_injection(*readings))
    assert margin < 0


def test_double_injection_refuses_bad_records():
    readings, _ = loaded_break(FREQUENCY)
    with pytest.raises(MeasureError):
        measure.double_injection(readings[0][:-1], *readings[1:])
    broken = list(readings)
    broken[2] = broken[2].copy()
    broken[2][5] = np.nan
    with pytest.raises(MeasureError):
        measure.double_injection(*broken)
    broken = list(readings)
    broken[3] = np.zeros_like(broken[3])
    with pytest.raises(MeasureError):
        measure.double_injection(*broken)


def write_loop(folder, stem, readings, frequency=FREQUENCY):
    for injection, (returned, forward) in zip(post.INJECTIONS, (readings[:2], readings[2:])):
        rows = [" frequency returned_real returned_imag forward_real forward_imag"]
        rows += [f" {f:.8e} {r.real:.15e} {r.imag:.15e} {w.real:.15e} {w.imag:.15e}"
                 for f, r, w in zip(frequency, returned, forward)]
        (folder / f"{stem}_{injection}").write_text("\n".join(rows) + "\n")


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def write_bench(folder, slow_output_loop):
    """Records of the six loops: load poles at 1 MHz, except one output common-mode loop at 0.5 MHz."""
    for number in post.LOOPS:
        capacitance = 63.662e-12 if number == slow_output_loop else 31.831e-12
        write_loop(folder, f"loop_{number}", loaded_break(FREQUENCY, load_capacitance=capacitance)[0])


@pytest.mark.parametrize("slow_output_loop", [3, 4])
def test_loop_figures_take_the_worst_in_either_order(tmp_path, monkeypatch, capsys, slow_output_loop):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, slow_output_loop)
    assert post.main(["loop"]) == 0
    values = figures(capsys.readouterr().out)
    fast = exact_margin()[0]
    assert set(values) == {"pm_dm_deg", "pm_ocm_deg", "pm_icm_deg", "pm_aux_deg"}
    assert all(len(found) == 1 for found in values.values())
    assert values["pm_dm_deg"][0] == pytest.approx(fast, abs=0.2)
    assert values["pm_icm_deg"][0] == pytest.approx(fast, abs=0.2)
    # a load pole at 0.5 MHz takes the margin down by about 15 deg
    assert values["pm_ocm_deg"][0] < fast - 10
    assert values["pm_aux_deg"][0] == values["pm_ocm_deg"][0]


def test_worst_margins_in_both_orders():
    low, high = (("pm_ocm_deg", "pm_aux_deg"), 49.3), (("pm_ocm_deg", "pm_aux_deg"), 53.8)
    assert post.worst_margins([low, high]) == post.worst_margins([high, low]) == {"pm_ocm_deg": 49.3, "pm_aux_deg": 49.3}


def test_loop_figures_fail_on_a_missing_or_garbled_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    # a missing record
    write_bench(tmp_path, 3)
    (tmp_path / "loop_5_current").unlink()
    assert post.main(["loop"]) == 1
    assert "loop_5_current" in capsys.readouterr().err

    # an unreadable number
    write_bench(tmp_path, 3)
    lines = (tmp_path / "loop_2_voltage").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    (tmp_path / "loop_2_voltage").write_text("\n".join(lines) + "\n")
    assert post.main(["loop"]) == 1
    assert "loop_2_voltage" in capsys.readouterr().err

    # two runs of one loop on different frequencies
    write_bench(tmp_path, 3)
    record = tmp_path / "loop_6_current"
    record.write_text(record.read_text().replace(" 1.00000000e+01", " 1.10000000e+01"))
    assert post.main(["loop"]) == 1
    assert "different frequencies" in capsys.readouterr().err


def test_loop_control_injects_each_loop_alone():
    lines = post.loop_control()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert sum(line.startswith("ac ") for line in lines) == 2 * len(post.LOOPS)

    # every source that is set is back at zero before the next run
    live = set()
    for line in lines:
        if line.startswith("alter "):
            source, value = line.split()[1], float(line.split("=")[1])
            if value:
                live.add(source)
            else:
                live.discard(source)
        if line.startswith("ac "):
            assert 1 <= len(live) <= 2
    assert not live

    differential = lines[lines.index("* I amplifier, differential, current injection"):][:12]
    assert "alter ibreak1 acmag = 1" in differential and "alter ibreak2 acmag = -1" in differential
    assert "let returned = - i(vbreak1) + i(vbreak2)" in differential
    assert "let forward = returned + 2" in differential
    common = lines[lines.index("* I amplifier, output common mode, voltage injection"):][:12]
    assert "let returned = v(cmoi)" in common and "let forward = v(cmii)" in common


def test_every_breaker_sits_in_the_loop_circuit_at_zero():
    circuit = (Path(__file__).resolve().parents[1] / "benches" / "loop_circuit.spice").read_text().lower().splitlines()
    for loop in post.LOOPS.values():
        for wire in loop.wires:
            assert f"vbreak{wire.breaker} {wire.forward} {wire.returned} dc 0 ac 0" in circuit
            assert f"ibreak{wire.breaker} 0 {wire.forward} dc 0 ac 0" in circuit
