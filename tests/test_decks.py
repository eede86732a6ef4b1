import re
import tomllib

import pytest

from rota import netlist
from rota.bench import decks

FINGER = decks.template()["finger"]
DECKS = decks.bench_decks()


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_every_deck_opens_with_a_title_and_says_it_is_written():
    for name, text in DECKS.items():
        title, written = text.splitlines()[:2]
        assert re.match(r"^\* \S", title), name
        assert written == decks.WRITTEN, name


# A bench runs either a deck we write or a command of ours
def test_every_signoff_bench_has_its_written_deck():
    with open(netlist.REPOSITORY / "signoff" / "rota.toml", "rb") as file:
        benches = tomllib.load(file)["bench"]
    assert all(("deck" in bench) != ("command" in bench) for bench in benches)
    assert {bench["deck"].removeprefix("benches/") for bench in benches if "deck" in bench} <= set(DECKS)
    assert [bench["command"] for bench in benches if "command" in bench] == [
        "python3 -m rota.sample --rails build/gds/rota_ring_sample.gds"]


@pytest.mark.parametrize("mode, grounded, floating, sign", (
    ("ps", "iovss", "iovdd", 1),
    ("nd", "iovdd", "iovss", -1),
))
def test_esd_deck_grounds_one_rail_and_floats_the_rest(mode, grounded, floating, sign):
    text = decks.esd_deck("rota_out2_dfg", mode, "ntie", FINGER)
    body = lines(text)
    assert f"v{grounded} {grounded} 0 0" in body
    for port in (floating, "vdd", "vss", "c2p"):
        assert f"r{port} {port} 0 1g" in body
    assert f"vpad pad 0 pwl(0 0 10n {sign * 8:g} 300n {sign * 8:g})" in body
    assert "tran 0.05n 300n 0 0.5n uic" in body


# The plain ramp stays at 8.0 V, and its run sweeps both BV for ramp_to_bv
@pytest.mark.parametrize("mode", ("ps", "nd"))
def test_plain_deck_sweeps_both_breakdowns_and_keeps_its_height(mode):
    body = lines(decks.esd_deck("rota_out2_dfg", mode, "ntie", FINGER))
    for kind, sign in (("n", 1), ("p", -1)):
        assert any(line.startswith(f"xbv_{kind} bv_{kind}_d 0 0 0 ") for line in body)
        assert f"dc vbv_{kind}_d 0 {sign * 15:g} {sign * 0.01:g}" in body
        assert f"wrdata bv_{kind}.txt i(vbv_{kind}_d)" in body
    assert not any(line.startswith("alter") for line in body)
    assert body.index(f"wrdata bv_p.txt i(vbv_p_d)") < body.index("tran 0.05n 300n 0 0.5n uic")
    assert "wrdata esd.txt gate rail pad" in body


def test_fine_step_breakpoints_cover_the_ramp_and_its_tail():
    text = decks.esd_deck("rota_out2_dfg", "ps", "ntie", FINGER)
    match = re.search(r"pulse\(0 1 0 ([\d.]+)n \1n \1n ([\d.]+)n (\d+)\)", text)
    step, period, count = float(match.group(1)), float(match.group(2)), int(match.group(3))
    # rise, top and fall each put a breakpoint one step apart
    assert period == pytest.approx(3 * step) and step == decks.FINE_STEP_NS
    assert decks.FINE_UNTIL_NS <= count * period < decks.FINE_UNTIL_NS + period


def test_fine_throughout_deck_has_no_breakpoint_clock():
    text = decks.esd_deck("rota_out2_dfg", "ps", "ntie", FINGER, fine_throughout=True)
    assert "vfine" not in text and "tran 0.05n 300n 0 0.05n uic" in text


def test_tri_deck_drives_the_pad_straight_unless_told_otherwise():
    ideal = lines(decks.tri_deck("rota_out2_gc", decks.OUR_GATES, FINGER))
    assert any(line.startswith("vpad pad 0 pulse(0 {vddio} 5n 2n 2n") for line in ideal)
    weak = lines(decks.tri_deck("rota_out2_gc", decks.OUR_GATES, FINGER, source_ohms=50))
    assert "rsource source pad 50" in weak and any(line.startswith("vpad source 0 pulse") for line in weak)


def test_drive_deck_holds_c2p_low_to_sink_and_high_to_source():
    body = lines(decks.drive_deck("rota_out2_dfg"))
    assert "xdut vss vdd iovss iovdd low pad_sink rota_out2_dfg" in body
    assert "xsource vss vdd iovss iovdd vdd pad_source rota_out2_dfg" in body
    assert "vsink pad_sink 0 0.4" in body and "vsource pad_source 0 2.4" in body


def test_threshold_finger_is_the_output_finger():
    text = decks.models_deck(FINGER)
    for kind in "np":
        assert f"{FINGER[kind + 'mos']} w={FINGER['w']:g}u l={FINGER['l']:g}u" in text
    # 100 nA times 10 / 0.6
    assert "when i(vvth_n_d)=-1.66667e-06" in text and "when i(vvth_p_d)=1.66667e-06" in text


# ENDS OF THE RAMP RANGE

@pytest.mark.parametrize("mode, sign", (("ps", 1), ("nd", -1)))
@pytest.mark.parametrize("end", sorted(decks.RAMPS))
def test_corner_ramp_is_set_in_the_run_from_both_breakdowns(mode, sign, end):
    share, rise = decks.RAMPS[end]
    body = lines(decks.esd_deck("rota_out2_dfg", mode, "ptie", FINGER, ramp=(share, rise)))
    assert f"vpad pad 0 pwl(0 0 {rise:g}n 0 300n 0)" in body
    for kind in "np":
        assert any(line.startswith(f"xbv_{kind} bv_{kind}_d 0 0 0 ") for line in body)
        assert f'set bv_{kind} = "$&bv_{kind}_ngspice"' in body
    assert f"let height = {sign * share:g} * lowest" in body
    assert f"alter @vpad[pwl] = [ 0 0 {rise:g}n $&height 300n $&height ]" in body
    # the sweeps and the alter come before the transient
    assert body.index(f"alter @vpad[pwl] = [ 0 0 {rise:g}n $&height 300n $&height ]") < body.index("tran 0.05n 300n 0 0.5n uic")
    assert "wrdata esd.txt gate rail pad" in body


def test_lowest_breakdown_is_the_lesser_in_both_orders():
    body = lines(decks.esd_deck("rota_out2_dfg", "nd", "ptie", FINGER, ramp=decks.RAMPS["low"]))
    formula = next(line for line in body if line.startswith("let lowest = "))
    expression = formula.removeprefix("let lowest = ")
    for bv_n, bv_p in ((10.02, -12.11), (12.11, -9.95)):
        text = expression.replace("$bv_n", repr(bv_n)).replace("$bv_p", repr(bv_p))
        assert eval(text, {"abs": abs}) == pytest.approx(min(abs(bv_n), abs(bv_p)))


def test_dfg_runs_both_ends_and_gc_the_high_end():
    names = {name for name, *_ in decks.esd_benches()}
    assert {"pslow_out2_dfg", "ndlow_out2_dfg", "pshigh_out2_dfg", "ndhigh_out2_dfg", "pshigh_out2_gc", "ndhigh_out2_gc"} <= names
    assert not {"pslow_out2_gc", "ndlow_out2_gc"} & names


def test_every_esd_bench_reads_its_own_kind():
    with open(netlist.REPOSITORY / "signoff" / "rota.toml", "rb") as file:
        benches = {bench["name"]: bench for bench in tomllib.load(file)["bench"]}
    for name, *_ in decks.esd_benches():
        assert benches[name]["post"] == f"python3 -m rota.bench.figures {name.split('_')[0]}"


def test_rails_deck_holds_every_rail_at_its_supply_and_sums_their_currents():
    body = lines(DECKS["rails_fill.sp"])
    assert body[0] == "xdut vss vdd iovss iovdd rota_fill"
    assert body[1:5] == ["vvss vss 0 0", "vvdd vdd 0 {vdd}", "viovss iovss 0 0", "viovdd iovdd 0 {vddio}"]
    assert "let current_na = (abs(i(vvss)) + abs(i(vvdd)) + abs(i(viovss)) + abs(i(viovdd))) * 1e9" in body
    assert "rails_corner.sp" in DECKS
    assert not any(name.endswith("_fill.sp") or name.endswith("_corner.sp") for name in DECKS if not name.startswith("rails_"))
