# ------------------------------------------------------------------
# datasheet_tables.py  Datasheet tables from a sign-off run folder
# ------------------------------------------------------------------
import csv
import json
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# row, description, limit, unit and number format
ROWS = [
    ("function", "1 MHz over 30 MHz gain from enable", "at least 20", "dB", "{:.1f}"),
    ("cutoff_error", "Cutoff error after the code is chosen", "at most 5", "%", "{:.2f}"),
    ("tuning_step", "Largest step between adjacent codes", "at most 4", "%", "{:.2f}"),
    ("im3", "IM3, two tones of 200 mVpp at 4.0 and 4.4 MHz", "at most -46 (stretch -55)", "dBc", "{:.1f}"),
    ("noise", "Input-referred noise, 10 kHz to 10 MHz, from .noise", "at most 200", "uVrms", "{:.0f}"),
    ("aux_im3_gain", "Cell IM3 gain of the auxiliary pair", "at least 6", "dB", "{:.1f}"),
    ("aux_im3_gain_mismatch", "The same, lowest of 20 fixed-seed samples", "at least 6", "dB", "{:.1f}"),
    ("wake", "Wake-up to 1 % of the final envelope", "at most 2 (stretch 0.5)", "us", "{:.2f}"),
    ("powerdown_current", "Power-down supply current, ff at 85 C", "at most 5", "uA", "{:.3f}"),
    ("power", "Power", "at most 7", "mW", "{:.2f}"),
    ("cmfb_phase_margin", "Worst common-mode loop phase margin", "at least 45", "deg", "{:.1f}"),
    ("replica_phase_margin", "Replica loop phase margin", "at least 45", "deg", "{:.1f}"),
    ("bias_startup", "Bias start-up from enable and supply ramp", "at most 2", "us", "{:.2f}"),
    ("model_agreement", "Model IM3 against the transistors", "at most 3", "dB", "{:.2f}"),
    ("mirror_loop_margin", "Error amplifier mirror loop margin", "at least 45", "deg", "{:.1f}"),
    ("follower_loop_margin", "Auxiliary mirror follower loop margin", "at least 45", "deg", "{:.1f}"),
    ("cm_step_overshoot", "Node common-mode overshoot, codes 0 and 15", "at most 20", "%", "{:.1f}"),
    ("cm_step_settling", "Node common-mode settling to 2 %", "at most 500", "ns", "{:.0f}"),
    ("tail_headroom", "Smallest VDS - VDSAT of every tail", "at least 0.05", "V", "{:.3f}"),
    ("aux_sense_headroom", "VDS - VDSAT of MAUXD, which sets the auxiliary tails", "at least 0.05", "V", "{:.3f}"),
    ("replica_n", "G_M1*R of a main cell", "1.92 to 2.08", "", "{:.3f}"),
    ("replica_n_vcm", "The same at ff, vcm 1.14 and 1.26 V", "1.92 to 2.08", "", "{:.3f}"),
    ("replica_n_mismatch", "The same, mean +/- 3 sigma of 20 samples at tt", "1.92 to 2.08", "", "{:.3f}"),
]

SOURCE = {"model_agreement": "model and extracted"}

# rows at the crossings: row, description, limit, unit and number format
CROSSINGS = [
    ("crossing_cutoff_ss_hot", "Cutoff error after the code is chosen", "at most 5", "%", "{:.2f}"),
    ("crossing_cutoff_ff_cold", "Cutoff error after the code is chosen", "at most 5", "%", "{:.2f}"),
    ("crossing_cutoff_ss_rc_low", "Cutoff error after the code is chosen", "at most 5", "%", "{:.2f}"),
    ("crossing_cutoff_ff_rc_high", "Cutoff error after the code is chosen", "at most 5", "%", "{:.2f}"),
    ("crossing_tuning_step_rc", "Largest step between adjacent codes", "at most 4", "%", "{:.2f}"),
    ("crossing_aux_im3_gain_ss_hot", "Cell IM3 gain of the auxiliary pair", "at least 6", "dB", "{:.1f}"),
    ("aux_sense_headroom_ss_hot", "VDS - VDSAT of MAUXD", "at least 0.05", "V", "{:.3f}"),
]

PLACES = {
    "ss_rc_low": "ss transistors, low R and C, -20 C, 1.62 V",
    "ff_rc_high": "ff transistors, high R and C, 85 C, 1.98 V",
}


def values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet_tables: no {path}")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return found


def printed(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"datasheet_tables: no {path}")
    found = {}
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(w) for w in widths), ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + cell for cell in row[1:]]
    return "\n".join(lines)


def characteristics(found):
    rows = []
    for name, text, limit, unit, form in ROWS:
        if name not in found:
            sys.exit(f"datasheet_tables: the run has no row {name}")
        cells = {corner: "" for corner in CORNERS}
        points = found[name]
        if name == "replica_n_mismatch":
            low, high = sorted(value for _, value in points)
            cells["tt"] = f"{form.format(low)} to {form.format(high)}"
        elif name == "aux_im3_gain_mismatch":
            cells["tt"] = form.format(min(value for _, value in points))
        elif name == "replica_n_vcm":
            cells["ff"] = " and ".join(form.format(value) for _, value in points)
        else:
            for where, value in points:
                corner = where.split()[0]
                if corner in cells:
                    cells[corner] = form.format(value)
        label = f"{text} ({unit})" if unit else text
        rows.append([label, limit] + [cells[c] for c in CORNERS] + [SOURCE.get(name, "extracted")])
    return table(["Characteristic", "Limit", "tt", "ss", "ff", "Source"], rows, [34, 16, 11, 11, 11, 17])


def place(where):
    """Readable condition from a run's corner and its row's parameters."""
    corner, *settings = where.split()
    if corner in PLACES:
        return PLACES[corner]
    words = [corner]
    for setting in settings:
        key, value = setting.split("=")
        if key == "temp":
            words.append(f"{float(value):g} C")
        elif key == "vdd":
            words.append(f"{float(value):.2f} V")
        else:
            sys.exit(f"datasheet_tables: no wording for {setting}")
    return ", ".join(words)


def crossings(*found):
    merged = {}
    for each in found:
        merged.update(each)
    rows = []
    for name, text, limit, unit, form in CROSSINGS:
        if name not in merged:
            sys.exit(f"datasheet_tables: the runs have no row {name}")
        for where, value in merged[name]:
            rows.append([f"{text} ({unit})", limit, place(where), form.format(value)])
    return table(["Characteristic", "Limit", "Condition", "Figure"], rows, [34, 14, 34, 18])


def codes(folder):
    per_corner = {}
    for corner in CORNERS:
        found = printed(Path(folder) / "spec" / "cutoff" / corner / "run.log")
        if "code" not in found:
            sys.exit(f"datasheet_tables: the {corner} cutoff run chose no code")
        per_corner[corner] = found
    rows = []
    for code in range(16):
        row = [str(code)]
        for corner in CORNERS:
            found = per_corner[corner]
            value = found.get(f"f3db_code{code}")
            if value is None:
                sys.exit(f"datasheet_tables: the {corner} cutoff run has no code {code}")
            mark = " (chosen)" if int(found["code"]) == code else ""
            row.append(f"{value:.2f}{mark}")
        rows.append(row)
    return table(["Code", "tt (MHz)", "ss (MHz)", "ff (MHz)"], rows, [10, 30, 30, 30])


MODEL = [
    ("fit_range_v", "Fit range of vid (V)", "{:.2f}"),
    ("gm1_ma_v1", "gm1 (mS)", "{:.4f}"),
    ("gm3_ma_v3", "gm3 (mA/V3)", "{:.4f}"),
    ("gm5_ma_v5", "gm5 (mA/V5)", "{:.3f}"),
    ("gm7_ma_v7", "gm7 (mA/V7)", "{:.2f}"),
    ("gout_us", "Output conductance per side (uS)", "{:.2f}"),
    ("gout_dc_us", "The same from the DC output sweeps, not used (uS)", "{:.2f}"),
    ("go03_ua", "Output term go03, vod^3 (uA/V3)", "{:.3f}"),
    ("go05_ua", "Output term go05, vod^5 (uA/V5)", "{:.3f}"),
    ("go12_ua", "Output term go12, vid vod^2 (uA/V3)", "{:.3f}"),
    ("go21_ua", "Output term go21, vid^2 vod (uA/V3)", "{:.3f}"),
    ("go14_ua", "Output term go14, vid vod^4 (uA/V5)", "{:.3f}"),
    ("go23_ua", "Output term go23, vid^2 vod^3 (uA/V5)", "{:.3f}"),
    ("go32_ua", "Output term go32, vid^3 vod^2 (uA/V5)", "{:.3f}"),
    ("go41_ua", "Output term go41, vid^4 vod (uA/V5)", "{:.2f}"),
    ("gcm_ms", "Common-mode conductance per side (mS)", "{:.2f}"),
    ("cout_ff", "Output capacitance per side (fF)", "{:.0f}"),
    ("cin_ff", "Input capacitance per side (fF)", "{:.0f}"),
    ("ctail_ff", "Tail gate capacitance (fF)", "{:.0f}"),
    ("ct1_ff", "Transcapacitance ct1 (fF)", "{:.1f}"),
    ("qt3_fc_v3", "Output charge qt3 (fC/V3)", "{:.1f}"),
    ("qt5_fc_v5", "Output charge qt5 (fC/V5)", "{:.0f}"),
    ("qt7_fc_v7", "Output charge qt7 (fC/V7)", "{:.0f}"),
    ("qi3_fc_v3", "Input charge qi3 (fC/V3)", "{:.1f}"),
    ("qi5_fc_v5", "Input charge qi5 (fC/V5)", "{:.0f}"),
    ("qi7_fc_v7", "Input charge qi7 (fC/V7)", "{:.0f}"),
    ("qtail_fc_v2", "Tail charge coefficient (fC/V2)", "{:.3f}"),
    ("ktail_per_v", "Relative change of gm1 with the tail line (1/V)", "{:.3f}"),
    ("vtail0_v", "Tail line at rest (V)", "{:.4f}"),
    ("code", "Code", "{:.0f}"),
    ("im3_transistor_dbc", "IM3, transistor filter (dBc)", "{:.2f}"),
    ("im3_model_dbc", "IM3, model filter (dBc)", "{:.2f}"),
    ("im3_error_db", "Difference (dB)", "{:.2f}"),
]


def model(folder):
    per_corner = {c: printed(Path(folder) / "spec" / "model" / c / "command.log") for c in CORNERS}
    rows = []
    for name, text, form in MODEL:
        row = [text]
        for corner in CORNERS:
            if name not in per_corner[corner]:
                sys.exit(f"datasheet_tables: the {corner} model run printed no {name}")
            row.append(form.format(per_corner[corner][name]))
        rows.append(row)
    return table(["Parameter", "tt", "ss", "ff"], rows, [46, 18, 18, 18])


def areas(report):
    path = Path(report)
    if not path.is_file():
        sys.exit(f"datasheet_tables: no {path}")
    figures = json.loads(path.read_text())["checks"]["lvs"]["figures"]
    rows = []
    for name, figure in sorted(figures.items()):
        cell = name.removesuffix(".area_um2")
        rows.append([cell, f"{figure['value']:.0f}"])
    if not rows:
        sys.exit(f"datasheet_tables: {path} holds no cell area")
    return table(["Cell", "Area (um2)"], rows, [50, 50])


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_tables.py SIGNOFF_FOLDER CROSSINGS_FOLDER ANALOG_REPORT")
    folder, crossing_folder, report = sys.argv[1:]
    for title, text in (("characteristics", characteristics(values(folder))),
                        ("crossings", crossings(values(folder), values(crossing_folder))),
                        ("codes", codes(folder)), ("model", model(folder)), ("areas", areas(report))):
        print(f".. {title}\n\n{text}\n")
