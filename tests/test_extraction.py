"""The second extraction's netlist handling and its comparison with sign-off's"""

import pytest

from conftest import CASES
from diabalun_sizer import extraction
from diabalun_sizer.extraction import ExtractionError, Row

FOLDER = CASES / "extraction"


def netlist(name, cell="blk"):
    return extraction.read_netlist(FOLDER / name, cell)


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# reading

def test_magic_pieces_add_up_on_their_net():
    totals = extraction.net_capacitance(netlist("signoff_small.spice"), extraction.magic_net)
    print(f"extraction: sign-off's small case {totals}")
    assert totals == pytest.approx({"A": 12.0, "Y": 32.0, "VDD": 40.0, "VSS": 80.0})


def test_suffixes_and_continuations():
    small = netlist("kpex_small.spice")
    totals = extraction.net_capacitance(small)
    assert totals == pytest.approx({"A": 13.5, "Y": 26.5, "VDD": 36.0, "VSS": 71.0})
    assert small.devices[0].params["ad"] == "3.8e-13"
    assert extraction.spice_value("2.27845p") == pytest.approx(2.27845e-12)
    assert extraction.spice_value("1meg") == pytest.approx(1e6)


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no subcircuit"):
        extraction.read_netlist(written(tmp_path, "empty.spice", ""), "blk")
    with pytest.raises(ExtractionError, match="no subcircuit"):
        extraction.read_netlist(written(tmp_path, "bare.spice", ".subckt blk A VSS\n.ends blk\n"), "blk")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="missing"):
        extraction.read_netlist(tmp_path / "none.spice", "blk")


@pytest.mark.parametrize("line", [
    "Cw9 A VSS",
    "Cw9 A VSS 1.2xf",
    "Cw9 A VSS 1f 2f",
    "M1 Y A VSS VSS sg13_lv_nmos",
    "X9 Y A VSS VSS sg13_lv_nmos w=2u stray",
    ".include models.lib",
])
def test_garbled_line_fails(tmp_path, line):
    text = (FOLDER / "kpex_small.spice").read_text().replace(".ends blk", f"{line}\n.ends blk")
    print(f"extraction: garbled {line!r}")
    with pytest.raises(ExtractionError):
        extraction.read_netlist(written(tmp_path, "garbled.spice", text), "blk")


def test_unterminated_subcircuit_fails(tmp_path):
    text = (FOLDER / "kpex_small.spice").read_text().replace(".ends blk", "")
    with pytest.raises(ExtractionError, match="no .ends"):
        extraction.read_netlist(written(tmp_path, "open.spice", text), "blk")


def test_repeated_filled_definition_fails(tmp_path):
    text = (FOLDER / "kpex_small.spice").read_text()
    with pytest.raises(ExtractionError, match="2 subcircuits"):
        extraction.read_netlist(written(tmp_path, "twice.spice", text + text), "blk")


# comparison

def test_limit_is_the_larger_of_percent_and_absolute():
    assert Row("n", 100.0, 80.0).limit_ff == pytest.approx(20.0)
    assert Row("n", 10.0, 10.0).limit_ff == pytest.approx(5.0)


@pytest.mark.parametrize("signoff, second, passed", [
    (100.0, 80.0, True), (100.0, 79.99, False), (100.0, 120.0, True), (100.0, 120.01, False),
    (10.0, 15.0, True), (10.0, 15.01, False), (10.0, 4.99, False),
])
def test_difference_just_past_the_limit_fails(signoff, second, passed):
    row = extraction.compare({"n": signoff}, {"n": second}, ["n"])[0]
    print(f"extraction: {signoff} against {second} fF, difference {row.difference_ff:.2f}, limit {row.limit_ff:.2f}")
    assert row.passed is passed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_net_in_both_orders(order):
    signoff = {"a": 100.0, "b": 10.0}
    second = {"a": 115.0, "b": 14.5}
    rows = extraction.compare(signoff, second, list(order))
    # a is 15 fF off against 20 fF, b 4.5 fF against 5 fF
    assert extraction.worst(rows).net == "b"
    second = {"a": 119.0, "b": 11.0}
    assert extraction.worst(extraction.compare(signoff, second, list(order))).net == "a"


@pytest.mark.parametrize("side", ["signoff", "second"])
def test_net_missing_from_either_netlist_fails(side):
    totals = {"a": 1.0, "b": 2.0}
    short = {"a": 1.0}
    signoff, second = (short, totals) if side == "signoff" else (totals, short)
    with pytest.raises(ExtractionError, match="net b is missing"):
        extraction.compare(signoff, second, ["a", "b"])


def test_no_nets_fails():
    with pytest.raises(ExtractionError):
        extraction.compare({"a": 1.0}, {"a": 1.0}, [])
    with pytest.raises(ExtractionError):
        extraction.worst([])


# schematic and LVS

def test_kit_schematic_takes_element_letters():
    text = extraction.kit_schematic((FOLDER / "schematic_small.spice").read_text())
    print(text)
    assert "\nMM1 Y A VSS VSS sg13_lv_nmos" in text
    assert "\nRR1 Y mid VSS rppd" in text
    assert "\nCC1 A Y cap_cmim" in text
    assert "\nX" not in text


def test_shorted_dummies_pass_and_other_unpaired_items_fail():
    nets = [("$3", "MID"), ("VSS", "VSS")]
    assert extraction.check_pairs(nets, [("$7", "rppd", ("VSS", "VSS", "VSS"), None)]) == ["$7"]
    with pytest.raises(ExtractionError, match="unpaired"):
        extraction.check_pairs(nets, [("$5", "rppd", ("$3", "VSS", "VSS"), None)])
    with pytest.raises(ExtractionError, match="unpaired"):
        extraction.check_pairs(nets, [(None, "rppd", ("MID", "VSS", "VSS"), "R2")])
    with pytest.raises(ExtractionError, match="differ"):
        extraction.check_pairs(nets, [("$5", "rppd", ("$3", "VSS", "VSS"), "R2")])
    with pytest.raises(ExtractionError, match="nets unpaired"):
        extraction.check_pairs(nets + [("$9", None)], [])


def small_mapping(schematic):
    pairs = [("VDD", "VDD"), ("Y", "Y"), ("VSS", "VSS"), ("A", "A"), ("$3", "MID")]
    return extraction.spelling(pairs, schematic)


def test_renamed_netlist_on_schematic_nets_and_port_order(tmp_path):
    schematic = extraction.read_schematic(FOLDER / "schematic_small.spice", "blk")
    raw = netlist("raw_kpex_small.spice")
    result = extraction.renamed(raw, small_mapping(schematic), schematic, mims=True)
    text = extraction.spice_text(result, ["blk, test"])
    print(text)
    assert ".subckt blk A Y VDD VSS" in text
    assert "X2 VSS VSS VSS rppd" in text
    assert "X4 mid VDD VSS rppd" in text
    assert "Cw2 mid VSS 2400f" in text
    assert "$" not in text and "\\" not in text
    again = extraction.read_netlist(written(tmp_path, "written.spice", text), "blk")
    assert extraction.net_capacitance(again) == pytest.approx({"A": 11.0, "mid": 2400.0, "VSS": 2411.0})


def test_written_netlist_does_not_follow_the_device_order(tmp_path):
    schematic = extraction.read_schematic(FOLDER / "schematic_small.spice", "blk")
    raw = netlist("raw_kpex_small.spice")
    first = extraction.spice_text(extraction.renamed(raw, small_mapping(schematic), schematic, mims=True), ["t"])
    raw.devices.reverse()
    raw.capacitors.reverse()
    second = extraction.spice_text(extraction.renamed(raw, small_mapping(schematic), schematic, mims=True), ["t"])
    assert first == second


def test_renamed_netlist_refuses_other_devices_or_ports():
    schematic = extraction.read_schematic(FOLDER / "schematic_small.spice", "blk")
    raw = netlist("raw_kpex_small.spice")
    mapping = small_mapping(schematic)

    # a MIM as wiring is refused where devices are expected, and taken where wiring is
    without = netlist("raw_kpex_small.spice")
    without.devices = [device for device in without.devices if device.model != "cap_cmim"]
    with pytest.raises(ExtractionError, match="devices"):
        extraction.renamed(without, mapping, schematic, mims=True)
    extraction.renamed(without, mapping, schematic, mims=False)

    # a port short, or a node off every LVS net
    short = netlist("raw_kpex_small.spice")
    short.ports = short.ports[:-1]
    with pytest.raises(ExtractionError, match="ports"):
        extraction.renamed(short, mapping, schematic, mims=True)
    stray = dict(mapping)
    del stray["$3"]
    with pytest.raises(ExtractionError, match="no net"):
        extraction.renamed(raw, stray, schematic, mims=True)


def test_spelling_refuses_a_net_outside_the_schematic():
    schematic = extraction.read_schematic(FOLDER / "schematic_small.spice", "blk")
    with pytest.raises(ExtractionError, match="no net"):
        extraction.spelling([("$3", "OTHER")], schematic)


# device capacitance kept apart, against the kit's figures

def test_plate_by_hand():
    schematic = extraction.read_schematic(FOLDER / "schematic_small.spice", "blk")
    plates = extraction.mim_plates(schematic, 1.5e-15, 40e-18)
    # 10 um square: 100 um2 at 1.5 fF/um2 and 40 um at 0.04 fF/um
    assert plates == pytest.approx({"A": 151.6, "Y": 151.6})
    rows = extraction.plate_rows(schematic, netlist("kpex_small.spice"), netlist("kpex_small_wiring.spice"),
                                 ["A", "Y", "VDD"])
    print(f"extraction: plates {rows}")
    assert rows == [("A", pytest.approx(151.6), pytest.approx(151.6), True),
                    ("Y", pytest.approx(151.6), pytest.approx(151.6), True)]


@pytest.mark.parametrize("value, passed", [("305.7f", False), ("78.3f", False), ("169.2f", True), ("169.4f", False)])
def test_plate_off_the_kit_fails(tmp_path, value, passed):
    schematic = extraction.read_schematic(FOLDER / "schematic_small.spice", "blk")
    changed = (FOLDER / "kpex_small_wiring.spice").read_text().replace("154.1f", value)
    wiring = extraction.read_netlist(written(tmp_path, "changed.spice", changed), "blk")
    rows = extraction.plate_rows(schematic, netlist("kpex_small.spice"), wiring, ["A"])
    print(f"extraction: plate with {value} between the plates: {rows}")
    assert rows[0][3] is passed


# pending rows

def test_pending_rows(tmp_path, capsys):
    pending = written(tmp_path, "pending", "# open items\nown:extraction/drain  96 against 72 fF\n")
    open_items = extraction.held(pending, "extraction")
    assert open_items == {"drain"}
    assert extraction.judge(["drain"], {"drain", "gate"}, open_items, "extraction", pending) == 0
    assert extraction.judge(["drain", "gate"], {"drain", "gate"}, open_items, "extraction", pending) == 1
    assert extraction.judge([], {"drain", "gate"}, open_items, "extraction", pending) == 1
    assert "must go" in capsys.readouterr().out
    with pytest.raises(ExtractionError):
        extraction.held(tmp_path / "none", "extraction")


# the commands

def compare_args(tmp_path, signoff=FOLDER / "signoff_small.spice"):
    folder = tmp_path / "kpex"
    folder.mkdir()
    (folder / "blk.spice").write_text((FOLDER / "kpex_small.spice").read_text())
    (folder / "blk_wiring.spice").write_text((FOLDER / "kpex_small_wiring.spice").read_text())
    (folder / "version.txt").write_text("0.6.12\n")
    pending = written(tmp_path, "pending", "# none\n")
    return ["compare", "--block", "small", "--cell", "blk", "--schematic", str(FOLDER / "schematic_small.spice"),
            "--signoff", str(signoff), "--kpex", str(folder), "--pending", str(pending), "-o",
            str(tmp_path / "compare.md")]


def test_compare_command(tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "block_nets", lambda block: ("A", "Y", "VDD"))
    assert extraction.main(compare_args(tmp_path)) == 0
    assert "| Y | 32.00 | 26.50 | 5.50 | 6.40 | pass |" in (tmp_path / "compare.md").read_text()


def test_compare_command_fails_on_a_miss_not_held(tmp_path, monkeypatch):
    signoff = (FOLDER / "signoff_small.spice").read_text().replace("Cw3 Y__t1 VSS 3.0e-14", "Cw3 Y__t1 VSS 6.0e-14")
    path = written(tmp_path, "signoff.spice", signoff)
    monkeypatch.setattr(extraction, "block_nets", lambda block: ("A", "Y", "VDD"))
    assert extraction.main(compare_args(tmp_path, path)) == 1


def test_compare_command_fails_on_a_garbled_or_empty_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "block_nets", lambda block: ("A", "Y", "VDD"))
    garbled = written(tmp_path, "garbled.spice", (FOLDER / "signoff_small.spice").read_text().replace(
        "Cw1 A Y__t1 2.0e-15", "Cw1 A Y__t1 two"))
    assert extraction.main(compare_args(tmp_path, garbled)) == 1
    empty = written(tmp_path, "empty.spice", "")
    (tmp_path / "kpex").rename(tmp_path / "kpex-first")
    assert extraction.main(compare_args(tmp_path, empty)) == 1


def test_compare_command_fails_on_a_net_outside_the_schematic(tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "block_nets", lambda block: ("A", "Z"))
    assert extraction.main(compare_args(tmp_path)) == 1


# binding rows on both extractions

MET = {("gain", "tt"): [-7.9], ("gain", "ss_hot"): [-8.0], ("phase", "tt"): [183.7], ("phase", "ss_hot"): [186.2],
       ("current_mc", "tt"): [1.6, 1.7, 1.65], ("area", "blk"): [26711.0]}


TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
WORST = {"gain": "ss_hot", "phase": "ss_hot", "current_mc": "tt sample 2", "area": "the bounding box of blk"}


def sign_off_run(folder, values, failed=(), worst=None):
    """A sign-off output folder with values.csv, and a table.md whose statuses are given, not judged: a missed
    row for each name in failed, with its worst figure where worst, or WORST, says."""
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for (row, corner), figures in values.items():
        for index, value in enumerate(figures, 1):
            where = f"{corner} sample {index}" if len(figures) > 1 else corner
            lines.append(f"{row},{where},{value},,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    table = TABLE
    for row, where in {**WORST, **(worst or {})}.items():
        status = "missed" if row in failed else "met"
        table += f"| {row} | see the configuration | 0 | | {where} | 0 | 0 | {status}{' (stretch)' * (row == 'area')} |\n"
    (folder / "spec" / "table.md").write_text(table)
    return folder


def rows_args(tmp_path, second, pending_text="# none\n"):
    tmp_path.mkdir(exist_ok=True)
    config = written(tmp_path, "variant.toml", f'include = "{FOLDER / "rows.limits.toml"}"\nname = "blk-kpex"\n')
    first = sign_off_run(tmp_path / "first", MET)
    pending = written(tmp_path, "pending", pending_text)
    return ["rows", str(first), str(second), "--config", str(config), "--pending", str(pending), "-o",
            str(tmp_path / "rows.md")]


def test_rows_met_on_both(tmp_path):
    second = sign_off_run(tmp_path / "second", MET)
    assert extraction.main(rows_args(tmp_path, second)) == 0
    table = (tmp_path / "rows.md").read_text()
    print(table)
    assert "| phase | ss_hot | 170 to 190 deg | 186.2 | 186.2 | met |" in table
    # sign-off's status stands on the line of the row's worst corner only
    assert "| phase | tt | 170 to 190 deg | 183.7 | 183.7 |  |" in table
    assert "area" not in table


def test_rows_missed_by_sign_off_is_held_or_fails(tmp_path):
    values = {**MET, ("phase", "ss_hot"): [190.01]}
    second = sign_off_run(tmp_path / "second", values, failed=["phase"])
    assert extraction.main(rows_args(tmp_path, second)) == 1
    assert "| phase | ss_hot | 170 to 190 deg | 186.2 | 190.01 | missed |" in (tmp_path / "rows.md").read_text()
    held_row = "own:kpex/phase/ss_hot  190.01 deg on klayout-pex's netlist\n"
    assert extraction.main(rows_args(tmp_path / "held", second, held_row)) == 0


def test_rows_held_row_that_sign_off_passes_fails(tmp_path):
    second = sign_off_run(tmp_path / "second", {**MET, ("phase", "ss_hot"): [189.99]})
    assert extraction.main(rows_args(tmp_path, second, "own:kpex/phase/ss_hot  was 190.4 deg\n")) == 1


@pytest.mark.parametrize("samples", [[1.6, 2.51, 2.4], [2.4, 2.51, 1.6]])
def test_rows_worst_sample_in_both_orders(tmp_path, samples):
    second = sign_off_run(tmp_path / "second", {**MET, ("current_mc", "tt"): samples}, failed=["current_mc"])
    assert extraction.main(rows_args(tmp_path, second, "own:kpex/current_mc/tt  2.51 mA\n")) == 0
    assert "| current_mc | tt | at most 2.5 mA | 1.7 | 2.51 | missed |" in (tmp_path / "rows.md").read_text()


def test_rows_worst_of_two_sided_limit():
    row = extraction.config_rows(FOLDER / "rows.limits.toml")[0][1]
    assert extraction.worst_value(row, [171.0, 188.5]) == 171.0
    assert extraction.worst_value(row, [188.5, 171.0]) == 171.0
    assert extraction.worst_value(row, [189.5, 170.8]) == 189.5


def test_rows_corner_missing_from_one_run_fails(tmp_path):
    values = {key: value for key, value in MET.items() if key != ("gain", "ss_hot")}
    second = sign_off_run(tmp_path / "second", values)
    assert extraction.main(rows_args(tmp_path, second)) == 1


def test_rows_garbled_or_empty_values_fail(tmp_path):
    second = sign_off_run(tmp_path / "second", MET)
    path = second / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-7.9", "minus"))
    assert extraction.main(rows_args(tmp_path, second)) == 1
    path.write_text("")
    assert extraction.main(rows_args(tmp_path / "empty", second)) == 1


def test_rows_status_is_sign_offs_not_the_projects(tmp_path):
    """A figure inside its limit that sign-off marks missed is listed missed: the project does not judge it."""
    second = sign_off_run(tmp_path / "second", MET, failed=["gain"])
    assert extraction.main(rows_args(tmp_path, second)) == 1
    assert "| gain | ss_hot | at least -9 dB | -8 | -8 | missed |" in (tmp_path / "rows.md").read_text()
    assert extraction.main(rows_args(tmp_path / "held", second, "own:kpex/gain/ss_hot  -8 dB\n")) == 0


def test_rows_missed_at_a_sample_holds_its_corner(tmp_path):
    second = sign_off_run(tmp_path / "second", MET, failed=["current_mc"], worst={"current_mc": "tt sample 3"})
    assert extraction.main(rows_args(tmp_path, second, "own:kpex/current_mc/tt  1.7 mA\n")) == 0


@pytest.mark.parametrize("change", ["no table", "no line", "garbled", "schematic"])
def test_rows_missing_or_garbled_table_fails(tmp_path, change):
    second = sign_off_run(tmp_path / "second", MET)
    table = second / "spec" / "table.md"
    text = table.read_text()
    if change == "no table":
        table.unlink()
    elif change == "no line":
        table.write_text("\n".join(line for line in text.splitlines() if not line.startswith("| phase ")) + "\n")
    elif change == "garbled":
        table.write_text(text.replace("| phase | see the configuration |", "| phase |"))
    else:
        table.write_text(text.replace("| met |\n", "| met on the schematic |\n", 1))
    assert extraction.main(rows_args(tmp_path, second)) == 1


def test_rows_keep_the_corners_in_the_configuration_order(tmp_path):
    second = sign_off_run(tmp_path / "second", MET)
    assert extraction.main(rows_args(tmp_path, second)) == 0
    table = (tmp_path / "rows.md").read_text()
    assert table.index("| gain | tt |") < table.index("| gain | ss_hot |")


@pytest.mark.parametrize("side", ["signoff", "kpex"])
def test_compare_command_fails_on_a_net_missing_from_either_netlist(tmp_path, monkeypatch, side):
    monkeypatch.setattr(extraction, "block_nets", lambda block: ("A", "Y", "VDD"))
    args = compare_args(tmp_path)
    if side == "signoff":
        path = written(tmp_path, "signoff.spice", (FOLDER / "signoff_small.spice").read_text().replace(
            "Cw4 VDD__a1 VSS__t4 4.0e-14\n", ""))
        args[args.index("--signoff") + 1] = str(path)
    else:
        path = tmp_path / "kpex" / "blk.spice"
        path.write_text(path.read_text().replace("Cw4 VDD VSS 0.036p\n", ""))
    print(f"extraction: VDD left out of the {side} netlist")
    assert extraction.main(args) == 1
