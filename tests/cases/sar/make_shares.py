# DNL share cases for the SAR loop

import pathlib

FOLDER = pathlib.Path(__file__).resolve().parent
UNIT = 2.39800e-13
STRAY = "1e-12"

# Take the nominal case with the pin stray alone, and without parasitics, noise, drift or mismatch
QUIET = {
    "midx_parasitic_f": "0", "midy_parasitic_f": "0",
    "midx_coupling_f": "0", "midy_coupling_f": "0",
    "cpp_f": STRAY, "cpn_f": STRAY,
    "noise_v": "1e-7",
}

# Make the MSB group of X 0.05 percent heavy
HEAVY_MSB = " ".join([f"{16 * UNIT * 1.0005:.6e}"] + [f"{units * UNIT:.5e}" for units in (8, 4, 2, 1)])

# One cause each, at its share of the DNL budget
SHARES = {
    "share_midx_parasitic": {"midx_parasitic_f": f"{0.15 * UNIT:.5e}", "midy_parasitic_f": f"{0.15 * UNIT:.5e}"},
    "share_midx_coupling": {"midx_coupling_f": "0.6e-15", "midy_coupling_f": "0.6e-15"},
    "share_msb_group": {"x_upper_f": HEAVY_MSB},
    "share_mismatch": {"mismatch_samples": "40"},
    # 258 pA for 1 us onto one top plate, over C_A + Cp + Cpin + 2 Cx at 3.33 pF
    "share_drift": {"drift_v_per_bit": "16.5e-6"},
}


def write_cases():
    lines = (FOLDER / "nominal.txt").read_text().splitlines()
    for name, changes in SHARES.items():
        values = {**QUIET, **changes}
        text = [f"# SAR spec input {name}, written by tests/cases/sar/make_shares.py"]
        for line in lines[1:]:
            key = line.split("=")[0].strip()
            if key == "mismatch_samples" and "mismatch_samples" not in changes:
                continue
            text.append(f"{key} = {values[key]}" if key in values and "=" in line else line)
        (FOLDER / f"{name}.txt").write_text("\n".join(text) + "\n")
        print(f"wrote {name}.txt")


if __name__ == "__main__":
    write_cases()
