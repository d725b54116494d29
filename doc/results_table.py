#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py    results tables from signoff run reports
# ----------------------------------------------------------------------------
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CONFIGS = ["signoff/valsink.toml", "signoff/valsink_array.toml"]
BEGIN   = "<!-- results begin -->"
END     = "<!-- results end -->"

# Netlist behind each bench's figures
NETLIST = {
    "op":          "extracted array",
    "trim":        "extracted array",
    "mismatch":    "extracted array",
    "dc_led":      "extracted array",
    "dc_vdd":      "extracted array",
    "stb":         "extracted array",
    "stb_open":    "extracted array",
    "atest":       "extracted array",
    "iq":          "extracted array",
    "enable":      "extracted array",
    "enable_soft": "extracted array",
    "turnoff":     "extracted array",
    "func":        "extracted array",
    "seq":         "extracted array",
    "vref_fault":  "extracted array",
    "aval":        "extracted array",
    "devices":     "extracted array",
    "array_match": "extracted array",
    "op_time":     "extracted array and schematic",
    "array_dc":    "block with extracted array",
    "ea_dc":       "block with extracted array",
    "ea_clamp":    "block with extracted array",
    "ea_clamp_mc": "block with extracted array",
    "ea_loop":     "block with extracted array",
    "ea_enable":   "block with extracted array",
    "ss_vdd":      "schematic",
    "ss_ramp":     "schematic",
    "old_sweep":   "schematic",
    "old_delay":   "schematic",
    "lsd_flip":    "schematic",
    "vcasc_step":  "schematic",
    "open":        "extracted array",
    "ramp":        "extracted array",
    "set_codes":   "schematic",
    "mux_states":  "schematic",
    "tmc_key":     "schematic",
    "ls_flip":     "schematic",
    "ls_clr":      "schematic",
    "pok_ramp":    "schematic",
    "layout":      "drawn layout",
    "model":       "model against extracted array",
    "tmc_bench":   "logic simulation",
    "tmc_reset":   "logic simulation",
    "tmc_flow":    "routed layout",
}

# What each tag stands for
TAG_WORDS = {
    "extracted array":  "Magic's extraction of the drawn mirror array, with the other blocks "
                        "and the controller's cells as schematics (whole-circuit benches)",
    "extracted array and schematic": "a ratio of the same bench on both netlists",
    "schematic":        "a block bench on the block's SPICE netlist",
    "block with extracted array": "a block bench on the blocks' SPICE netlists with Magic's "
                        "extraction of the drawn mirror array in place of its schematic",
    "drawn layout":     "computed from the layout's geometry record by bench/layout_figures.py",
    "model against extracted array": "the real-number model against the whole circuit with the extracted array",
    "logic simulation": "the controller's RTL or cell netlist in a logic simulator",
    "routed layout":    "the controller after the OpenROAD flow",
}

# A stretch row's note: "stretch row NAME, met on the schematic: 5.6 us
# (at most 10) at ss_cold; 3 values from ..."
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|measured)[^:]*: (\S+) [^()]*\([^)]*\) at (.+?)(?:;|$)")

# The flow times its own Liberty corners, while signoff runs its bench at tt
FLOW_CORNERS = {
    "tmc_flow.setup_slack_ns": "slow and fast",
    "tmc_flow.hold_slack_ns":  "slow and fast",
}

# Checks of a drawn block that stand in its table beside the rows
DRAWN_CHECKS = {
    "drc": "zero errors in the kit's DRC deck",
    "lvs": "layout matches its schematic",
}


class TableError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================

def load_toml(path):
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")


def config_rows(path):
    """Name, kind and [[spec]] rows of a configuration with its includes."""
    rows, kind = [], None
    queue = [path]
    seen = set()
    while queue:
        current = queue.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = load_toml(current)
        kind = kind or data.get("kind")
        include = data.get("include", [])
        queue.extend([include] if isinstance(include, str) else include)
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"{current}: a [[spec]] row lacks its name or figure")
            rows.append(dict(spec, source=current,
                             locked=current.endswith(".limits.toml")))
    if kind is None:
        raise TableError(f"{path}: no kind in the configuration or its includes")
    name = os.path.splitext(os.path.basename(path))[0]
    return name, kind, rows


def netlist_of(row):
    bench = row["figure"].split(".")[0]
    if bench not in NETLIST:
        raise TableError(f"row {row['name']}: bench {bench} has no netlist tag")
    return NETLIST[bench]


STATISTIC_WORDS = {"3sigma": "3 sigma", "sigma": "sigma", "sigma/mean": "sigma over mean",
                   "mean": "mean"}


def number(value):
    return f"{value:g}"


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = with_unit(f"{number(low)} to {number(high)}", unit)
    elif low is not None:
        text = with_unit(f"at least {number(low)}", unit)
    elif high is not None:
        text = with_unit(f"at most {number(high)}", unit)
    else:
        return "none, reported"
    if row.get("statistic"):
        statistic = STATISTIC_WORDS.get(row["statistic"], row["statistic"])
        text += f", {statistic} of {row.get('samples', '?')} samples"
    return text


# ============================================================================
# Pending list
# ============================================================================

def read_pending(path):
    """Keys and reasons of the pending list."""
    entries = []
    try:
        with open(os.path.join(ROOT, path)) as handle:
            for line in handle:
                if not line.strip() or line.lstrip().startswith("#"):
                    continue
                fields = line.split(None, 1)
                entries.append((fields[0], fields[1].strip() if len(fields) > 1 else ""))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    return entries


def pending_reason(entries, key):
    """Reason of the pending entry that covers key (NAME:CHECK or NAME:CHECK:ITEM)."""
    for pattern, reason in entries:
        if fnmatch.fnmatchcase(key, pattern) or key.startswith(pattern + ":"):
            return reason
    return None


# ============================================================================
# Report
# ============================================================================

def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON: {error}")
    if not isinstance(report, dict):
        raise TableError(f"{path}: not a report")
    for key, kind in (("name", str), ("verdict", str), ("checks", dict), ("not_run", list)):
        if not isinstance(report.get(key), kind):
            raise TableError(f"{path}: '{key}' missing or of the wrong type")
    for check, body in report["checks"].items():
        if not isinstance(body, dict) or not isinstance(body.get("status"), str) \
                or not isinstance(body.get("items"), list):
            raise TableError(f"{path}: check {check} lacks its status or items")
        for item in body["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                    or not isinstance(item.get("status"), str):
                raise TableError(f"{path}: an item of {check} lacks its name or status")
    return report


def read_values(path):
    """Values of each row from spec/values.csv, as {row: [(where, value)]}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: header lacks row, where or value")
            for line_number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{line_number}: value {line['value']!r} is not a number")
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    return values


def stretch_value(row, text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"stretch row {row} has no number in its note: {text!r}")
    if not math.isfinite(value):
        raise TableError(f"stretch row {row} is not finite: {text!r}")
    return value


def worst_figure(report, row):
    """Worst figure of a row, or None where the run made none."""
    spec = report["checks"].get("spec")
    key = f"spec.{row}"
    entry = spec.get("figures", {}).get(key) if spec else None
    if entry is None:
        entry = report.get("figures", {}).get(key)
    if entry is None:
        return None
    value = entry.get("value") if isinstance(entry, dict) else entry
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"figure {key} is not a finite number: {value!r}")
    return float(value)


def where_of(item_text, values, worst):
    """Corner of the worst figure: signoff's own words, else the nearest value."""
    found = re.search(r"\)\s+at\s+(.+?)(?:;|$)", item_text or "")
    if found:
        return found.group(1).strip()
    if values:
        nearest = min(values, key=lambda pair: abs(pair[1] - worst))
        if math.isclose(nearest[1], worst, rel_tol=1e-3, abs_tol=1e-12):
            return nearest[0]
    return ""


# ============================================================================
# Results
# ============================================================================

def config_results(config_path, report_path, pending):
    """One result a row, and one a drawn check, for a configuration."""
    name, kind, rows = config_rows(config_path)
    report = read_report(report_path)
    if report["name"] != name:
        raise TableError(f"{report_path} is the report of {report['name']}, not {name}")

    spec = report["checks"].get("spec")
    values = {}
    if spec is not None:
        values_path = os.path.join(os.path.dirname(report_path), "spec", "values.csv")
        values = read_values(values_path)
    items = {item["name"]: item for item in spec["items"]} if spec else {}

    # signoff gives a stretch row as a note of the spec check, not an item
    for note in (spec or {}).get("notes", []):
        found = STRETCH_NOTE.match(note)
        if found:
            name_found, verdict, figure, where = found.groups()
            items.setdefault(name_found, {
                "status": "pass" if verdict in ("met", "measured") else "fail",
                "text": f") at {where}", "stretch_figure": stretch_value(name_found, figure)})

    results = []
    for row in rows:
        item = items.get(row["name"])
        worst = worst_figure(report, row["name"])
        if worst is None and item is not None and "stretch_figure" in item:
            worst = item["stretch_figure"]
        reason = pending_reason(pending, f"{name}:spec:{row['name']}")
        result = {"name": row["name"], "about": row.get("about", ""),
                  "locked": row["locked"], "stretch": bool(row.get("stretch")),
                  "limit": limit_text(row), "unit": row.get("unit", ""),
                  "netlist": netlist_of(row), "worst": worst, "at": "", "range": ""}

        if worst is None or item is None:
            result["status"] = "not run" + (f", pending: {reason}" if reason else "")
            result["worst"] = None
        else:
            result["at"] = FLOW_CORNERS.get(row["figure"]) \
                or where_of(item.get("text"), values.get(row["name"]), worst)
            found = [value for _, value in values.get(row["name"], [])]
            if len(found) > 1 and not row.get("samples"):
                result["range"] = f"{min(found):.5g} to {max(found):.5g}"
            bounded = "min" in row or "max" in row
            if item["status"] == "pass":
                result["status"] = "met" if bounded else "reported"
            elif reason:
                result["status"] = f"pending: {reason}"
            elif result["stretch"]:
                result["status"] = "missed, stretch"
            else:
                result["status"] = "missed"
        results.append(result)

    checks = []
    if kind == "analog":
        for check, limit in DRAWN_CHECKS.items():
            body = report["checks"].get(check)
            if body is None:
                status = "not run"
            elif body["status"] == "pass":
                status = "met"
            else:
                reason = pending_reason(pending, f"{name}:{check}")
                status = f"pending: {reason}" if reason else "missed"
            checks.append({"name": check, "limit": limit, "status": status,
                           "netlist": "drawn layout"})
    return {"name": name, "path": config_path, "verdict": report["verdict"],
            "not_run": report["not_run"], "rows": results, "checks": checks}


def figure_text(result):
    if result["worst"] is None:
        return "not run"
    text = with_unit(f"{result['worst']:.5g}", result["unit"])
    if result["range"]:
        text += f" (range {result['range']})"
    return text


def row_label(result, literal=False):
    name = f"``{result['name']}``" if literal else result["name"]
    return name + (" (stretch)" if result["stretch"] else "")


def groups(configs):
    """Table groups in order: title and rows."""
    for config in configs:
        locked = [row for row in config["rows"] if row["locked"]]
        own = [row for row in config["rows"] if not row["locked"]]
        if locked:
            yield f"{config['path']}, specification rows", locked, config
        if own:
            yield f"{config['path']}, the project's own rows", own, config


def run_words(configs, commit, date):
    verdicts = "; ".join(f"{config['name']} {config['verdict']}"
                         + (", spec not run" if "spec" in config["not_run"] else "")
                         for config in configs)
    return f"signoff run of commit {commit} on {date} ({verdicts})"


# ============================================================================
# Writers
# ============================================================================

def used_tags(configs):
    tags = {row["netlist"] for config in configs for row in config["rows"]}
    tags |= {check["netlist"] for config in configs for check in config["checks"]}
    return [(tag, words) for tag, words in TAG_WORDS.items() if tag in tags]


def legend_rst(configs):
    lines = ["Each figure is tagged by the netlist it comes from, as follows.", ""]
    cells = [[tag, words] for tag, words in used_tags(configs)]
    return lines + rst_table(["Netlist", "Meaning"], cells)


def rst_table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headers] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return lines + [""]


def write_rst(configs, commit, date, path):
    lines = [
        ".. " + "-" * 76,
        f".. {os.path.basename(path)}    generated by doc/results_table.py",
        ".. " + "-" * 76,
        f".. From the {run_words(configs, commit, date)}.",
        "",
        f"The figures of this section come from the {run_words(configs, commit, date)}.",
        "",
    ]
    lines += legend_rst(configs)
    for title, rows, config in groups(configs):
        lines += [f"The following table gives the rows of {title}.", ""]
        cells = [[row_label(row, literal=True), row["about"], row["limit"], figure_text(row),
                  row["at"], row["netlist"], row["status"]] for row in rows]
        lines += rst_table(["Row", "Parameter", "Limit", "Worst figure", "At", "Netlist",
                            "Status"], cells)
    for config in configs:
        if config["checks"]:
            lines += [f"The drawn checks of {config['path']} are the following.", ""]
            cells = [[check["name"], check["limit"], check["netlist"], check["status"]]
                     for check in config["checks"]]
            lines += rst_table(["Check", "Limit", "Netlist", "Status"], cells)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def markdown_section(configs, commit, date, section="2"):
    lines = [
        f"<!-- generated by doc/results_table.py from the {run_words(configs, commit, date)} -->",
        "",
        f"The tables below give every row of the sign-off configurations with its worst "
        f"figure over the corners, from the {run_words(configs, commit, date)}. "
        "Each figure is tagged by the netlist it comes from:",
        "",
    ]
    lines += [f"- *{tag}*: {words}." for tag, words in used_tags(configs)] + [""]
    heading = 0
    for title, rows, config in groups(configs):
        heading += 1
        lines += [f"### {section}.{heading} {title}", "",
                  "| Row | Limit | Worst figure | At | Netlist | Status |",
                  "|---|---|---|---|---|---|"]
        for row in rows:
            cells = [row_label(row), row["limit"], figure_text(row), row["at"],
                     row["netlist"], row["status"]]
            lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
        lines.append("")
    for config in configs:
        if config["checks"]:
            heading += 1
            lines += [f"### {section}.{heading} {config['path']}, drawn checks", "",
                      "| Check | Limit | Netlist | Status |", "|---|---|---|---|"]
            for check in config["checks"]:
                lines.append(f"| {check['name']} | {check['limit']} | {check['netlist']} "
                             f"| {check['status']} |")
            lines.append("")
    return "\n".join(lines)


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"the README must hold {BEGIN} and {END} once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{section}\n{END}{tail}"


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables from signoff reports")
    parser.add_argument("--commit", required=True, help="commit of the signoff run")
    parser.add_argument("--date", required=True, help="date of the signoff run")
    parser.add_argument("--config", action="append",
                        help="configuration, once for each (default: both of the project)")
    parser.add_argument("--reports", default="build/signoff",
                        help="folder holding NAME/report.json for each configuration")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--rst", help="electrical characteristics table to write")
    parser.add_argument("--readme", help="README whose results section is replaced")
    options = parser.parse_args(argv)
    if not (options.rst or options.readme):
        parser.error("name --rst, --readme or both")

    try:
        pending = read_pending(options.pending)
        configs = []
        for config in options.config or CONFIGS:
            name = os.path.splitext(os.path.basename(config))[0]
            report = os.path.join(options.reports, name, "report.json")
            configs.append(config_results(config, report, pending))
        if options.readme:
            with open(options.readme) as handle:
                text = replace_section(handle.read(),
                                       markdown_section(configs, options.commit, options.date))
    except TableError as error:
        print(f"results_table.py: error: {error}", file=sys.stderr)
        return 1

    if options.rst:
        write_rst(configs, options.commit, options.date, options.rst)
        print(f"results_table.py: wrote {options.rst}")
    if options.readme:
        with open(options.readme, "w") as handle:
            handle.write(text)
        print(f"results_table.py: wrote the results section of {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
