import pytest

from bench_modules import load


cosim = load("logic_cosim", "benches/logic_cosim.py")
bench = load("logic_bench", "benches/logic.py")

SHIPPED = ["vdd", "vss", "ref", "fast", "slow", "trim0", "trim1", "trim2", "n0", "n1", "n2", "n3", "n4",
           "g0", "g1", "g2", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "pump_en", "guard", "gate_en",
           "q", "fb", "tap_clk", "pfd_dn", "gate_closed", "clk_out", "vc"]
TIED = ["vdd", "vss", "ref", "q", "fb", "clk_out", "vc"]


def netlist(tmp_path, text):
    path = tmp_path / "top.sp"
    path.write_text(text)
    return path


def test_top_ports_of_the_shipped_top():
    assert cosim.top_ports() == SHIPPED


def test_top_ports_join_continuations_and_stop_at_parameters(tmp_path):
    path = netlist(tmp_path, ".subckt other a b\n.ends\n.SUBCKT farin_analog vdd vss\n+ Q fb params: w=1\n"
                             "x1 a b c\n.ends farin_analog\n")
    assert cosim.top_ports(path) == ["vdd", "vss", "q", "fb"]


@pytest.mark.parametrize("text", [
    "",
    ".subckt other a b\n.ends\n",
    ".subckt farin_analog\n.ends\n",
    ".subckt\n.ends\n",
    ".subckt farin_analog vdd q(0) fb\n.ends\n",
    ".subckt farin_analog vdd fb fb\n.ends\n",
    ".subckt farin_analog vdd fb\n.subckt farin_analog vdd q\n.ends\n",
    ".subckt farin_analog vdd fb\nx1 a b c\n",
])
def test_top_ports_refuse_a_missing_or_garbled_subckt(tmp_path, text):
    with pytest.raises(ValueError):
        cosim.top_ports(netlist(tmp_path, text))


def test_top_ports_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        cosim.top_ports(tmp_path / "none.sp")


def test_shipped_top_drives_every_logic_input():
    assert cosim.wired_inputs(SHIPPED) == set(cosim.TOP_PORTS)


def test_an_input_is_wired_only_where_the_top_has_its_port():
    assert cosim.wired_inputs(TIED) == {"div_clk", "bb_q"}
    assert cosim.wired_inputs(["tap_clk"]) == {"tap_clk"}
    assert cosim.wired_inputs(["tap", "dn", "xpll.dn"]) == set()


def test_wired_inputs_refuse_a_string():
    with pytest.raises(ValueError):
        cosim.wired_inputs("fb q")


class Stand:
    """A Loop stand-in for the input levels."""

    fed = cosim.Loop.fed

    def __init__(self, wired):
        self.wired = wired


def test_an_input_without_a_port_is_tied_low():
    loop = Stand({"div_clk"})
    assert loop.fed("div_clk", True) == 1
    assert loop.fed("gate_closed", True) == 0
    assert loop.fed("pfd_dn", 1) == 0


def record(case="reference_loss_top", corner="tt", **figures):
    return {"case": case, "corner": corner, "checks": [], "figures": figures}


@pytest.mark.parametrize("value", [0, 1])
def test_top_flags_reads_the_top_case(value):
    assert bench.top_flags([record("reference_loss"), record(lor_top_flags=value)]) == value


def test_top_flags_without_the_case_or_its_figure():
    assert bench.top_flags([record("reference_loss", lor_top_flags=1)]) is None
    assert bench.top_flags([record()]) is None


@pytest.mark.parametrize("value", [2, -1, 0.5, "1", True])
def test_top_flags_refuse_a_garbled_figure(value):
    with pytest.raises(bench.BenchError):
        bench.top_flags([record(lor_top_flags=value)])


def test_top_case_is_in_the_full_list_and_a_case_of_its_own():
    assert all(case.split("@")[0] in cosim.CASES for case in bench.TOP_CASES)
    assert not set(bench.TOP_CASES) & set(bench.CASES)
    assert bench.chosen_cases(list(bench.TOP_CASES)) == list(bench.TOP_CASES)
    assert bench.every_case() == list(bench.CASES) + list(bench.TOP_CASES)
