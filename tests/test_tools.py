import csv
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import gates_to_spice  # noqa: E402
import gmid  # noqa: E402
import gmid_lookup  # noqa: E402
import plot_lock  # noqa: E402

KIT_ORDERS = {
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
}


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return handle.read()


# GM/ID TABLES

def write_table(path, rows, width=5.0):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# test table", f"W={width}", "VDS=0.9", "T=27"])
        writer.writerow(gmid.COLUMNS)
        writer.writerows(rows)


def exponential_rows():
    # ideal weak inversion below 0.5 V (gm/ID = 25), square law above it (gm/ID = 2/Vov)
    rows = []
    for step in range(0, 101):
        vgs = step * 0.01
        if vgs <= 0.5:
            current = 1e-9 * 2.718281828 ** (25 * (vgs - 0.5))
            gm = 25 * current
        else:
            overdrive = vgs - 0.42
            current = 1e-9 * (overdrive / 0.08) ** 2
            gm = 2 * current / overdrive
        rows.append([vgs, current, gm, current / 100, 0.45, 1e-14])
    return rows


def test_lookup_finds_known_point(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, exponential_rows())
    table = gmid_lookup.load(str(path))
    point = gmid_lookup.at_gm_id(table, 10.0)
    # square law: gm/ID = 2/Vov = 10 at Vov = 0.2 V, VGS = 0.62 V
    assert point["vgs"] == pytest.approx(0.62, abs=0.006)
    assert point["id_per_um"] == pytest.approx(1e-9 * (0.2 / 0.08) ** 2 / 5.0, rel=0.05)


def test_lookup_uses_the_strong_inversion_side(tmp_path):
    rows = exponential_rows()
    # leakage floor: gm/ID falls towards zero gate voltage as well
    for row in rows[:10]:
        row[1] += 1e-12
        row[2] = row[2]
    path = tmp_path / "table.csv"
    write_table(path, rows)
    point = gmid_lookup.at_gm_id(gmid_lookup.load(str(path)), 8.0)
    assert point["vgs"] > 0.6


def test_lookup_rejects_an_unreachable_target(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, exponential_rows())
    with pytest.raises(ValueError):
        gmid_lookup.at_gm_id(gmid_lookup.load(str(path)), 60.0)


def test_lookup_rejects_a_garbled_table(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("vgs,current\n0,1\n")
    with pytest.raises(ValueError):
        gmid_lookup.load(str(path))


def test_wrdata_pairs_are_split(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1.0 0.0 2.0\n0.5 3.0 0.5 4.0\n")
    assert gmid.parse_wrdata(str(path), 2) == [[0.0, 1.0, 2.0], [0.5, 3.0, 4.0]]


def test_wrdata_with_missing_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1.0 0.0\n")
    with pytest.raises(ValueError):
        gmid.parse_wrdata(str(path), 2)


def test_empty_wrdata_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        gmid.parse_wrdata(str(path), 2)


def test_tables_keep_their_own_columns():
    count = len(list(gmid.instances()))
    row = [0.7] + [float(index) for index in range(count * len(gmid.QUANTITIES))]
    tables = gmid.split_tables([row])
    first = tables[("nfet_01v8", 0.15)][0]
    last = tables[("pfet_01v8_lvt", 8)][0]
    assert first == [0.7, 0.0, 1.0, 2.0, 3.0, 4.0]
    assert last[1] == float((count - 1) * len(gmid.QUANTITIES))


# GATE NETLIST TO SPICE

def test_gate_netlist_pins_follow_the_kit_order():
    spice = gates_to_spice.to_spice(case("gates_small.v"), KIT_ORDERS, "sample_gates")
    lines = spice.splitlines()
    assert lines[1] == ".subckt sample_gates vdd vss a b clk rst_n y q"
    assert "X_1_ a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in lines
    assert "X_2_ clk y rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in lines


def test_gate_netlist_ties_constant_pins_to_the_rails():
    high = case("gates_small.v").replace(".D(_0_)", ".D(1'h1)")
    assert "X_2_ clk vdd rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in gates_to_spice.to_spice(
        high, KIT_ORDERS, "sample_gates").splitlines()
    low = case("gates_small.v").replace(".D(_0_)", ".D(1'b0)")
    assert "X_2_ clk vss rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in gates_to_spice.to_spice(
        low, KIT_ORDERS, "sample_gates").splitlines()


def test_gate_netlist_with_a_wide_constant_fails():
    verilog = case("gates_small.v").replace(".D(_0_)", ".D(2'h1)")
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(verilog, KIT_ORDERS, "sample_gates")


def test_gate_netlist_joining_two_ports_fails():
    verilog = case("gates_small.v").replace("assign y = _0_;", "assign y = a;")
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(verilog, KIT_ORDERS, "sample_gates")


def test_gate_netlist_with_an_unknown_cell_fails():
    orders = {"sky130_fd_sc_hd__nand2_1": KIT_ORDERS["sky130_fd_sc_hd__nand2_1"]}
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(case("gates_small.v"), orders, "sample_gates")


def test_gate_netlist_with_an_open_pin_fails():
    verilog = case("gates_small.v").replace("    .B(b),\n", "")
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(verilog, KIT_ORDERS, "sample_gates")


def test_garbled_gate_netlist_fails():
    with pytest.raises(ValueError):
        gates_to_spice.to_spice("module broken(a);", KIT_ORDERS, "sample_gates")


# LOCK PLOT

LOCK_RUN = os.path.join(ROOT, "tests", "cases", "lock_run")


def lock_folder(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(LOCK_RUN, folder)
    return folder


def test_lock_plot_names_each_netlist():
    extracted, schematic = plot_lock.netlists(os.path.join(LOCK_RUN, "cells.spice"))
    assert extracted == ["comparator"]
    assert schematic == ["bias", "oscillator"]


def test_lock_plot_title_follows_the_run(tmp_path):
    folder = lock_folder(tmp_path)
    heading = plot_lock.title(str(folder), "run of abc1234")
    assert heading.startswith("drawtune lock at tt, 1.8 V, 27 C, run of abc1234\n")
    assert "comparator from extracted layout, bias and oscillator from schematic" in heading.replace("\n", " ")
    cells = (folder / "cells.spice").read_text()
    cells = cells.replace("* comparator, extracted by Magic", "* comparator")
    cells = cells.replace("* oscillator", "* oscillator, extracted by Magic")
    (folder / "cells.spice").write_text(cells)
    heading = plot_lock.title(str(folder), "")
    assert "oscillator from extracted layout, bias and comparator from schematic" in heading.replace("\n", " ")


def test_lock_plot_writes_its_picture(tmp_path):
    output = tmp_path / "plots" / "lock_tt.png"
    assert plot_lock.main([LOCK_RUN, str(output), "--run", "fixture"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name", ["cells.spice", "run.sp", "run.log", "closed_side1.txt"])
def test_lock_plot_with_a_missing_file_fails(tmp_path, name):
    folder = lock_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(SystemExit):
        plot_lock.main([str(folder), str(tmp_path / "lock.png")])
    assert not (tmp_path / "lock.png").exists()


def test_lock_plot_of_an_unnamed_subcircuit_fails(tmp_path):
    folder = lock_folder(tmp_path)
    cells = (folder / "cells.spice").read_text().replace("* bias\n", "")
    (folder / "cells.spice").write_text(cells)
    with pytest.raises(SystemExit):
        plot_lock.main([str(folder), str(tmp_path / "lock.png")])


def test_lock_plot_of_a_garbled_trace_fails(tmp_path):
    folder = lock_folder(tmp_path)
    (folder / "closed_side-1.txt").write_text(" time u\n0 0.65\n1e-6 x\n2e-6\n")
    with pytest.raises(ValueError):
        plot_lock.main([str(folder), str(tmp_path / "lock.png")])
