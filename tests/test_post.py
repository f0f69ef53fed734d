import numpy as np
import pytest

from bilharm import post
from bilharm.measure import MeasurementError


# log rows

def test_tagged_rows_reads_numbers():
    text = "noise\nconv_window 0 6e-08\nconv_window 1 6e-08\n"
    assert post.tagged_rows(text, "conv_window", 2) == [[0, 6e-8], [1, 6e-8]]


def test_tagged_rows_refuses_missing_short_and_garbled():
    with pytest.raises(MeasurementError, match="no line begins"):
        post.tagged_rows("nothing here\n", "conv_window", 2)
    with pytest.raises(MeasurementError, match="has 1 values"):
        post.tagged_rows("conv_window 0\n", "conv_window", 2)
    with pytest.raises(MeasurementError, match="not a number"):
        post.tagged_rows("conv_window 0 six\n", "conv_window", 2)


def test_say_refuses_nan(capsys):
    post.say("cg1_db", 15.0)
    assert capsys.readouterr().out == "cg1_db = 15\n"
    with pytest.raises(MeasurementError, match="not finite"):
        post.say("cg1_db", float("nan"))


# coverage

def coverage_log(balance, step, half, rotation=0.3):
    lines = []
    for code in (0, 63):
        for rounding in (0, 1):
            point = balance + code * step + rounding * half * step
            for sensor in (1, 20, 40, 60, 80, 100, 120, 140, 160, 200, 240, 280, 320):
                value = (sensor - point) * 1e-3 * np.exp(1j * rotation)
                lines.append(f"balance_point {code} {rounding} {sensor} {value.real:.9g} {value.imag:.9g}")
    return "\n".join(lines)


def test_coverage_of_a_known_bank():
    found = post.coverage(coverage_log(balance=0.5, step=2.25, half=0.5), 0)
    assert found["code0_balance_ff"] == pytest.approx(0.5, abs=1e-6)
    assert found["step_ff"] == pytest.approx(2.25, abs=1e-6)
    assert found["air_margin_ff"] == pytest.approx(29.5, abs=1e-6)
    assert found["full_margin_ff"] == pytest.approx(0.5 + 63 * 2.25 - 80, abs=1e-6)
    # shares of the 50 fF span of range 0
    assert found["air_margin_pct"] == pytest.approx(59.0, abs=1e-6)
    assert found["full_margin_pct"] == pytest.approx(2 * (0.5 + 63 * 2.25 - 80), abs=1e-6)
    assert found["half_step_ratio"] == pytest.approx([0.5, 0.5], abs=1e-6)


def test_coverage_uses_range_ends():
    found = post.coverage(coverage_log(balance=0.5, step=4.5, half=0.25), 1)
    assert found["air_margin_ff"] == pytest.approx(79.5, abs=1e-6)
    assert found["full_margin_ff"] == pytest.approx(0.5 + 63 * 4.5 - 240, abs=1e-6)
    # shares of the 160 fF span of range 1
    assert found["air_margin_pct"] == pytest.approx(79.5 / 1.6, abs=1e-6)
    assert found["full_margin_pct"] == pytest.approx((0.5 + 63 * 4.5 - 240) / 1.6, abs=1e-6)
    assert found["half_step_ratio"] == pytest.approx([0.25, 0.25], abs=1e-6)


def test_coverage_reach_below_air_is_negative():
    found = post.coverage(coverage_log(balance=35.0, step=1.0, half=0.5), 0)
    assert found["air_margin_pct"] == pytest.approx(-10.0, abs=1e-6)
    assert found["full_margin_pct"] == pytest.approx((35 + 63 - 80) * 2, abs=1e-6)


def test_coverage_refuses_a_missing_sweep():
    text = "\n".join(line for line in coverage_log(0.5, 2.25, 0.5).split("\n") if not line.startswith("balance_point 63 1"))
    with pytest.raises(MeasurementError, match="no sweep"):
        post.coverage(text, 0)


def test_coverage_refuses_a_reversed_bank():
    with pytest.raises(MeasurementError, match="below code 0"):
        post.coverage(coverage_log(balance=140, step=-2.2, half=0.5), 0)


# bank

def bank_log(step=2.0, floor=80.0, shifts=None, tangent=0.05, order=1):
    """Admittance rows of a bank whose capacitance is floor + code * step fF plus shifts by code."""
    shifts = shifts or {}
    lines = []
    for code in (0, 15, 16, 31, 32, 47, 48, 63):
        for rounding in (0, 1):
            for frequency in (1e8, 1e9, 2e9, 6e9, 1e10):
                farads = (floor + code * step + rounding * step / 2 + shifts.get(code, 0.0)) * 1e-15
                imaginary = 2 * np.pi * frequency * farads
                lines.append(f"bank_admittance {code} {rounding} {frequency:g} {tangent * imaginary:.12g} "
                             f"{imaginary:.12g} 0 {2 * np.pi * frequency * floor * 1e-15:.12g}")
    return "\n".join(lines[::order])


def test_bank_of_a_known_bank():
    found = post.bank(bank_log(step=2.0, floor=80.0, tangent=0.05))
    assert found["step_ff"] == pytest.approx(2.0, abs=1e-9)
    assert found["dnl_step"] == pytest.approx([0, 0, 0], abs=1e-9)
    assert found["cap_ff_code32_2ghz"] == pytest.approx(144.0, abs=1e-6)
    assert found["cap_ff_code0_0p1ghz"] == pytest.approx(80.0, abs=1e-6)
    assert found["loss_tangent_code63_10ghz"] == pytest.approx(0.05, abs=1e-9)
    assert found["floor_cap_ff_6ghz"] == pytest.approx(80.0, abs=1e-6)
    assert found["floor_loss_tangent_6ghz"] == pytest.approx(0.0, abs=1e-12)


def test_bank_dnl_at_each_carry_in_either_order():
    # code 16 sits 0.1 fF high and code 32 0.3 fF low, against a 2 fF step
    shifts = {16: 0.1, 32: -0.3}
    for order in (1, -1):
        found = post.bank(bank_log(step=2.0, shifts=shifts, order=order))
        assert found["dnl_step"] == pytest.approx([0.05, 0.15, 0.0], abs=1e-9)
    found = post.bank(bank_log(step=2.0, shifts={16: -0.3, 32: 0.1}))
    assert found["dnl_step"] == pytest.approx([0.15, 0.05, 0.0], abs=1e-9)


def test_bank_refuses_a_missing_code_and_a_garbled_line():
    text = "\n".join(line for line in bank_log().split("\n") if not line.startswith("bank_admittance 47 "))
    with pytest.raises(MeasurementError, match="no admittance"):
        post.bank(text)
    with pytest.raises(MeasurementError, match="not a number"):
        post.bank(bank_log() + "\nbank_admittance 63 0 1e8 1e-6 two 0 1e-5")
    with pytest.raises(MeasurementError, match="no line begins"):
        post.bank("nothing\n")


def test_bank_refuses_a_reversed_bank():
    with pytest.raises(MeasurementError, match="below code 0"):
        post.bank(bank_log(step=-1.0, floor=150.0))


# search

def test_rising_edges_interpolate():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    values = np.array([0, 0, 1.2, 1.2, 0, 1.2])
    assert post.rising_edges(time, values, 0.6) == pytest.approx([1.5, 4.5])


def test_phase_error_at_the_peak_and_off_it():
    frequency = 5e6
    response = np.exp(-1j * 2 * np.pi * frequency * 40e-9)
    # the response peaks at 40 ns and its trough at 140 ns; 10 ns is 18 deg of the beat
    assert post.phase_error_deg(response, [40e-9, 240e-9], frequency) == pytest.approx(0, abs=1e-9)
    assert post.phase_error_deg(response, [140e-9], frequency) == pytest.approx(0, abs=1e-9)
    assert post.phase_error_deg(response, [50e-9], frequency) == pytest.approx(18, abs=1e-9)
    assert post.phase_error_deg(response, [30e-9], frequency) == pytest.approx(18, abs=1e-9)


def test_phase_error_takes_the_largest_in_either_order():
    frequency = 5e6
    response = np.exp(-1j * 2 * np.pi * frequency * 40e-9)
    assert post.phase_error_deg(response, [45e-9, 60e-9], frequency) == pytest.approx(36, abs=1e-9)
    assert post.phase_error_deg(response, [60e-9, 45e-9], frequency) == pytest.approx(36, abs=1e-9)


def test_phase_error_refuses_no_strobe():
    with pytest.raises(MeasurementError, match="no strobe"):
        post.phase_error_deg(1.0, [], 5e6)


def search_files(folder, residual_ff, step_ff=2.0, peak=40e-9, zero_mv=0.0, third=0.0):
    """Waveforms of a search run: windows at 2000 and 2260 ns, the step between them, strobes at the peak.

    third adds a 15 MHz term to the comparator's response, in step with the 5 MHz one at the peak.
    """
    time = np.arange(0, 2500e-9, 0.1e-9)
    omega = 2 * np.pi * 5e6
    per_ff_if, per_ff_comp = 0.01, 0.5e-3
    imbalance = np.where(time < 2230e-9, residual_ff, residual_ff + step_ff)
    ifout = per_ff_if * imbalance * np.cos(omega * (time - peak))
    shape = np.cos(omega * (time - peak)) + third * np.cos(3 * omega * (time - peak))
    compin = per_ff_comp * imbalance * shape + zero_mv * 1e-3
    strobe = np.where(np.mod(time - peak, 200e-9) < 30e-9, 1.2, 0.0) * (time < 1900e-9)
    rows = "\n".join(f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}" for a, b, c, d in zip(time, ifout, compin, strobe))
    (folder / "search_0.txt").write_text("time ifout compin strobe\n" + rows + "\n")
    return (f"search_conductance 2 0\nsearch_run 0 24 1 1 0\nsearch_window 0 2000e-9 2260e-9 {step_ff}\n"
            "search_run 2 25 1 1 0\n")


def test_search_residual_of_both_signs(tmp_path):
    high = post.search(tmp_path, search_files(tmp_path, residual_ff=1.0), 0, 1.2)
    assert high["residual_signed_pct"] == pytest.approx([2.0], abs=1e-3)
    assert high["residual_pct"] == pytest.approx([2.0], abs=1e-3)
    low = post.search(tmp_path, search_files(tmp_path, residual_ff=-1.0), 0, 1.2)
    assert low["residual_signed_pct"] == pytest.approx([-2.0], abs=1e-3)
    assert low["residual_pct"] == pytest.approx([2.0], abs=1e-3)


def test_search_comparator_figures(tmp_path):
    found = post.search(tmp_path, search_files(tmp_path, residual_ff=0.5, zero_mv=0.1), 0, 1.2)
    assert found["strobe_phase_error_deg"] == pytest.approx([0], abs=0.1)
    assert found["comp_slope_mv_ff"] == pytest.approx([0.5], rel=1e-3)
    # 0.1 mV at 0.5 mV/fF is 0.2 fF
    assert found["comp_zero_ff"] == pytest.approx([0.2], abs=1e-3)
    negative = post.search(tmp_path, search_files(tmp_path, residual_ff=0.5, zero_mv=-0.1), 0, 1.2)
    assert negative["comp_zero_signed_ff"] == pytest.approx([-0.2], abs=1e-3)
    assert negative["comp_zero_ff"] == pytest.approx([0.2], abs=1e-3)
    assert found["conductance_code_shift"] == [1]


def test_search_zero_counts_the_harmonics_at_the_strobe(tmp_path):
    # At the strobe the response is 1.3 times its 5 MHz part, so 0.1 mV is 0.1538 fF
    # of decision, where the 5 MHz slope alone would read 0.35 fF.
    found = post.search(tmp_path, search_files(tmp_path, residual_ff=0.5, zero_mv=0.1, third=0.3), 0, 1.2)
    assert found["comp_slope_mv_ff"] == pytest.approx([0.5], rel=1e-3)
    assert found["comp_zero_ff"] == pytest.approx([0.1 / 0.65], rel=2e-3)
    assert found["residual_pct"] == pytest.approx([1.0], abs=1e-3)


def test_search_range_one_span(tmp_path):
    found = post.search(tmp_path, search_files(tmp_path, residual_ff=1.6, step_ff=4.0), 1, 1.2)
    assert found["residual_pct"] == pytest.approx([1.0], abs=1e-3)


def test_search_refuses_a_conductance_run_without_code(tmp_path):
    text = search_files(tmp_path, residual_ff=0.5).replace("search_run 2 25 1 1 0", "")
    with pytest.raises(MeasurementError, match="no final code"):
        post.search(tmp_path, text, 0, 1.2)


def test_search_refuses_a_log_without_the_conductance_run(tmp_path):
    text = search_files(tmp_path, residual_ff=0.5).replace("search_conductance 2 0\n", "")
    with pytest.raises(MeasurementError, match="no line begins with search_conductance"):
        post.search(tmp_path, text, 0, 1.2)


def test_search_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        post.search(tmp_path, "search_conductance 0 0\nsearch_run 0 24 1 1 0\nsearch_window 0 2e-6 2.26e-6 2\n", 0, 1.2)


def test_search_without_a_conductance_run(tmp_path):
    text = search_files(tmp_path, residual_ff=0.5).replace("search_conductance 2 0\n", "")
    found = post.search(tmp_path, text, 0, 1.2, conductance=False)
    assert found["residual_pct"] == pytest.approx([1.0], abs=1e-3)
    assert "conductance_code_shift" not in found


def test_search_refuses_a_conductance_run_it_does_not_expect(tmp_path):
    with pytest.raises(MeasurementError, match="runs no conductance step"):
        post.search(tmp_path, search_files(tmp_path, residual_ff=0.5), 0, 1.2, conductance=False)


# noise

def noise_files(folder, to_if=5.0, per_ff=0.5e-3, tone=2e-3, step_ff=2.0, fsearch=100e6):
    """The bridge's tone, its 5 MHz image at the IF, and the comparator's input stepping at 300 ns."""
    time = np.linspace(0, 560e-9, 11201)
    bridge = tone * np.sin(2 * np.pi * fsearch * time)
    ifout = to_if * tone * np.cos(2 * np.pi * 5e6 * time + 0.3)
    imbalance = np.where(time < 300e-9, 3.0, 3.0 + step_ff)
    compin = per_ff * imbalance * np.cos(2 * np.pi * 5e6 * time - 0.2) + 1e-3
    rows = "\n".join(f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}" for a, b, c, d in zip(time, bridge, ifout, compin))
    (folder / "noise_conv.txt").write_text("time bridge ifout compin\n" + rows + "\n")
    return f"noise_windows 6e-08 3.6e-07 {fsearch} {step_ff}\n"


def test_noise_refers_through_the_measured_conversion(tmp_path):
    text = noise_files(tmp_path) + "noise_figures 3 40 8 200\n"
    found = post.noise(tmp_path, text)
    # 40 nV at the IF over a conversion of 5 is 8 nV, with 3 nV of bridge noise in power
    assert found["vn_ifchain_nv"] == pytest.approx(8.0, rel=1e-3)
    assert found["vn_in_nv"] == pytest.approx(np.hypot(3, 8), rel=1e-3)
    assert found["conversion_db"] == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert found["conversion_to_ideal"] == pytest.approx(5 / (2 / np.pi * 8), rel=1e-3)
    # 200 uV over 500 uV/fF is 0.4 fF
    assert found["decision_slope_uv_ff"] == pytest.approx(500, rel=1e-3)
    assert found["decision_noise_ff"] == pytest.approx(0.4, rel=1e-3)


def test_noise_with_a_weaker_chain_reads_higher(tmp_path):
    text = noise_files(tmp_path, to_if=2.5, per_ff=0.25e-3, step_ff=4.0) + "noise_figures 3 40 8 200\n"
    found = post.noise(tmp_path, text)
    assert found["vn_ifchain_nv"] == pytest.approx(16.0, rel=1e-3)
    assert found["decision_noise_ff"] == pytest.approx(0.8, rel=1e-3)


def test_noise_refuses_garbled_and_missing_input(tmp_path):
    text = noise_files(tmp_path)
    with pytest.raises(MeasurementError, match="no line begins with noise_figures"):
        post.noise(tmp_path, text)
    with pytest.raises(MeasurementError, match="not positive"):
        post.noise(tmp_path, text + "noise_figures 3 40 0 200\n")
    with pytest.raises(MeasurementError, match="not a number"):
        post.noise(tmp_path, text + "noise_figures 3 40 8 nan?\n")
    (tmp_path / "noise_conv.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        post.noise(tmp_path, text + "noise_figures 3 40 8 200\n")


# offset

def test_offset_of_a_known_flip():
    # 100 uV at the mixer input, DC gain 12 to the comparator: 1.2 mV there.
    # 1 fF makes 0.1 mV at the mixer input and 2/pi of 10 at 5 MHz: 0.6366 mV.
    found = post.offset("offset_figures 0 100 12 10 1e-4\n")
    assert found["offset_mv"] == pytest.approx(1.2, rel=1e-6)
    assert found["offset_ff"] == pytest.approx(1.2 / (2 / np.pi), rel=1e-6)
    negative = post.offset("offset_figures 0 -100 12 10 1e-4\n")
    assert negative["offset_ff"] == pytest.approx(-found["offset_ff"], rel=1e-9)


def test_offset_refuses_no_flip_and_garbled_input():
    with pytest.raises(MeasurementError, match="does not flip"):
        post.offset("offset_figures 1 100 12 10 1e-4\n")
    with pytest.raises(MeasurementError, match="not positive"):
        post.offset("offset_figures 0 100 12 0 1e-4\n")
    with pytest.raises(MeasurementError, match="has 4 values"):
        post.offset("offset_figures 0 100 12 10\n")
    with pytest.raises(MeasurementError, match="no line begins"):
        post.offset("")
