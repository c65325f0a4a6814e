# ==========================================================================
# test_rtl_bench.py  Output parsing and cell copy of the rtl bench
# ==========================================================================
import importlib.util
import os

import pytest

from meitrak.bench import BenchError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location("rtl", os.path.join(HERE, "..", "benches", "rtl.py"))
rtl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rtl)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


SUMMARY = ("summary pattern=0101 tau_d_ns=7.8125 periods=64 requested=64 transitions=63 "
           "failures={failures} window_error_ps=-2.500\n")


# ---- logic bench output ------------------------------------------------------

def test_fault_run_gives_its_counts():
    result = rtl.parse_run(case("rtl_logic_fault.log"))
    assert result["failures"] == 217
    assert result["periods"] == 64
    assert result["transitions"] == 31
    assert result["tau_d_ns"] == pytest.approx(1.5625)


def test_clean_run_gives_no_failure():
    result = rtl.parse_run(case("rtl_logic_clean.log"))
    assert result["failures"] == 0
    assert result["periods"] == 64
    assert result["transitions"] == 63


def test_window_error_keeps_its_sign():
    assert rtl.parse_run(SUMMARY.format(failures=0))["window_error_ps"] == pytest.approx(-2.5)


def test_output_cut_before_the_summary_fails():
    text = case("rtl_logic_fault.log")
    with pytest.raises(BenchError, match="summary"):
        rtl.parse_run(text[:text.index("summary")])


def test_output_cut_inside_the_failure_lines_fails():
    lines = case("rtl_logic_fault.log").splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("failure") or "period=0 " in line]
    with pytest.raises(BenchError, match="failure lines"):
        rtl.parse_run("".join(kept))


def test_garbled_summary_fails():
    with pytest.raises(BenchError):
        rtl.parse_run(SUMMARY.format(failures="none"))
    with pytest.raises(BenchError, match="garbled"):
        rtl.parse_run(SUMMARY.format(failures=0).replace("7.8125", "7.8.125"))


def test_two_summaries_fail():
    with pytest.raises(BenchError, match="2 summary"):
        rtl.parse_run(SUMMARY.format(failures=0) * 2)


def test_zero_periods_fails():
    text = SUMMARY.format(failures=0).replace("periods=64 requested=64", "periods=0 requested=0")
    with pytest.raises(BenchError, match="no period"):
        rtl.parse_run(text)


def test_run_stopped_short_fails():
    text = SUMMARY.format(failures=0).replace("periods=64", "periods=12")
    with pytest.raises(BenchError, match="12 of 64"):
        rtl.parse_run(text)


def test_simulator_error_fails():
    with pytest.raises(BenchError, match="FATAL"):
        rtl.parse_run("FATAL: model/nominal.params has no t_dac\n" + SUMMARY.format(failures=0))


# ---- reset test output --------------------------------------------------------

def test_reset_counts_the_listed_outputs():
    text = ("unknown clk0 at 50.050 ns\nunknown up at 61.000 ns\n"
            "reset summary samples=2188 unknowns=2\n")
    assert rtl.parse_reset(text) == 2
    assert rtl.parse_reset("reset summary samples=2188 unknowns=0\n") == 0


def test_reset_without_samples_fails():
    with pytest.raises(BenchError, match="no sample"):
        rtl.parse_reset("reset summary samples=0 unknowns=0\n")


def test_reset_without_summary_fails():
    with pytest.raises(BenchError, match="summary"):
        rtl.parse_reset("unknown clk0 at 50.050 ns\n")


def test_reset_count_against_list_fails():
    with pytest.raises(BenchError, match="listed"):
        rtl.parse_reset("unknown clk0 at 50.050 ns\nreset summary samples=10 unknowns=0\n")


# ---- kit cells ------------------------------------------------------------------

RTL = """
  // sg13g2_inv_1 commented_out (.Y(a), .A(b));
  (* keep *) sg13g2_buf_1 first  (.X(a), .A(b));
  (* keep *) sg13g2_dfrbp_1 second (.Q(q), .Q_N(qn), .CLK(c), .D(d), .RESET_B(r));
  sg13g2_buf_1 third (.X(e), .A(f));
"""

CELLS = """
module sg13g2_buf_1 (X, A);
	output X;
	input A;
	buf (X, A);
endmodule

module sg13g2_inv_1 (Y, A);
	not (Y, A);
endmodule

module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
	not (int_fwire_r, RESET_B);
	ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);
	specify
		if ((D == 1'b1))
			(posedge CLK => (Q : D)) = (0.0,0.0);
	endspecify
endmodule
"""

PRIMITIVES = """
primitive ihp_dff_r (q, v, clk, d, r, xcr);
	output q;
endprimitive

primitive ihp_latch (q, v, clk, d);
	output q;
endprimitive
"""


def test_only_the_instantiated_cells_and_their_primitives_are_copied():
    text, cells = rtl.kit_cells(RTL, CELLS, PRIMITIVES)
    assert cells == ["sg13g2_buf_1", "sg13g2_dfrbp_1"]
    assert text.count("module sg13g2_buf_1") == 1
    assert "sg13g2_inv_1" not in text
    assert "primitive ihp_dff_r" in text
    assert "ihp_latch" not in text


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(BenchError, match="sg13g2_nand2_1"):
        rtl.kit_cells(RTL + "sg13g2_nand2_1 extra (.Y(y), .A(a), .B(b));\n", CELLS, PRIMITIVES)


def test_primitive_missing_from_the_kit_fails():
    with pytest.raises(BenchError, match="ihp_dff_r"):
        rtl.kit_cells(RTL, CELLS, PRIMITIVES.replace("ihp_dff_r", "ihp_dff"))


def test_rtl_without_kit_cells_fails():
    with pytest.raises(BenchError, match="no kit cell"):
        rtl.kit_cells("assign a = b;\n", CELLS, PRIMITIVES)


# ---- compiler screen and worst window -------------------------------------------

def test_undriven_delayed_flip_flop_inputs_fail():
    warning = ('build/rtl/kit_cells.v:86: warning: Timing checks are not supported and '
               'delayed signal "delayed_CLK" will not be driven.\n')
    with pytest.raises(BenchError, match="delayed_CLK"):
        rtl.screen(warning, "logic_compile")


def test_worst_window_error_keeps_its_sign_in_either_order():
    assert rtl.worst([1.5, -4.0, 3.0]) == -4.0
    assert rtl.worst([3.0, -4.0, 1.5]) == -4.0
    assert rtl.worst([-1.5, 4.0]) == 4.0
    with pytest.raises(BenchError):
        rtl.worst([])
