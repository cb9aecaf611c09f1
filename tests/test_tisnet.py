"""benches/tisnet.py and benches/tisrun.py: the TIS's devices by their nets, rawfiles, PD currents, the
stage 1 point count and the stage 2 match. No ngspice run here."""

import os
import pathlib
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import tisnet  # noqa: E402
import tisrun  # noqa: E402
import tis_cases  # noqa: E402

CASES = os.path.join(HERE, "cases")
SMALL = os.path.join(CASES, "tis_small.spice")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def setup(tmp_path, netlist=SMALL, vdd=2.5):
    header = tmp_path / "header.spice"
    header.write_text("* a corner header that no test here simulates\n.temp 27\n")
    return tisrun.Setup(str(header), netlist, str(tmp_path), vdd)


# --- tisnet: flattening and nets ----------------------------------------------------------------------------

def test_hierarchy_flattens_to_kit_devices_with_ngspice_paths():
    ports, devices, nets = tisnet.load(read("tis_small.spice"))
    assert ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "rft0", "rft1", "rft2", "rft3", "rft4"]
    by_path = {d.path: d for d in devices}
    assert len(devices) == 26
    xmn = by_path["xdut.xm1.xmn"]  # its parameters are on a continuation line
    assert xmn.model == "sg13_hv_nmos" and xmn.params == {"w": "40u", "l": "0.45u", "ng": "8"}
    assert xmn.terms == {"d": "inn", "g": "xdut.gn", "s": "vss", "b": "vss"}
    assert by_path["xdut.xptat.xq8"].terms == {"c": "xdut.xptat.nc8", "b": "xdut.xptat.nb",
                                               "e": "xdut.xptat.ne8", "bn": "vss"}


def test_ports_go_to_the_nets_given_and_gnd_to_0():
    text = read("tis_small.spice").replace("xsn OUTN vref VSS VSS", "xsn OUTN vref gnd VSS")
    port_nets = [tisrun.PINS[p] for p in tisnet.parse(text)["tis"][0]]
    _, devices, _ = tisnet.load(text, port_nets=port_nets)
    by_path = {d.path: d for d in devices}
    assert by_path["xdut.xm1.xmp"].terms == {"d": "inp", "g": "xdut.gp", "s": "0", "b": "0"}
    assert by_path["xdut.xsn"].terms["s"] == "0"
    assert by_path["xdut.xq2p"].terms["c"] == "vdd_dut"


def test_wiring_resistors_join_net_pieces():
    _, devices, nets = tisnet.load(read("tis_small_flat.spice"))
    assert nets.same("inp", "xdut.inp__label1xt0") and nets.same("xdut.vss__label2xt0", "vss")
    assert not nets.same("inp", "inn") and not nets.same("xdut.inp__label1xt0", "vss")
    assert not nets.same("inp", "xdut.net__10")  # joined by no resistor: the capacitor C0 joins nothing


def test_kit_resistors_join_no_nets():
    _, _, nets = tisnet.load(read("tis_small.spice"))
    assert not nets.same("outp", "inp")  # R_F is rppd, a device, not wiring


def test_missing_ends_fails():
    with pytest.raises(tisnet.NetlistError, match="no .ends"):
        tisnet.load(read("tis_no_ends.spice"))


def test_garbled_netlist_fails():
    with pytest.raises(tisnet.NetlistError):
        tisnet.load(read("tis_garbled.spice"))


@pytest.mark.parametrize("line", [
    "xq2 nb nb VSS npn13G2 Nx=1",        # a kit device one terminal short
    "xq2 nb",                            # an instance without a subcircuit
    "xm2 inp gp VSS VSS nokit w=1u",     # a kit name that no kit has
    "rw9 inp",                           # a wiring resistor with one node
    "v1 vdd 0 2.5",                      # a source inside the block
    "xm1b INP INN gp tis_m1",            # a cell instance one port short
])
def test_garbled_line_fails(line):
    text = read("tis_small.spice").replace("xcdn gn VDD", line + "\nxcdn gn VDD")
    with pytest.raises(tisnet.NetlistError):
        tisnet.load(text)


@pytest.mark.parametrize("text", [
    "+ w=1u\n.subckt tis a\n.ends\n",                               # a continuation with nothing before it
    ".subckt tis a\n.subckt inner b\n.ends\n.ends\n",               # nested .subckt
    ".ends\n",                                                      # .ends without .subckt
    ".subckt tis a\nxq a a 0 0 npn13G2\n.ends\n.subckt tis a\n.ends\n",  # defined twice
    ".subckt tis_q0 a\nxq a a 0 0 npn13G2\n.ends\n",                # no .subckt tis
    ".subckt tis a\nc1 a 0 1f\n.ends\n",                             # no kit device
])
def test_malformed_structure_fails(text):
    with pytest.raises(tisnet.NetlistError):
        tisnet.load(text)


# --- tisrun.Setup -------------------------------------------------------------------------------------------

def test_setup_puts_the_pins_on_the_bench_nets(tmp_path):
    s = setup(tmp_path)
    assert s.dut() == "xdut vdd_dut 0 inp inn outp outn 0 0 0 0 0 tis"
    assert s.nets.same("0", {d.path: d for d in s.devices}["xdut.xm1.xmp"].terms["s"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(tisrun.RunError, match="no netlist"):
        setup(tmp_path, os.path.join(CASES, "no_such_netlist.spice"))


def test_garbled_netlist_fails_in_setup(tmp_path):
    with pytest.raises(tisrun.RunError):
        setup(tmp_path, os.path.join(CASES, "tis_garbled.spice"))


def test_netlist_without_a_pin_fails(tmp_path):
    netlist = tmp_path / "tis.spice"
    netlist.write_text(read("tis_small.spice").replace("OUTN RFT0 RFT1 RFT2 RFT3 RFT4\n",
                                                       "OUTN RFT0 RFT1 RFT2 RFT3\n"))
    with pytest.raises(tisrun.RunError, match="RFT4"):
        setup(tmp_path, str(netlist))


def test_from_env_without_vdd_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(tisrun.RunError, match="SIGNOFF_VDD"):
        tisrun.Setup.from_env()


def test_from_env_with_a_garbled_pd_current_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_IPDP", "2x")
    with pytest.raises(tisrun.RunError, match="SIGNOFF_IPDP"):
        tisrun.Setup.from_env()


# --- tisrun.current -----------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, amps", [("0", 0.0), ("2m", 2e-3), ("1e-3", 1e-3), (" 500u ", 500e-6),
                                        ("2.5m", 2.5e-3)])
def test_pd_current_reads_spice_suffixes(text, amps):
    assert tisrun.current(text, "SIGNOFF_IPDP") == pytest.approx(amps, rel=1e-12)


@pytest.mark.parametrize("text", ["2x", "", "m", "2 mA", "1e", None])
def test_pd_current_that_is_no_current_fails(text):
    with pytest.raises(tisrun.RunError):
        tisrun.current(text, "SIGNOFF_IPDP")


# --- tisrun.read_raw ----------------------------------------------------------------------------------------

def test_read_raw_gives_names_and_rows():
    names, rows = tisrun.read_raw(os.path.join(CASES, "raw_dc.ascii"))
    assert names == ["i(i-sweep)", "v(outp)", "i(vddmeter)"]
    assert rows == [[0.0, 1.25, 9.0e-3], [1.0, 1.24, 9.1e-3]]


@pytest.mark.parametrize("case", ["no_such.ascii", "raw_dc_garbled.ascii", "raw_dc_short.ascii",
                                  "raw_ac.ascii", "tis_small.spice"])
def test_read_raw_of_a_missing_or_garbled_rawfile_fails(case):
    with pytest.raises(tisrun.RunError):
        tisrun.read_raw(os.path.join(CASES, case))


def test_read_raw_of_a_rawfile_one_point_short_of_its_header_fails():
    # the header lists 3 points, the file holds 2: an ngspice run cut short
    with pytest.raises(tisrun.RunError):
        tisrun.read_raw(os.path.join(CASES, "raw_dc_point_short.ascii"))


# --- tisrun stage 1: point count, the end of the sweep, its starts ------------------------------------------

def raw_text(names, rows):
    """An ASCII ngspice rawfile of real vectors."""
    head = ["Title: stage 1 of a test", "Plotname: DC transfer characteristic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    values = []
    for k, row in enumerate(rows):
        values += [f" {k}\t{row[0]!r}"] + [f"\t{v!r}" for v in row[1:]]
    return "\n".join(head + ["Values:"] + values) + "\n"


def sweep(tmp_path, scales):
    """A stage 1 rawfile whose sweep takes the scales given; returns its path."""
    path = tmp_path / "stage1.raw"
    path.write_text(raw_text(["i(i-sweep)", "v(outp)"], [[x, 1.2 + 0.01 * x] for x in scales]))
    return str(path)


FULL = [k / tisrun.STEPS for k in range(tisrun.STEPS + 1)]


def test_stage1_with_all_points_gives_the_last(tmp_path):
    assert tisrun.last_point(sweep(tmp_path, FULL)) == {"i(i-sweep)": 1.0, "v(outp)": pytest.approx(1.21)}


def test_stage1_one_point_short_fails(tmp_path):
    with pytest.raises(tisrun.RunError, match="20 of 21"):
        tisrun.last_point(sweep(tmp_path, FULL[1:]))


@pytest.mark.parametrize("end, ok", [(1.0 + 0.5e-9, True), (1.0 + 2e-9, False), (1.0 - 2e-9, False)])
def test_stage1_must_end_at_the_full_pd_currents(tmp_path, end, ok):
    path = sweep(tmp_path, FULL[:-1] + [end])
    if ok:
        assert tisrun.last_point(path)["i(i-sweep)"] == end
    else:
        with pytest.raises(tisrun.RunError, match="scale"):
            tisrun.last_point(path)


def fake_runs(s, monkeypatch, outcomes):
    """Setup.run replaced: the k-th run writes stage1.raw with the k-th list of scales (None: ngspice fails)
    or, for stage 2, prints the k-th stage 2 output; returns the decks it was given."""
    def answer(outcome):
        if isinstance(outcome, str):
            return outcome
        sweep(pathlib.Path(s.workdir), outcome)
        return ""
    return tis_cases.fake_runs(s, monkeypatch, outcomes, answer)


def test_stage1_tries_klu_when_the_default_solver_stops_short(tmp_path, monkeypatch):
    s = setup(tmp_path)
    decks = fake_runs(s, monkeypatch, [FULL[:12], FULL])
    assert s.stage1()["i(i-sweep)"] == 1.0
    assert "option klu" not in decks[0] and "option klu" in decks[1]


def test_stage1_failing_on_every_start_fails(tmp_path, monkeypatch):
    s = setup(tmp_path)
    fake_runs(s, monkeypatch, [None, FULL[:-1]])
    with pytest.raises(tisrun.RunError, match="every start"):
        s.stage1()


# --- tisrun stage 2: its operating point against stage 1's, 1 mV, and its starts ----------------------------

def stage2_output(moved_net=None, dv=0.0):
    return "\n".join(f"stage2_dv_{n} = {dv if n == moved_net else 1e-9:e}" for n in tisrun.CHECKED) + "\n"


@pytest.mark.parametrize("net", tisrun.CHECKED)
def test_check_match_fails_just_past_1_mv(net):
    with pytest.raises(tisrun.RunError, match=net):
        tisrun.check_match("ac", stage2_output(net, 1.0001e-3))


@pytest.mark.parametrize("net", tisrun.CHECKED)
def test_check_match_passes_just_inside_1_mv(net):
    tisrun.check_match("ac", stage2_output(net, 0.9999e-3))


def test_check_match_without_a_net_fails():
    out = stage2_output().replace("stage2_dv_inn", "stage2_dv_xxx")
    with pytest.raises(tisrun.RunError, match="inn"):
        tisrun.check_match("ac", out)


@pytest.mark.parametrize("value", ["garbled", "nan"])
def test_check_match_with_a_garbled_value_fails(value):
    out = stage2_output().replace("stage2_dv_outp = 1.000000e-09", f"stage2_dv_outp = {value}")
    with pytest.raises(tisrun.RunError):
        tisrun.check_match("ac", out)


STAGE1_POINT = {"v(outp)": 1.25, "v(outn)": 1.25, "v(inp)": 0.9, "v(inn)": 0.9, "v(vdd_dut)": 2.5,
                "v(xdut.pb)": 1.6, "v(n.xdut.xq1.qnpn13g2#b)": 0.8, "i(vddmeter)": 9e-3,
                "v(xdut.xptat.xq1.t)": 0.01, "v(xdut.xptat.xrsa.dt)": 0.0}


def test_stage2_starts_from_every_net_of_stage1_and_no_device_inner_node(tmp_path, monkeypatch):
    s = setup(tmp_path)
    decks = fake_runs(s, monkeypatch, [stage2_output("inp", 0.9999e-3)] * 2)
    s.stage2("ac", STAGE1_POINT, ["ac dec 40 1e4 3e11"])
    assert len(decks) == 2 and "ac dec" not in decks[0] and "ac dec" in decks[1]
    nodesets = sorted(l for l in decks[0].splitlines() if l.startswith(".nodeset"))
    assert nodesets == [f".nodeset v({n})={v:.10g}" for n, v in (
        ("inn", 0.9), ("inp", 0.9), ("outn", 1.25), ("outp", 1.25), ("vdd_dut", 2.5), ("xdut.pb", 1.6))]


def test_stage2_keeps_the_first_start_within_1_mv(tmp_path, monkeypatch):
    s = setup(tmp_path)
    ok = stage2_output("outn", 0.9999e-3)
    decks = fake_runs(s, monkeypatch, [stage2_output("outp", 1.0001e-3), None, ok, ok])
    assert "stage2_dv_outn = 9.999" in s.stage2("ac", STAGE1_POINT, [])
    assert len(decks) == 4 and ".nodeset" in decks[0] and ".nodeset" not in decks[1] and "option klu" in decks[2]
    assert "option klu" in decks[3]


def test_stage2_runs_no_analysis_from_a_start_whose_op_did_not_land(tmp_path, monkeypatch):
    s = setup(tmp_path)
    ok = stage2_output("outn", 0.9999e-3)
    decks = fake_runs(s, monkeypatch, [stage2_output("outp", 1.0001e-3), ok, ok])
    s.stage2("ac", STAGE1_POINT, ["ac dec 40 1e4 3e11"])
    assert len(decks) == 3 and ["ac dec" in d for d in decks] == [False, False, True]
    assert ".nodeset" not in decks[1] and ".nodeset" not in decks[2]


def test_stage2_goes_on_when_the_analysis_deck_moves_from_a_start_that_landed(tmp_path, monkeypatch):
    s = setup(tmp_path)
    ok = stage2_output("outn", 0.9999e-3)
    decks = fake_runs(s, monkeypatch, [ok, stage2_output("inp", 1.0001e-3), ok, ok])
    s.stage2("ac", STAGE1_POINT, ["ac dec 40 1e4 3e11"])
    assert len(decks) == 4 and ".nodeset" in decks[1] and ".nodeset" not in decks[3]


def test_stage2_moved_on_every_start_fails(tmp_path, monkeypatch):
    s = setup(tmp_path)
    fake_runs(s, monkeypatch, [stage2_output("vdd_dut", 1.0001e-3)] * len(tisrun.STAGE2_STARTS))
    with pytest.raises(tisrun.RunError, match="every start"):
        s.stage2("ac", STAGE1_POINT, [])


def test_stage2_without_a_checked_net_in_stage1_fails(tmp_path):
    s = setup(tmp_path)
    point = {k: v for k, v in STAGE1_POINT.items() if k != "v(inn)"}
    with pytest.raises(tisrun.RunError, match="inn"):
        s.stage2("ac", point, [])


@pytest.mark.parametrize("value, code", [(None, 0), ("0", 0), ("31", 31), ("5", 5)])
def test_trim_code_of_a_row(value, code):
    assert tisrun.trim_code(value) == code


@pytest.mark.parametrize("value", ["32", "-1", "x", "3.5", ""])
def test_trim_code_just_past_its_range_or_garbled_fails(value):
    with pytest.raises(tisrun.RunError):
        tisrun.trim_code(value)


def test_trim_code_ties_each_rft_pin_to_its_bit(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models: the deck is not run\n")
    s = tisrun.Setup(str(header), os.path.join(CASES, "tis_small.spice"), str(tmp_path), 2.5, trim=0b10101)
    assert [s.pins[f"rft{k}"] for k in range(5)] == ["vdd_dut", "0", "vdd_dut", "0", "vdd_dut"]
    assert "vdd_dut 0 vdd_dut 0 vdd_dut" in s.dut()
