"""Writes the datasheet's results table from the figures of a `signoff run`.

    python3 scripts/results_table.py BUILD RUN

BUILD is the build folder of that run (holding signoff/NAME/spec/values.csv for the channel and for each drawn
block's own configuration) and RUN the words that name it in the datasheet. The table replaces the lines between the
two markers in doc/datasheet.md.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
START = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"

BLOCKS = ["ota", "comparator", "dac", "clamp"]
NAMES = {"ota": "OTA", "bias": "bias", "comparator": "comparator", "dac": "DAC", "clamp": "clamp", "reset": "reset",
         "ls_up": "ls_up", "ls_down": "ls_down"}
LOGIC = {
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow_slack_slow": "routed sequencer (OpenROAD)",
    "flow_slack_fast": "routed sequencer (OpenROAD)",
    "flow_violations": "routed sequencer (OpenROAD)",
}
MODEL = {"model_threshold": "model, from block decks", "model_threshold_nominal": "model, from block decks",
         "model_agreement": "model and whole circuit", "sine_brackets": "model and whole circuit"}


def listing(names):
    names = [NAMES[name] for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_words(config):
    """What each netlist kind of signoff's values.csv means for this configuration's cells."""
    setup = tomllib.loads(config.read_text())
    cells = setup["library"]["cells"]
    drawn = [entry["name"] for entry in setup.get("cell", []) if entry.get("layout")]
    schematic = [name for name in cells if name not in drawn]
    extracted = "every block extracted" if config.stem == "swellsense" and not schematic else f"{listing(drawn)} extracted"
    # With every listed cell drawn, a deck that signoff still counts as on the schematic holds the kit's logic cells
    # (the sequencer's drivers and loads), which come from the kit's own netlists.
    undrawn = f"{listing(schematic)} schematic" if schematic else "kit logic cells from the kit's netlists"
    return {"configured": extracted, "layout": extracted, "schematic": f"{extracted}, {undrawn}"}


def rows(limits):
    return [row for row in tomllib.loads(limits.read_text())["spec"]]


def project_rows(config):
    return [row for row in tomllib.loads(config.read_text()).get("spec", [])]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


def number(value):
    value = float(value)
    return f"{value:.4g}" if value != 0 else "0"


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    sources = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
            sources[record["row"]] = record["netlist"]
    return values, sources


def cell(found):
    if not found:
        return ""
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


def table(build):
    channel = ROOT / "signoff" / "swellsense.toml"
    specs = rows(ROOT / "signoff" / "swellsense.limits.toml") + project_rows(channel)
    values, netlists = read_values(build / "signoff" / "swellsense" / "spec" / "values.csv")
    words = dict.fromkeys(values, netlist_words(channel))
    for block in BLOCKS:
        block_values, block_netlists = read_values(build / "signoff" / block / "spec" / "values.csv")
        block_words = netlist_words(ROOT / "signoff" / f"{block}.toml")
        for spec in rows(ROOT / "signoff" / f"{block}.limits.toml"):
            name = f"{block}: {spec['name']}"
            if spec["name"] not in block_values:
                raise SystemExit(f"the run has no figure for row {name}")
            specs.append(dict(spec, name=name))
            values[name] = block_values[spec["name"]]
            netlists[name] = block_netlists.get(spec["name"], "")
            words[name] = block_words
    lines = ["| row | figure | unit | " + " | ".join(CORNERS) + " | limit | source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in specs:
        name = spec["name"]
        if name not in values:
            raise SystemExit(f"the run has no figure for row {name}")
        if name in LOGIC:
            source = LOGIC[name]
        elif name in MODEL:
            source = f"{MODEL[name]} ({words[name]['configured']})"
        else:
            source = words[name].get(netlists.get(name, ""), netlists.get(name, ""))
        statistic = f", {spec['statistic']} of {spec['samples']} samples" if spec.get("samples") else ""
        cells = [cell(values[name].get(corner)) for corner in CORNERS]
        about = spec['about'].replace('|', '\\|')
        lines.append(f"| {name} | {about}{statistic} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {limit_text(spec)} | {source} |")
    return lines


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    build, run = Path(sys.argv[1]), sys.argv[2]
    datasheet = ROOT / "doc" / "datasheet.md"
    text = datasheet.read_text()
    if START not in text or END not in text:
        raise SystemExit("doc/datasheet.md has no results-table markers")
    block = [START, "", f"Every row at every corner that binds it, from {run}. A blank cell is a corner that the row "
             "does not bind; two figures are the least and greatest of that corner's cases or the mean less and plus "
             "three sigma of its mismatch samples.", ""] + table(build) + ["", END]
    before, rest = text.split(START, 1)
    after = rest.split(END, 1)[1]
    datasheet.write_text(before + "\n".join(block) + after)


if __name__ == "__main__":
    main()
