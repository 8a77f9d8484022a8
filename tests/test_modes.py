import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))

from secaf import modes, spice  # noqa: E402
import fit_banks  # noqa: E402
import gen_trim_banks  # noqa: E402
import im3  # noqa: E402
import noise  # noqa: E402

WIDE_FREQ = np.logspace(3, math.log10(60e6), 801)


def butterworth(corner, freq):
    b, a = signal.butter(4, 2 * math.pi * corner, analog=True)
    return signal.freqs(b, a, worN=2 * math.pi * freq)[1]


def test_mode_from_arguments():
    assert modes.from_arguments([]) is modes.NARROW
    assert modes.from_arguments(["wide"]) is modes.WIDE
    assert modes.NARROW.control() == []
    assert modes.WIDE.control() == ["alterparam wide=1"]


@pytest.mark.parametrize("arguments", [["Wide"], ["narrow"], [""], ["wide", "wide"], ["1"]])
def test_garbled_mode_fails(arguments):
    with pytest.raises(ValueError, match="argument"):
        modes.from_arguments(arguments)


def test_wide_figures_of_a_wide_butterworth():
    figures = modes.channel_figures(WIDE_FREQ, butterworth(1227e3, WIDE_FREQ), modes.WIDE)
    assert figures["f3db_khz"] == pytest.approx(1227, rel=2e-3)
    assert figures["rej_3p4_db"] == pytest.approx(10 * math.log10(1 + (3.4 / 1.227) ** 8), abs=0.05)
    assert figures["rej_stop_db"] == pytest.approx(10 * math.log10(1 + (10 / 1.227) ** 8), abs=0.05)
    assert figures["butterworth_error_db"] == pytest.approx(0, abs=1e-6)


def test_narrow_channel_misses_the_wide_butterworth():
    # the narrow channel read in the wide mode is off by far more than the row allows
    figures = modes.channel_figures(WIDE_FREQ, butterworth(613.5e3, WIDE_FREQ), modes.WIDE)
    assert figures["f3db_khz"] == pytest.approx(613.5, rel=2e-3)
    assert figures["butterworth_error_db"] > 10


def test_narrow_figures_keep_their_names_and_band():
    freq = np.logspace(3, math.log10(30e6), 601)
    figures = modes.channel_figures(freq, butterworth(613.5e3, freq), modes.NARROW)
    assert set(figures) == {"f3db_khz", "rej_1p7_db", "rej_stop_db", "butterworth_error_db"}
    assert figures["rej_1p7_db"] == pytest.approx(10 * math.log10(1 + (1.7 / 0.6135) ** 8), abs=0.05)
    assert figures["rej_stop_db"] == pytest.approx(10 * math.log10(1 + (5 / 0.6135) ** 8), abs=0.05)


def test_wide_sweep_must_reach_60_mhz():
    freq = np.logspace(3, math.log10(30e6), 601)
    with pytest.raises(ValueError, match="outside the sweep"):
        modes.channel_figures(freq, butterworth(1227e3, freq), modes.WIDE)


def test_bench_controls_of_both_modes():
    assert "noise v(outp,outn) vacp dec 100 10000 2e+06" in noise.control(modes.NARROW)
    assert noise.control(modes.WIDE)[:3] == [
        "alterparam wide=1", "reset", "noise v(outp,outn) vacp dec 100 10000 4e+06"]
    assert im3.product_frequency(modes.NARROW) == pytest.approx(100e3)
    assert im3.product_frequency(modes.WIDE) == pytest.approx(200e3)
    # every tone of each mode has whole periods in the record
    record = im3.STOP - im3.SETTLE
    for mode in (modes.NARROW, modes.WIDE):
        for tone in (*mode.jammers, im3.product_frequency(mode)):
            assert tone * record == pytest.approx(round(tone * record), abs=1e-6)


def test_split_round_trip():
    banks = {
        "secaf_trim_bank_c1q1a": 2.0, "secaf_trim_bank_c1q1b": 3.0,
        "secaf_trim_bank_c2q1a": 4.0, "secaf_trim_bank_c2q1b": 1.0,
        "secaf_trim_bank_c1q2": 20.0, "secaf_trim_bank_c2q2": 1.5,
    }
    values = fit_banks.section_values(banks)
    assert values["secaf_trim_bank_c1q1"] == pytest.approx(5.0)
    assert values["secaf_trim_bank_c1q1_split"] == pytest.approx(0.4)
    assert values["secaf_trim_bank_c2q1_split"] == pytest.approx(0.8)
    assert fit_banks.bank_values(values) == pytest.approx(banks)


@pytest.mark.parametrize("split", [0.0, 1.0, 1.2, -0.1])
def test_split_outside_fails(split):
    values = fit_banks.section_values(gen_trim_banks.nominal_values())
    values["secaf_trim_bank_c2q1_split"] = split
    with pytest.raises(ValueError, match="outside"):
        fit_banks.bank_values(values)


def test_fit_figures_need_both_modes():
    line = "ac tt: trim_code=6, f3db_khz=610.5, butterworth_error_db=0.3\n"
    wide = "ac_wide tt: trim_code=6, f3db_khz=1220, butterworth_error_db=0.4\n"
    figures = fit_banks.parse_figures(line + wide)
    assert figures["ac"]["f3db_khz"] == 610.5
    assert figures["ac_wide"]["butterworth_error_db"] == 0.4
    with pytest.raises(RuntimeError, match="ac_wide"):
        fit_banks.parse_figures(line)


def test_fit_cost_counts_the_wide_error():
    narrow = {"butterworth_error_db": 0.3, "f3db_untrimmed_khz": 613.5, "biquad2_f0_90_khz": 613.5,
              "trim_code": 6, "biquad1_q": fit_banks.BIQUAD1_Q}
    low = fit_banks.cost({"ac": narrow, "ac_wide": {"butterworth_error_db": 0.1}})
    high = fit_banks.cost({"ac": narrow, "ac_wide": {"butterworth_error_db": 0.4}})
    assert low == pytest.approx(0.09 + 0.01)
    assert high == pytest.approx(0.09 + 0.16)


def test_fit_cost_holds_biquad1_q():
    narrow = {"butterworth_error_db": 0.0, "f3db_untrimmed_khz": 613.5, "biquad2_f0_90_khz": 613.5,
              "trim_code": 6, "biquad1_q": fit_banks.BIQUAD1_Q * 1.02}
    wide = {"butterworth_error_db": 0.0}
    assert fit_banks.cost({"ac": narrow, "ac_wide": wide}) == pytest.approx(0.01)
    narrow["biquad1_q"] = fit_banks.BIQUAD1_Q * 0.98
    assert fit_banks.cost({"ac": narrow, "ac_wide": wide}) == pytest.approx(0.01)


def mode_devices():
    """Mode switches and ties of biquad1 by the half bank whose terminal they hold, as
    {bank: [(model, width, source)]}."""
    text = (ROOT / "netlist" / "secaf_biquad1.sp").read_text()
    _, instances = spice.subckt(text, "secaf_biquad1")
    terminals = {tokens[2]: (tokens[-1], tokens[1]) for tokens in instances if tokens[-1].startswith(spice.BANK)}
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[1] in terminals and tokens[2] == "narrow":
            parameters = dict(token.split("=") for token in tokens if "=" in token)
            bank, plate = terminals[tokens[1]]
            source = "plate" if tokens[3] == plate else tokens[3]
            found.setdefault(bank, []).append((tokens[5], float(parameters["w"]), source))
    return found


def test_mode_switches_meet_the_generator():
    needed = gen_trim_banks.mode_switches(gen_trim_banks.nominal_values())
    found = mode_devices()
    assert set(found) == set(gen_trim_banks.MODE_SWITCHED)
    for bank, (fingers, finger_width) in needed.items():
        switches = [width for model, width, _ in found[bank] if model == "sky130_fd_pr__nfet_01v8"]
        ties = [source for model, _, source in found[bank] if model == "sky130_fd_pr__pfet_01v8_lvt"]
        assert len(switches) == 2 and min(switches) >= fingers * finger_width, bank
        # each switched half's terminal is held at its other plate in the wide mode
        assert ties == ["plate", "plate"], bank


def test_mode_switch_grows_with_the_half_bank():
    fingers = gen_trim_banks.finger_table()
    small, _ = gen_trim_banks.mode_switch("secaf_trim_bank_c1q1b", 1.0, 0.75, fingers)
    large, _ = gen_trim_banks.mode_switch("secaf_trim_bank_c1q1b", 2.0, 0.75, fingers)
    assert 1.9 < large / small < 2.1


def test_wide_switch_deck_holds_the_switches_in_the_wide_mode():
    import check_wide_switch
    text = check_wide_switch.deck("ss", -40)
    assert "alterparam wide=1" in text
    assert "parameters_fet_ss.spice" in text and ".temp -40" in text and ".param vdd=1.62" in text
    assert "xhalf half 0 0 sky130_fd_pr__res_high_po_2p85 l=80.83" in text
    for name in check_wide_switch.SWITCHES:
        assert f"print @m.xdut.xq2.{name}.msky130_fd_pr__nfet_01v8[gds]" in text


def test_wide_switch_values_read_and_garbled_fail():
    import check_wide_switch
    probes = check_wide_switch.probes()
    log = "\n".join(f"{probe} = {index + 1}.5e-03" for index, probe in enumerate(probes.values()))
    read = check_wide_switch.values(log, 1)
    assert read["out1"] == [1.5e-03]
    assert read["half"] == [2.5e-03]
    with pytest.raises(RuntimeError, match="expected 1 values"):
        check_wide_switch.values(log.replace("v(xdut.out1p)", "v(xdut.out2p)"), 1)
    with pytest.raises(ValueError):
        check_wide_switch.values(log.replace("1.5e-03", "nan?"), 1)


def test_finger_widths_land_on_the_model_bins():
    # a total width whose quotient by nf is not exactly the drawn finger misses the kit's bins
    for name in ("secaf_biquad1.sp", "secaf_trim_bank.sp", "secaf_biquad2.sp"):
        for line in (ROOT / "netlist" / name).read_text().splitlines():
            parameters = dict(token.split("=") for token in line.split()[1:] if "=" in token)
            if "nf" in parameters:
                finger = float(parameters["w"]) / int(parameters["nf"])
                assert finger == round(finger, 6), line


def test_wide_plates_watch_every_node_of_the_switched_halves():
    import check_wide_plates
    watched = check_wide_plates.nodes()
    assert len(watched) == 4 * (1 + spice.BITS)
    assert watched["xdut.xq1.c1bp"] == "xdut.xq1.xp"
    assert watched["xdut.xq1.xc2bn.u3"] == "xdut.xq1.yn"
    text, columns = check_wide_plates.deck("slow")
    assert "alterparam wide=1" in text and "parameters_fet_ss.spice" in text
    assert "alterparam tone_b=0.5" in text and "alterparam freq_c=3.4e+06" in text


def test_wide_plate_extremes_in_both_orders():
    import check_wide_plates
    nodes = list(check_wide_plates.nodes())
    columns = list(dict.fromkeys([*nodes, *check_wide_plates.nodes().values()]))
    time = np.linspace(0, 1e-6, 101)
    levels = np.full((time.size, len(columns)), 1.1)
    levels[:, columns.index("xdut.xq1.c2bn")] = 1.1 + 0.2 * np.sin(2e7 * time)
    levels[:, columns.index("xdut.xq1.xc1bp.u0")] = 0.4
    least, rise = check_wide_plates.extremes(time, levels, columns)
    assert least == pytest.approx(0.4)
    assert rise == pytest.approx(0.2, abs=1e-3)
    # the same faults on other nodes, read the same
    levels[:, columns.index("xdut.xq1.c2bn")] = 1.1
    levels[:, columns.index("xdut.xq1.xc1bp.u0")] = 1.1
    levels[:, columns.index("xdut.xq1.xc2bp.u2")] = 0.4
    levels[:, columns.index("xdut.xq1.c1bn")] = 1.1 + 0.2 * np.sin(2e7 * time)
    assert check_wide_plates.extremes(time, levels, columns) == pytest.approx((0.4, 0.2), abs=1e-3)
    with pytest.raises(ValueError):
        check_wide_plates.extremes(time, levels[:, :-1], columns)


def test_large_bank_elements_are_several_squares_within_the_generator():
    fingers = gen_trim_banks.finger_table()
    lines, _ = gen_trim_banks.bank("secaf_trim_bank_c1q2", 44.0, 0.75, "a", "c1 of biquad2", fingers)
    squares = [line for line in lines if line.startswith("xcu0_0_")]
    assert len(squares) == 2
    for line in lines:
        if " sky130_fd_pr__cap_mim_m3_1 " in line:
            side = float(line.split("w=")[1].split()[0])
            assert side <= gen_trim_banks.MAX_SIDE
    # every unit and fixed element carries the same number of squares
    fixed = [line for line in lines if line.startswith("xcf")]
    assert len(fixed) == 16 * len(squares)
    small, _ = gen_trim_banks.bank("secaf_trim_bank_c2q2", 3.5, 0.0, "b", "c2 of biquad2", fingers)
    assert len([line for line in small if line.startswith("xcu0_0_")]) == 1
