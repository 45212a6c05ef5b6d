import pytest

from aurvo import bench, circuit, measure


def test_split_top_gives_each_block_a_supply(tmp_path):
    path, blocks = circuit.split_top(tmp_path)
    text = path.read_text()
    top = (circuit.ROOT / "spice" / "aurvo.spice").read_text()
    assert blocks == ["bias", "input", "ring", "d2c"]
    assert text.startswith(".subckt aurvo_split vdda_bias vdda_input vdda_ring vdda_d2c vssa ")
    assert " vdda " not in text.replace("\n", " \n ")
    # every instance line of the top survives with only its supply renamed
    instances = [line.split() for line in top.splitlines() if line.startswith("x")]
    split = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == len(split)
    for original, renamed in zip(instances, split):
        assert [token if token != "vdda" else f"vdda_{original[0][1:]}" for token in original] == renamed


def test_logic_wave_can_start_high():
    assert circuit.logic_wave([], start=1) == "{vdd}"
    assert circuit.logic_wave([1e-6], start=1) == "pwl(0 {vdd} 1e-06 {vdd} 1.0002e-06 0)"
    assert circuit.logic_wave([1e-6]) == "pwl(0 0 1e-06 0 1.0002e-06 {vdd})"


def test_idd_schedule_order():
    points, en_edges, windows, wake, stop = bench.idd_schedule(1.8)
    # pd holds every input in both en states before it falls, and en rises 8 us after pd falls
    held = [(state, name) for name in bench.IDD_INPUTS for state in ("pd", "pd_en_high")]
    assert [w[:2] for w in windows[:len(held)]] == held
    assert all(end <= bench.PD_FALL for _, _, _, end in windows[:len(held)])
    assert wake == bench.PD_FALL + 8e-6 == en_edges[len(held)]
    # en edges alternate rise and fall, and each en-high window lies inside a high stretch
    highs = list(zip(en_edges[0::2], en_edges[1::2] + [stop]))
    for state, name, start, end in windows:
        inside = any(rise < start and end <= fall for rise, fall in highs)
        assert inside == (state in ("en_high", "pd_en_high")), (state, name)
    # en is low when pd falls
    assert not any(rise <= bench.PD_FALL <= fall for rise, fall in highs)
    # time increases through the input points
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[-1][1] == 1.8


def test_pd_current_is_the_larger_en_state():
    totals = {("pd", name): 0.002 for name in bench.IDD_INPUTS}
    totals.update({("pd_en_high", name): 0.001 for name in bench.IDD_INPUTS})
    totals[("pd", "vdda")] = 0.004
    totals[("pd_en_high", "0.1")] = 0.78
    totals[("en_high", "0.35")] = 46.2
    assert bench.pd_figures(totals) == {"pd_current_en_low_ua": 0.004,
                                        "pd_current_en_high_ua": 0.78,
                                        "pd_current_ua": 0.78}
    del totals[("pd_en_high", "0.6")]
    with pytest.raises(measure.MeasureError, match="pd_en_high current at 0.6"):
        bench.pd_figures(totals)


def test_chop_strap_reads_zero_or_one():
    assert circuit.chop_enabled({}) is False
    assert circuit.chop_enabled({"SIGNOFF_CHOP_EN": "0"}) is False
    assert circuit.chop_enabled({"SIGNOFF_CHOP_EN": "1.0"}) is True
    assert circuit.chop_enabled({"SIGNOFF_CHOP_EN": " 1 "}) is True
    for garbled in ("2", "0.5", "yes", ""):
        with pytest.raises(SystemExit):
            circuit.chop_enabled({"SIGNOFF_CHOP_EN": garbled})


def test_deck_drives_chop_from_a_logic_driver(tmp_path):
    setting = circuit.Setting("tt", tmp_path / "header.spice", tmp_path / "netlist.spice",
                              tmp_path, 1.8, 27.0)
    setting.header.write_text(".temp 27\n.param vdd=1.8\n")
    held = circuit.deck(setting, 27, 3, [(0, 0.35)], 10e-9, 1e-6, [])
    assert "vchop chop_drive 0 0\n" in held
    assert " en chop trim4 trim3 trim2 trim1 trim0 fout aurvo\n" in held
    toggled = circuit.deck(setting, 27, 3, [(0, 0.35)], 10e-9, 1e-6, [], chop_edges=[0.5e-6])
    assert "vchop chop_drive 0 pwl(0 0 5e-07 0 5.002e-07 {vdd})" in toggled
