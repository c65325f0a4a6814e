# ==========================================================================
# test_bench.py  ngspice log screening
# ==========================================================================
from meitrak.bench import log_errors

OP_WARNING = "Warning: singular matrix:  check node n.xdut.xdly.xy1_p.nsg13_lv_pmos#NOI\n"
START = "Initial Transient Solution\n--------------------------\n"


def test_singular_matrix_before_the_transient_is_passed_over():
    assert log_errors(OP_WARNING + "Note: something\n" + START + "No. of Data Rows : 100\n") == []


def test_singular_matrix_inside_the_transient_fails():
    text = START + "Warning: singular matrix:  check node vdd\n"
    assert log_errors(text) == ["Warning: singular matrix:  check node vdd"]


def test_singular_matrix_without_a_transient_fails():
    assert log_errors(OP_WARNING) == [OP_WARNING.strip()]


def test_time_step_stop_fails_on_either_side():
    stop = "doAnalyses: TRAN:  Timestep too small; time = 8.4e-07, timestep = 2.5e-22\n"
    assert log_errors(START + stop) == [stop.strip()]
    assert log_errors(stop + START) == [stop.strip()]


def test_other_errors_before_the_transient_fail():
    text = "Error: unknown subckt: xdut.xctrl\n" + START
    assert log_errors(text) == ["Error: unknown subckt: xdut.xctrl"]
