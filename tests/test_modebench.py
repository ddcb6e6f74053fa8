import numpy as np
import pytest

from quietpulse import modebench
from quietpulse.trimbench import BenchError


def test_pwl_starts_at_the_deck_start():
    points = [(0.0, 0.0), (10e-9, 0.0), (10.05e-9, 1.2), (30e-9, 1.2), (30.05e-9, 0.0)]
    assert modebench.pwl(points, 0.0) == "pwl(0 0 1e-08 0 1.005e-08 1.2 3e-08 1.2 3.005e-08 0)"
    assert modebench.pwl(points, 20e-9) == "pwl(0 1.2 1e-08 1.2 1.005e-08 0)"
    # a deck that starts inside an edge takes the edge's level there
    assert modebench.pwl(points, 10.025e-9).startswith("pwl(0 0.6 ")


def test_orders():
    enable, powerdown = modebench.schedule(1.2)
    assert [time for time, level in enable if level == 0.0][-1] == pytest.approx(modebench.EN_AGAIN)
    high, same = modebench.schedule(1.2, "en-high")
    assert high == [(0.0, 0.0), (modebench.EDGE, 1.2)]
    assert same == powerdown
    with pytest.raises(BenchError):
        modebench.schedule(1.2, "en-low")


def state_file(path, nodes):
    lines = ["* Intermediate Transient Solution", "* Recorded at simulation time: 5.6e-08"]
    lines += [f".ic v({node}) = {value}" for node, value in nodes]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_held_state_leaves_tied_nodes_to_the_operating_point(tmp_path):
    tied = ["vdd", "vdd_sense", "vdd_source", "en_source", "xdut.tp", "xdut.tn", "xdut.xcoil.half_p",
            "xdut.xdecap.xc3.1"]
    free = [f"xdut.xbias.node{index}" for index in range(120)] + ["xdut.xbias.drv_source", "en"]
    written = state_file(tmp_path / "deck.ic", [(node, 1.19948) for node in tied] +
                         [(node, -2.5e-07) for node in free])
    name = modebench.held_state(written, tmp_path / "held.ic")
    held = (tmp_path / name).read_text().splitlines()
    assert len(held) == len(free)
    assert held[0] == ".ic v(xdut.xbias.node0) = -2.5e-07"
    assert not any(f"v({node})" in line for node in tied for line in held)


@pytest.mark.parametrize("value", ["nan", "1.2V", ""])
def test_held_state_refuses_a_garbled_value(tmp_path, value):
    written = state_file(tmp_path / "deck.ic", [(f"n{index}", 0.5) for index in range(120)])
    written.write_text(written.read_text() + f".ic v(x) = {value}\n")
    with pytest.raises(BenchError):
        modebench.held_state(written, tmp_path / "held.ic")


def test_held_state_refuses_a_short_file(tmp_path):
    written = state_file(tmp_path / "deck.ic", [(f"n{index}", 0.5) for index in range(5)])
    with pytest.raises(BenchError):
        modebench.held_state(written, tmp_path / "held.ic")


def test_held_state_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        modebench.held_state(tmp_path / "none.ic", tmp_path / "held.ic")


def deck_table(start, stop, step, level):
    time = np.arange(0.0, stop - start + step / 2, step)
    table = {"time": time}
    for name in modebench.COLUMNS.split():
        table[name] = np.full_like(time, level)
    return table


def test_joined_shifts_each_deck_and_drops_its_repeated_first_sample():
    decks = [deck_table(0.0, 4e-9, 1e-9, 1.0), deck_table(4e-9, 10e-9, 2e-9, 2.0), deck_table(10e-9, 12e-9, 1e-9, 3.0)]
    table = modebench.joined(decks, (0.0, 4e-9, 10e-9))
    assert np.allclose(table["time"] * 1e9, [0, 1, 2, 3, 4, 6, 8, 10, 11, 12])
    assert list(table["isupply"]) == [1.0] * 5 + [2.0] * 3 + [3.0] * 2
    assert np.all(np.diff(table["time"]) > 0)
