# ----------------------------------------------------------------------------
# test_logic.py    parameter dumps, expected codes and logs of the logic bench
# ----------------------------------------------------------------------------

import pytest

from kaitrim import logic


def design():
    """The architecture's design values: bands in geometric steps from 320 to
    1000 MHz at VMID, each period falling by 40% of itself a volt."""
    params = dict(vdd=1.8, vmid=0.9, vhi=1.25, vlo=0.55, t_bias_en=100e-9, t_pump_en=2e-9,
                  c_filter=5.4e-12, icp_up=10e-6, icp_dn=10e-6, trim_step=0.0125, leak=2e-9,
                  pfd_reset=220e-12, pfd_skew=0.0, bb_skew=0.0, mux_skew=0.0, line_lag=12.3e-9,
                  vctrl_min=0.5,
                  vctrl_max=1.3, cmp_off_hi=0.0, cmp_off_mid=0.0, cmp_off_lo=0.0)
    step = (1000 / 320) ** (1 / 7)
    for band in range(8):
        c0 = 1 / (320e6 * step ** band)
        params.update({f"band{band}_c0": c0, f"band{band}_c1": -0.4 * c0, f"band{band}_c2": 0.1 * c0})
    return params


def dump(params):
    return "".join(f"param {name} {params[name]:.12e}\n" for name in logic.NAMES) + "params end\n"


# ----------------------------------------------------------------------------
# Parameter dump and file
# ----------------------------------------------------------------------------

def test_dump_reads_back_with_simulator_chatter():
    text = "- Verilator: starting\n" + dump(design()) + "- S i m u l a t i o n   R e p o r t\n"
    params = logic.read_params(text)
    assert params["c_filter"] == pytest.approx(5.4e-12)
    assert params["band7_c0"] == pytest.approx(1e-9)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("param leak 2.000000000000e-09\n", ""),
    lambda text: text.replace("params end\n", ""),
    lambda text: text.replace("param vhi 1.250000000000e+00", "param vhi 1.25V"),
    lambda text: text.replace("param vhi 1.250000000000e+00", "param vhi"),
    lambda text: text + "param vhi 1.3\n",
    lambda text: text + "param vhigh 1.3\n",
    lambda text: text.replace("param vhi 1.250000000000e+00", "param vhi nan"),
    lambda text: "",
])
def test_garbled_dump_fails(damage):
    with pytest.raises(logic.LogError):
        logic.read_params(damage(dump(design())))


def test_parameter_file_has_every_name_once():
    text = logic.write_params(design())
    names = [line.split()[0] for line in text.splitlines()]
    assert names == logic.NAMES
    assert logic.read_params("".join(f"param {line}\n" for line in text.splitlines()) + "params end\n") \
        == pytest.approx(design())
    with pytest.raises(ValueError):
        logic.write_params(dict(design(), vhigh=1.3))


# ----------------------------------------------------------------------------
# Bands and loop gain
# ----------------------------------------------------------------------------

def test_lock_voltage_solves_the_quadratic():
    params = design()
    # band 1 at N = 8: 1 - 0.4 v + 0.1 v^2 = 376.6 / 400, v = 0.152 V above VMID
    vctrl = logic.settled_vctrl(params, 1, 2.5e-9)
    assert vctrl == pytest.approx(1.0520, abs=5e-4)
    assert logic.period(params, 1, vctrl) == pytest.approx(2.5e-9, rel=1e-9)


def test_unreachable_band_goes_to_the_rail_on_the_right_side():
    params = design()
    assert logic.settled_vctrl(params, 0, 2.5e-9 / 2) == params["vdd"]
    assert logic.settled_vctrl(params, 7, 2.5e-9) == 0.0


@pytest.mark.parametrize("n, band, vctrl", [(8, 1, 1.052), (12, 4, 0.844), (16, 5, 1.160)])
def test_search_keeps_the_band_worked_by_hand(n, band, vctrl):
    chosen, settled = logic.predict_band(design(), n, 20e-9)
    assert chosen == band
    assert settled == pytest.approx(vctrl, abs=2e-3)


def test_search_takes_the_neighbour_on_the_side_of_the_window_it_left():
    # N = 12: band 3 locks at 1.26 V, over VHI, so its faster neighbour is kept;
    # an offset of -25 mV on the high comparator lets band 3 stand
    params = design()
    assert logic.predict_band(params, 12, 20e-9)[0] == 4
    assert logic.predict_band(dict(params, cmp_off_hi=-0.025), 12, 20e-9)[0] == 3


@pytest.mark.parametrize("factor, high, lost, kept", [
    (1.25, False, 4, 3),    # the slower neighbour holds the window
    (1.5, False, 4, 1),     # it does not, and the search finds band 1
    (1.0, False, 4, None),  # it does not, and the search returns the lost band
    (1.0, False, 0, None),  # no band below band 0
    (1.0, True, 7, None),   # nor above band 7
])
def test_restart_by_loss_tries_the_neighbour_on_the_side_crossed(factor, high, lost, kept):
    assert logic.predict_after_loss(design(), 12, factor * 20e-9, lost, high) == kept


def test_no_band_when_every_band_is_too_slow():
    params = design()
    for band in range(8):
        for k in range(3):
            params[f"band{band}_c{k}"] *= 2
    assert logic.predict_band(params, 16, 20e-9) is None


def test_pump_unit_follows_the_ring_frequency():
    # band 0's period falls to 0.9415 of its VMID value 0.152 V above VMID
    params = design()
    assert logic.icp_scale(params, params["vmid"]) == pytest.approx(1.0)
    assert logic.icp_scale(params, 1.052) == pytest.approx(1 / 0.94152, rel=1e-4)
    assert logic.icp_scale(params, 2.0) == logic.icp_scale(params, params["vctrl_max"])


def test_loop_gain_at_the_architecture_figure():
    # 0.116 for a unit of 10 uA, times the unit's rise of 1.062 at 1.052 V
    params = design()
    beta = logic.loop_gain(params, 1, 8, 8, 20e-9)
    assert beta == pytest.approx(0.1235, abs=0.002)
    assert logic.loop_gain(params, 1, 8, 16, 20e-9) == pytest.approx(2 * beta)
    assert logic.loop_gain(dict(params, c_filter=10.8e-12), 1, 8, 8, 20e-9) == pytest.approx(beta / 2)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def test_ideal_trim_steps_of_2p75_ps_with_the_sign_of_the_offset():
    params = design()
    assert logic.ideal_trim(params) == 0
    assert logic.ideal_trim(dict(params, pfd_skew=47e-12)) == 17
    assert logic.ideal_trim(dict(params, pfd_skew=-47e-12)) == -17
    assert logic.ideal_trim(dict(params, bb_skew=27.5e-12)) == 10


def test_trim_offset_is_linear_on_both_sides():
    params = design()
    assert logic.arbiter_offset(params, 10) == pytest.approx(-27.5e-12)
    assert logic.arbiter_offset(params, -10) == pytest.approx(27.5e-12)


def test_pump_mismatch_moves_the_ideal_code():
    # UP 5% strong needs TRIM on DN: 5% over the 1.25% step is 4 codes
    params = dict(design(), icp_up=10.5e-6)
    assert logic.ideal_trim(params) == -4


def test_ideal_trim_clamps_unless_asked():
    params = dict(design(), pfd_skew=200e-12)
    assert logic.ideal_trim(params) == 31
    assert logic.ideal_trim(params, clamp=False) == 73


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

GOOD = """\
case cold_n8 start cold
check cold_n8.cold_lock pass LOCK after 250 cycles
note cold_n8.cold_cycles 250
check cold_n8.band fail band 2, expected 1
check cold_n8.lock_period_error pass 1 LOCK rises
case cold_n8 end
- logic_tb.sv:400: Verilog $finish
"""


def test_log_gives_its_checks_and_failures():
    result = logic.read_case(GOOD, "cold_n8")
    assert [check for check, _, _ in result.checks] == ["cold_lock", "band", "lock_period_error"]
    assert result.failed == [("band", "band 2, expected 1")]
    assert result.notes == {"cold_cycles": "250"}


def test_log_with_every_check_passing_has_no_failures():
    result = logic.read_case(GOOD.replace(" fail ", " pass "), "cold_n8")
    assert result.failed == []


def test_assertion_stop_is_one_failure():
    text = "\n".join(GOOD.splitlines()[:3]) + \
        "\n[1108649000] %Error: loop_filter_model.sv:41: Assertion failed\n%Error: model/x.sv:41: Verilog $stop\n"
    result = logic.read_case(text, "cold_n8", returncode=134)
    assert result.failed[0][0] == "run"
    assert "Assertion failed" in result.failed[0][1]


@pytest.mark.parametrize("text, code", [
    (GOOD.replace("case cold_n8 end\n", ""), 0),
    (GOOD.replace("case cold_n8 end\n", ""), 139),
    (GOOD, 1),
    (GOOD.replace("check cold_n8.band fail", "check cold_n8.band maybe"), 0),
    (GOOD.replace("check cold_n8.band", "check cold_n12.band"), 0),
    (GOOD.replace("note cold_n8.cold_cycles 250", "note cold_n8.cold_cycles"), 0),
    ("case cold_n8 start cold\ncase cold_n8 end\n", 0),
    (GOOD + "check cold_n8.late pass\n", 0),
    ("", 0),
])
def test_unjudgeable_log_fails(text, code):
    with pytest.raises(logic.LogError):
        logic.read_case(text, "cold_n8", returncode=code)


def test_reset_count_read_once():
    assert logic.read_unknown_outputs("checks = 130\nunknown_outputs = 0\n") == 0
    assert logic.read_unknown_outputs("unknown_outputs = 38\n$finish\n") == 38
    for text in ("checks = 130\n", "unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs = x\n"):
        with pytest.raises(logic.LogError):
            logic.read_unknown_outputs(text)


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def bench():
    import benchscript
    return benchscript.load("logic")


def test_missing_tool_fails(monkeypatch):
    module = bench()
    monkeypatch.setattr(module.shutil, "which", lambda name: None)
    with pytest.raises(module.BenchError):
        module.tool("verilator")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench().main() != 0


def test_bench_without_simulators_fails_and_prints_no_count(monkeypatch, tmp_path, capsys):
    module = bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(module.shutil, "which", lambda name: None)
    assert module.main() != 0
    printed = capsys.readouterr().out
    assert "failures =" not in printed and "unknown_outputs =" not in printed


def test_case_with_garbled_output_cannot_be_judged(tmp_path):
    module = bench()
    program = tmp_path / "fake"
    program.write_text("#!/bin/sh\necho 'case cold_n8 start cold'\necho 'check cold_n8.cold_lock maybe'\n")
    program.chmod(0o755)
    with pytest.raises(logic.LogError):
        module.run_case(program, tmp_path, module.Case("cold_n8", "cold", 8))


# ----------------------------------------------------------------------------
# Pump codes
# ----------------------------------------------------------------------------

def test_tracking_code_is_n_times_icpg_over_8_rounded():
    # N = 16, ICPG 5: 80 / 8 = 10; N = 9: 45 / 8 = 5.6, so 6; N = 12: 7.5 rounds up
    assert logic.tracking_icp(16, 5) == 10
    assert logic.tracking_icp(9, 5) == 6
    assert logic.tracking_icp(12, 5) == 8
    assert logic.tracking_icp(8, 5) == 5


def test_tracking_code_stays_within_the_dac():
    assert logic.tracking_icp(8, 1) == 1
    assert logic.tracking_icp(16, 7) == 14
    assert logic.tracking_icp(8, 0) == 1
    assert all(1 <= logic.tracking_icp(n, g) <= 31 for n in range(8, 17) for g in range(8))


def test_trim_code_is_twice_the_tracking_code():
    assert logic.trim_icp(4) == 8
    assert logic.trim_icp(7) == 14
    assert logic.trim_icp(20) == 31


def test_controller_holds_no_pump_table():
    # the RTL's code comes from N and ICPG alone, rounded by adding 4 eighths
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "rtl" / "kaitrim_ctrl.sv").read_text()
    assert "factor" not in text
    assert re.search(r"scaled\s*=\s*5'\(\(8'\(n\) \* 8'\(icpg\) \+ 8'd4\) >> 3\);", text)
