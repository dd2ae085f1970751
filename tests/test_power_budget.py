"""Known answers and failures of the power budget's parsers, arithmetic and ramp decks."""
import shutil

import pytest

import power_budget as pb
from power_budget import BudgetError

NETLIST = """* two stages
.param wire_ff_per_um=0.25
.subckt inv a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 ad='W * 0.29'
XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad='W * 0.29'
c1 y vss '40 * wire_ff_per_um * 1f'
.ends
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
.ends
vsupply vsup 0 1.8
xdut in out vsup 0 pair
"""

GROUPS = {"vdd": {"name": "Logic", "budget_uw": 2}}


def circuit(tmp_path, text=NETLIST):
    (tmp_path / "bench.sp").write_text(text)
    return pb.read_circuit(bench=tmp_path / "bench.sp", cells=tmp_path, extracted=tmp_path, environment={})


# netlists

def test_numbers_and_expressions():
    assert pb.evaluate("420000u", {}) == pytest.approx(0.42)
    assert pb.evaluate("'96 * wire_ff_per_um * 1f'", {"wire_ff_per_um": 0.25}) == pytest.approx(24e-15)
    assert pb.evaluate("2 * (w + 0.29)", {"w": 0.42}) == pytest.approx(1.42)
    with pytest.raises(BudgetError):
        pb.evaluate("'w * 0.29'", {})


def test_flattening_maps_ports_and_evaluates_parameters(tmp_path):
    flat = circuit(tmp_path)
    nets = {item.name: item.nodes for item in flat.devices}
    assert nets["xdut.x1.xm1"] == ("xdut.mid", "in", "vsup", "vsup")
    assert nets["xdut.x2.xm2"] == ("out", "xdut.mid", "0", "0")
    params = dict(next(item for item in flat.devices if item.name == "xdut.x2.xm2").params)
    assert params["ad"] == pytest.approx(0.42 * 0.29)
    assert ("xdut.x2.c1", "out", "0", pytest.approx(10e-15)) in flat.capacitors
    assert flat.rails == {"0", "vsup"}
    assert set(pb.loads(flat)) == {"in", "xdut.mid", "out"}


def test_unknown_element_fails(tmp_path):
    with pytest.raises(BudgetError):
        circuit(tmp_path, NETLIST.replace("c1 y vss", "r1 y vss"))
    with pytest.raises(BudgetError):
        circuit(tmp_path, NETLIST.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"))


def test_kit_resistor_is_read_and_ramped_with_both_ends_on_the_net(tmp_path):
    text = NETLIST.replace("c1 y vss", "XR1 y tap vss sky130_fd_pr__res_high_po_0p35 L=4 mult=1\nc1 y vss")
    flat = circuit(tmp_path, text)
    resistor = next(item for item in flat.devices if item.name == "xdut.x1.xr1")
    assert resistor.nodes == ("xdut.mid", "xdut.x1.tap", "0")
    shape = pb.signature("xdut.x1.tap", [resistor], [])
    lines = pb.ramp_lines(3, shape)
    assert any(line.startswith("x3_0 n3 n3 0 sky130_fd_pr__res_high_po_0p35") for line in lines)


# charge and power

def test_charge_sign_and_scale():
    # 20 fF at 1.8 V: the source gives 36 fC on the rising ramp and takes it back on the falling one
    log = "q_up_0 = -3.6e-14\nq_down_0 = 3.6e-14\n"
    assert pb.capacitances_ff(log, 1) == [pytest.approx(20.0)]
    with pytest.raises(BudgetError):
        pb.capacitances_ff("q_up_0 = 3.6e-14\nq_down_0 = -3.6e-14\n", 1)


def test_missing_or_garbled_charge_fails():
    with pytest.raises(BudgetError):
        pb.capacitances_ff("q_up_0 = -3.6e-14\n", 1)
    with pytest.raises(BudgetError):
        pb.capacitances_ff("q_up_0 = -3.6e-14\nq_down_0 = nan\n", 1)


def test_power_of_switched_capacitance():
    # 100 fF at 1.8 V and 50 MHz
    assert pb.power_uw(100.0) == pytest.approx(16.2)


def test_budget_adds_charges_by_group():
    entries = [{"match": ["out"], "group": "vdd", "charges": 0.25},
               {"match": ["xdut.*", "in"], "group": "vdd", "charges": 1}]
    rows = pb.budget({"in": 2.0, "xdut.mid": 8.0, "out": 20.0}, GROUPS, entries)
    assert rows["vdd"]["switched_ff"] == pytest.approx(15.0)
    assert rows["vdd"]["predicted_uw"] == pytest.approx(2.43)


def test_net_without_activity_or_stale_pattern_fails():
    entries = [{"match": ["out"], "group": "vdd", "charges": 0.25}]
    with pytest.raises(BudgetError):
        pb.budget({"out": 20.0, "xdut.mid": 8.0}, GROUPS, entries)
    entries.append({"match": ["xdut.*", "xdut.gone"], "group": "vdd", "charges": 1})
    with pytest.raises(BudgetError):
        pb.budget({"out": 20.0, "xdut.mid": 8.0}, GROUPS, entries)


def test_activity_table_must_be_whole(tmp_path):
    path = tmp_path / "activity.toml"
    path.write_text('[group.vdd]\nname = "Logic"\n\n[[net]]\nmatch = ["out"]\ngroup = "vdd"\n')
    with pytest.raises(BudgetError):
        pb.read_activity(path)
    path.write_text('[group.vdd\nname = "Logic"\n')
    with pytest.raises(BudgetError):
        pb.read_activity(path)


def test_project_activity_table_reads():
    groups, entries = pb.read_activity()
    assert {"vctrl", "vrs", "vwd", "vdec", "vreg", "vlat", "vcell"} <= set(groups)


def test_measured_figures_need_a_finished_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("p_cell_uw = 5.9\np_uw = 282.5\n")
    assert pb.measured_figures(log)["p_uw"] == 282.5
    log.write_text("p_cell_uw = 5.9\n")
    with pytest.raises(BudgetError):
        pb.measured_figures(log)


def test_stimulus_rates(tmp_path):
    checks = []
    for cycle, word in enumerate((0x0000, 0xFFFF, 0xFFFF)):
        for bit in range(16):
            low = (word >> bit) & 1
            checks.append(f".meas tran e_rd_c{cycle}_19p9ns_b{bit} param='rd > vdd/2 ? {1 - low} : {low}'")
    sources = ["vs_wd0 s_wd0 0 pwl(0.00n {vdd} 15.00n {vdd} 15.10n 0 35.00n 0 35.10n {vdd})",
               "vs_wd1 s_wd1 0 pwl(0.00n 0)"]
    path = tmp_path / "power.spice"
    path.write_text("\n".join(sources + checks) + "\n")
    # wd0 changes twice in two cycle boundaries and wd1 never; two of three words read all ones
    data, ones, moves = pb.stimulus_rates(path)
    assert (data, ones, moves) == (pytest.approx(0.5), pytest.approx(2 / 3), pytest.approx(0.5))
    path.write_text("\n".join(sources) + "\n")
    with pytest.raises(BudgetError):
        pb.stimulus_rates(path)


# ramp deck, capacitors only so that no kit models are needed

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ramp_measures_a_known_capacitance(tmp_path):
    flat = pb.Circuit(capacitors=[("xdut.c1", "a", "0", 20e-15), ("xdut.c2", "a", "b", 5e-15),
                                  ("xdut.c3", "b", "0", 2e-15)])
    values = pb.measure_nets(flat, "* capacitors only\n", tmp_path)
    assert values["a"] == pytest.approx(25.0, rel=0.01)
    assert values["b"] == pytest.approx(7.0, rel=0.01)
