import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import offset_split  # noqa: E402

CELLS = """* The cells of bench offset
* hg_core, extracted by Magic
.subckt hg_core VDD VSS VIN PHA PHB PHL LEN VBN D VREF VG HOLD
X0 xseg_xsample_xa xseg_xsample_ha xseg_xsample_cs VSS sky130_fd_pr__nfet_01v8 ad=1.16 w=4 l=0.5
X1 VIN xseg_ga xseg_xsample_ha VIN sky130_fd_pr__pfet_01v8 ad=0.12 w=0.75 l=0.15
X2 xseg_xsample_hb xseg_gb VIN VIN sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
X3 xseg_xsample_ha xseg_gab xseg_xsample_ha VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X4 xseg_xlatch_xm xseg_outp xseg_xlatch_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
X5 xseg_outp VDD VSS sky130_fd_pr__res_high_po_0p69 l=30
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 VIN HOLD VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 xseg_xsample_cs VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22
C0 xseg_outp VSS 1f
.ends hg_core

* hg_bias
.subckt hg_bias VDD VSS IREF
XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 ad='0.29 * W'
.ends hg_bias
"""

BODY = """.subckt bench_iref IREF VBENCH
xmref IREF pg VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=4 l=1
iset pg 0 10u
.ends bench_iref
vdd vdd 0 {vdd}
xiref iref vdd bench_iref
xbias vdd 0 iref hg_bias
xcore vdd 0 vin pha phb phl vdd vbn d vref vg 0 hg_core
.control
tran 20p 7.8n
.endc
"""


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sigma_of_a_known_list():
    mean, sigma = offset_split.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-9)


def test_sigma_needs_two_samples():
    with pytest.raises(offset_split.SplitError):
        offset_split.spread([1.0])


def test_root_sum_square():
    assert offset_split.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


def test_summed_shifts():
    assert offset_split.summed_shifts(1.0, [[2.0, 0.0], [1.5, 1.0]]) == pytest.approx([2.5, 0.0])
    with pytest.raises(offset_split.SplitError):
        offset_split.summed_shifts(1.0, [[2.0, 0.0], [1.5]])


def test_summary_keeps_sigma_and_mean_apart():
    found = {group: [10.0, 14.0] for group in offset_split.GROUPS}
    found["pair"] = [2.0, 8.0]
    found["all"] = [1.0, 2.0]
    found["plain"] = [0.0, 6.0]
    rows = {label: rest for label, *rest in offset_split.summary(10.0, found)}
    assert rows["pair MPA, MPB"] == pytest.approx([math.sqrt(18), 5.0, 2])
    assert rows["all on"] == pytest.approx([math.sqrt(0.5), 1.5, 2])
    assert rows["root-sum-square of the groups"][0] == pytest.approx(math.sqrt(18 + 5 * 8))
    assert rows["groups' shifts summed by sample"] == pytest.approx([26 / math.sqrt(2), 15.0, 2])


def test_offset_read_from_a_run_log(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, "dout = 1.8\noffset_mv = -3.875000000e+00\ntransfer = 8.3e-01\n")
    assert offset_split.read_offset(log) == -3.875


@pytest.mark.parametrize("text", ["offset search out of bounds: no decision flip within 32 mV\n",
                                  "offset_mv = failed\n", "offset_mv = nan\n",
                                  "offset_mv = 1.0e+00\noffset_mv = 2.0e+00\n"])
def test_garbled_offset_raises(tmp_path, text):
    log = tmp_path / "run.log"
    write_log(log, text)
    with pytest.raises(offset_split.SplitError):
        offset_split.read_offset(log)


def test_missing_log_raises(tmp_path):
    with pytest.raises(offset_split.SplitError):
        offset_split.read_offset(tmp_path / "run.log")


def test_samples_in_order_and_none_missing(tmp_path):
    for number, value in ((2, 5.0), (1, -1.5), (10, 0.25)):
        write_log(tmp_path / "spec/split_pair" / f"tt_sample_{number}" / "run.log", f"offset_mv = {value}\n")
    with pytest.raises(offset_split.SplitError):
        offset_split.read_samples(tmp_path, "split_pair", "tt", 3)
    for number in range(3, 10):
        write_log(tmp_path / "spec/split_pair" / f"tt_sample_{number}" / "run.log", "offset_mv = 0\n")
    values = offset_split.read_samples(tmp_path, "split_pair", "tt", 10)
    assert values[:2] == [-1.5, 5.0] and values[-1] == 0.25


def test_printed_sigma():
    text = ("split_pair tt mismatch: dout=-3.9e-08..1.8(sigma 0.913), offset_mv=-1.875..4.375(sigma 3.15), transfer=0.83\n"
            "split_none tt mismatch: dout=-3.5e-08..1.8(sigma 0.897), offset_mv=3.125, transfer=0.83018\n")
    assert offset_split.printed_sigma(text, "split_pair", "tt") == "3.15"
    assert offset_split.printed_sigma(text, "split_none", "tt") == "0"
    with pytest.raises(offset_split.SplitError):
        offset_split.printed_sigma(text, "split_pair", "ss_hot")


def test_device_groups():
    groups = [offset_split.device_group(line) for line in offset_split.subcircuits(CELLS)["hg_core"][1]
              if offset_split.is_device(line)]
    assert groups == ["pair", "samplers", "samplers", "dummies", "latch", "rest", "rest", "outside", "rest"]


def test_decks_differ_only_in_their_switches():
    pair = offset_split.split_deck(CELLS, BODY, "pair").splitlines()
    latch = offset_split.split_deck(CELLS, BODY, "latch").splitlines()
    assert len(pair) == len(latch)
    differing = [(one, other) for one, other in zip(pair, latch) if one != other]
    assert all(line.startswith((".param mismatch_factor", "offset split")) for both in differing for line in both)


def test_deck_switches_the_group_alone():
    lines = offset_split.split_deck(CELLS, BODY, "pair").splitlines()
    switches = {lines[number - 1].split()[1]: line for number, line in enumerate(lines) if line.startswith(".param mismatch_factor")}
    assert switches.pop("split_hg_core_pair") == ".param mismatch_factor=1"
    assert set(switches.values()) == {".param mismatch_factor=0"}
    assert {"split_hg_core_outside", "split_hg_bias", "bench_iref"} <= set(switches)
    assert "xcore vdd 0 vin pha phb phl vdd vbn d vref vg 0 split_hg_core" in lines
    assert "xbias vdd 0 iref split_hg_bias" in lines
    assert not any(line.startswith(".subckt hg_") for line in lines)


def test_all_on_switches_every_group():
    lines = offset_split.split_deck(CELLS, BODY, "all").splitlines()
    assert {line for line in lines if line.startswith(".param mismatch_factor")} == {".param mismatch_factor=1"}


def test_device_outside_a_cell_raises():
    with pytest.raises(offset_split.SplitError):
        offset_split.split_deck(CELLS, BODY + "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n", "pair")


def test_group_without_devices_raises():
    cells = CELLS.replace("X3 xseg_xsample_ha xseg_gab xseg_xsample_ha", "X3 xseg_xsample_ha xseg_gab xseg_xsample_xa")
    with pytest.raises(offset_split.SplitError):
        offset_split.split_deck(cells, BODY, "pair")


def test_body_read_from_a_signoff_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.param MC_MM_SWITCH=1\n.include cells.spice\n" + BODY + ".param vdd=1.8\n.end\n")
    assert offset_split.bench_body(deck) == BODY
    deck.write_text("* run at tt\n" + BODY)
    with pytest.raises(offset_split.SplitError):
        offset_split.bench_body(deck)
