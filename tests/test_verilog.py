import json
import re
import subprocess

import pytest

from urchin_ring import pending
from urchin_ring.cells import grid
from urchin_ring.liberty import scan
from urchin_ring.simulation import corners, netlist
from urchin_ring.vco import datasheet, enable, fit, macro, macro_check, playback, sdf_read, sweep, verilog

CORNER = corners.NOMINAL
PS = 1e-12

# EN rises this long after time zero, once OUT has left X through the longest path delay of the tables below
SETTLE_PS = 5000.0


def row(vctrl_mv, latency, second, third, half, first_edge="fall", from_liberty=False):
    return {"corner": CORNER.name, "vctrl": vctrl_mv / 1000, "vctrl_mv": vctrl_mv, "first_edge": first_edge, "latency_ps": latency,
            "second_ps": second, "first_half_ps": second - latency, "second_half_ps": third - second, "half_ps": half,
            "from_liberty": from_liberty}


# the Liberty's own setting, whose latency (700 ps) exceeds every half period (590, 560 and 550 ps)
NOMINAL = row(900, 700.0, 1290.0, 1850.0, 550.0, from_liberty=True)

# a slower and a faster setting
SLOW = row(800, 900.0, 1650.0, 2370.0, 700.0)
FAST = row(1000, 600.0, 1100.0, 1580.0, 470.0)

TABLE = [SLOW, NOMINAL, FAST]


# Icarus

# with module path delays (and an SDF where given), and as a plain functional simulation with neither
MODES = ("specify", "plain")


def bench(vctrl_mv, schedule, stop, sdf=None, corner=CORNER.name, parameters=True, tied=None):
    steps, now = [], 0.0
    for time, level in schedule:
        steps.append(f"        #({time - now:.3f}) en = 1'b{level};")
        now = time
    chosen = f'#(.CORNER("{corner}"), .VCTRL_MV({vctrl_mv})) ' if parameters else ""
    enable_net = "en" if tied is None else f"1'b{tied}"
    annotate = f'    initial $sdf_annotate("{sdf}");\n' if sdf else ""
    return (f"`timescale 1ps/1fs\n\nmodule tb;\n    reg en;\n    wire out;\n\n"
            f"    urchin_vco {chosen}u_vco (.VPWR(), .VGND(), .VCTRL(1'b0), .EN({enable_net}), .OUT(out));\n\n{annotate}"
            f'    always @(out) $display("OUT %b %0.3f", out, $realtime);\n\n'
            f"    initial begin\n        en = 1'b0;\n" + "\n".join(steps) + f"\n        #({stop - now:.3f}) $finish;\n    end\nendmodule\n")


def icarus(folder, rows, vctrl_mv, schedule, stop, sdf_row=None, corner=CORNER.name, parameters=True, mode="specify",
           tied=None):
    """Compile the rendered model with a testbench that drives EN by schedule, and give the exit status and output."""
    if mode not in MODES:
        raise ValueError(f"no Icarus mode {mode!r}")
    if sdf_row is not None and mode != "specify":
        raise ValueError("Icarus annotates an SDF only with -gspecify")
    (folder / "urchin_vco.v").write_text(verilog.render_model(rows, "test"))
    sdf = None
    if sdf_row is not None:
        sdf = folder / "urchin_vco.sdf"
        sdf.write_text(verilog.render_sdf(sdf_row, CORNER, "test"))
    (folder / "tb.v").write_text(bench(vctrl_mv, schedule, stop, sdf, corner, parameters, tied))
    timed = ["-gspecify"] if mode == "specify" else []
    built = subprocess.run(["iverilog", "-g2012", *timed, "-o", "tb.vvp", "urchin_vco.v", "tb.v"], cwd=folder,
                           capture_output=True, text=True, timeout=120)
    if built.returncode != 0:
        return built.returncode, built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def changes(returncode, text):
    """Every change of OUT as (level, ps); any other line but $finish fails."""
    assert returncode == 0, text
    found = []
    for line in text.splitlines():
        if not line.strip() or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line.strip()):
            continue
        matched = re.fullmatch(r"OUT ([01xz]) (\S+)", line.strip())
        assert matched, f"unexpected line from Icarus: {line!r}"
        found.append((matched[1], float(matched[2])))
    return found


def after(found, start, end=float("inf")):
    return [(level, time - start) for level, time in found if start < time <= end]


def level_at(found, time):
    before = [level for level, at in found if at <= time]
    return before[-1] if before else "x"


def ring(rows, vctrl_mv, folder, sdf_row=None, count=8, parameters=True, mode="specify"):
    stop = SETTLE_PS + 4000 + 1000 * count
    found = changes(*icarus(folder, rows, vctrl_mv, [(SETTLE_PS, 1)], stop, sdf_row, parameters=parameters, mode=mode))
    assert level_at(found, SETTLE_PS) == "1", found
    return after(found, SETTLE_PS)[:count]


def alternating(times, rest="1"):
    levels = "01" if rest == "1" else "10"
    return [(levels[number % 2], time) for number, time in enumerate(times)]


def near(found, wanted):
    return [level for level, _ in found] == [level for level, _ in wanted] and all(
        abs(time - hand) < 1e-3 for (_, time), (_, hand) in zip(found, wanted))


# each edge falls at the later of the table's time and EN plus that edge's path delay. Without an SDF the path
# carries the Liberty setting's delays (rise 1290 ps, fall 700 ps); with one, the setting's own. Without -gspecify
# there is no path, and every setting keeps its own table times.
#   NOMINAL: 700, 700 + 590 = 1290, 1290 + 560 = 1850, then 550 each
#   SLOW:    900, 900 + 750 = 1650, 1650 + 720 = 2370, then 700 each
#   FAST, own SDF or plain: 600, 600 + 500 = 1100, 1100 + 480 = 1580, then 470 each
#   FAST, no SDF:  max(600, 700) = 700, max(700 + 500, 1290) = 1290, 1290 + 480 = 1770, then 470 each
HAND = {
    "nominal": (NOMINAL, [700, 1290, 1850, 2400, 2950, 3500, 4050, 4600]),
    "slow": (SLOW, [900, 1650, 2370, 3070, 3770, 4470, 5170, 5870]),
    "fast": (FAST, [600, 1100, 1580, 2050, 2520, 2990, 3460, 3930]),
    "fast floored": (FAST, [700, 1290, 1770, 2240, 2710, 3180, 3650, 4120]),
}

# (hand times, mode, SDF of the setting's own)
HAND_CASES = [("nominal", "specify", False), ("nominal", "specify", True), ("nominal", "plain", False),
              ("slow", "specify", False), ("slow", "specify", True), ("slow", "plain", False),
              ("fast", "specify", True), ("fast", "plain", False), ("fast floored", "specify", False)]


def settled(name, count):
    """The hand times of one setting carried on at the settled half period to count edges."""
    setting, times = HAND[name]
    return times[:3] + [times[2] + number * setting["half_ps"] for number in range(1, count - 2)]


# the model in Icarus

@pytest.mark.parametrize("name, mode, sdf", HAND_CASES)
def test_out_edges_fall_at_the_hand_calculation(tmp_path, name, mode, sdf):
    setting, times = HAND[name]
    found = ring(TABLE, setting["vctrl_mv"], tmp_path, setting if sdf else None, mode=mode)
    print(f"{name}, {mode}, {'SDF' if sdf else 'no SDF'}: {found}")
    assert near(found, alternating(times)), (found, times)


@pytest.mark.parametrize("name, mode, sdf", HAND_CASES)
def test_ring_keeps_running_at_the_settled_half_period(tmp_path, name, mode, sdf):
    setting, _ = HAND[name]
    found = ring(TABLE, setting["vctrl_mv"], tmp_path, setting if sdf else None, count=24, mode=mode)
    assert near(found, alternating(settled(name, 24))), found


@pytest.mark.parametrize("mode, leaves_x", [("specify", 1290.0), ("plain", 0.0)])
def test_out_rests_high_once_it_leaves_x(tmp_path, mode, leaves_x):
    # with specify OUT leaves X through the rise path delay (1290 ps) from time zero; without, at once
    found = changes(*icarus(tmp_path, TABLE, 900, [], 3000.0, mode=mode))
    assert found == [("1", leaves_x)]


@pytest.mark.parametrize("mode", MODES)
def test_latency_longer_than_half_a_period_plays_back_through_the_project_testbench(tmp_path, mode):
    model, sdf = tmp_path / "urchin_vco.v", tmp_path / "urchin_vco.sdf"
    model.write_text(verilog.render_model(TABLE, "test"))
    sdf.write_text(verilog.render_sdf(NOMINAL, CORNER, "test"))
    played = playback.parse(*playback.play(model, sdf, CORNER.name, 900, SETTLE_PS, 6000.0, tmp_path, mode))
    halves = [590, 560] + [550] * (playback.EDGES - 3)
    assert played["first_edge"] == "fall"
    assert played["latency"] == pytest.approx(700 * PS, abs=1e-3 * PS)
    for number, half in enumerate(halves, 1):
        assert played[f"half_{number}"] == pytest.approx(half * PS, abs=1e-3 * PS), number


def test_sdf_of_another_setting_moves_the_edges(tmp_path):
    assert not near(ring(TABLE, 1000, tmp_path, FAST), ring(TABLE, 1000, tmp_path))


@pytest.mark.parametrize("mode", MODES)
def test_settings_of_one_table_take_their_own_entries_without_an_sdf(tmp_path, mode):
    slow, nominal = ring(TABLE, 800, tmp_path, mode=mode), ring(TABLE, 900, tmp_path, mode=mode)
    assert near(slow, alternating(HAND["slow"][1])) and near(nominal, alternating(HAND["nominal"][1]))


@pytest.mark.parametrize("mode", MODES)
def test_default_parameters_are_the_liberty_setting(tmp_path, mode):
    assert near(ring(TABLE, 0, tmp_path, parameters=False, mode=mode), alternating(HAND["nominal"][1]))


@pytest.mark.parametrize("mode", MODES)
def test_first_rise_rests_low(tmp_path, mode):
    # the rise path delay is now the latency (700 ps) and the fall one the second edge (1290 ps), so neither floors
    rising = row(900, 700.0, 1290.0, 1850.0, 550.0, first_edge="rise", from_liberty=True)
    sdf_row = rising if mode == "specify" else None
    found = changes(*icarus(tmp_path, [rising], 900, [(SETTLE_PS, 1)], SETTLE_PS + 6000, sdf_row, mode=mode))
    assert level_at(found, SETTLE_PS) == "0"
    assert near(after(found, SETTLE_PS)[:8], alternating(HAND["nominal"][1], rest="0")), found


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("vctrl_mv, corner", [(950, CORNER.name), (900, "tt_085C_2v00"), (900, "nokit")])
def test_setting_without_an_entry_stops_elaboration(tmp_path, vctrl_mv, corner, mode):
    returncode, text = icarus(tmp_path, TABLE, vctrl_mv, [(SETTLE_PS, 1)], SETTLE_PS + 5000, corner=corner, mode=mode)
    assert returncode != 0 and "no table entry for this CORNER and VCTRL_MV" in text and "no_entry" in text, text


def test_plain_mode_takes_no_sdf(tmp_path):
    with pytest.raises(ValueError, match="only with -gspecify"):
        icarus(tmp_path, TABLE, 900, [(SETTLE_PS, 1)], SETTLE_PS + 5000, NOMINAL, mode="plain")


# EN

@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("level", ["0", "x"])
@pytest.mark.parametrize("low_at, before", [(1000.0, [700]), (2000.0, [700, 1290, 1850])],
                         ids=["out away from rest", "out at rest, edge pending"])
def test_en_low_holds_out_at_rest(tmp_path, low_at, before, level, mode):
    # at 1000 ps OUT is low after its first edge; at 2000 ps it is low after its third, with the fourth due at 2400 ps.
    # OUT returns high the rise path delay after EN falls, 1000 + 1290 = 2290 or 2000 + 1290 = 3290, or at once
    # without specify. EN going from 1 to X is a negedge too.
    back = low_at + (1290 if mode == "specify" else 0)
    stop = SETTLE_PS + low_at + 10000
    found = changes(*icarus(tmp_path, TABLE, 900, [(SETTLE_PS, 1), (SETTLE_PS + low_at, level)], stop, mode=mode))
    assert near(after(found, SETTLE_PS), alternating(before + [back])), found


@pytest.mark.parametrize("mode", MODES)
def test_en_low_at_rest_shows_no_edge(tmp_path, mode):
    # OUT is back high after its second edge at 1290 ps, and its third is due at 1850 ps
    low_at = SETTLE_PS + 1500
    found = changes(*icarus(tmp_path, TABLE, 900, [(SETTLE_PS, 1), (low_at, 0)], low_at + 10000, mode=mode))
    assert near(after(found, SETTLE_PS), alternating([700, 1290])), found


@pytest.mark.parametrize("mode", MODES)
def test_en_rising_again_restarts_with_the_same_timing(tmp_path, mode):
    low_at, again = SETTLE_PS + 2000, SETTLE_PS + 6000
    found = changes(*icarus(tmp_path, TABLE, 900, [(SETTLE_PS, 1), (low_at, 0), (again, 1)], again + 6000, mode=mode))
    assert level_at(found, again) == "1"
    assert near(after(found, again)[:8], alternating(HAND["nominal"][1])), found


@pytest.mark.parametrize("mode", MODES)
def test_en_pulse_before_the_first_edge_leaves_no_edge(tmp_path, mode):
    found = changes(*icarus(tmp_path, TABLE, 900, [(SETTLE_PS, 1), (SETTLE_PS + 300, 0)], SETTLE_PS + 10000, mode=mode))
    assert after(found, SETTLE_PS) == []


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("name", ["nominal", "slow"])
def test_en_toggled_before_the_first_edge_restarts_from_the_last_rise(tmp_path, name, mode):
    # without an SDF the slow setting's latency (900 ps) outlasts its path delay (700 ps), so an early toggle shows
    # with specify too
    setting, times = HAND[name]
    again = SETTLE_PS + 400
    schedule = [(SETTLE_PS, 1), (SETTLE_PS + 300, 0), (again, 1)]
    found = changes(*icarus(tmp_path, TABLE, setting["vctrl_mv"], schedule, again + 7000, mode=mode))
    assert after(found, SETTLE_PS, again) == []
    assert near(after(found, again)[:8], alternating(times)), found


# EN low for 100 ps after the first edge, from 900 to 1000 ps. With specify OUT returns high the rise path delay
# after EN falls, 900 + 1290 - 1000 = 1190 ps after EN rises again, and the latency counts from there:
# 1190 + 700 = 1890, 1890 + 590 = 2480, 2480 + 560 = 3040, then 550 each. Without specify OUT is back high as EN
# falls, and the ring restarts at the hand times.
SHORT_LOW = {"specify": [1190, 1890, 2480, 3040, 3590, 4140, 4690, 5240], "plain": HAND["nominal"][1]}


@pytest.mark.parametrize("mode", MODES)
def test_short_en_low_while_out_is_away_from_rest_keeps_the_ring_running(tmp_path, mode):
    again = SETTLE_PS + 1000
    schedule = [(SETTLE_PS, 1), (SETTLE_PS + 900, 0), (again, 1)]
    found = changes(*icarus(tmp_path, TABLE, 900, schedule, again + 7000, mode=mode))
    returned = [] if mode == "specify" else [900]
    assert near(after(found, SETTLE_PS, again), alternating([700] + returned)), found
    assert near(after(found, again)[:8], alternating(SHORT_LOW[mode], rest="0" if mode == "specify" else "1")), found


def test_en_rising_before_out_leaves_x_starts_the_ring(tmp_path):
    # OUT leaves X only after the rise path delay (1290 ps) from time zero
    found = changes(*icarus(tmp_path, TABLE, 900, [(1200.0, 1)], 10000.0))
    leaving_x, *edges = after(found, 1200.0)
    assert leaving_x == ("1", 90.0), found
    assert near(edges[:3], alternating([700, 1290, 1850])), found


def test_en_rising_at_1200_ps_without_specify_starts_the_ring_at_the_table_times(tmp_path):
    found = changes(*icarus(tmp_path, TABLE, 900, [(1200.0, 1)], 10000.0, mode="plain"))
    assert found[0] == ("1", 0.0)
    assert near(after(found, 1200.0)[:8], alternating(HAND["nominal"][1])), found


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("level", ["x", "z"])
def test_en_at_x_or_z_shows_no_edge(tmp_path, level, mode):
    found = changes(*icarus(tmp_path, TABLE, 900, [(SETTLE_PS, level)], SETTLE_PS + 6000, mode=mode))
    assert after(found, SETTLE_PS) == [] and level_at(found, SETTLE_PS) == "1"


@pytest.mark.parametrize("mode", MODES)
def test_en_through_x_starts_the_ring_once_from_its_rise_to_1(tmp_path, mode):
    # 0 to X and X to 1 are both positive edges
    again = SETTLE_PS + 300
    found = changes(*icarus(tmp_path, TABLE, 900, [(SETTLE_PS, "x"), (again, 1)], again + 7000, mode=mode))
    assert after(found, SETTLE_PS, again) == []
    assert near(after(found, again)[:8], alternating(HAND["nominal"][1])), found


# FAST without an SDF, EN low from 650 to 660 ps. With specify the fall of 600 ps is still held back to 700 ps when EN
# falls, so OUT shows no edge; from the rise at 660 ps: max(660 + 600, 660 + 700) = 1360, max(1360 + 500, 660 + 1290)
# = 1950, 1950 + 480 = 2430, then 470 each. Without specify OUT falls at 600 and is back at rest at 650; then
# 660 + 600 = 1260, 1260 + 500 = 1760, 1760 + 480 = 2240, then 470 each.
SWALLOWED = {"specify": ([], [1360, 1950, 2430, 2900, 3370, 3840]),
             "plain": ([600, 650], [1260, 1760, 2240, 2710, 3180, 3650])}


@pytest.mark.parametrize("mode", [pytest.param("specify", marks=pytest.mark.xfail(
    strict=True, reason="the EN fall at 650 ps leaves a rest event in Icarus's path delay, which raises OUT at "
                        "650 + 1290 = 1940 ps, 10 ps before its time")), "plain"])
def test_en_low_pulse_over_a_held_back_edge_restarts_from_the_last_rise(tmp_path, mode):
    again = SETTLE_PS + 660
    schedule = [(SETTLE_PS, 1), (SETTLE_PS + 650, 0), (again, 1)]
    found = changes(*icarus(tmp_path, TABLE, 1000, schedule, again + 6000, mode=mode))
    before, times = SWALLOWED[mode]
    assert near(after(found, SETTLE_PS, again), alternating(before)), found
    assert near(after(found, SETTLE_PS)[len(before):len(before) + 6], alternating(times)), found


@pytest.mark.xfail(strict=True, reason="EN held high from time zero never shows the model a positive edge, so the ring "
                                       "never starts")
@pytest.mark.parametrize("mode", MODES)
def test_en_tied_high_starts_the_ring_from_time_zero(tmp_path, mode):
    found = changes(*icarus(tmp_path, TABLE, 900, [], 6000.0, mode=mode, tied=1))
    assert near(after(found, 0.0)[:8], alternating(HAND["nominal"][1])), found


# rendering

def test_model_holds_every_entry_and_the_liberty_path_delays():
    text = verilog.render_model(TABLE, "urchin verilog --corner tt_027C_1v80")
    assert 'parameter CORNER = "tt_027C_1v80"' in text and "parameter integer VCTRL_MV = 900" in text
    for setting in TABLE:
        assert f'(CORNER == "tt_027C_1v80" && VCTRL_MV == {setting["vctrl_mv"]})' in text
    assert "latency = 900.000;" in text and "first_half = 750.000;" in text and "second_half = 720.000;" in text
    assert "half = 700.000;" in text
    assert "(EN => OUT) = (1290.000, 700.000);" in text
    assert "level = 1'b1;" in text and "level <= 1'b1;" in text


def test_model_without_a_liberty_row_takes_the_first():
    text = verilog.render_model([FAST, SLOW], "test")
    assert "parameter integer VCTRL_MV = 1000" in text and "(EN => OUT) = (1100.000, 600.000);" in text


def test_model_needs_rows_of_one_first_edge():
    with pytest.raises(verilog.VerilogError, match="no setting"):
        verilog.render_model([], "test")
    with pytest.raises(verilog.VerilogError, match="first OUT edge differs"):
        verilog.render_model([NOMINAL, row(800, 900.0, 1650.0, 2370.0, 700.0, first_edge="rise")], "test")


def test_sdf_holds_the_setting_path_delays():
    text = verilog.render_sdf(SLOW, CORNER, "urchin verilog --corner tt_027C_1v80")
    assert sdf_read.sdf_delays(text) == {"rise": 1650.0, "fall": 900.0}
    assert "(VOLTAGE 1.8:1.8:1.8)" in text and "(TEMPERATURE 27:27:27)" in text and "(INSTANCE u_vco)" in text


@pytest.mark.parametrize("first_edge, rise, fall", [("fall", 1290.0, 700.0), ("rise", 700.0, 1290.0)])
def test_path_delays_by_edge(first_edge, rise, fall):
    assert verilog.path_delays(row(900, 700.0, 1290.0, 1850.0, 550.0, first_edge)) == (rise, fall)


# the table read back

def test_table_reads_back_every_row():
    found = verilog.table(verilog.render_model(TABLE, "test"))
    names = ("latency", "first_half", "second_half", "half")
    assert found == {(CORNER.name, setting["vctrl_mv"]): {name: setting[f"{name}_ps"] for name in names} for setting in TABLE}
    assert found[CORNER.name, 800] == {"latency": 900.0, "first_half": 750.0, "second_half": 720.0, "half": 700.0}


def test_committed_model_holds_every_setting_of_the_nominal_corner():
    found = verilog.table(verilog.model_path().read_text())
    assert sorted(found) == [(CORNER.name, millivolts) for millivolts in range(400, 1700, 100)]


def fast_entry_replaced(old, new):
    text = verilog.render_model(TABLE, "test")
    start = text.index("VCTRL_MV == 1000)")
    assert old in text[start:]
    return text[:start] + text[start:].replace(old, new, 1)


@pytest.mark.parametrize("old, new", [("latency = 600.000;", "latency = 6oo.000;"), ("half = 470.000;", "half = ;")],
                         ids=["letters", "empty"])
def test_table_with_a_garbled_value_fails(old, new):
    with pytest.raises(verilog.VerilogError, match=f"entry of {CORNER.name} at 1000 mV holds"):
        verilog.table(fast_entry_replaced(old, new))


@pytest.mark.parametrize("value", ["0.000", "-470.000", "inf", "nan"])
def test_table_with_a_value_not_finite_and_positive_fails(value):
    with pytest.raises(verilog.VerilogError, match=f"entry of {CORNER.name} at 1000 mV holds"):
        verilog.table(fast_entry_replaced("half = 470.000;", f"half = {value};"))


def test_table_with_a_line_missing_from_one_entry_fails():
    with pytest.raises(verilog.VerilogError, match="holds 3 table entries, of which 2 read"):
        verilog.table(fast_entry_replaced("second_half = 480.000;\n", ""))


def test_table_with_an_entry_twice_fails():
    with pytest.raises(verilog.VerilogError, match=f"holds {CORNER.name} at 900 mV twice"):
        verilog.table(fast_entry_replaced("VCTRL_MV == 1000)", "VCTRL_MV == 900)"))


@pytest.mark.parametrize("text", ["", "module urchin_vco;\nendmodule\n"], ids=["empty", "no generate"])
def test_table_of_a_text_without_an_entry_fails(text):
    with pytest.raises(verilog.VerilogError, match="holds 0 table entries"):
        verilog.table(text)


# names

@pytest.mark.parametrize("vctrl, name, millivolts", [(0.4, "0v40", 400), (0.9, "0v90", 900), (1.1, "1v10", 1100),
                                                     (1.6, "1v60", 1600), (1.05, "1v05", 1050), (0.7000000001, "0v70", 700)])
def test_setting_names(vctrl, name, millivolts):
    assert verilog.vctrl_name(vctrl) == name and verilog.millivolts(vctrl) == millivolts


def test_sdf_and_model_paths(tmp_path):
    assert verilog.sdf_path("tt_027C_1v80", 0.9, tmp_path) == tmp_path / "urchin_vco__tt_027C_1v80__0v90.sdf"
    assert verilog.sdf_path("tt_027C_1v80", 1.6).name == "urchin_vco__tt_027C_1v80__1v60.sdf"
    assert verilog.sdf_path("tt_027C_1v80", 1.6).parent.name == "models"
    assert verilog.model_path(tmp_path) == tmp_path / "urchin_vco.v"


def test_unlisted_settings():
    text = ("# left out\nurchin:verilog:0v40/tt_027C_1v80 no run yet\n"
            "urchin:verilog:0v50/tt_085C_2v00 another corner\n")
    assert verilog.unlisted("tt_027C_1v80", [0.4, 0.5, 1.6], text) == [0.5, 1.6]
    assert verilog.unlisted("tt_027C_1v80", [], text) == []


def test_garbled_pending_list_fails():
    with pytest.raises(pending.PendingError, match="line 1"):
        verilog.unlisted("tt_027C_1v80", [0.4], "urchin:verilog:0v40/tt_027C_1v80\n")


# table rows

FIGURES = {"first_edge": "fall", "delay_first": 610 * PS, "delay_second": 1190 * PS, "delay_third": 1750 * PS}
PERIOD = 1110 * PS


def test_entry_away_from_the_liberty_takes_the_run():
    found = verilog.entry(CORNER, 1.1, FIGURES, PERIOD)
    assert found == {"corner": "tt_027C_1v80", "vctrl": 1.1, "vctrl_mv": 1100, "first_edge": "fall",
                     "latency_ps": pytest.approx(610), "second_ps": pytest.approx(1190), "first_half_ps": pytest.approx(580),
                     "second_half_ps": pytest.approx(560), "half_ps": pytest.approx(555), "from_liberty": False}


@pytest.mark.parametrize("first_edge, latency, second", [("fall", 636, 1198), ("rise", 1198, 636)])
def test_entry_at_the_liberty_setting_takes_both_delays_from_the_liberty(first_edge, latency, second):
    liberty = {"fall": {"delay_s": 636 * PS}, "rise": {"delay_s": 1198 * PS}}
    found = verilog.entry(CORNER, 0.9, FIGURES | {"first_edge": first_edge}, PERIOD, liberty)
    assert found["latency_ps"] == pytest.approx(latency) and found["second_ps"] == pytest.approx(second)
    assert found["first_half_ps"] == pytest.approx(second - latency)
    assert found["second_half_ps"] == pytest.approx(560) and found["half_ps"] == pytest.approx(555)
    assert found["from_liberty"] and found["first_edge"] == first_edge


# the committed macro Liberty

def liberty_table(text, edge):
    """index_1, index_2 and values of one cell_ table, read by plain text search."""
    matched = re.search(rf'cell_{edge} \("\w+"\) \{{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);',
                        text, re.S)
    assert matched, f"no cell_{edge} table"
    numbers = lambda quoted: [float(value) for value in quoted.split(",")]
    rows = [numbers(quoted) for quoted in re.findall(r'"([^"]+)"', matched[3])]
    return numbers(matched[1]), numbers(matched[2]), rows


def hand_bilinear(slews, loads, rows, slew, load, i, j):
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j] + (1 - u) * v * rows[i][j + 1]
            + u * v * rows[i + 1][j + 1])


@pytest.fixture(scope="module")
def header():
    return macro.macro_header(CORNER)


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("where, i, j", [("stated", 1, 3), ("last", 5, 4)])
def test_liberty_delay_is_the_bilinear_of_the_bracketing_entries(header, where, i, j, edge):
    # the stated point is 0.03 ns and 0.02 pF; the other lies in the last interval of both axes
    slew, load = enable.stated_point(header) if where == "stated" else (1.0, 0.1)
    if where == "stated":
        assert (slew, load) == (pytest.approx(0.03), pytest.approx(0.02))
    slews, loads, rows = liberty_table(macro.path(CORNER.name).read_text(), edge)
    assert slews[i] < slew < slews[i + 1] and loads[j] < load < loads[j + 1]
    entries = [[rows[i][j], rows[i][j + 1]], [rows[i + 1][j], rows[i + 1][j + 1]]]
    print(f"cell_{edge} at ({slew:g} ns, {load:g} pF): index_1 {slews[i]:g} and {slews[i + 1]:g}, "
          f"index_2 {loads[j]:g} and {loads[j + 1]:g}, entries {entries} ns")
    assert len({value for pair in entries for value in pair}) == 4

    found = verilog.liberty_delays(CORNER, slew, load)[edge]
    assert found["slews"] == slews[i:i + 2] and found["loads"] == loads[j:j + 2]
    assert found["entries"] == [[pytest.approx(value * 1e-9, rel=1e-12) for value in pair] for pair in entries]
    assert found["delay_s"] == pytest.approx(hand_bilinear(slews, loads, rows, slew, load, i, j) * 1e-9, rel=1e-12)


def test_stated_point_brackets_name_the_grid_values(header):
    found = verilog.liberty_delays(CORNER, *enable.stated_point(header))
    for edge in ("fall", "rise"):
        assert found[edge]["slews"] == [0.0230506, 0.0531329], f"{edge}: index_1 {found[edge]['slews']}"
        assert found[edge]["loads"] == [0.0167788, 0.0541202], f"{edge}: index_2 {found[edge]['loads']}"


def test_liberty_delays_off_the_table_or_missing_fail(tmp_path):
    with pytest.raises(grid.GridError, match="EN transition"):
        verilog.liberty_delays(CORNER, 2.0, 0.02)
    with pytest.raises(grid.GridError, match="OUT load"):
        verilog.liberty_delays(CORNER, 0.03, 0.2)
    with pytest.raises(macro_check.CheckError):
        verilog.liberty_delays(CORNER, 0.03, 0.02, tmp_path / "urchin_vco__tt_027C_1v80.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(macro.path(CORNER.name).read_text().replace("cell_rise", "cell_rize"))
    with pytest.raises((macro_check.CheckError, scan.LibertyError)):
        verilog.liberty_delays(CORNER, 0.03, 0.02, garbled)


# settled periods from the committed model

def model_file(folder, knots, corner=CORNER.name):
    logs = [20.0 + 0.1 * number for number in range(len(knots))]
    data = {"note": fit.NOTE, "run": {"command": "test"}, "corner": corner, "vdd": 1.8, "temp": 27.0, "load_f": 2e-14,
            "form": fit.FORM, "vctrl_v": list(knots), "frequency_hz": {"log": logs, "log_slope": [0.5] * len(knots)},
            "supply_current_a": {"log": [-9.0] * len(knots), "log_slope": [0.0] * len(knots)}}
    path = folder / f"vco_fit__{corner}.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_periods_are_the_model_at_its_knots(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "model_path", lambda corner: model_file(tmp_path, fit.GRID))
    periods = verilog.committed_periods(CORNER)
    assert list(periods) == list(verilog.SETTINGS)
    assert periods[0.4] == pytest.approx(1 / 4.85165195e8, rel=1e-8)
    assert periods[1.6] == pytest.approx(1 / 1.61080518e9, rel=1e-8)


@pytest.mark.parametrize("knots", [[knot for knot in fit.GRID if knot != 1.2],
                                   sorted([knot for knot in fit.GRID if knot != 1.2] + [1.225])],
                         ids=["dropped", "probe in place"])
def test_model_without_a_knot_at_a_setting_fails(tmp_path, monkeypatch, knots):
    monkeypatch.setattr(datasheet, "model_path", lambda corner: model_file(tmp_path, knots))
    with pytest.raises(verilog.VerilogError, match=r"no knot at 1\.2 V$"):
        verilog.committed_periods(CORNER)


def test_model_of_another_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "model_path", lambda corner: model_file(tmp_path, fit.GRID, "tt_085C_2v00"))
    with pytest.raises(fit.FitError, match="tt_085C_2v00"):
        verilog.committed_periods(CORNER)


# first-edge runs

@pytest.mark.parametrize("options, edges, window_periods", [({}, 3, 3), ({"edges": 8, "window_periods": 5}, 8, 5)],
                         ids=["default", "eight edges"])
def test_first_edges_run_every_setting_at_the_stated_point(header, monkeypatch, options, edges, window_periods):
    periods = {vctrl: (1 + number) * 1e-9 for number, vctrl in enumerate(verilog.SETTINGS)}
    runs = []

    def run_points(engine, run, points, label):
        runs.append((run, points, label))
        if run.vctrl == 1.2:
            run.failures.append("no run at 1.2 V")
            return {}
        return {points[0]: {"delay_first": run.vctrl}}

    monkeypatch.setattr(enable, "run_points", run_points)
    found, failures = verilog.first_edges(None, CORNER, header, "netlist", periods, 0.5, **options)
    assert failures == ["no run at 1.2 V"] and sorted(found) == [vctrl for vctrl in verilog.SETTINGS if vctrl != 1.2]
    assert found[0.9] == {"delay_first": 0.9, "step_s": pytest.approx(sweep.band(6e-9)[1] / 2), "window_doublings": 0}
    for run, points, label in runs:
        period = periods[run.vctrl]
        assert points == [enable.stated_point(header)] and label == f"first/{run.vctrl:g}"
        assert run.window == pytest.approx(2.5e-9 + window_periods * period) and not run.transitions
        assert run.edges == edges
        assert run.step == pytest.approx(sweep.band(period)[1] / 2) and run.netlist_text == "netlist"


@pytest.mark.parametrize("edges, option", [(8, [("edges", 8)]), (3, [])])
def test_enable_job_names_the_edges_only_when_not_three(header, edges, option):
    job = enable.enable_job("first/0.9", CORNER, header, [enable.stated_point(header)], netlist.flat(), vctrl=0.9, step=1e-12,
                            window=5e-9, transitions=False, edges=edges)
    assert [item for item in job.options if item[0] == "edges"] == option
    assert ("transitions", False) in job.options


def test_committed_specify_and_sdf_at_0v9_are_the_liberty_entries(header):
    delays = verilog.liberty_delays(CORNER, *enable.stated_point(header))
    model = verilog.model_path().read_text()
    specify = re.search(r"\(EN => OUT\) = \(([\d.]+), ([\d.]+)\);", model)
    sdf = re.search(r"\(IOPATH EN OUT \(([\d.]+)\) \(([\d.]+)\)\)", verilog.sdf_path(CORNER.name, 0.9).read_text())
    wanted = (delays["rise"]["delay_s"] * 1e12, delays["fall"]["delay_s"] * 1e12)
    for found in (specify, sdf):
        assert found and tuple(float(value) for value in found.groups()) == pytest.approx(wanted, abs=5e-4), (
            f"cell_rise and cell_fall at index_1 {delays['fall']['slews']} and index_2 {delays['fall']['loads']}")
