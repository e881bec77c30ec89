import math
import subprocess

import numpy as np
import pytest

from kokako import bench, post
from kokako.measure import MeasureError

F0 = 20.16e9
CASES = "tests/cases"


def record(stop=4e-9, step=0.25e-12):
    return np.arange(0, stop, step)


def chain_waves(a1=0.010, a3=0.45, vce=None):
    t = record()
    w = 2 * np.pi * F0
    clock = 2e-9
    waves = {
        "time": t,
        "vb": 0.15 * np.sin(w * t),
        "lo": a1 * np.sin(w * t + 0.3) + a3 * np.sin(3 * w * t),
        "isupply": np.where(t % clock < clock / 4, 50e-3, 25e-3),    # 31.25 mA over a clock period
    }
    for name, (mean, swing) in (vce or {"q1": (0.9, 0.4), "q2": (0.6, 0.15)}).items():
        # a dip before enable that the figures must ignore
        waves[f"vce_{name}"] = np.where(t < 0.05e-9, 0.0, mean + swing * np.sin(w * t))
        waves[f"ic_{name}"] = np.full_like(t, 1e-3)
    return waves


# STARTUP

KICK = 0.3e-3     # the kick's share of the collector start at t_tail
EDGE = -0.1e-3    # the en edge's part, in phase with the kick


def startup_waves(kick=KICK, edge=EDGE, t_tail=1.0e-9, grow=0.4e-9, f0=F0, stop=8e-9, step=0.25e-12):
    """One polarity: collector start kick + edge growing as exp((t - t_tail) / grow), up to 0.4 V.

    The dummies give up their 5.2 mA linearly and reach 90% at t_tail.
    """
    t = record(stop=stop, step=step)
    w = 2 * np.pi * f0
    envelope = np.clip((edge + kick) * np.exp((t - t_tail) / grow), -0.4, 0.4)
    steered = np.clip(0.9 * (t - post.T_EN) / (t_tail - post.T_EN), 0, 1)
    return {
        "time": t,
        "vb": 0.4 * envelope * np.sin(w * t),
        "vc": envelope * np.cos(w * t),
        "itail": 5e-3 * steered,
        "idummies": 5.2e-3 * (1 - steered),
        # 5.4 mA in standby, 5.0 mA once the pair has the tail
        "isupply": np.where(t < post.T_EN, 5.4e-3, 5.0e-3),
        "ve": 0.33 + 0.02 * np.sin(2 * w * t),
        "vce_q1": 0.9 + 0.3 * np.sin(w * t),
        "vce_q2": 0.9 - 0.2 * np.sin(w * t),
    }


def startup_pair(kick=KICK, edge=EDGE, **options):
    return startup_waves(kick, edge, **options), startup_waves(-kick, edge, **options)


def grown(amplitude, grow=0.4e-9):
    """Envelope read half a period after the moment it equals amplitude."""
    return abs(amplitude) * np.exp(0.5 / (F0 * grow))


def assert_t90(value_ns, amplitude, t_tail=1.0e-9, grow=0.4e-9):
    """The envelope reaches 0.36 V within the envelope window that the figure closes."""
    expected = t_tail + grow * np.log(0.36 / abs(amplitude)) - post.T_EN
    assert 0 <= value_ns * 1e-9 - expected <= 1.6 / F0


def test_startup_known_answer():
    figures = post.startup_figures(*startup_pair(), t_en=post.T_EN)
    assert figures["f_osc_ghz"] == pytest.approx(F0 / 1e9, rel=1e-4)
    assert figures["tail90_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["kick_mv_at_tail90"] == pytest.approx(grown(KICK) / 1e-3, rel=0.03)
    assert figures["en_mv_at_tail90"] == pytest.approx(grown(EDGE) / 1e-3, rel=0.03)
    assert figures["kick_over_en"] == pytest.approx(3.0, rel=0.01)
    # the positive kick starts from 0.2 mV, the negative from 0.4 mV
    assert_t90(figures["t90_pos_ns"], KICK + EDGE)
    assert_t90(figures["t90_neg_ns"], KICK - EDGE)
    assert figures["t90_ns"] == figures["t90_pos_ns"]
    # the share only grows, so its least envelope is the one in the first period after en
    assert figures["kick_least_mv"] == pytest.approx(KICK * np.exp(-(0.9e-9 - 1 / F0) / 0.4e-9) / 1e-3,
                                                     rel=0.03)
    assert figures["ripple40_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["itail_ma"] == pytest.approx(5.0, rel=1e-6)
    assert figures["standby_ma"] == pytest.approx(5.4, rel=1e-6)
    assert figures["vce_min_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vce_peak_v"] == pytest.approx(1.2, abs=1e-3)


def test_startup_swapped_polarities_keep_the_share_and_the_edge():
    positive, negative = startup_pair()
    straight = post.startup_figures(positive, negative, t_en=post.T_EN)
    swapped = post.startup_figures(negative, positive, t_en=post.T_EN)
    for name in ("kick_mv_at_tail90", "en_mv_at_tail90", "t90_ns", "tail90_ns"):
        assert swapped[name] == pytest.approx(straight[name], rel=1e-6)
    assert swapped["t90_pos_ns"] == pytest.approx(straight["t90_neg_ns"], rel=1e-6)


@pytest.mark.parametrize("kick, slower", [(KICK, "pos"), (-KICK, "neg")])
def test_startup_keeps_the_slower_start(kick, slower):
    figures = post.startup_figures(*startup_pair(kick=kick), t_en=post.T_EN)
    faster = "neg" if slower == "pos" else "pos"
    assert figures[f"t90_{slower}_ns"] > figures[f"t90_{faster}_ns"] + 0.2
    assert figures["t90_ns"] == figures[f"t90_{slower}_ns"]
    assert_t90(figures["t90_ns"], 0.2e-3)


def test_startup_finds_the_share_trough_after_the_tail():
    positive, negative = startup_pair()
    t = positive["time"]
    carrier = np.cos(2 * np.pi * F0 * t)
    # the kick's share decays at 0.4 ns, then grows at 0.2 ns, with its trough near 1.31 ns
    x = t - 1.4e-9
    share = 0.2e-3 * (np.exp(-x / 0.4e-9) + np.exp(x / 0.2e-9))
    edge = EDGE * np.exp((t - 1.0e-9) / 0.4e-9)
    positive["vc"] = np.clip(edge + share, -0.4, 0.4) * carrier
    negative["vc"] = np.clip(edge - share, -0.4, 0.4) * carrier
    figures = post.startup_figures(positive, negative, t_en=post.T_EN)
    trough = share[t > post.T_EN].min()
    assert trough < 0.7 * share[np.searchsorted(t, 1.0e-9)]
    assert figures["kick_least_mv"] == pytest.approx(trough / 1e-3, rel=0.03)
    assert figures["kick_mv_at_tail90"] > figures["kick_least_mv"]


def test_startup_share_scales_with_the_kick():
    small = post.startup_figures(*startup_pair(kick=0.03e-3), t_en=post.T_EN)
    large = post.startup_figures(*startup_pair(kick=0.3e-3), t_en=post.T_EN)
    assert large["kick_mv_at_tail90"] / small["kick_mv_at_tail90"] == pytest.approx(10, rel=0.02)
    assert large["en_mv_at_tail90"] == pytest.approx(small["en_mv_at_tail90"], rel=1e-6)


def test_startup_without_a_kick_reads_no_share():
    figures = post.startup_figures(*startup_pair(kick=0.0), t_en=post.T_EN)
    assert figures["kick_mv_at_tail90"] == 0.0
    assert figures["kick_least_mv"] == 0.0
    assert figures["en_mv_at_tail90"] == pytest.approx(grown(EDGE) / 1e-3, rel=0.03)


def test_startup_without_an_edge_names_no_ratio():
    figures = post.startup_figures(*startup_pair(edge=0.0), t_en=post.T_EN)
    assert figures["en_mv_at_tail90"] == 0.0
    assert isinstance(figures["kick_over_en"], str)


def test_startup_reads_both_records_on_one_grid():
    positive = startup_waves(KICK)
    negative = startup_waves(-KICK, step=0.3e-12, stop=8e-9 + 0.1e-12)
    figures = post.startup_figures(positive, negative, t_en=post.T_EN)
    assert figures["kick_mv_at_tail90"] == pytest.approx(grown(KICK) / 1e-3, rel=0.03)
    assert figures["en_mv_at_tail90"] == pytest.approx(grown(EDGE) / 1e-3, rel=0.03)


def test_startup_takes_the_later_tail():
    positive = startup_waves(KICK, t_tail=1.0e-9)
    negative = startup_waves(-KICK, t_tail=1.2e-9)
    for pair in ((positive, negative), (negative, positive)):
        assert post.startup_figures(*pair, t_en=post.T_EN)["tail90_ns"] == pytest.approx(1.1, abs=0.01)


def test_startup_late_tail_is_late():
    early = post.startup_figures(*startup_pair(t_tail=0.4e-9), t_en=post.T_EN)
    late = post.startup_figures(*startup_pair(t_tail=2.0e-9), t_en=post.T_EN)
    assert early["tail90_ns"] == pytest.approx(0.3, abs=0.01)
    assert late["tail90_ns"] == pytest.approx(1.9, abs=0.01)


def test_tail90_known_crossing():
    t = record(stop=1e-9)
    dummies = 5e-3 * np.clip(1 - (t - 0.1e-9) / 0.2e-9, 0, 1)
    assert post.tail90_time(t, dummies, 0.1e-9) == pytest.approx(0.28e-9, abs=0.01e-12)


def test_tail90_ignores_the_inverter_spike():
    t = record(stop=1e-9)
    dummies = 5e-3 * np.clip(1 - (t - 0.15e-9) / 0.2e-9, 0, 1)
    # the inverters draw 3 mA at the edge, then the current rings 30% below its falling line
    dummies += 3e-3 * np.exp(-((t - 0.12e-9) / 5e-12) ** 2)
    dummies -= 1.5e-3 * np.exp(-((t - 0.16e-9) / 5e-12) ** 2)
    assert post.tail90_time(t, dummies, 0.1e-9) == pytest.approx(0.33e-9, abs=0.01e-12)


def test_standby_is_read_before_en_only():
    t = record(stop=1e-9)
    current = np.where(t < 0.3e-9, 2e-3, 7e-3)
    assert post.standby_current(t, current, 0.3e-9) == pytest.approx(2e-3, rel=1e-6)
    assert post.standby_current(t, current[::-1], 0.3e-9) == pytest.approx(7e-3, rel=1e-6)


def test_startup_fails_when_the_polarities_disagree_in_frequency():
    positive = startup_waves(KICK)
    negative = startup_waves(-KICK, f0=F0 * 1.015)
    with pytest.raises(MeasureError):
        post.startup_figures(positive, negative, t_en=post.T_EN)


def test_startup_leaves_out_the_share_beyond_the_linear_start(capsys):
    figures = post.startup_figures(*startup_pair(kick=30e-3, edge=10e-3), t_en=post.T_EN)
    assert "kick_mv_at_tail90" not in figures
    assert "en_mv_at_tail90" not in figures
    assert "linear" in capsys.readouterr().err
    assert figures["f_osc_ghz"] == pytest.approx(F0 / 1e9, rel=1e-4)


@pytest.mark.parametrize("broken", ["no_tail", "no_emitter", "no_collectors", "dead", "noise",
                                    "tail_off", "no_supply", "supply_reversed", "no_dummies",
                                    "dummies_stay", "en_at_start", "shorter", "later_start",
                                    "coarse"])
@pytest.mark.parametrize("which", [0, 1])
def test_startup_fails_on_bad_records(broken, which):
    pair = list(startup_pair())
    waves = pair[which]
    t_en = post.T_EN
    if broken == "no_tail":
        del waves["itail"]
    elif broken == "no_collectors":
        del waves["vc"]
    elif broken == "no_supply":
        del waves["isupply"]
    elif broken == "no_dummies":
        del waves["idummies"]
    elif broken == "supply_reversed":
        waves["isupply"] = -waves["isupply"]
    elif broken == "dummies_stay":
        waves["idummies"] = np.full_like(waves["time"], 5.2e-3)
    elif broken == "en_at_start":
        t_en = 0.5e-12
    elif broken == "no_emitter":
        del waves["ve"]
    elif broken == "dead":
        waves["vb"] = np.zeros_like(waves["time"])
    elif broken == "noise":
        waves["vb"] = 1e-14 * np.sin(2 * np.pi * 41e9 * waves["time"])
    elif broken == "shorter":
        pair[which] = post.record_until(waves, 6e-9)
    elif broken == "later_start":
        pair[which] = {name: values[1:] for name, values in waves.items()}
    elif broken == "coarse":
        pair[which] = {name: values[::40] for name, values in waves.items()}
    else:
        waves["itail"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        post.startup_figures(*pair, t_en=t_en)


def write_startup(folder, records):
    for sign, waves in records.items():
        names = list(waves)
        rows = np.column_stack([waves[name] for name in names])
        np.savetxt(folder / f"startup_{sign}.txt", rows, header=" ".join(names), comments="")


def run_startup(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.main(["post", "startup"])


def test_startup_command_prints_both_polarities(tmp_path, monkeypatch, capsys):
    positive, negative = startup_pair()
    write_startup(tmp_path, {"pos": positive, "neg": negative})
    assert run_startup(tmp_path, monkeypatch) == 0
    printed = capsys.readouterr().out
    for name in ("t90_ns", "t90_pos_ns", "t90_neg_ns", "tail90_ns", "kick_mv_at_tail90",
                 "en_mv_at_tail90", "kick_over_en"):
        assert f"\n{name} = " in "\n" + printed


@pytest.mark.parametrize("damage", ["no_second", "garbled", "no_column"])
def test_startup_command_fails_on_bad_files(damage, tmp_path, monkeypatch):
    positive, negative = startup_pair()
    records = {"pos": positive, "neg": negative}
    if damage == "no_second":
        del records["neg"]
    elif damage == "no_column":
        del negative["vc"]
    write_startup(tmp_path, records)
    if damage == "garbled":
        (tmp_path / "startup_neg.txt").write_text(open(f"{CASES}/wrdata_garbled.txt").read())
    assert run_startup(tmp_path, monkeypatch) == 1


# CHAIN

def test_chain_known_answer(capsys):
    figures = post.chain_figures(chain_waves(), vdd=1.2, t_en=0.1e-9)
    assert figures["hrr_db"] == pytest.approx(20 * math.log10(0.45 / 0.010), abs=0.05)
    assert figures["lo_amp_mv"] == pytest.approx(450, rel=0.01)
    assert figures["power_mw"] == pytest.approx(37.5, rel=1e-3)
    assert figures["f_lo_ghz"] == pytest.approx(3 * F0 / 1e9, rel=1e-4)
    assert figures["vce_peak_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["vce_min_v"] == pytest.approx(0.45, abs=1e-3)
    assert figures["vce_min_settled_v"] == pytest.approx(0.45, abs=1e-3)
    assert all(isinstance(value, float) for value in figures.values())
    errors = capsys.readouterr().err
    assert "vce_peak_v 1.3 V at q1" in errors
    assert "vce_min_v 0.45 V at q2" in errors
    assert "vce_min_settled_v 0.45 V at q2" in errors


def test_chain_settled_vce_ignores_start_up():
    waves = chain_waves()
    start = (waves["time"] > 0.5e-9) & (waves["time"] < 1e-9)
    waves["vce_q1"][start] = 0.2
    figures = post.chain_figures(waves, vdd=1.2, t_en=0.1e-9)
    assert figures["vce_min_v"] == pytest.approx(0.2)
    assert figures["vce_min_settled_v"] == pytest.approx(0.45, abs=1e-3)


def test_chain_vce_ignores_an_idle_dip(capsys):
    figures = post.chain_figures(idle_stretch(0.0), vdd=1.2, t_en=0.1e-9)
    assert figures["vce_min_v"] == pytest.approx(0.45, abs=1e-3)
    assert "least -0.05 V at q2" in capsys.readouterr().err


def test_chain_rejection_sign():
    figures = post.chain_figures(chain_waves(a1=0.45, a3=0.010), vdd=1.2, t_en=0.1e-9)
    assert figures["hrr_db"] < -30


def test_chain_power_scales_with_supply():
    low = post.chain_figures(chain_waves(), vdd=1.1, t_en=0.1e-9)
    high = post.chain_figures(chain_waves(), vdd=1.3, t_en=0.1e-9)
    assert high["power_mw"] / low["power_mw"] == pytest.approx(1.3 / 1.1, rel=1e-6)


@pytest.mark.parametrize("name", ["lo", "vb", "isupply"])
def test_chain_needs_every_column(name):
    waves = chain_waves()
    del waves[name]
    with pytest.raises(MeasureError):
        post.chain_figures(waves, vdd=1.2, t_en=0.1e-9)


def test_chain_fails_on_a_short_record():
    waves = {name: values[:2000] for name, values in chain_waves().items()}
    with pytest.raises(MeasureError):
        post.chain_figures(waves, vdd=1.2, t_en=0.1e-9)


def test_chain_fails_while_the_amplitude_still_grows():
    waves = chain_waves()
    waves["lo"] = waves["lo"] * (1 + 0.02 * waves["time"] / 1e-9)     # 2% a ns
    with pytest.raises(MeasureError, match="not settled"):
        post.chain_figures(waves, vdd=1.2, t_en=0.1e-9)


def test_chain_passes_a_slow_creep():
    waves = chain_waves()
    waves["lo"] = waves["lo"] * (1 + 0.002 * waves["time"] / 1e-9)
    assert post.chain_figures(waves, vdd=1.2, t_en=0.1e-9)["lo_amp_mv"] == pytest.approx(450 * 1.007, rel=0.003)


# SETTLING OF A SHORTER RECORD

def long_chain_waves():
    """8 ns chain record whose LO amplitude settles from 400 to 450 mV with a 1 ns time constant."""
    t = record(stop=8e-9)
    w = 2 * np.pi * F0
    waves = chain_waves()
    waves = {name: np.resize(values, t.shape) for name, values in waves.items()}
    waves["time"] = t
    waves["vb"] = 0.15 * np.sin(w * t)
    waves["lo"] = 0.010 * np.sin(w * t + 0.3) + (0.45 - 0.05 * np.exp(-t / 1e-9)) * np.sin(3 * w * t)
    waves["isupply"] = np.where(t % 2e-9 < 0.5e-9, 50e-3, 25e-3)
    for name in ("q1", "q2"):
        waves[f"vce_{name}"] = np.where(t < 0.05e-9, 0.0, (0.9 if name == "q1" else 0.6)
                                        + (0.4 if name == "q1" else 0.15) * np.sin(w * t))
        waves[f"ic_{name}"] = np.full_like(t, 1e-3)
    return waves


def test_record_until_cuts_every_column():
    cut = post.record_until(long_chain_waves(), 5e-9)
    assert cut["time"][-1] == pytest.approx(5e-9, abs=0.3e-12)
    assert all(len(values) == len(cut["time"]) for values in cut.values())


@pytest.mark.parametrize("t_stop", [0.0, 9e-9])
def test_record_until_refuses_a_time_outside(t_stop):
    with pytest.raises(MeasureError):
        post.record_until(long_chain_waves(), t_stop)


def test_chain_settling_known_answer():
    rows = {row[0]: row for row in post.chain_settling(long_chain_waves(), 1.2, 0.1e-9, 6e-9)}
    assert set(rows) == set(post.CHAIN_SETTLING)
    # 50 mV * (exp(-5.5) - exp(-7.5)) between the two windows' middles, about 0.2 mV
    name, short, long, change, tolerance, within = rows["lo_amp_mv"]
    assert long == pytest.approx(450, rel=0.002)
    assert change == pytest.approx((short - long) / long)
    assert -0.001 < change < 0
    assert within
    assert rows["power_mw"][3] == pytest.approx(0, abs=1e-4)


def test_chain_settling_refuses_a_record_cut_too_early():
    # 50 mV * (exp(-0.5) - exp(-1.5)) between the last two ns, 4%
    with pytest.raises(MeasureError, match="not settled"):
        post.chain_settling(long_chain_waves(), 1.2, 0.1e-9, 2e-9)


@pytest.mark.parametrize("short, long", [(101.0, 100.0), (100.0, 101.0)])
def test_settling_judges_both_signs(short, long):
    rows = post.settling({"a": short, "b": 1.0}, {"a": long, "b": 1.3},
                         {"a": ("relative", 0.005), "b": ("absolute", 0.2)})
    assert [row[5] for row in rows] == [False, False]
    assert rows[0][3] == pytest.approx(short / long - 1)
    assert rows[1][3] == pytest.approx(-0.3)


@pytest.mark.parametrize("short, long, tolerances", [
    ({}, {"a": 1.0}, {"a": ("absolute", 0.1)}),
    ({"a": 1.0}, {"a": 0.0}, {"a": ("relative", 0.1)}),
    ({"a": 1.0}, {"a": 1.0}, {"a": ("percent", 0.1)}),
    ({"a": float("nan")}, {"a": 1.0}, {"a": ("absolute", 0.1)}),
])
def test_settling_refuses_missing_or_garbled_figures(short, long, tolerances):
    with pytest.raises(MeasureError):
        post.settling(short, long, tolerances)


def test_settling_command_fails_on_a_missing_record(tmp_path):
    assert post.main(["post", "settling", str(tmp_path / "chain.txt"), "1.2", "9"]) == 1


@pytest.mark.parametrize("order", [("q1", "q2"), ("q2", "q1")])
def test_vce_worst_in_both_orders(order):
    table = {"q1": (0.9, 0.4), "q2": (0.6, 0.15)}
    waves = chain_waves(vce={name: table[name] for name in order})
    for settled in (None, 3e-9):
        figures = post.vce_figures(waves, t_from=0.1e-9, t_settled=settled)
        assert figures["vce_peak_v"] == pytest.approx(1.3, abs=1e-3)
        assert figures["vce_peak_device"] == "q1"
        assert figures["vce_min_v"] == pytest.approx(0.45, abs=1e-3)
        assert figures["vce_min_device"] == "q2"


def test_vce_counts_from_enable():
    figures = post.vce_figures(chain_waves(), t_from=0.0)
    assert figures["vce_min_v"] == 0.0


def idle_stretch(current, vce=-0.05):
    """q2 dips to vce while carrying current, between 0.5 and 1 ns."""
    waves = chain_waves()
    stretch = (waves["time"] > 0.5e-9) & (waves["time"] < 1e-9)
    waves["vce_q2"][stretch] = vce
    waves["ic_q2"][stretch] = current
    return waves


@pytest.mark.parametrize("current, counted", [
    (5e-6, False),      # 0.5% of the settled 1 mA
    (20e-6, True),      # 2%
    (-1e-3, False),     # reverse current
    (0.0, False),
])
def test_vce_counts_a_device_only_while_it_conducts(current, counted):
    figures = post.vce_figures(idle_stretch(current), t_from=0.1e-9, t_settled=3e-9)
    if counted:
        assert figures["vce_min_v"] == pytest.approx(-0.05)
    else:
        assert figures["vce_min_v"] == pytest.approx(0.45, abs=1e-3)
    assert figures["vce_min_device"] == "q2"


def test_chain_peak_vce_counts_a_device_that_is_off(capsys):
    # q1 carries no current while its Vce reaches 1.7 V, as a device held off at start-up would
    waves = chain_waves()
    t = waves["time"]
    spike = (t > 1e-9) & (t < 1.2e-9)
    waves["vce_q1"] = np.where(spike, 1.7, waves["vce_q1"])
    waves["ic_q1"] = np.where(spike, 0.0, waves["ic_q1"])
    figures = post.chain_figures(waves, vdd=1.2, t_en=0.1e-9)
    assert figures["vce_peak_v"] == pytest.approx(1.7, abs=1e-3)
    assert "vce_peak_v 1.7 V at q1" in capsys.readouterr().err


def test_vce_without_threshold_counts_the_idle_stretch():
    figures = post.vce_figures(idle_stretch(0.0), t_from=0.1e-9)
    assert figures["vce_min_v"] == pytest.approx(-0.05)


def test_vce_of_a_switching_pair_counts_its_conducting_half():
    # collector current flows only while Vce is below its mean, as in a current-switching pair
    waves = chain_waves(vce={"q1": (0.9, 0.4)})
    w = 2 * np.pi * F0
    waves["ic_q1"] = 2e-3 * np.maximum(0.0, -np.sin(w * waves["time"]))
    figures = post.vce_figures(waves, t_from=0.1e-9, t_settled=3e-9)
    assert figures["vce_peak_v"] == pytest.approx(0.9, abs=2e-3)
    assert figures["vce_min_v"] == pytest.approx(0.5, abs=1e-3)


def test_vce_leaves_out_a_device_that_ends_off():
    # a start-up copy: 1 mA and 0.2 V until 1 ns, then 50 nA of leakage at -0.05 V
    waves = chain_waves()
    late = waves["time"] > 1e-9
    waves["vce_q3"] = np.where(late, -0.05, 0.2)
    waves["ic_q3"] = np.where(late, 50e-9, 1e-3)
    figures = post.vce_figures(waves, t_from=0.1e-9, t_settled=3e-9)
    assert figures["vce_min_v"] == pytest.approx(0.2)
    assert figures["vce_min_device"] == "q3"
    settled = post.vce_figures(waves, t_from=3e-9, t_settled=3e-9)
    assert settled["vce_idle"] == ["q3"]
    assert settled["vce_min_device"] == "q2"


def test_vce_fails_without_currents():
    waves = chain_waves()
    del waves["ic_q2"]
    with pytest.raises(MeasureError):
        post.vce_figures(waves, t_from=0.1e-9, t_settled=3e-9)


def test_vce_fails_when_nothing_conducts():
    waves = chain_waves()
    for name in ("ic_q1", "ic_q2"):
        waves[name] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        post.vce_figures(waves, t_from=0.1e-9, t_settled=3e-9)


def test_vce_fails_with_settling_outside_the_record():
    with pytest.raises(MeasureError):
        post.vce_figures(chain_waves(), t_from=0.1e-9, t_settled=5e-9)


def test_vce_needs_columns():
    waves = chain_waves()
    for name in [name for name in waves if name.startswith("vce_")]:
        del waves[name]
    with pytest.raises(MeasureError):
        post.vce_figures(waves, t_from=0.1e-9)


# SYSTEM

CLOCK = 2e-9
TRIALS = (11.05e-9, 17.05e-9, 23.05e-9)     # bit 2, 1, 0 reach the driver
DECISIONS = (15.025e-9, 21.025e-9, 27.025e-9)


def system_waves(amplitude=0.42, done_at=29.05e-9, code=5, stop=32e-9, dips=(0.04, 0.01, 0.02)):
    t = record(stop=stop, step=0.4e-12)
    w = 2 * np.pi * F0
    phase = (t - 1.025e-9) % CLOCK
    waves = {
        "time": t,
        "lo": amplitude * np.sin(3 * w * t) + 0.01 * np.sin(w * t),
        "tap": 0.2 * np.sin(w * t),
        "done": np.where(t > done_at, 1.2, 0.0),
        "clk": np.where(phase < CLOCK / 2, 1.2, 0.0),
        "ndrv": np.full_like(t, 0.5),
    }
    for bit, trial, dip in zip((2, 1, 0), TRIALS, dips):
        kept = (code >> bit) & 1
        waves[f"g{bit}"] = np.where((t > trial) & ((t < trial + 3 * CLOCK) | bool(kept)), 1.2, 0.0)
        after = t > trial
        waves["ndrv"][after] -= dip * np.exp(-(t[after] - trial) / 1e-9)
    return waves


def test_system_known_answer():
    figures = post.system_figures(system_waves(), 1.2, t_done_expected=33e-9, decision_clock=2)
    assert figures["lo_ratio"] == pytest.approx(3.0, abs=1e-3)
    assert figures["lo_amp_mv"] == pytest.approx(420, rel=0.01)
    assert figures["gain_code"] == 5
    assert figures["t_done_ns"] == pytest.approx(29.05, abs=0.01)


def test_decision_times_known_answer():
    times = post.decision_times(system_waves(), 1.2, decision_clock=2)
    assert [trial for trial, _ in times] == pytest.approx(TRIALS, abs=2e-12)
    assert [decision for _, decision in times] == pytest.approx(DECISIONS, abs=2e-12)


@pytest.mark.parametrize("dips, worst", [
    ((0.04, 0.01, 0.02), 0.04),
    ((0.01, 0.02, 0.04), 0.04),
    ((0.01, 0.04, 0.02), 0.04),
])
def test_ndrv_error_picks_the_worst_decision(dips, worst):
    waves = system_waves(dips=dips)
    error = post.ndrv_error(waves, post.decision_times(waves, 1.2, decision_clock=2))
    # each dip has decayed for 3.975 ns at its decision
    assert error == pytest.approx(worst * np.exp(-3.975), rel=0.02)


def test_system_fails_without_a_clock():
    waves = system_waves()
    del waves["clk"]
    with pytest.raises(MeasureError):
        post.system_figures(waves, 1.2, t_done_expected=33e-9, decision_clock=2)


def test_system_fails_when_calibration_never_ends():
    with pytest.raises(MeasureError):
        post.system_figures(system_waves(done_at=40e-9), 1.2, t_done_expected=33e-9, decision_clock=2)


def test_system_fails_when_late():
    with pytest.raises(MeasureError):
        post.system_figures(system_waves(done_at=33.5e-9, stop=36e-9), 1.2, t_done_expected=33e-9, decision_clock=2)


def test_system_fails_with_too_little_record_after_done():
    with pytest.raises(MeasureError):
        post.system_figures(system_waves(stop=30.5e-9), 1.2, t_done_expected=33e-9, decision_clock=2)


def test_decision_clock_moves_the_decision():
    later = post.decision_times(system_waves(), 1.2, decision_clock=3)
    assert [decision for _, decision in later] == pytest.approx([d + CLOCK for d in DECISIONS], abs=2e-12)
    with pytest.raises(MeasureError):
        post.decision_times(system_waves(), 1.2, decision_clock=0)


# QUIET QUAD

F_CM = 62e9


def quiet_waves(dm=3e-3, cm=7e-3, settle=0.3, stop=3e-9):
    """Rings at 62 GHz over the whole record, with the common mode settling by settle
    volts with a 3 ns time constant. The bases ring at a tenth of the quad's amplitude."""
    t = record(stop=stop, step=1e-12)
    w = 2 * np.pi * F_CM
    drift = 0.55 - settle * np.exp(-t / 3e-9)
    return {
        "time": t,
        "quad_dm": dm * np.sin(w * t + 0.4),
        "quad_cm": drift + cm * np.cos(w * t),
        "base_dm": 0.1 * dm * np.sin(w * t),
        "base_cm": 0.9 - 0.1 * settle * np.exp(-t / 3e-9) + 0.1 * cm * np.sin(w * t),
    }


# The fitted cubic adds up to 5% to a 62 GHz sine at the ends of the window.
def test_quiet_known_answer():
    figures = post.quiet_figures(quiet_waves())
    assert figures["quad_dm_mv"] == pytest.approx(3.0, rel=0.06)
    assert figures["quad_cm_mv"] == pytest.approx(7.0, rel=0.06)
    assert figures["quad_mv"] == pytest.approx(7.0, rel=0.06)
    assert figures["base_dm_mv"] == pytest.approx(0.3, rel=0.06)
    assert figures["base_cm_mv"] == pytest.approx(0.7, rel=0.06)


@pytest.mark.parametrize("dm, cm", [(3e-3, 7e-3), (7e-3, 3e-3)])
def test_quiet_takes_the_larger_mode(dm, cm):
    figures = post.quiet_figures(quiet_waves(dm=dm, cm=cm))
    assert figures["quad_mv"] == pytest.approx(7.0, rel=0.06)
    assert figures["quad_dm_mv"] == pytest.approx(dm / 1e-3, rel=0.06)


def test_quiet_reads_only_the_last_ns():
    waves = quiet_waves(dm=0.0, cm=0.0, settle=0.0)
    w = 2 * np.pi * F_CM
    t = waves["time"]
    # a kick that rings down with 50 ps, and an oscillation that grows to 20 mV at the end
    waves["quad_dm"] = np.where(t > 0.5e-9, 0.1 * np.exp(-(t - 0.5e-9) / 50e-12), 0.0) * np.sin(w * t)
    waves["quad_cm"] = 0.55 + 20e-3 * np.exp((t - t[-1]) / 0.5e-9) * np.sin(w * t)
    figures = post.quiet_figures(waves)
    assert figures["quad_dm_mv"] < 1e-3
    assert figures["quad_cm_mv"] == pytest.approx(20.0, rel=0.06)


def test_quiet_ignores_the_bias_settling():
    # 0.3 V still settling with 3 ns left 2.4 mV of curvature about a straight line
    figures = post.quiet_figures(quiet_waves(dm=0.0, cm=0.0, settle=0.3))
    assert figures["quad_mv"] < 0.01


@pytest.mark.parametrize("name", ["quad_dm", "quad_cm", "base_dm", "base_cm", "time"])
def test_quiet_needs_every_column(name):
    waves = quiet_waves()
    del waves[name]
    with pytest.raises(MeasureError):
        post.quiet_figures(waves)


def test_quiet_fails_on_a_short_record():
    with pytest.raises(MeasureError):
        post.quiet_figures(quiet_waves(stop=0.8e-9))


# LOGIC TIMING

def test_logic_constants_of_a_known_file():
    constants = post.logic_constants(f"{CASES}/cal_sar_short.sv")
    assert constants == {"wait": 2, "trial": 4, "sync": 3, "bits": 3}


def test_logic_constants_of_the_project_parse():
    constants = post.logic_constants()
    assert constants["sync"] == 2
    assert constants["trial"] >= 2


def test_system_timing_known_answer():
    timing = post.system_timing(post.logic_constants(f"{CASES}/cal_sar_short.sv"))
    # first edge after en at 1.025 ns, done on edge 3 + 2 + 3 * 4 = 17
    assert timing["t_done"] == pytest.approx(33.025e-9, abs=1e-13)
    assert timing["decision_clock"] == 3
    assert timing["t_stop"] == pytest.approx(35.225e-9, abs=1e-13)
    assert 33.1e-9 < timing["t_done_limit"] < 35e-9


def test_system_timing_follows_the_wait():
    short = post.system_timing({"wait": 2, "trial": 3, "sync": 2, "bits": 3})
    long = post.system_timing({"wait": 4, "trial": 3, "sync": 2, "bits": 3})
    assert long["t_stop"] - short["t_stop"] == pytest.approx(2 * post.CLOCK_PERIOD)
    assert long["t_done"] == pytest.approx(29.025e-9, abs=1e-13)


def icarus_times(source, tmp_path):
    program = tmp_path / "timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), f"{CASES}/cal_sar_timing_tb.sv", source],
                   check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                           text=True).stdout.splitlines()
    trials = [float(line.split()[1]) * 1e-9 for line in lines if line.startswith("trial")]
    done = [float(line.split()[1]) * 1e-9 for line in lines if line.startswith("done")]
    return trials, done


@pytest.mark.parametrize("source", ["rtl/cal_sar.sv", f"{CASES}/cal_sar_short.sv"])
def test_system_timing_agrees_with_the_logic(source, tmp_path):
    constants = post.logic_constants(source)
    timing = post.system_timing(constants)
    trials, done = icarus_times(source, tmp_path)
    assert done == pytest.approx([timing["t_done"]], abs=1e-12)
    spacing = constants["trial"] * post.CLOCK_PERIOD
    assert trials == pytest.approx([timing["t_done"] - k * spacing for k in (3, 2, 1)], abs=1e-12)


@pytest.mark.parametrize("edit", [
    ("localparam int WAIT_CYCLES  = 2;", ""),
    ("localparam int TRIAL_CYCLES = 4;", ""),
    ("localparam int WAIT_CYCLES  = 2;", "localparam int WAIT_CYCLES  = 2'bx1;"),
    ("localparam int WAIT_CYCLES  = 2;", "localparam int WAIT_CYCLES  = 2;\nlocalparam int WAIT_CYCLES = 3;"),
    ("logic [2:0] en_sync;", "logic en_sync;"),
    ("localparam int TRIAL_CYCLES = 4;", "localparam int TRIAL_CYCLES = 1;"),
    ("localparam int WAIT_CYCLES  = 2;", "localparam int WAIT_CYCLES  = 9;"),
])
def test_logic_constants_refuse_a_missing_or_garbled_constant(edit, tmp_path):
    with open(f"{CASES}/cal_sar_short.sv") as handle:
        text = handle.read()
    assert edit[0] in text
    path = tmp_path / "cal_sar.sv"
    path.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(MeasureError):
        post.logic_constants(path)


@pytest.mark.parametrize("name", ["cal_sar_garbled.sv", "no_such_file.sv"])
def test_logic_constants_refuse_bad_files(name):
    with pytest.raises(MeasureError):
        post.logic_constants(f"{CASES}/{name}")


# BAND EDGES

def test_band_edges_known_table():
    settings = bench.band_edges("tt", f"{CASES}/band_edges_small.toml")
    assert settings == [("low", 9, 0.0), ("high", 2, 1.2)]


@pytest.mark.parametrize("corner, name", [
    ("tt", "band_edges_missing_vtune.toml"),
    ("tt", "band_edges_garbled.toml"),
    ("slow_cold", "band_edges_small.toml"),
    ("fast_hot", "band_edges_small.toml"),
    ("tt", "no_such_table.toml"),
])
def test_band_edges_rejects_bad_tables(corner, name):
    with pytest.raises(MeasureError):
        bench.band_edges(corner, f"{CASES}/{name}")
