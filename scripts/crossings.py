#!/usr/bin/env python3
"""Run the shortest bench of every block once at each corner crossing and write doc/crossings.md."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/quesp.toml"
OUT = Path("build/crossings")
DOC = ROOT / "doc" / "crossings.md"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STEPPING = re.compile(r"(dynamic gmin stepping|true gmin stepping|gmin stepping|source stepping)", re.I)


def parsed(settings):
    """Settings such as ("temp=0", "vdd=1.62") as a map from name to value."""
    return {key: float(value) for key, value in (item.split("=") for item in settings)}


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    settings: tuple
    text: str

    def applied(self, bench):
        """The settings that the bench's deck takes: temperature always, a supply only where the deck uses it.

        signoff refuses a setting that a deck never reads, and a cell bench with fixed biases sees only the
        crossing's process and temperature.
        """
        deck = (ROOT / "bench" / f"{bench}.sp").read_text() if bench else ""
        return tuple(item for item in self.settings
                     if item.startswith("temp=") or re.search(r"\{\s*" + item.split("=")[0] + r"\b", deck))

    def folder(self, bench=None):
        """Run folder name that signoff gives this corner with the settings that the bench takes."""
        settings = self.applied(bench) if bench else self.settings
        return self.corner + "".join(f"_{key}_{value}" for key, value in parsed(settings).items())


CROSSINGS = [
    Crossing("sf_70", "sf_cold", ("temp=70",), "sf, 70 C, 1.98 V, VDDH 1.33 V"),
    Crossing("fs_0", "fs_hot", ("temp=0",), "fs, 0 C, 1.98 V, VDDH 1.33 V"),
    Crossing("ss_raised", "ss_cold", ("vhot=1.47",), "ss, 0 C, 1.62 V, VDDH 1.47 V"),
    Crossing("ff_0_low", "ff_hot", ("temp=0", "vdd=1.62"), "ff, 0 C, 1.62 V, VDDH 1.47 V"),
    Crossing("ss_raised_vdd", "ss_cold", ("vdd=1.98",), "ss, 0 C, 1.98 V, VDDH 1.33 V"),
]

# block, benches, and why that bench
BLOCKS = [
    ("bitcell_hot", "snm_hot, wm_hot", "butterfly and write trip of one cell, matched devices"),
    ("bitcell_cold", "snm_cold, wm_cold", "butterfly and write trip of one cell, matched devices"),
    ("sense_amp_hot, sense_amp", "sa_offset", "offset by bisection, 200 mismatch samples"),
    ("precharge, region_control_hot, region_control_cold, output_mux", "sense_column",
     "one column of each region from the wordline to Q"),
    ("quesp_sequencer, timing, predecoder, row_decoder, hot_rail_switch, wl_driver_dual, wl_driver, "
     "write_driver, gate cells", "read_access", "the shortest macro run, 14 cycles of writes and reads in both regions"),
    ("supplies, rail switch n-wells", "powerup", "legal power-up with reset held low"),
]

# Matched devices for the hot cell. Its rows are all sampled, so the figure is read from the run and held to
# the limit of its binding rows.
SIM_OPTIONS = {
    "snm_hot": ["--samples", "0"],
    "wm_hot": ["--samples", "0"],
    "snm_cold": [],
    "wm_cold": [],
    "sa_offset": [],
    "sense_column": [],
    "read_access": [],
    "powerup": [],
}
MACRO_BENCHES = ("read_access", "powerup")

# Figures that no row names but that must hold a row's limit: a wrong bit anywhere is a failure.
EXTRA_LIMITS = {"sense_column.errors": ("max", 0.0, "function_corners")}


@dataclass
class Result:
    crossing: Crossing
    bench: str
    folder: Path
    figures: dict = field(default_factory=dict)
    failure: str = ""
    operating_point: str = ""


def load_config(path):
    """Every [[spec]] and [[goal]] of a configuration and the files that it includes."""
    data = tomllib.loads((ROOT / path).read_text())
    specs, goals = list(data.get("spec", [])), list(data.get("goal", []))
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_specs, more_goals = load_config(included)
        specs += more_specs
        goals += more_goals
    return specs, goals


def limits(specs):
    """Tightest binding bound of each figure, with the rows that set it. Sigma rows carry no bound."""
    table = {}
    for row in specs:
        if row.get("stretch") or row.get("statistic") not in (None, "mean"):
            continue
        entry = table.setdefault(row["figure"], {"min": None, "max": None, "rows": [], "unit": row.get("unit", "")})
        if "min" in row and (entry["min"] is None or row["min"] > entry["min"]):
            entry["min"] = float(row["min"])
        if "max" in row and (entry["max"] is None or row["max"] < entry["max"]):
            entry["max"] = float(row["max"])
        entry["rows"].append(row["name"])
    for figure, (kind, value, row) in EXTRA_LIMITS.items():
        table.setdefault(figure, {"min": None, "max": None, "rows": [row], "unit": "bits"})[kind] = value
    return table


def printed_figures(folder):
    """'name = number' lines of the deck's log and the post script's log in one run folder."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def sampled_figures(spec_folder, bench, specs):
    """Statistics of the sampled rows of a bench, from the run's values.csv, under figure@statistic."""
    path = spec_folder / "values.csv"
    if not path.is_file():
        return {}
    rows = {row["name"]: row for row in specs}
    figures = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            row = rows.get(line["row"])
            if row and row["figure"].startswith(bench + ".") and row.get("samples"):
                name = row["figure"].split(".", 1)[1] + "@" + row.get("statistic", "every")
                figures[name] = float(line["value"])
    return figures


def operating_point(log):
    """How ngspice found the operating point: 'direct', or the stepping that it needed."""
    if not log.is_file():
        return "no log"
    deck = log.with_name("run.sp")
    text = deck.read_text(errors="replace") if deck.is_file() else ""
    if re.search(r"^\s*tran\s.*\buic\s*$", text, re.M):
        if re.search(r"^\.ic\s", text, re.M):
            return "none, starts from its stored state (uic)"
        return "none, starts from 0 V (uic)"
    found = STEPPING.findall(log.read_text(errors="replace"))
    if not found:
        return "direct"
    return ", ".join(sorted({step.lower() for step in found}))


def expected_figures(bench, specs):
    """Figures that a run of the bench must give: a statistic for each sampled row, unless it runs matched."""
    matched = "--samples" in SIM_OPTIONS[bench]
    names = set()
    for row in specs:
        figure_bench, _, name = row["figure"].partition(".")
        if figure_bench != bench:
            continue
        if row.get("samples") and not matched:
            names.add(f"{name}@{row.get('statistic', 'every')}")
        else:
            names.add(name)
    return names


def run(crossing, bench, specs, schematic=False):
    out = OUT / crossing.name / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1", "--out", str(out)]
    for item in crossing.applied(bench):
        command += ["--at", item]
    command += SIM_OPTIONS[bench] + (["--schematic"] if schematic else [])
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    except OSError as error:
        result = Result(crossing, bench, ROOT / out)
        result.failure = f"signoff did not start ({error})"
        return result
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(done.stdout + done.stderr)
    (ROOT / out / "sim.exit").write_text(f"{done.returncode}\n")
    return collect(crossing, bench, specs, done.stdout, done.returncode, done.stderr)


def reread(crossing, bench, specs):
    """Result of the last run of a bench at a crossing, from the files that it left."""
    out = ROOT / OUT / crossing.name / bench
    if not (out / "sim.log").is_file():
        result = Result(crossing, bench, out)
        result.failure = "no earlier run to read"
        return result
    exit_file = out / "sim.exit"
    code = int(exit_file.read_text()) if exit_file.is_file() else 1
    return collect(crossing, bench, specs, (out / "sim.log").read_text(), code, "")


def collect(crossing, bench, specs, stdout, returncode, stderr):
    out = OUT / crossing.name / bench
    result = Result(crossing, bench, ROOT / out / "spec" / bench / crossing.folder(bench))
    samples = sorted(result.folder.parent.glob(result.folder.name + "_sample_*"))
    if not result.folder.is_dir() and not samples:
        result.failure = f"no run folder {crossing.folder(bench)} (exit {returncode})"
        return result
    if result.folder.is_dir():
        result.figures = printed_figures(result.folder)
    result.figures.update(sampled_figures(ROOT / out / "spec", bench, specs))
    if bench in MACRO_BENCHES:
        result.operating_point = operating_point(result.folder / "run.log")

    # signoff sim exits 1 for a missed row too, so a failed run is told by its own lines
    missing = sorted(expected_figures(bench, specs) - set(result.figures))
    broken = [line for line in stdout.splitlines() if "not measured" in line or ": ngspice:" in line]
    if returncode not in (0, 1):
        result.failure = f"signoff sim exit {returncode}: {stderr.strip()[:120]}"
    elif broken:
        result.failure = broken[0][:160]
    elif missing:
        result.failure = "no value for " + ", ".join(missing)
    elif any(math.isnan(value) for value in result.figures.values()):
        result.failure = "a figure is not a number"
    return result


def judge(value, bound):
    if bound["min"] is not None and value < bound["min"]:
        return False
    if bound["max"] is not None and value > bound["max"]:
        return False
    return True


def limit_text(bound):
    parts = []
    if bound["min"] is not None:
        parts.append(f"at least {bound['min']:g}")
    if bound["max"] is not None:
        parts.append(f"at most {bound['max']:g}")
    return " and ".join(parts) + (f" {bound['unit']}" if bound["unit"] else "")


def goal_rows(results):
    """Least split less five offset sigmas at each crossing, from read_access and sa_offset of that crossing."""
    rows = []
    for region in ("hot", "cold"):
        line = {"bench": "read_access, sa_offset", "figure": f"split_{region}_mv - 5 x {region}_offset_mv sigma",
                "limit": "at least 0 mV", "row": f"goals split_{region}_over_5sigma_*", "cells": {}}
        for crossing in CROSSINGS:
            access = results.get((crossing.name, "read_access"))
            offset = results.get((crossing.name, "sa_offset"))
            if not access or not offset or access.failure or offset.failure:
                line["cells"][crossing.name] = ("run failed", False)
                continue
            value = access.figures[f"split_{region}_mv"] - 5 * offset.figures[f"{region}_offset_mv@sigma"]
            line["cells"][crossing.name] = (f"{value:.4g}", value >= 0)
        rows.append(line)
    return rows


def table_rows(results, specs):
    bounds = limits(specs)
    rows = []
    for bench in SIM_OPTIONS:
        names = sorted({name for (_, run_bench), result in results.items() if run_bench == bench
                        for name in result.figures if f"{bench}.{name.split('@')[0]}" in bounds
                        and "@" not in name})
        names += sorted(expected_figures(bench, specs) - set(names))
        for name in dict.fromkeys(names):
            bound = bounds.get(f"{bench}.{name.split('@')[0]}")
            line = {"bench": bench, "figure": name.replace("@", " "), "cells": {},
                    "limit": limit_text(bound) if bound and "@" not in name else "no limit",
                    "row": ", ".join(bound["rows"][:2]) + (" and more" if len(bound["rows"]) > 2 else "")
                    if bound else "split goals below"}
            for crossing in CROSSINGS:
                result = results[(crossing.name, bench)]
                if result.failure:
                    line["cells"][crossing.name] = ("run failed", False)
                elif name not in result.figures:
                    line["cells"][crossing.name] = ("no value", False)
                else:
                    value = result.figures[name]
                    held = judge(value, bound) if bound and "@" not in name else True
                    line["cells"][crossing.name] = (f"{value:.4g}", held)
            rows.append(line)
    return rows + goal_rows(results)


def cell(text, held):
    return text if held else f"**{text}** (missed)" if text not in ("run failed", "no value") else f"**{text}**"


def rows_at(crossing, specs):
    """Rows of the configuration that CI holds at exactly this crossing: its corner alone, with its settings."""
    return [row["name"] for row in specs if row.get("corners") == [crossing.corner]
            and {key: float(value) for key, value in row.get("at", {}).items()} == parsed(crossing.settings)]


def write_doc(results, specs, command, started, finished, schematic, chosen, commit, earlier):
    held = [(crossing.name, rows_at(crossing, specs)) for crossing in CROSSINGS]
    in_ci = [f"{name} ({', '.join(rows)})" for name, rows in held if rows]
    lines = [
        "<!-- Generated by scripts/crossings.py (make crossings); edit the script, not this file. -->",
        "",
        "# Corner crossings",
        "",
        "The signed-off corners hold the 1.8 V supply and the hot rail at fixed pairs. The specification's ranges "
        "also allow the pairs in between, so each block's shortest bench is run once, outside CI, at the crossings "
        "of process, temperature and the two supplies in the table below. "
        + ("All figures come from the schematic with estimated wire loads, the hot subarray's too."
           if schematic else "The macro benches simulate the extracted hot subarray, the sequencer's kit cells as "
           "extracted from the kit's layouts, and the schematic of every other block, with estimated wire loads. "
           "The block benches simulate schematics.")
        + (" CI holds some rows at a crossing too: " + "; ".join(in_ci) + "." if in_ci else ""),
        "",
        f"This file was written by `{command}`, which ran from {started} to {finished} (machine time) on commit "
        f"{commit}"
        + (f" and reran {', '.join(chosen)}. The other benches were read from the folders of the whole run on commit "
           f"{earlier[0]}, from {earlier[1]} to {earlier[2]}." if chosen else ".")
        + " Each run's deck, logs and tables are kept under `build/crossings/CROSSING/BENCH/`.",
        "",
        "| Crossing | Corner and settings | Process, temperature, 1.8 V supply, VDDH |",
        "|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | `--corner {crossing.corner} "
                     + " ".join(f"--at {item}" for item in crossing.settings) + f"` | {crossing.text} |")
    lines += ["", "## Blocks and their benches", "",
              "| Blocks | Bench | What it runs |", "|---|---|---|"]
    lines += [f"| {blocks} | {benches} | {what} |" for blocks, benches, what in BLOCKS]
    lines += [
        "",
        "The design contains no kit resistors or capacitors, so the crossing of passives against transistors does "
        "not apply. The estimated wire loads are ideal capacitors of the netlists, not kit devices.",
        "",
        "## Results",
        "",
        "A figure is held to the tightest binding limit among the rows that name it. The hot cell runs with matched "
        "devices, so its SNM and write trip are held to the limits of the mean rows. The offset sigmas come from "
        "200 samples and are held, with the least split of `read_access` at the same crossing, to the split goals. "
        "A missed limit or a failed run is set in bold. The hot cell benches hold their own fixed biases and the "
        "cold cell benches use "
        "no VDDH, so they take only the settings that their decks read.",
        "",
        "| Bench | Figure | Limit | Row | " + " | ".join(c.name for c in CROSSINGS) + " |",
        "|---|---|---|---|" + "---|" * len(CROSSINGS),
    ]
    for row in table_rows(results, specs):
        lines.append(f"| {row['bench']} | {row['figure']} | {row['limit']} | {row['row']} | "
                     + " | ".join(cell(*row["cells"][c.name]) for c in CROSSINGS) + " |")
    lines += ["", "## Operating point", "",
              "ngspice's log of each macro run says whether the operating point needed gmin or source stepping.", "",
              "| Bench | " + " | ".join(c.name for c in CROSSINGS) + " |", "|---|" + "---|" * len(CROSSINGS)]
    for bench in MACRO_BENCHES:
        lines.append(f"| {bench} | " + " | ".join(results[(c.name, bench)].operating_point or "no log"
                                                 for c in CROSSINGS) + " |")
    failed = [result for result in results.values() if result.failure]
    lines += ["", "## Failed runs", ""]
    if failed:
        lines += [f"- {r.bench} at {r.crossing.name}: {r.failure}" for r in failed]
    else:
        lines.append("Every run gave its figures.")
    DOC.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once, each on one core (about 3 GB "
                        "for a macro run)")
    parser.add_argument("--schematic", action="store_true", help="simulate the hot subarray's schematic, not its "
                        "extracted layout")
    parser.add_argument("--only", default="", help="rerun these benches (commas between them) and read the others "
                        "from the last run's folders")
    args = parser.parse_args()
    specs, _ = load_config(CONFIG)
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    # commit and times of the last whole run, which a run of some benches reads the others from
    last_run = ROOT / OUT / "last_run.txt"
    earlier = last_run.read_text().splitlines() if last_run.is_file() else []

    # longest runs first
    first = ["read_access", "sa_offset", "powerup", "sense_column"]
    benches = first + [bench for bench in SIM_OPTIONS if bench not in first]
    chosen = [name for name in args.only.split(",") if name]
    if chosen and len(earlier) < 3:
        sys.exit(f"{last_run}: no whole earlier run to read the other benches from")
    unknown = [name for name in chosen if name not in SIM_OPTIONS]
    if unknown:
        sys.exit("unknown bench: " + ", ".join(unknown))
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(c.name, b): pool.submit(run, c, b, specs, args.schematic) for b in benches for c in CROSSINGS
                   if not chosen or b in chosen}
    results = {key: future.result() for key, future in futures.items()}
    for bench in benches:
        for crossing in CROSSINGS:
            if (crossing.name, bench) not in results:
                results[(crossing.name, bench)] = reread(crossing, bench, specs)

    finished = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    command = " ".join(["python3 scripts/crossings.py"] + sys.argv[1:])
    if not chosen:
        last_run.parent.mkdir(parents=True, exist_ok=True)
        last_run.write_text(f"{commit}\n{started}\n{finished}\n")
    write_doc(results, specs, command, started, finished, args.schematic, chosen, commit, earlier)

    failed = [f"{r.bench} at {r.crossing.name}: {r.failure}" for r in results.values() if r.failure]
    missed = [f"{row['bench']} {row['figure']} at {name}: {text}" for row in table_rows(results, specs)
              for name, (text, held) in row["cells"].items() if not held]
    for line in failed:
        print("run failed:", line, file=sys.stderr)
    for line in missed:
        print("missed:", line, file=sys.stderr)
    print(f"wrote {DOC.relative_to(ROOT)}: {len(results)} runs, {len(failed)} failed, {len(missed)} figures missed")
    sys.exit(1 if failed or missed else 0)


if __name__ == "__main__":
    main()
