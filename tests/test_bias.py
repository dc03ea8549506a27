import subprocess

import pytest

import bias


def test_trim_code_interpolates_between_the_two_codes():
    # 3.5 mV a code: 0.30 V at code 32 and 0.356 V at 48, so 0.4 V needs code 60.6
    assert bias.trim_code(0.4, 0.300, 0.356) == 61
    assert bias.trim_code(-0.3, 0.300, 0.356) == 32
    assert bias.trim_code(0.5, 0.300, 0.356) == 63


def test_a_bias_that_falls_with_the_code_gets_the_nearest_code():
    # -3.5 mV a code: 0.4 V lies at code 19.4 on the line, 0.5 V beyond code 0
    assert bias.trim_code(0.4, 0.356, 0.300) == 19
    assert bias.trim_code(0.5, 0.356, 0.300) == 0
    assert bias.trim_code(0.4, 0.300, 0.300) == 32


def test_reverse_bias_follows_the_cathode():
    assert bias.reverse(0.4, 0.41) == pytest.approx(0.41)
    assert bias.reverse(-0.4, -0.39) == pytest.approx(0.39)
    assert bias.reverse(-0.4, 0.39) == pytest.approx(-0.39)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_either_order(order):
    targets = (0.3, -0.5)[::order]
    midpoints = (0.312, -0.47)[::order]
    error, target = bias.worst_error(targets, midpoints)
    assert error == pytest.approx(30)
    assert target == -0.5


def test_a_missing_level_fails():
    with pytest.raises(bias.SimulationError):
        bias.worst_error((0.3, 0.4), (0.3,))


HEADER = """.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=3 method=gear
.temp 85
.param vdd=2.375
.param vload=2.6
"""


def test_typical_header_keeps_the_seed_and_mismatch():
    text = bias.typical(HEADER, {"temp": 27, "vdd": 2.5, "params": {"vload": 2.7}})
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "cap_typ" in text and "hbt_typ" in text and "dio_tt" in text
    assert "wcs" not in text and "_ss" not in text
    assert ".option seed=3" in text
    assert ".temp 27" in text and ".param vdd=2.5" in text and ".param vload=2.7" in text


def test_a_header_without_a_temperature_fails():
    with pytest.raises(bias.SimulationError):
        bias.typical(HEADER.replace(".temp 85\n", ""), {"temp": 27, "vdd": 2.5})


def test_supply_levels_come_from_the_header():
    assert bias.supply_levels(HEADER) == (2.375, 2.6)
    with pytest.raises(bias.SimulationError):
        bias.supply_levels(HEADER.replace(".param vload=2.6\n", ""))


def test_deck_loads_once_and_sets_each_case():
    text = bias.deck(HEADER, "/cells.spice", [(0.3, 32), (-0.4, 48), (0.5, 1)], "high", "/run/start_high.inc")
    lines = text.splitlines()
    assert "reset" not in lines
    assert lines.count('.include "/run/start_high.inc"') == 1
    starts = [k for k, line in enumerate(lines) if line.startswith("alter vorientation")]
    assert len(starts) == 3
    positive = "\n".join(lines[starts[0]:starts[1]]) + "\n".join(lines[starts[2]:])
    negative = "\n".join(lines[starts[1]:starts[2]])
    # the cathode on outp for pol = 0 and on outn for pol = vcc
    assert "alter vorientation dc = 1" in positive and "alter vorientation dc = -1" in negative
    assert "alter vpol dc = 0" in positive and "alter vpol dc = 2.375" in negative
    # cathode rail 0.3 V above the anode's 2.6 V, on outp for pol = 0 and on outn for pol = vcc
    assert "alter vlp dc = 2.9" in positive and "alter vln dc = 2.6" in positive
    assert "alter vlp dc = 2.6" in negative and "alter vln dc = 3" in negative
    # code 48 sets t5 and t4 only, code 1 sets t0 only
    assert "alter vt5 dc = 2.375" in negative and "alter vt4 dc = 2.375" in negative and "alter vt0 dc = 0" in negative
    assert "alter vt0 dc = 2.375" in positive and "alter vt5 dc = 0" in positive
    # every case holds the input high and runs its own transient
    assert text.count("alter vdata dc = 1\n") == 3 and text.count("\ntran ") == 3 and "vdata dc = -1" not in text
    # each case keeps its own number
    assert "case1_high" in negative and "case2_high" in positive and "case0_dac" in positive


def test_the_low_deck_reads_no_dac_node():
    text = bias.deck(HEADER, "/cells.spice", [(0.3, 32), (-0.4, 48)], "low", "/run/start_low.inc")
    assert text.count("alter vdata dc = -1\n") == 2 and "vdata dc = 1\n" not in text
    assert "case1_low" in text and "_high" not in text and "_dac" not in text
    assert '.include "/run/start_low.inc"' in text


def test_start_deck_prints_both_levels_of_the_first_search_case():
    text = bias.start_deck(HEADER, "/cells.spice")
    assert "alter vlp dc = 2.9" in text and "alter vln dc = 2.6" in text and "alter vt5 dc = 2.375" in text
    high, low = text.index("alter vdata dc = 1\nop\nprint all > start_high.txt"), text.index("alter vdata dc = -1\nop\nprint all > start_low.txt")
    assert high < low
    assert ".nodeset" not in text


PRINTED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
data = 1.0000000000e+00
outn = 1.7404100000e+00
outp = 2.8790000000e+00
xdut.xtrimdac.dac = 5.2548250880e-01
xdut.xinbuf.net_15_82_11_025 = 0.0000000000e+00
vcc#branch = -3.1000000000e-02
Total analysis time (seconds) = 1.2
"""


def test_nodesets_from_a_printed_operating_point():
    lines = bias.nodesets(PRINTED)
    assert lines == [
        ".nodeset v(data)=1.0000000000e+00",
        ".nodeset v(outn)=1.7404100000e+00",
        ".nodeset v(outp)=2.8790000000e+00",
        ".nodeset v(xdut.xtrimdac.dac)=5.2548250880e-01",
    ]


@pytest.mark.parametrize("broken", [
    PRINTED.replace("outp = 2.8790000000e+00\n", ""),
    PRINTED.replace("outp = 2.8790000000e+00", "outp = nan"),
    PRINTED.replace("outp = 2.8790000000e+00", "outp = 2.87.9"),
    "",
])
def test_a_missing_or_garbled_starting_point_fails(broken):
    with pytest.raises(bias.SimulationError):
        bias.nodesets(broken)


LEVELS = """case0_high          =  1.200000e+00 from=  3.000000e-10 to=  5.000000e-10
case0_dac           =  5.000000e-01 from=  3.000000e-10 to=  5.000000e-10
case1_high          =  4.000000e-01 from=  3.000000e-10 to=  5.000000e-10
case1_dac           =  8.200000e-01 from=  3.000000e-10 to=  5.000000e-10
case0_low           =  -4.000000e-01 from=  3.000000e-10 to=  5.000000e-10
case1_low           =  -1.300000e+00 from=  3.000000e-10 to=  5.000000e-10
"""


def test_levels_are_the_midpoint_of_the_held_levels():
    found = bias.levels(LEVELS, 2)
    assert found[0] == (pytest.approx(0.4), pytest.approx(0.5))
    assert found[1] == (pytest.approx(-0.45), pytest.approx(0.82))


@pytest.mark.parametrize("broken", [
    LEVELS.replace("case1_low ", "case9_low "),
    LEVELS.replace("-1.300000e+00", "nan"),
    LEVELS.replace("-1.300000e+00", "failed"),
    LEVELS.replace("case0_dac ", "case0_gain "),
])
def test_a_missing_or_garbled_level_fails(broken):
    with pytest.raises(bias.SimulationError):
        bias.levels(broken, 2)


def test_a_transient_operating_point_fails_the_run(tmp_path, monkeypatch):
    log = "Note: Starting dynamic gmin stepping\nNote: Transient op started\ncase0_high = 1.2\n"
    done = subprocess.CompletedProcess([], 0, stdout=log, stderr="")
    monkeypatch.setattr(bias.subprocess, "run", lambda *args, **kwargs: done)
    with pytest.raises(bias.SimulationError):
        bias.run("search_high", "* deck\n", tmp_path)
    assert (tmp_path / "search_high.log").read_text() == log


def test_fallbacks_count_both_levels(tmp_path):
    (tmp_path / "corner_high.log").write_text(f"{bias.GMIN_STEPPING}\n")
    (tmp_path / "corner_low.log").write_text(f"x\n{bias.GMIN_STEPPING}\n{bias.GMIN_STEPPING}\n")
    assert bias.fallbacks(tmp_path, "corner") == 3
