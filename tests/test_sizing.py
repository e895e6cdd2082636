# Tests of the sizing study

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import sizing
from sizing import equation_4, ideal_code, split_difference, unit_capacitance

SCRIPT = ROOT / "analysis" / "sizing.py"
SIDE = sizing.UNIT_SIDE
STRAY = sizing.PIN_STRAY

# Take the plan's sizing table
PLAN_UNIT_FF = {"tt": 239.8, "ss": 272.0, "ff": 209.7}
PLAN_FULL_SCALE_PF = {"tt": 7.67, "ss": 8.71, "ff": 6.71}
PLAN_CODES = {"tt": (66, 467, 867), "ss": (58, 411, 764), "ff": (76, 533, 991)}
PLAN_LSB_MV = {"tt": (2.71, 1.80, 1.29), "ss": (2.50, 1.72, 1.25), "ff": (2.88, 1.85, 1.30)}

# Take ca in fF/um2 and dw in um as printed in the kit's parameter files
KIT = {"tt": (2.00, 0.150), "ss": (2.23, 0.245), "ff": (1.78, 0.055)}


# Copy the kit's capacitor files into a folder

def copy_kit(folder):
    source = sizing.kit_root() / sizing.KIT_FOLDER
    target = folder / sizing.KIT_FOLDER
    target.mkdir(parents=True)
    for name in ("parameters_cap_nom.spice", "parameters_cap_high.spice", "parameters_cap_low.spice",
                 "models_capacitors.spice"):
        shutil.copy(source / name, target / name)
    return target


# Replace one parameter line of a copied kit

def garble(target, name, parameter, line):
    path = target / name
    text = path.read_text()
    pattern = rf"^\.param\s+{parameter}\s*=.*$"
    assert re.search(pattern, text, re.M)
    path.write_text(re.sub(pattern, line, text, flags=re.M))


# Read the name = value lines of the command

def figures(output):
    pairs = re.findall(r"^(\S+) = (\S+)$", output, re.M)
    return {name: float(value) for name, value in pairs}


# Check the unit against the plan and the formula

def test_unit_at_tt(report):
    cu = unit_capacitance(SIDE, "tt")
    report(f"tt unit {cu * 1e15:.3f} fF")
    assert SIDE == 10.8
    assert cu * 1e15 == pytest.approx(PLAN_UNIT_FF["tt"], abs=0.05)
    assert cu == pytest.approx(2.00e-15 * 10.95 * 10.95, rel=1e-3)
    assert sizing.LSB_PER_UNIT * cu * 1e12 == pytest.approx(PLAN_FULL_SCALE_PF["tt"], abs=0.005)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_unit_at_c_corners(report, corner):
    ca, dw = KIT[corner]
    cu = unit_capacitance(SIDE, corner)
    report(f"{corner} unit {cu * 1e15:.3f} fF")
    assert cu * 1e15 == pytest.approx(PLAN_UNIT_FF[corner], abs=0.05)
    assert cu == pytest.approx(ca * 1e-15 * (SIDE + dw) ** 2, rel=1e-3)
    assert sizing.LSB_PER_UNIT * cu * 1e12 == pytest.approx(PLAN_FULL_SCALE_PF[corner], abs=0.005)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_kit_parameters(report, corner):
    ca, dw = sizing.kit_mim(corner)
    report(f"{corner} ca {ca * 1e15:.4f} fF/um2, dw {dw:.4f} um")
    assert ca * 1e15 == pytest.approx(KIT[corner][0], rel=1e-9)
    assert dw == pytest.approx(KIT[corner][1], rel=1e-9)


# Check the choice of unit side

def test_choose_side(report):
    side = sizing.choose_side()
    report(f"side {side} um, 10.7 um reads {sizing.reading(10.7):.2f}, 10.8 um reads {sizing.reading(10.8):.2f}")
    assert side == 10.8
    assert not sizing.fits(10.7, "ff")
    assert sizing.fits(10.8, "ff")
    assert sizing.reading(10.7) == pytest.approx(1030, abs=0.5)
    assert math.ceil(sizing.reading(10.8)) - 1 == 1010


def test_choose_side_in_both_orders(report):
    candidates = [10.7, 10.8, 11.0]
    upward = sizing.choose_side(candidates)
    downward = sizing.choose_side(list(reversed(candidates)))
    report(f"upward {upward}, downward {downward}")
    assert upward == downward == 10.8


def test_choose_side_refuses_when_nothing_fits(report):
    report("sides 10.4 and 10.7 only")
    with pytest.raises(sizing.FigureError):
        sizing.choose_side([10.7, 10.4])


def test_side_just_past_the_limit(report):
    limit = sizing.boundary_side()
    report(f"limit {limit:.4f} um")
    assert 10.7 < limit < 10.75
    assert not sizing.fits(limit - 0.001, "ff")
    assert sizing.fits(limit + 0.001, "ff")
    assert sizing.fits(10.75, "ff")


def test_old_unit_no_longer_fits_with_the_stray(report):
    with_stray = sizing.reading(10.4)
    without = sizing.reading(10.4, cpp=0.0, cpn=0.0)
    code = ideal_code(6e-12, 1.0, unit_capacitance(10.4, "ff"), STRAY, STRAY)
    report(f"10.4 um at ff: {without:.2f} LSB without the stray, {with_stray:.2f} with it, 6 pF reads {code}")
    assert without <= sizing.FULL_CODE + 1
    assert with_stray > sizing.FULL_CODE + 1
    assert not sizing.fits(10.4, "ff")
    assert code == sizing.FULL_CODE


def test_stray_just_past_the_limit(report):
    # Find the largest equal stray that the chosen unit still reads
    edge = brentq(lambda stray: sizing.reading(SIDE, cpp=stray, cpn=stray) - (sizing.FULL_CODE + 1),
                  0.0, 3e-12, xtol=1e-18)
    report(f"{SIDE} um holds up to {edge * 1e12:.4f} pF on each pin")
    assert STRAY < edge < 1.2e-12
    assert sizing.reading(SIDE, cpp=0.999 * edge, cpn=0.999 * edge) <= sizing.FULL_CODE + 1
    assert sizing.reading(SIDE, cpp=1.001 * edge, cpn=1.001 * edge) > sizing.FULL_CODE + 1


# Check review finding R2

def test_code_at_5p9_pf_reads_below_1023_at_ff(report):
    code = ideal_code(5.9e-12, 1.0, unit_capacitance(SIDE, "ff"), STRAY, STRAY)
    report(f"code {code}")
    assert code < 1023


# Check the codes against the plan

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_codes_against_plan(report, corner):
    cu = unit_capacitance(SIDE, corner)
    points = (0.0, 3e-12, 6e-12)
    inputs = [float(sizing.code_value(cx, 1.0, cu, STRAY, STRAY)) for cx in points]
    codes = [ideal_code(cx, 1.0, cu, STRAY, STRAY) for cx in points]
    report(f"{corner} inputs " + ", ".join(f"{value:.3f}" for value in inputs)
           + f" LSB read {codes}, plan {PLAN_CODES[corner]}")
    # The SAR keeps the last threshold below the input, and the plan's table truncates as well
    assert codes == list(PLAN_CODES[corner])
    assert codes == [math.floor(value) for value in inputs]


def test_ideal_code_thresholds(report):
    cu = unit_capacitance(SIDE, "tt")
    lsb = cu / 32
    report(f"LSB {lsb * 1e15:.3f} fF")
    assert ideal_code(0.0, 1.0, cu) == 0
    assert ideal_code(0.5 * lsb, 1.0, cu) == 0
    assert ideal_code(1.5 * lsb, 1.0, cu) == 1
    assert ideal_code(1.5 * lsb, 2.0, cu) == 2
    assert ideal_code(1023.5 * lsb, 1.0, cu) == 1023
    assert ideal_code(40 * cu, 1.0, cu) == 1023
    assert ideal_code(1.5 * lsb, 1.0, cu, cpp=2 * lsb, cpn=2 * lsb) == 2
    assert list(ideal_code([0.5 * lsb, 2.5 * lsb], 1.0, cu)) == [0, 2]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ideal_code_against_network(report, corner):
    cu = unit_capacitance(SIDE, corner)
    lsb = cu / 32
    for target in (100, 467, 700):
        # Put the input half an LSB inside the code, after the pin shift
        cx = (target + 0.5) * lsb - 2 * STRAY / 4
        network, _, _ = sizing.charge_balance(cx, corner, cpp=STRAY, cpn=STRAY, periods=1)
        report(f"{corner} network {network}, ideal {ideal_code(cx, 1.0, cu, STRAY, STRAY)}")
        assert network == ideal_code(cx, 1.0, cu, STRAY, STRAY) == target


# Check the LSB voltage

def test_lsb_voltage_at_tt_and_3_pf(report):
    cu = unit_capacitance(SIDE, "tt")
    volts = sizing.lsb_voltage(cu, 3e-12, 1.8)
    bare = sizing.lsb_voltage(cu, 3e-12, 1.8, cpp=0.0, cpn=0.0)

    # Work out 2 VREF (Cu/32) over C_A + C_p + 2 Cx + the pin by hand
    load = (31 + 31 / 32) * cu + 0.3e-12 + 6e-12 + 1e-12
    report(f"{volts * 1e3:.4f} mV with 1 pF on each pin, {bare * 1e3:.4f} mV without")
    assert volts == pytest.approx(2 * 1.8 * cu / 32 / load, rel=1e-12)
    assert volts == pytest.approx(1.80e-3, rel=0.01)
    assert bare == pytest.approx(2 * 1.8 * cu / 32 / (load - 1e-12), rel=1e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_lsb_voltage_table(report, corner):
    cu = unit_capacitance(SIDE, corner)
    values = [sizing.lsb_voltage(cu, cx, sizing.CORNERS[corner].vdd) * 1e3 for cx in sizing.SENSOR_POINTS]
    report(f"{corner} " + ", ".join(f"{value:.3f}" for value in values) + " mV")
    assert values == pytest.approx(list(PLAN_LSB_MV[corner]), abs=0.0051)


# Check the two forms of equation (4)

def test_equation_4_sign_and_zero(report):
    cu = unit_capacitance(SIDE, "tt")
    cx = 3e-12
    upper, scaling, lower = 31 * cu, cu, 31 * cu
    c_a = sizing.array_capacitance(cu)
    report("equation (4) against the split form at C_MSB below, at and above k Cx")
    assert equation_4(cx, 1.0, cx, upper, scaling, lower, 1.8) == 0
    assert split_difference(cx, 1.0, cx, c_a, 0.3e-12, 1.8) == 0
    for c_msb in (0.5 * cx, 1.5 * cx):
        printed = equation_4(c_msb, 1.0, cx, upper, scaling, lower, 1.8)
        split = split_difference(c_msb, 1.0, cx, c_a, 0.3e-12, 1.8)
        # The printed sign names V(topy) - V(topx), the split form V(topx) - V(topy)
        assert math.copysign(1, printed) == math.copysign(1, c_msb - cx)
        assert math.copysign(1, split) == -math.copysign(1, printed)
        ratio = (c_a + 2 * cx + 0.3e-12) / (upper + scaling + lower + 2 * cx)
        assert abs(printed / split) == pytest.approx(ratio, rel=1e-12)


def test_threshold_does_not_depend_on_the_load(report):
    report("C_DAC = k Cx for three loads and k = 0.5, 1, 2")
    for k in (0.5, 1.0, 2.0):
        for load in (1e-12, 7e-12, 20e-12):
            assert split_difference(k * 3e-12, k, 3e-12, load, 0.3e-12, 1.8) == 0


@pytest.mark.parametrize("stray", [0.0, STRAY], ids=["no-stray", "stray"])
@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_split_form_against_network(report, corner, stray):
    cu = unit_capacitance(SIDE, corner)
    vref = sizing.CORNERS[corner].vdd
    for code in (0, 467, 512, 1023):
        network = sizing.network_difference(code, 3e-12, corner, cpp=stray, cpn=stray)

        # Equal pins shift C_DAC by their quarter and load each top plate by one pin
        split = split_difference(code * cu / 32 - 2 * stray / 4, 1.0, 3e-12, sizing.array_capacitance(cu),
                                 0.3e-12 + stray, vref)
        report(f"{corner} {stray * 1e12:g} pF pins, code {code}: network {network * 1e3:.4f} mV, "
               f"split {split * 1e3:.4f} mV")
        assert network == pytest.approx(split, rel=1e-9, abs=1e-12)


# Check the shift of the pin parasitics

def test_equal_pin_parasitics_shift_by_a_quarter(report):
    shift = sizing.pin_shift("ff", 50e-15, 50e-15)
    report(f"ff, 50 fF on each pin: {shift * 1e15:.4f} fF")
    assert shift == pytest.approx(25e-15, rel=1e-6)


@pytest.mark.parametrize("corner, code", [("tt", 66), ("ss", 58), ("ff", 76)])
def test_stray_shift_in_codes(report, corner, code):
    lsb = unit_capacitance(SIDE, corner) / 32
    shift = sizing.pin_shift(corner, STRAY, STRAY)
    report(f"{corner}, 1 pF on each pin: {shift * 1e15:.4f} fF, {shift / lsb:.2f} LSB")
    assert shift == pytest.approx(0.5e-12, rel=1e-6)
    assert math.floor(shift / lsb) == code


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_one_pin_parasitic_off_the_quarter(report, corner):
    lsb = unit_capacitance(SIDE, corner) / 32
    for cpp, cpn in ((100e-15, 0.0), (0.0, 100e-15)):
        shift = sizing.pin_shift(corner, cpp, cpn)
        report(f"{corner} Cpp {cpp * 1e15:g} fF, Cpn {cpn * 1e15:g} fF: {shift * 1e15:.2f} fF")
        # VCM stays 0.9 V while VREF follows vdd, so one pin moves the threshold off (Cpp + Cpn)/4
        assert shift == pytest.approx(sizing.pin_shift_formula(corner, cpp, cpn), rel=0.015)
        assert abs(shift - 25e-15) > 0.25 * lsb


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_imbalance_over_the_stray_off_the_quarter(report, corner):
    lsb = unit_capacitance(SIDE, corner) / 32
    for cpp, cpn in ((STRAY + 100e-15, STRAY), (STRAY, STRAY + 100e-15)):
        shift = sizing.pin_shift(corner, cpp, cpn)
        formula = sizing.pin_shift_formula(corner, cpp, cpn)
        report(f"{corner} Cpp {cpp * 1e15:g} fF, Cpn {cpn * 1e15:g} fF: {shift * 1e15:.2f} fF, "
               f"formula {formula * 1e15:.2f} fF")
        # The stray pulls the common mode 9 to 11 mV off VCM at ss and ff, which the formula leaves out
        assert abs(shift - formula) < 0.1 * lsb
        assert abs(shift - (cpp + cpn) / 4) > 0.25 * lsb


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_stray_common_mode_against_hand_formula(report, corner):
    vref = sizing.CORNERS[corner].vdd
    plate = sizing.array_capacitance(unit_capacitance(SIDE, corner)) + 0.3e-12
    common = sizing.pin_common_mode(corner)

    # The pins, sampled at VREF and ground, share their charge with plates held at VCM
    expected = STRAY * (vref - 2 * 0.9) / (2 * (plate + STRAY))
    report(f"{corner} common mode {common * 1e3:+.3f} mV, hand formula {expected * 1e3:+.3f} mV")
    assert common == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert sizing.pin_common_mode(corner, cpp=0.0, cpn=0.0) == pytest.approx(0.0, abs=1e-12)


# Check the sampled noise

def test_top_plate_noise(report):
    cu = unit_capacitance(SIDE, "tt")
    plate = sizing.array_capacitance(cu) + 0.3e-12
    volts = sizing.top_plate_noise(cu, 27.0)
    report(f"tt {volts * 1e6:.2f} uV on {plate * 1e12:.3f} pF")
    assert volts == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / plate), rel=1e-12)
    for corner, info in sizing.CORNERS.items():
        assert sizing.noise_in_lsb(unit_capacitance(SIDE, corner), info.celsius, info.vdd) < 0.03


def test_comparator_noise_with_the_stray(report):
    cu = unit_capacitance(SIDE, "tt")
    load = sizing.array_capacitance(cu) + 0.3e-12 + 1e-12 + 12e-12
    volts = sizing.comparator_noise(cu, 27.0, 6e-12)
    share = volts / sizing.lsb_voltage(cu, 6e-12, 1.8)
    report(f"tt at 6 pF: {volts * 1e6:.2f} uV on {load * 1e12:.3f} pF, {share:.4f} LSB")
    assert volts == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / load), rel=1e-12)
    assert share < 0.03


# Check the settling and leakage budgets

def test_settle_capacitance_against_plan(report):
    cu = unit_capacitance(SIDE, "ss")
    plate = sizing.array_capacitance(cu) + 0.3e-12
    values = [sizing.settle_capacitance(cu, cx) for cx in (3e-12, 3.85e-12, 6e-12)]
    report("ss " + ", ".join(f"{value * 1e12:.3f}" for value in values) + f" pF behind C_T {plate * 1e12:.3f} pF")

    # Compare with C_T (2 Cx + Cpin) / (C_T + 2 Cx + Cpin) and the plan's 3.94, 4.42 and 5.32 pF
    for cx, value, plan in zip((3e-12, 3.85e-12, 6e-12), values, (3.94e-12, 4.42e-12, 5.32e-12)):
        sensor = 2 * cx + STRAY
        assert value == pytest.approx(plate * sensor / (plate + sensor), rel=1e-12)
        assert value == pytest.approx(plan, abs=0.005e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_settle_resistance_just_past_the_limit(report, corner):
    cu = unit_capacitance(SIDE, corner)
    capacitance = sizing.settle_capacitance(cu, 6e-12)
    start = sizing.settle_start_lsb(cu, 6e-12)
    resistance = sizing.settle_resistance(cu, 6e-12)

    def left(scale):
        return start * math.exp(-sizing.SETTLE_TIME / (scale * resistance * capacitance))

    report(f"{corner} start {start:.1f} LSB, R_s2 {resistance * 1e-3:.3f} kOhm leaves {left(1.0):.4f} LSB, "
           f"1 percent more leaves {left(1.01):.4f}")
    assert start == pytest.approx(512 * (12e-12 + STRAY) / (sizing.array_capacitance(cu) + 0.3e-12), rel=1e-12)
    assert left(1.0) == pytest.approx(sizing.SETTLE_ERROR_LSB, rel=1e-9)
    assert left(0.99) < sizing.SETTLE_ERROR_LSB < left(1.01)


def test_leakage_just_past_the_limit(report):
    cu = unit_capacitance(SIDE, "ff")
    current = sizing.leakage_current(cu, 1.98)

    # Express the charge leaked in a conversion in LSB
    lsb_charge = 2 * 1.98 * cu / 32
    shares = [scale * current * sizing.CONVERSION_TIME / lsb_charge for scale in (0.99, 1.0, 1.01)]
    report(f"ff {current * 1e12:.1f} pA gives " + ", ".join(f"{share:.4f}" for share in shares) + " LSB")
    assert shares[1] == pytest.approx(sizing.LEAKAGE_LSB, rel=1e-12)
    assert shares[0] < sizing.LEAKAGE_LSB < shares[2]
    assert current == min(sizing.leakage_current(unit_capacitance(SIDE, corner), info.vdd)
                          for corner, info in sizing.CORNERS.items())


# Check the charge per conversion

def test_msb_trial_charge_against_formula(report):
    cu = unit_capacitance(SIDE, "tt")
    cx = 3e-12
    core = sizing.Core(cu, cx, 1.8, cpp=STRAY, cpn=STRAY)
    core.sample()
    core.connect()
    before = core.totals["vref"]
    core.set_bit(9, True)
    drawn = core.totals["vref"] - before
    # Y's MSB rises to VREF, and the rest of X, 15 31/32 units, follows topx down
    swing = 16 * cu * 1.8 / (sizing.array_capacitance(cu) + 0.3e-12 + STRAY + 2 * cx)
    expected = 16 * cu * (1.8 - swing) + (15 + 31 / 32) * cu * swing
    report(f"MSB trial draws {drawn * 1e12:.4f} pC, formula {expected * 1e12:.4f} pC")
    assert drawn == pytest.approx(expected, rel=1e-9)


def test_supply_charge_balances(report):
    code, from_vref, from_vcm = sizing.charge_balance(3e-12, "tt")
    current = from_vref / sizing.SAMPLE_PERIOD
    report(f"code {code}, {from_vref * 1e12:.2f} pC, {current * 1e6:.3f} uA, {from_vref * 1.8 * 1e12:.2f} pJ")
    assert code == ideal_code(3e-12, 1.0, unit_capacitance(SIDE, "tt"), STRAY, STRAY) == 467
    assert from_vcm == pytest.approx(0.0, abs=1e-18)
    assert 0 < current < sizing.SUPPLY_LIMIT

    # Compare with the plan's 78.6 pJ and 0.44 uA at tt and 3 pF
    assert from_vref * 1.8 == pytest.approx(78.6e-12, abs=0.05e-12)
    assert current == pytest.approx(0.44e-6, abs=0.005e-6)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_vcm_charge_follows_the_common_mode(report, corner):
    _, _, from_vcm = sizing.charge_balance(3e-12, corner)
    plate = sizing.array_capacitance(unit_capacitance(SIDE, corner)) + 0.3e-12

    # Reset returns both top plates from the stray's common mode to VCM
    expected = -2 * plate * sizing.pin_common_mode(corner)
    report(f"{corner} vcm delivers {from_vcm * 1e12:+.4f} pC, two plates give {expected * 1e12:+.4f} pC")
    assert from_vcm == pytest.approx(expected, rel=1e-6)


# Check the refusals

def test_missing_kit_file_through_environment(report, tmp_path, monkeypatch):
    monkeypatch.setenv("CERAL_KIT_ROOT", str(tmp_path))
    report(f"kit root {tmp_path}")
    with pytest.raises(sizing.KitError, match="cannot read kit file"):
        unit_capacitance(SIDE, "tt")


def test_missing_kit_file_through_argument(report, tmp_path):
    target = copy_kit(tmp_path)
    (target / "parameters_cap_low.spice").unlink()
    report("parameters_cap_low.spice removed")
    assert sizing.kit_mim("tt", tmp_path)[0] > 0
    with pytest.raises(sizing.KitError, match="parameters_cap_low"):
        sizing.kit_mim("ff", tmp_path)


@pytest.mark.parametrize("line", [
    ".param sw_cap_mim_ca = {2e-15+corner_factor*two}",
    ".param sw_cap_mim_ca = 2e-15",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*}",
])
def test_garbled_parameter_line(report, tmp_path, line):
    target = copy_kit(tmp_path)
    garble(target, "parameters_cap_nom.spice", "sw_cap_mim_ca", line)
    report(line)
    with pytest.raises(sizing.KitError, match="sw_cap_mim_ca"):
        sizing.kit_mim("tt", tmp_path)


def test_duplicated_parameter_line(report, tmp_path):
    target = copy_kit(tmp_path)
    path = target / "parameters_cap_high.spice"
    path.write_text(path.read_text() + ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    report("sw_cap_mim_dw twice")
    with pytest.raises(sizing.KitError, match="found 2"):
        sizing.kit_mim("ss", tmp_path)


def test_garbled_model_line(report, tmp_path):
    target = copy_kit(tmp_path)
    path = target / "models_capacitors.spice"
    path.write_text(path.read_text().replace("wc = {w+sw_cap_mim_dw*1e6}", "wc = {w+dw*1e6}"))
    report("wc line of the MIM model garbled")
    with pytest.raises(sizing.KitError, match="wc"):
        sizing.kit_mim("tt", tmp_path)


def test_parameter_that_overflows(report, tmp_path):
    target = copy_kit(tmp_path)
    garble(target, "parameters_cap_nom.spice", "sw_cap_mim_ca", ".param sw_cap_mim_ca = {1e308+corner_factor*1e308}")
    report("ca of 2e308")
    with pytest.raises(sizing.KitError, match="not finite"):
        sizing.kit_mim("tt", tmp_path)


# Run the command

def test_command_prints_the_study(report):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, check=False)
    values = figures(done.stdout)
    report(f"{len(values)} figures, side {values.get('unit_side_um')} um")
    assert done.returncode == 0, done.stderr
    assert values["unit_side_um"] == 10.8
    assert 10.7 < values["unit_limit_um"] < 10.8
    assert [values[f"ff.code_{label}"] for label in ("0pf", "3pf", "6pf")] == list(PLAN_CODES["ff"])
    assert values["ff.code_6pf_offset"] == 1010
    assert values["ss.stray_shift_ff"] == 500.0
    assert all(math.isfinite(value) for value in values.values())


def test_command_fails_without_kit(report, tmp_path):
    environment = dict(os.environ, CERAL_KIT_ROOT=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          check=False)
    report(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert "cannot read kit file" in done.stderr
