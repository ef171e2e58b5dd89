import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("crossings/turmic.toml")
OUT = Path("build/crossings")
TABLE = Path("doc/crossings.md")
WORKERS = 3
COMMAND = "signoff sim crossings/turmic.toml BENCH --corner CROSSING -j 1"

# longest first, so that the three workers finish together
BENCHES = [
    ("stability", "loops",
     "The only bench of the current-feedback, rail and right-leg OTA loop margins."),
    ("stress", "device ratings",
     "The only bench of the hv MOS gate and drain stress: start-up, gain toggles, a lead off "
     "and an input held at either rail."),
    ("rails", "rails and output pair",
     "A DC sweep, the shortest bench of rail tracking, Q3 collector-emitter voltage and "
     "output-pair current. The stress bench also reaches Q3 but runs a long transient."),
    ("startup", "bias",
     "The shortest bench that starts the bias network from zero with rows at every corner. "
     "The supply bench is shorter, but its row binds at the typical corner only."),
    ("rld", "right-leg loop",
     "The shortest bench of the right-leg OTA, and the only one of its loop margin and crossover."),
    ("stress_dc", "device ratings at rest",
     "The only bench of the hv MOS stress at the DC operating point of each gain state, where "
     "the nodes that leakage holds have settled."),
    ("noise", "core",
     "The shortest bench of the core (both amplifiers and the gain network) with a row that binds at every corner. The offset bench "
     "is shorter, but its row is judged on the 30-sample mismatch run only."),
]

ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the \w+)?: (.*)$")
NO_VALUE = re.compile(r"^\d+ of \d+ runs? gave no value: at \S+, ")
SEE_LOG = re.compile(r"; see \S+$")


def load(path, seen=()):
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        if include not in seen:
            rows += load(Path(include), seen + (include,))
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def sections(run_deck):
    names = []
    for line in run_deck.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            names.append(words[2])
    return ", ".join(names)


def run(bench, corner):
    folder = OUT / corner / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1",
               "--out", str(folder)]
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment)
        code, output = result.returncode, result.stdout + result.stderr
    except OSError as error:
        code, output = None, f"{command[0]}: {error}"
    seconds = time.monotonic() - start

    # signoff empties --out first, so the log is written after the run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(output)

    # a row with an at key has one value for each of its settings
    values = {}
    table = folder / "spec" / "values.csv"
    if table.is_file():
        with table.open() as handle:
            for entry in csv.DictReader(handle):
                setting = entry["where"].removeprefix(corner).strip()
                values.setdefault(entry["row"], []).append((float(entry["value"]), setting))

    status = {}
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            status[match.group(1)] = (match.group(2), match.group(3))

    decks = sorted(folder.glob(f"spec/{bench}/{corner}/run.sp"))
    if not decks:
        decks = sorted(folder.glob(f"spec/{bench}/{corner}/*/run.sp"))
    return {
        "bench": bench, "corner": corner, "code": code, "seconds": seconds,
        "values": values, "status": status, "folder": folder,
        "sections": sections(decks[0]) if decks else "",
        "last_line": next((line for line in reversed(output.splitlines()) if line.strip()), ""),
    }


def margin(row, value):
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def judge(result, rows):
    cells, misses, failures = [], [], []
    for row in rows:
        name = row["name"]
        state, detail = result["status"].get(name, (None, ""))
        # the worst of a row's settings is the one with the least margin to its limits
        entries = result["values"].get(name)
        value, setting = min(entries, key=lambda entry: margin(row, entry[0])) if entries else (None, "")
        setting = f" at {setting}" if setting else ""
        if state is None or (value is None and state != "not measured"):
            reason = result["last_line"] or "no output"
            if result["code"] not in (0, 1):
                reason = f"exit {result['code']}: {reason}"
            cells.append("failed")
            failures.append((name, reason))
        elif state == "not measured":
            cells.append("failed")
            failures.append((name, SEE_LOG.sub("", NO_VALUE.sub("", detail))))
        elif state == "missed":
            cells.append(f"{value:.5g}{setting}, missed")
            if not row.get("stretch"):
                misses.append((name, f"{value:.5g}{setting} against {limit_text(row)}"))
        else:
            cells.append(f"{value:.5g}{setting}")
    return cells, misses, failures


def corner_text(corner):
    passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    return corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']} C", passives


def write(results, spec_rows, corners, wall):
    lines = [
        f"Generated by `make crossings`, which runs `{COMMAND}` for every bench and crossing "
        "below; edit scripts/crossings.py or crossings/turmic.toml instead of this file.",
        "",
        "# Corner crossings",
        "",
        "The locked corners hold supply, temperature and passives together with the MOS corner. "
        "These runs cross them as far as the specification's ranges allow (supply 3.0 to 3.6 V, "
        "temperature 0 to 70 C). Each block's shortest bench is run once at each crossing, with the "
        "drawn core and right-leg drive extracted and the bias network as its schematic, without "
        "mismatch. The runs are "
        "made by hand before the corners are closed, "
        "and CI does not repeat them. A row with settings of its own (the rating rows, at 0 C "
        "and at 70 C) runs at each of them in place of the crossing's own temperature, and "
        "the table gives its worst figure with the setting that made it.",
        "",
        "## Crossings",
        "",
        "The kit has no skewed diode corner, so the sf and fs crossings use the typical diode "
        "models. The kit sections are read from the deck of each crossing's first run.",
        "",
        "| Crossing | MOS | Supply | Temperature | res, cap, hbt | Kit sections |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        found = next((r["sections"] for r in results if r["corner"] == corner["name"]
                      and r["sections"]), "none, no run reached the deck")
        lines.append("| " + " | ".join((corner["name"], *corner_text(corner), found)) + " |")

    lines += ["", "## Benches", "", "| Bench | Block | Reason |", "|---|---|---|"]
    for bench, block, reason in BENCHES:
        lines.append(f"| {bench} | {block} | {reason} |")

    lines += ["", "## Results", "",
              "A figure that misses its limit is marked missed. A stretch row gates nothing. "
              "A run that gave no figure is marked failed, with its reason under "
              "Misses and failures."]
    misses_all, failures_all = [], []
    for bench, block, _ in BENCHES:
        rows = [row for row in spec_rows if row["figure"].split(".")[0] == bench]
        header = [f"{row['name']} ({limit_text(row)}{', stretch' if row.get('stretch') else ''})"
                  for row in rows]
        lines += ["", f"### {bench} ({block})", "",
                  "| Crossing | " + " | ".join(header) + " | Result | Run time |",
                  "|---|" + "---|" * (len(header) + 2)]
        for result in (r for r in results if r["bench"] == bench):
            cells, misses, failures = judge(result, rows)
            outcome = "met"
            if misses:
                outcome = "missed"
            if failures:
                outcome = "failed"
            lines.append(f"| {result['corner']} | " + " | ".join(cells)
                         + f" | {outcome} | {result['seconds']:.0f} s |")
            where = f"{bench} at {result['corner']}"
            misses_all += [(where, name, text) for name, text in misses]
            failures_all += [(where, name, text, result["folder"]) for name, text in failures]

    lines += ["", "## Misses and failures", ""]
    if not misses_all and not failures_all:
        lines.append("Every binding row was met at every crossing.")
    for where, name, text in misses_all:
        lines.append(f"- {where}: row {name} missed, {text}.")
    grouped = {}
    for where, name, text, folder in failures_all:
        grouped.setdefault((where, text, folder), []).append(name)
    for (where, text, folder), names in grouped.items():
        rows = " and ".join(names)
        lines.append(f"- {where}: row{'s' if len(names) > 1 else ''} {rows} failed, {text} "
                     f"(log in {folder}).")

    minutes, seconds = divmod(round(wall), 60)
    lines += ["", "## Run", "",
              f"The {len(results)} runs took {minutes} min {seconds} s of wall time, "
              f"{WORKERS} at a time with one ngspice thread each. Every run's deck and log "
              f"stay in {OUT}/CROSSING/BENCH."]
    TABLE.write_text("\n".join(lines) + "\n")
    return misses_all, failures_all


def main():
    spec_rows = load(CONFIG)
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    jobs = [(bench, corner["name"]) for bench, _, _ in BENCHES for corner in corners]

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    wall = time.monotonic() - start

    misses, failures = write(results, spec_rows, corners, wall)
    print(f"crossings: {len(results)} runs in {wall / 60:.1f} min, {len(misses)} missed rows, "
          f"{len(failures)} failed rows; table in {TABLE}")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
