"""The block report on small hand-written dumps and logs, and on the routed SAR control block."""

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from orc import block_report

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "block_report"
OURS = ["aon_buf_x2", "iso_and_x1"]
ROUTED = ROOT / "build" / "sar_ctrl" / "results" / "ihp-sg13g2" / "sar_ctrl" / "base"
ROUTED_LOGS = ROOT / "build" / "sar_ctrl" / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base"
CLEAN = (CASE / "clean.txt").read_text()


def figures(text=CLEAN, ours=OURS):
    return block_report.figures(block_report.parse(text), ours)


def edited(old, new, text=CLEAN):
    assert old in text
    return text.replace(old, new, 1)


# The flow's logs and DEF of the case are kept as text files, so that no .log or .def file is
# committed, and are copied under the flow's names.
FLOW_FILES = {"report_log.txt": "logs/6_report.log", "route_log.txt": "logs/5_2_route.log",
              "grt_log.txt": "logs/5_1_grt.log", "components_def.txt": "6_final.def", "config.mk": "config.mk"}


@pytest.fixture
def case(tmp_path):
    """A copy of the case's logs, DEF and config.mk that a test may edit."""
    (tmp_path / "logs").mkdir()
    for source, target in FLOW_FILES.items():
        shutil.copy(CASE / source, tmp_path / target)
    return tmp_path


def checks(case, result=None):
    result = result or figures()
    found = block_report.cross_checks(result, case / "logs", case / "6_final.def", case / "config.mk", row_height=3.78)
    return {check.figure: check for check in found}


def failed(case, result=None):
    return sorted(figure for figure, check in checks(case, result).items() if not check.passed)


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# figures of the clean dump

def test_clean_dump_gives_the_hand_figures():
    result = figures()
    assert result.die == (60.0, 30.0) and result.die_area == pytest.approx(1800.0)
    assert result.core == (40.0, 15.12) and result.core_area == pytest.approx(604.8)
    assert (result.rows, result.pairs, result.row_height) == (4, 2, 3.78)

    # every cell but the fillers, in whole sites of 3.78 um height: aon_buf_x2 counts as 5.76 um twice,
    # iso 2 x 2.88, dfrbpq 2 x 12.96, dlhq 8.64, buf 2 x 1.92, inv 1.44, dlygate 3.84, nand 5 x 1.92, tie 6 x 1.92
    width = 2 * 5.76 + 2 * 2.88 + 2 * 12.96 + 8.64 + 2 * 1.92 + 1.44 + 3.84 + 5 * 1.92 + 6 * 1.92
    assert width == pytest.approx(82.08)
    assert result.cell_area == pytest.approx(width * 3.78)
    assert result.utilisation == pytest.approx(0.513)  # 82.08 um of cells over four rows of 40 um

    # n1 is 10 um on Metal2 and 20 um on Metal3, clk 7 um on Metal4, n2 3.5 um on Metal2
    assert result.wire == {"Metal1": 0.0, "Metal2": 13.5, "Metal3": 20.0, "Metal4": 7.0, "Metal5": 0.0,
                           "TopMetal1": 0.0, "TopMetal2": 0.0}
    assert result.wire_total == pytest.approx(40.5) and result.vias == 3

    # VDD has a third Metal3 stripe below the core, VSS a TopMetal1 ring side left of it
    assert (result.stripes, result.rails, result.straps) == (2, 2, 1)
    assert (result.track_vias, result.track_cuts) == (1, 2)


def test_kinds_fall_into_their_rows():
    result = figures()
    assert result.kinds == [("aon_buf_x2", 1), ("iso_and_x1", 2), ("kit flip-flops and latches", 3),
                            ("kit buffers and inverters", 4), ("other kit logic", 5), ("tie cells", 6),
                            ("fillers", 7)]
    assert result.instances == 28 == sum(count for _kind, count in result.kinds)


@pytest.mark.parametrize("master, kind", [
    ("aon_buf_x2", "aon_buf_x2"),
    ("iso_and_x1", "iso_and_x1"),
    ("sg13g2_dfrbpq_1", "kit flip-flops and latches"),
    ("sg13g2_dllrq_1", "kit flip-flops and latches"),
    ("sg13g2_sdfbbp_1", "kit flip-flops and latches"),
    ("sg13g2_dlygate4sd3_1", "kit buffers and inverters"),
    ("sg13g2_buf_16", "kit buffers and inverters"),
    ("sg13g2_inv_2", "kit buffers and inverters"),
    ("sg13g2_a21oi_1", "other kit logic"),
    ("sg13g2_mux2_1", "other kit logic"),
    ("sg13g2_tiehi", "tie cells"),
    ("sg13g2_tielo", "tie cells"),
    ("sg13g2_fill_8", "fillers"),
    ("sg13g2_decap_8", "fillers"),
])
def test_kind_of_each_master(master, kind):
    assert block_report.kind_of(master, OURS) == kind


def test_master_of_no_library_fails():
    with pytest.raises(block_report.ReportError, match="nokit_and2_1 is neither a kit cell nor one of our cells"):
        block_report.kind_of("nokit_and2_1", OURS)


def test_our_cell_missing_from_the_block_has_a_zero_row():
    result = figures(ours=OURS + ["rdffr_x1"])
    assert result.kinds[:3] == [("aon_buf_x2", 1), ("iso_and_x1", 2), ("rdffr_x1", 0)]


def test_filler_is_excluded_from_utilisation():
    base = figures()
    filler = figures(edited("inst FILLER_6", "inst FILLER_7 sg13g2_fill_2 PLACED\ninst FILLER_6"))
    assert filler.utilisation == base.utilisation and filler.cell_area == base.cell_area
    assert dict(filler.kinds)["fillers"] == 8 and filler.instances == 29

    # the same width as logic does count
    gate = figures(edited("inst FILLER_6", "inst gate_5 sg13g2_inv_1 PLACED\ninst FILLER_6"))
    assert gate.cell_area == pytest.approx(base.cell_area + 1.44 * 3.78)


def test_our_cells_are_from_the_library_configuration():
    assert block_report.our_cells() == OURS


@pytest.mark.parametrize("first, second", [("CoreSite", "CoreSite_2h"), ("CoreSite_2h", "CoreSite")])
def test_row_pairs_in_either_order(first, second):
    rows = [line for line in CLEAN.splitlines() if line.startswith("row ")]
    ordered = sorted(rows, key=lambda line: line.split()[2] != first)
    text = CLEAN.replace("\n".join(rows), "\n".join(ordered))
    assert text.splitlines()[10].split()[2] == first
    result = figures(text)
    assert (result.rows, result.pairs, result.row_height) == (4, 2, 3.78)


def test_row_of_a_third_height_fails():
    with pytest.raises(block_report.ReportError, match="rows 11.340 um high"):
        figures(edited("row ROW_5 CoreSite_2h 4000 11340 44000 18900", "row ROW_5 CoreSite_3h 4000 7560 44000 18900"))


def test_unplaced_instance_fails():
    with pytest.raises(block_report.ReportError, match="gate_4 .sg13g2_nand2_1. is not placed"):
        figures(edited("inst gate_4 sg13g2_nand2_1 PLACED", "inst gate_4 sg13g2_nand2_1 UNPLACED"))


def test_block_master_fails():
    with pytest.raises(block_report.ReportError, match="class BLOCK, not a standard cell"):
        figures(edited("master sg13g2_nand2_1 CORE", "master sg13g2_nand2_1 BLOCK"))


# dumps that can't be read

@pytest.mark.parametrize("text, message", [
    ("", "no end line"),
    (CLEAN.replace("end\n", ""), "no end line"),
    (CLEAN + "inst late sg13g2_inv_1 PLACED\n", "after the end line"),
    (edited("seg n2 Metal2 6000 6000 6000 9500", "seg n2 Metal2 6000 6000 6000 9.5"), "can't read"),
    (edited("seg n2 Metal2 6000 6000 6000 9500", "seg n2 Metal2 6000 6000 9000 9500"), "can't read"),
    (edited("seg n2 Metal2 6000 6000 6000 9500", "seg n2 Metal9 6000 6000 6000 9500"), "can't read"),
    (edited("seg n2 Metal2 6000 6000 6000 9500", "seg n3 Metal2 6000 6000 6000 9500"), "can't read"),
    (edited("via n1 Via1_XY", "via n1"), "can't read"),
    (edited("net n2 SIGNAL", "net n2 POWER"), "can't read"),
    (edited("inst buf_0 sg13g2_buf_1 PLACED", "inst buf_0 sg13g2_buf_1 SIDEWAYS"), "can't read"),
    (edited("dbu 1000", "dbu 1000\ndbu 2000"), "can't read"),
    (edited("core 4000 3780 44000 18900", "core 44000 3780 4000 18900"), "can't read"),
    (edited("sbox VSS Metal1 4000 3560 44000 4000", "sbox VCC Metal1 4000 3560 44000 4000"), "can't read"),
    (edited("end", "frame 1\nend"), "can't read"),
    (edited("dbu 1000\n", ""), "no database unit"),
    (edited("core 4000 3780 44000 18900\n", ""), "no core line"),
    ("\n".join(line for line in CLEAN.splitlines() if not line.startswith("row ")) + "\n", "no row"),
    (edited("master sg13g2_buf_1 CORE 1920 3780\n", ""), "names master sg13g2_buf_1, which has no master line"),
])
def test_garbled_dump_fails(text, message):
    with pytest.raises(block_report.ReportError, match=message):
        figures(text)


def test_track_via_without_its_cuts_fails():
    with pytest.raises(block_report.ReportError, match="orc_via2_track is placed but has no Via2 cut"):
        figures(edited("viadef orc_via2_track Via2 2\n", ""))


# second measurements

def test_clean_case_agrees_with_the_flow_and_the_hand_figures(case):
    found = checks(case)
    assert not [figure for figure, check in found.items() if not check.passed]
    assert set(found) == {"die area", "core area", "rows", "row pairs", "VDD Metal3 stripes", "VDDV Metal1 rails",
                          "utilisation", "signal wire length", "signal vias", "Via2 cuts under VDD tracks",
                          "instances"}
    # the last iteration of the router is read, not the first
    assert found["signal wire length"].theirs == "40 um" and found["signal vias"].theirs == "3"


@pytest.mark.parametrize("utilisation, passed", [
    (0.40, True), (0.38, True),            # exactly one point from the flow's 39 %
    (0.4001, False), (0.3799, False),      # just past it
])
def test_utilisation_limit(case, utilisation, passed):
    rewrite(case / "logs" / "6_report.log", "51% utilization", "39% utilization")
    assert (failed(case, replace(figures(), utilisation=utilisation)) == []) is passed
    if not passed:
        assert failed(case, replace(figures(), utilisation=utilisation)) == ["utilisation"]


@pytest.mark.parametrize("length, passed", [
    (1020.0, True), (980.0, True),         # exactly 2 % from the flow's 1000 um
    (1020.01, False), (979.99, False),     # just past it
])
def test_wire_length_limit(case, length, passed):
    rewrite(case / "logs" / "5_2_route.log", "Total wire length = 40 um.", "Total wire length = 1000 um.")
    assert failed(case, replace(figures(), wire_total=length)) == ([] if passed else ["signal wire length"])


@pytest.mark.parametrize("field, figure, step", [
    ("instances", "instances", 1),
    ("vias", "signal vias", 1),
    ("track_cuts", "Via2 cuts under VDD tracks", 2),
    ("rows", "rows", 1),
    ("pairs", "row pairs", 1),
    ("stripes", "VDD Metal3 stripes", 1),
    ("rails", "VDDV Metal1 rails", 1),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_exact_count_one_off_fails(case, field, figure, step, sign):
    result = figures()
    assert failed(case, replace(result, **{field: getattr(result, field) + sign * step})) == [figure]


@pytest.mark.parametrize("old, new, figure", [
    ("44.00 18.90", "44.00 18.901", "core area"),
    ("44.00 18.90", "43.999 18.90", "core area"),
    ("60.00 30.00", "60.001 30.00", "die area"),
    ("60.00 30.00", "60.00 29.999", "die area"),
])
def test_floorplan_one_unit_off_the_configuration_fails(case, old, new, figure):
    rewrite(case / "config.mk", old, new)
    assert figure in failed(case)


def test_extra_stripe_fails_against_the_row_pairs(case):
    result = figures(edited("sbox VDD Metal3 2000 680 46000 1320", "sbox VDD Metal3 2000 10940 46000 11580"))
    assert (result.stripes, result.rails) == (3, 2)
    assert failed(case, result) == ["VDD Metal3 stripes"]


@pytest.mark.parametrize("path, line, message", [
    ("logs/6_report.log", "Design area 310 um^2 51% utilization.", "no Design area line"),
    ("logs/5_2_route.log", "Total wire length = ", "no Total wire length line"),
    ("logs/5_2_route.log", "Total number of vias = ", "no Total number of vias line"),
    ("logs/5_1_grt.log", "vdd_cuts: ", "no vdd_cuts line"),
    ("config.mk", "export CORE_AREA", "no CORE_AREA in the block configuration line"),
    ("6_final.def", "COMPONENTS 28 ;", "no COMPONENTS section"),
])
def test_missing_line_fails(case, path, line, message):
    target = case / path
    target.write_text("".join(kept for kept in target.read_text().splitlines(True) if line not in kept))
    with pytest.raises(block_report.ReportError, match=message):
        checks(case)


@pytest.mark.parametrize("path, message", [
    ("logs/6_report.log", "Design area not found"),
    ("logs/5_2_route.log", "Total wire length not found"),
    ("logs/5_1_grt.log", "vdd_cuts not found"),
    ("6_final.def", "DEF file not found"),
    ("config.mk", "CORE_AREA in the block configuration not found|DIE_AREA in the block configuration not found"),
])
def test_missing_file_fails(case, path, message):
    (case / path).unlink()
    with pytest.raises(block_report.ReportError, match=message):
        checks(case)


def test_def_with_fewer_entries_than_declared_fails(case):
    rewrite(case / "6_final.def", "    - tie_0 sg13g2_tiehi + PLACED ( 4000 3780 ) N ;\n", "")
    with pytest.raises(block_report.ReportError, match="COMPONENTS 28 but 27 entries"):
        checks(case)


def test_check_mode_names_both_values(case, monkeypatch, capsys):
    monkeypatch.setattr(block_report, "dump", lambda odb, out: CLEAN)
    arguments = ["--odb", str(case / "any.odb"), "--logs", str(case / "logs"), "--def", str(case / "6_final.def"),
                 "--config", str(case / "config.mk"), "--check"]
    assert block_report.main(arguments) == 0
    assert "all 11 second measurements agree" in capsys.readouterr().out

    rewrite(case / "logs" / "6_report.log", "51% utilization", "45% utilization")
    assert block_report.main(arguments) == 1
    output = capsys.readouterr()
    assert "FAIL utilisation: 51.30 % here, 45 % from Design area in 6_report.log (limit 1 point)" in output.out
    assert "1 of 11 second measurements disagree" in output.err


def test_check_mode_with_a_missing_log_line_fails(case, monkeypatch, capsys):
    monkeypatch.setattr(block_report, "dump", lambda odb, out: CLEAN)
    rewrite(case / "logs" / "5_1_grt.log", "vdd_cuts: 2 Via2 cuts under the VDD tracks of 1 cells\n", "")
    assert block_report.main(["--odb", str(case / "any.odb"), "--logs", str(case / "logs"), "--def",
                              str(case / "6_final.def"), "--config", str(case / "config.mk"), "--check"]) == 1
    assert "no vdd_cuts line" in capsys.readouterr().err


def test_disagreeing_report_is_not_written(case, monkeypatch, capsys):
    monkeypatch.setattr(block_report, "dump", lambda odb, out: CLEAN)
    rewrite(case / "logs" / "5_2_route.log", "Total number of vias = 3.", "Total number of vias = 4.")
    out = case / "block.md"
    assert block_report.main(["--odb", str(case / "any.odb"), "--logs", str(case / "logs"), "--def",
                              str(case / "6_final.def"), "--config", str(case / "config.mk"),
                              "--out", str(out)]) == 1
    assert not out.exists()
    assert "FAIL signal vias: 3 here, 4 from" in capsys.readouterr().out


# the document

@pytest.mark.parametrize("dirty", [False, True])
def test_document_names_its_run(dirty):
    text = block_report.document(figures(), ROOT / "build" / "x.odb", "26Q2", "abc1234", dirty)
    assert text.startswith("# SAR control block\n\nGenerated by orc/block_report.py")
    assert "`make block-report`" in text and "`make block`" in text and "OpenROAD 26Q2" in text
    assert ("abc1234 + uncommitted changes" in text) is dirty
    assert ("changes that were not committed" in text) is dirty
    assert "the figures have no second measurement" in text


def test_document_holds_the_figures_and_the_pending_row():
    text = block_report.document(figures(), ROOT / "x.odb", "26Q2", "abc1234", False)
    for row in ("| die | 60.00 x 30.00 um |", "| core area | 604.80 um2 |", "| rows of 3.78 um | 4 |",
                "| row pairs | 2 |", "| utilisation of the core | 51.3 % |", "| tie cells | 6 |",
                "| total | 28 |", "| Metal2 | 13.5 um |", "| total | 40.5 um |", "| vias | 3 |",
                "| VSS straps on TopMetal1 inside the core | 1 |",
                "| Via2 cuts under the VDD tracks of our cells (orc_via2_track) | 2 cuts in 1 vias |"):
        assert row in text
    pending = [line for line in text.splitlines() if "through one header" in line]
    assert pending == ["| in-block resistance from a VDD stripe through one header to the far end of its VDDV rail "
                       "| pending until sw_hdr_x8 is in the block (design review, DR-11) |"]


# openroad

def test_missing_database_fails(tmp_path, capsys):
    with pytest.raises(block_report.ReportError, match="database not found"):
        block_report.measure(tmp_path / "none.odb", work=tmp_path)
    assert block_report.main(["--odb", str(tmp_path / "none.odb"), "--out", str(tmp_path / "x.md")]) == 1
    assert "database not found" in capsys.readouterr().err
    assert not (tmp_path / "x.md").exists()


def test_text_file_as_database_fails(tmp_path):
    bad = tmp_path / "bad.odb"
    bad.write_text("not a database\n")
    with pytest.raises(block_report.ReportError, match="could not dump"):
        block_report.measure(bad, work=tmp_path)


def test_routed_block(tmp_path, capsys):
    odb = ROUTED / "6_final.odb"
    assert odb.is_file(), f"{odb} is missing: the routed SAR control block must be built before this test"
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    out = tmp_path / "sar_ctrl.md"
    code = block_report.main(["--odb", str(odb), "--logs", str(ROUTED_LOGS), "--out", str(out)])
    output = capsys.readouterr()
    assert code == 0, output.out + output.err
    text = out.read_text()

    # config.mk: CORE_AREA 30.72 30.24 103.68 105.84 and twenty 3.78 um rows
    assert "| core | 72.96 x 75.60 um |" in text and "| core area | 5515.78 um2 |" in text
    assert "| rows of 3.78 um | 20 |" in text and "| row pairs | 10 |" in text

    # pdn.tcl: VSS straps 2.2 um wide at a 25.2 um pitch from 6.0 um into the 72.96 um core, so at 6.0, 31.2
    # and 56.4 um; one VDD stripe and one VDDV rail on each of the ten row pairs
    assert "| VSS straps on TopMetal1 inside the core | 3 |" in text
    assert "| VDD stripes on Metal3 | 10 |" in text and "| VDDV rails on Metal1 | 10 |" in text

    # rtl/sar_ctrl.v: three aon_buf_x2 and twenty-one iso_and_x1, each aon_buf_x2 with two Via2 cuts
    assert "| aon_buf_x2 | 3 |" in text and "| iso_and_x1 | 21 |" in text
    assert "| Via2 cuts under the VDD tracks of our cells (orc_via2_track) | 6 cuts in 3 vias |" in text
    assert "## Second measurements" in text and "FAIL" not in output.out
