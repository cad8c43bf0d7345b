# ----------------------------------------------------------------------------
# test_cosim.py    controller stimulus and vector order for d_cosim
# ----------------------------------------------------------------------------

import re

import pytest

from kaitrim import cosim


def test_register_levels_hold_each_write_for_its_cycle():
    levels = cosim.register_levels({1: (cosim.N_REGISTER, 16), 3: (cosim.TRIM, 0x3A)}, 5)
    assert levels["we"] == [0, 1, 0, 1, 0]
    address = [sum(levels[f"addr{bit}"][cycle] << bit for bit in range(4)) for cycle in range(5)]
    data = [sum(levels[f"wdata{bit}"][cycle] << bit for bit in range(8)) for cycle in range(5)]
    assert address == [0, 1, 0, 5, 0]
    assert data == [0, 16, 0, 0x3A, 0]


def test_register_writes_out_of_range_fail():
    with pytest.raises(cosim.CosimError):
        cosim.register_levels({7: (0, 1)}, 5)
    with pytest.raises(cosim.CosimError):
        cosim.register_levels({1: (16, 1)}, 5)
    with pytest.raises(cosim.CosimError):
        cosim.register_levels({1: (1, 256)}, 5)


def test_pwl_changes_half_a_period_before_the_edge():
    line = cosim.pwl("we", [0, 1, 0], 5e-9, 20e-9, 1.8)
    times = [float(value) for value in re.findall(r"(\S+) \S+", line.split("PWL(")[1].rstrip(")"))]
    # rises before the edge of cycle 1 (25 ns) and falls before that of cycle 2 (45 ns)
    assert times[1:3] == pytest.approx([15e-9, 15.05e-9])
    assert times[3:5] == pytest.approx([35e-9, 35.05e-9])


def test_vectors_go_most_significant_bit_first():
    deck = cosim.controller("/lib/ctrl.so", 1.8, {1: (cosim.CONTROL, 1)}, 1, 4, 5e-9, 20e-9)
    instance = next(line for line in deck.splitlines() if line.startswith("actl "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    assert inputs.split()[0] == "d_qlo" and inputs.split()[-1] == "d_ref_clk"
    assert outputs.split()[0] == "q_rdata7" and outputs.split()[-1] == "q_en"
    assert len(inputs.split()) == 19 and len(outputs.split()) == 42
    # every pin is driven through a kit buffer, none by a bridge
    assert "xb_pump_en b_pump_en VSS VSS VDDB VDDB PUMP_EN sky130_fd_sc_hd__buf_2" in deck
