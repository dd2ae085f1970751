"""Known answers and failures of the model bench's parsers and measurements."""
import pytest

import model_bench as mb
from model_bench import BenchError

PARAMETERS = {
    "T_CLK_WLEN_NS": 1.16, "T_WLEN_RWL_NS": 0.35, "T_WLEN_RWLR_NS": 0.3, "C_RBL_FF": 28.0, "DV_TRIP_MV": 950.0,
    "I_STACK_UA": 290.0, "I_KEEPER_UA": 7.0, "T_SENSE_NS": 0.1, "T_RDONE_LATEN_NS": 0.45,
    "T_LATEN_RD_NS": 0.5,
}


# bitline arithmetic

def test_bitline_units_and_keeper_sign():
    # 20 fF over 700 mV at 55 uA net is 254.5 ps
    assert mb.bitline_ns(20.0, 700.0, 60.0, 5.0) == pytest.approx(0.25455, rel=1e-4)


def test_bitline_needs_the_stack_to_beat_the_keeper():
    with pytest.raises(BenchError):
        mb.bitline_ns(20.0, 700.0, 5.0, 60.0)
    with pytest.raises(BenchError):
        mb.bitline_ns(20.0, 700.0, 60.0, 60.0)


def test_slope_units():
    # 55 uA into 20 fF is 2.75 V/ns
    assert mb.slope_v_per_ns(20.0, 60.0, 5.0) == pytest.approx(2.75)


def test_capacitance_cancels_the_static_charge():
    swing, capacitance, static = 0.95, 28e-15, -50e-15
    q_down, q_up = capacitance * swing + static, -capacitance * swing + static
    assert mb.capacitance_ff(q_down, q_up, swing) == pytest.approx(28.0)


def test_capacitance_with_the_ramps_swapped_fails():
    with pytest.raises(BenchError):
        mb.capacitance_ff(-26.6e-15, 26.6e-15, 0.95)
    with pytest.raises(BenchError):
        mb.capacitance_ff(26.6e-15, -26.6e-15, 0.0)


# error and worst case

def test_error_is_relative_to_the_transistors_both_ways():
    assert mb.error_pct(1.9, 2.0) == pytest.approx(5.0)
    assert mb.error_pct(2.1, 2.0) == pytest.approx(5.0)
    assert mb.error_pct(2.0, 1.9) == pytest.approx(5.263, rel=1e-3)


def test_error_needs_a_transistor_time():
    with pytest.raises(BenchError):
        mb.error_pct(2.0, 0.0)


def test_worst_read_in_either_order():
    assert mb.worst(2.09, 1.95) == 2.09
    assert mb.worst(1.95, 2.09) == 2.09


# curves

def test_crossing_interpolates_a_falling_curve():
    assert mb.crossing([0.0, 1.0, 2.0], [1.8, 1.0, 0.0], 0.9) == pytest.approx(1.1)


def test_crossing_on_a_sample_counts_once():
    assert mb.crossing([0.0, 1.0, 2.0], [1.8, 0.9, 0.0], 0.9) == pytest.approx(1.0)


@pytest.mark.parametrize("ys", [[1.8, 1.7, 1.6], [1.8, 0.0, 1.8]])
def test_crossing_none_or_twice_fails(ys):
    with pytest.raises(BenchError):
        mb.crossing([0.0, 1.0, 2.0], ys, 0.9)


def test_swing_average_of_a_line_and_a_constant():
    xs = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
    assert mb.swing_average(xs, xs, 0.6, 1.8) == pytest.approx(1.2)
    assert mb.swing_average(xs, [3.0] * len(xs), 0.1, 1.9) == pytest.approx(3.0)


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (1.5, 0.5), (-0.1, 1.0), (0.5, 2.1)])
def test_swing_average_outside_or_empty_fails(low, high):
    with pytest.raises(BenchError):
        mb.swing_average([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], low, high)


def dc_table(stack_ua=60.0, keeper_ua=5.0, trip=0.8, vdd=1.8, q_read=1.8):
    sweep = [k * 0.01 for k in range(int(round((vdd + 0.01) / 0.01)) + 1)]
    return {
        "v(sweep)": sweep,
        "i(vrbl_on)": [(keeper_ua - stack_ua) * 1e-6] * len(sweep),
        "i(vrbl_off)": [keeper_ua * 1e-6] * len(sweep),
        "v(xoff.sout)": [vdd * (trip - v) / 0.1 + vdd / 2 if abs(v - trip) < 0.05 else (vdd if v < trip else 0.0)
                         for v in sweep],
        "q_read": [q_read] * len(sweep),
        "q_zero": [0.0] * len(sweep),
    }


def test_column_dc_currents_and_trip():
    column = mb.column_dc(dc_table(), 1.8, 1.8)
    assert column["v_trip"] == pytest.approx(0.8)
    assert column["dv_trip_mv"] == pytest.approx(1000.0)
    assert column["i_stack_ua"] == pytest.approx(60.0)
    assert column["i_keeper_ua"] == pytest.approx(5.0)


def test_column_dc_with_the_wrong_data_fails():
    with pytest.raises(BenchError):
        mb.column_dc(dc_table(q_read=0.0), 1.8, 1.8)


# logs and tables

LOG = """Circuit: * rf16x16 read path, whose error we measure: reads
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
  Measurements for Transient Analysis

t_clk_wlen          =  1.159250e-09 targ=  2.624953e-08 trig=  2.509028e-08
rd_low11            =  1.794444e+00 at=  4.710417e-08
Total analysis time (seconds) = 4.76

t_clk_wlen          =  1.159250e-09 targ=  2.624953e-08 trig=  2.509028e-08
"""


def test_measures_read_ngspice_lines():
    found = mb.measures(LOG, ["t_clk_wlen", "rd_low11"])
    assert found == {"t_clk_wlen": pytest.approx(1.15925e-9), "rd_low11": pytest.approx(1.794444)}
    assert mb.spice_errors(LOG) == []
    mb.check_temperature(LOG, 27)


def test_measures_missing_garbled_or_contradicting_fail():
    with pytest.raises(BenchError):
        mb.measures(LOG, ["t_clk_wlen", "t_wlen_rwl"])
    with pytest.raises(BenchError):
        mb.measures("t_sense = 1.2.3e-10\n", ["t_sense"])
    with pytest.raises(BenchError):
        mb.measures("t_sense = nan\n", ["t_sense"])
    with pytest.raises(BenchError):
        mb.measures("t_sense = 1e-10\nt_sense = 2e-10\n", ["t_sense"])


@pytest.mark.parametrize("line", [
    "Error: measure  t_laten_fall  trig(TRIG) : out of interval",
    " .meas tran t_sense trig v(rbl) val=0.8 fall=1 targ v(sout) val=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5e-08, timestep = 1.25e-22: trouble with node",
    "Warning: IC on non-existent node xcol.xcell0.q",
    "Error on line 12 :",
])
def test_spice_errors_are_found(line):
    assert mb.spice_errors(f"Circuit: * deck\n{line}\n")


def test_temperature_other_than_the_corner_fails():
    with pytest.raises(BenchError):
        mb.check_temperature(LOG, -40)
    with pytest.raises(BenchError):
        mb.check_temperature("no analysis here\n", 27)


def write_table(path, text):
    path.write_text(text)
    return path


def test_read_table_by_name(tmp_path):
    rows = "".join(f" {k * 0.1:.3e} {k * 0.1:.3e} {-k * 1e-6:.3e}\n" for k in range(5))
    path = write_table(tmp_path / "dc.txt", " v-sweep v(sweep) i(vrbl_on)\n" + rows)
    table = mb.read_table(path, ["i(vrbl_on)", "v(sweep)"], min_rows=5)
    assert table["v(sweep)"] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])
    assert table["i(vrbl_on)"][4] == pytest.approx(-4e-6)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(sweep)\n 0 0\n 1 1\n",
    " v-sweep v(sweep) i(vrbl_on)\n 0 0 0\n 1 1\n",
    " v-sweep v(sweep) i(vrbl_on)\n 0 0 0\n 1 1 x\n",
    " v-sweep v(sweep) i(vrbl_on)\n 0 0 0\n",
])
def test_read_table_short_garbled_or_lacking_fails(tmp_path, text):
    path = write_table(tmp_path / "dc.txt", text)
    with pytest.raises(BenchError):
        mb.read_table(path, ["v(sweep)", "i(vrbl_on)"], min_rows=2)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        mb.read_table(tmp_path / "absent.txt", ["v(sweep)"])


# decks

def test_cell_nodes_follow_the_netlist():
    flat = ".subckt rf_column d pre_b\nX4 rbl rwl12 xcell12_rs vss nfet\nX9 xcell0_q xcell0_qb vss vss nfet\n.ends\n"
    schematic = ".subckt rf_column d pre_b\nxcell0 wwl0 wbl wblb rwl0 rbl vcell vss rf_bitcell\n.ends\n"
    assert mb.cell_separator(flat) == "_"
    assert mb.cell_separator(schematic) == "."
    with pytest.raises(BenchError):
        mb.cell_separator(".subckt rf_ctrl clk\n.ends\n")


def test_cell_state_holds_rows_7_and_12():
    state = mb.cell_state("xcol", "_", 1.8, ".ic")
    assert state.startswith(".ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)=1.8")
    assert "v(xcol.xcell7_q)=1.8 v(xcol.xcell7_qb)=0" in state
    assert "v(xcol.xcell12_q)=1.8" in state and "v(xcol.xcell11_q)=0" in state
    sources = mb.cell_sources("xon", ".", 1.6).splitlines()
    assert len(sources) == 16
    assert sources[7] == "vq_xon_7 xon.xcell7.q 0 1.6"


def test_fill_leaves_no_placeholder():
    assert mb.fill(".include @HEADER@\n", {"HEADER": "h.spice"}) == ".include h.spice\n"
    with pytest.raises(BenchError):
        mb.fill(".param vtrip=@VTRIP@\n", {"HEADER": "h.spice"})


def test_corner_settings_need_every_variable(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    settings = mb.corner_settings(environment)
    assert settings["vdd"] == 1.8 and settings["temp"] == 27
    with pytest.raises(BenchError):
        mb.corner_settings({key: value for key, value in environment.items() if key != "SIGNOFF_TEMP"})
    with pytest.raises(BenchError):
        mb.corner_settings(environment | {"SIGNOFF_VDD": "1.8V"})
    with pytest.raises(BenchError):
        mb.corner_settings(environment | {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})


# model testbench and read path

def model_output(access_01=1.985, access_10=1.938, read_errors=0, extra=""):
    echo = "".join(f"{name} = {value:0.6g}\n" for name, value in PARAMETERS.items())
    return (echo + f"t_access_01_ns = {access_01:f}\nt_access_10_ns = {access_10:f}\nread_errors = {read_errors}\n"
            f"conflicts = 0\nwindow_violations = 0\n{extra}model_access_tb.sv:99: $finish called at 509900 (1ps)\n")


def test_model_figures_read_both_reads():
    assert mb.model_figures(model_output(), PARAMETERS) == (pytest.approx(1.985), pytest.approx(1.938))


@pytest.mark.parametrize("output", [
    model_output(read_errors=1),
    model_output(access_10=-1.0),
    model_output(extra="ERROR: rf16x16_model.sv:74: rf16x16_model: read and write of address 3 in one cycle\n"),
    model_output().replace("t_access_01_ns", "t_access_01"),
    model_output().replace("C_RBL_FF = 28", "C_RBL_FF = 20"),
])
def test_model_figures_fail_on_a_bad_run(output):
    with pytest.raises(BenchError):
        mb.model_figures(output, PARAMETERS)


def test_model_parameters_units():
    parameters = mb.model_parameters(
        ctrl={"t_clk_wlen": 1.16e-9, "t_wlen_rwlr": 0.3e-9, "t_rdone_laten": 0.45e-9},
        decoder={"t_wlen_rwl": 0.35e-9},
        column={"dv_trip_mv": 950.0, "i_stack_ua": 290.0, "i_keeper_ua": 7.0},
        c_rbl=28.0,
        sense={"t_sense": 0.1e-9, "t_latch": 0.27e-9, "t_laten_rd_fall": 0.4e-9, "t_laten_rd_rise": 0.5e-9})
    assert parameters == pytest.approx(PARAMETERS)


PATH = {"t_access_01": 2.094e-9, "t_access_10": 1.953e-9, "t_clk_wlen": 1.159e-9, "t_wlen_rwl": 0.347e-9,
        "t_rwl_trip": 0.16e-9, "t_trip_sout": 0.134e-9, "t_wlen_rwlr": 0.29e-9, "t_rwlr_trip": 0.15e-9,
        "t_trip_rdone": 0.12e-9, "t_rdone_laten": 0.46e-9, "t_laten_rd": 0.412e-9}


def test_report_takes_the_worst_read_of_each_side():
    figures = mb.report(PARAMETERS, 1.938, 1.985, PATH)
    assert figures["model_access_ns"] == pytest.approx(1.985)
    assert figures["path_access_ns"] == pytest.approx(2.094)
    assert figures["access_error_pct"] == pytest.approx(100 * (2.094 - 1.985) / 2.094)
    assert figures["t_bitline_ns"] == pytest.approx(28.0 * 950.0 / 283.0 * 1e-3)
    assert figures["stage_bitline_path_ns"] == pytest.approx(0.16)
    assert figures["stage_laten_rd_model_ns"] == pytest.approx(0.5)
    assert figures["stage_replica_bitline_path_ns"] == pytest.approx(0.15)
    assert figures["stage_rdone_laten_model_ns"] == pytest.approx(0.45)
    assert figures["c_rbl_ff"] == 28.0


def test_read_path_check():
    good = {"rd_row3": 0.0, "rd_row7": 1.8, "rd_row12": 1.8, "rd_row15": 0.0, "rd_low11": 1.79}
    mb.read_path_check(good, 1.8)
    with pytest.raises(BenchError):
        mb.read_path_check(good | {"rd_low11": 0.4}, 1.8)
    with pytest.raises(BenchError):
        mb.read_path_check(good | {"rd_row15": 1.8}, 1.8)
