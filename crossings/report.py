"""Corner crossings of micwake: runs the benches through signoff sim and writes doc/crossings.md."""

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/micwake_crossings.toml"
SIGNOFF_CONFIG = "signoff/micwake.toml"
LIMITS = "signoff/micwake.limits.toml"
DOCUMENT = "doc/crossings.md"

# shortest benches of each block and the crossings where they run
LNA_BENCHES = ["ac", "noise", "stab", "power", "pd", "pd_entry", "bias_gen_op", "wake", "compress"]
LNA_CORNERS = ["ff_hot_1v08", "ss_hot_bcs", "ff_cold_wcs", "sf", "fs"]
RX_BENCHES = ["rx", "lo_gen", "lo_gen_start", "rx_pd"]
RX_CORNERS = ["ss_cold_bcs", "ff_hot_1v08", "ff_cold_wcs"]

# runs at locked corners
MISMATCH = {"name": "mismatch", "benches": ["ac"], "corners": ["ss_hot", "ff_cold"], "samples": 30}
REFERENCE = {"name": "reference", "benches": ["noise"], "corners": ["ss_hot"], "samples": 0}

# Split supplies, 0.24 V apart with each at one end of the range: vddlo_offset moves vddlo from the
# corner's vdd. The rx post reads p_lo_mw at vddlo = vdd, so the split runs leave it out.
SPLIT_SUPPLY = 0.24
SPLIT = [
    {"name": "split_lo_high", "benches": ["rx", "rx_pd"], "corners": ["ff_hot_1v08", "ss_cold"],
     "samples": 0, "at": {"vddlo_offset": SPLIT_SUPPLY}, "omit": ["rx.p_lo_mw"]},
    {"name": "split_lo_low", "benches": ["rx", "rx_pd"], "corners": ["ff_hot", "ss_cold_1v32"],
     "samples": 0, "at": {"vddlo_offset": -SPLIT_SUPPLY}, "omit": ["rx.p_lo_mw"]},
]
BLOCKS = ["lna", "rx"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|failed)(?:\s|$)")
SHOWN = re.compile(rf"(\w+)=(none|({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma \S+\))?)")


class ReportError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    samples: int
    at: tuple = ()
    fault: str = ""
    figures: dict = field(default_factory=dict)


@dataclass
class Row:
    name: str
    figure: str
    source: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: list = None
    samples: int = 0
    stretch: bool = False

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"

    def holds(self, values):
        if not values or any(math.isnan(value) for value in values):
            return False
        low = self.min is None or min(values) >= self.min
        high = self.max is None or max(values) <= self.max
        return low and high

    def bound_corners(self, typical):
        """Where signoff holds the row: its own corners, else a mismatch row at the typical corner, else everywhere."""
        if self.corners is not None:
            return self.corners
        return typical if self.samples else None


def read_toml(path):
    try:
        return tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def crossing_corners():
    """The corners that the crossings configuration adds to the locked ones."""
    corners = read_toml(CONFIG).get("corner", [])
    if not corners:
        raise ReportError(f"{CONFIG} defines no corner of its own")
    return corners


def run_sets(blocks=BLOCKS):
    """One signoff sim a bench, so that a bench that signoff cannot start leaves the others standing."""
    known = {corner["name"] for corner in crossing_corners()}
    known |= {corner["name"] for corner in read_toml(LIMITS).get("corner", [])}
    sets = []
    if "lna" in blocks:
        sets += [{"name": bench, "benches": [bench], "corners": LNA_CORNERS, "samples": 0} for bench in LNA_BENCHES]
        sets += [MISMATCH, REFERENCE]
    if "rx" in blocks:
        sets += [{"name": bench, "benches": [bench], "corners": RX_CORNERS, "samples": 0} for bench in RX_BENCHES]
        sets += SPLIT
    if missing := sorted({corner for run_set in sets for corner in run_set["corners"]} - known):
        raise ReportError(f"{CONFIG} defines no corner {', '.join(missing)}")
    return sets


def at_words(at):
    """The conditions as signoff sim prints them after the corner."""
    return [f"{name}={float(value)}" for name, value in at]


def rows():
    """Locked rows of the specification, then the project's own rows."""
    found = []
    for path, source in ((LIMITS, "locked"), (SIGNOFF_CONFIG, "own")):
        for entry in read_toml(path).get("spec", []):
            if "figure" not in entry or ("min" not in entry and "max" not in entry):
                raise ReportError(f"row {entry.get('name')} of {path} has no figure or no bound")
            found.append(Row(entry["name"], entry["figure"], source, entry.get("min"), entry.get("max"),
                             entry.get("unit", ""), entry.get("corners"), entry.get("samples", 0),
                             entry.get("stretch", False)))
    return found


# Running

def sim_command(run_set, out, jobs, schematic):
    command = ["signoff", "sim", CONFIG, *run_set["benches"], "--corner", ",".join(run_set["corners"]),
               "--samples", str(run_set["samples"]), "-j", str(jobs), "--out", str(out / run_set["name"])]
    for word in at_words(run_set.get("at", {}).items()):
        command += ["--at", word]
    return command + ["--schematic"] * schematic


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tree_state():
    """The commit and the files that differ from it, read without touching the index."""
    git = ["git", "--no-optional-locks", "-C", str(ROOT)]
    commit = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changes = subprocess.run([*git, "status", "--porcelain"], capture_output=True, text=True)
    difference = subprocess.run([*git, "diff", "HEAD"], capture_output=True)
    if commit.returncode or changes.returncode or difference.returncode:
        return "unknown (git failed)"
    changed = [line[3:] for line in changes.stdout.splitlines()]
    if not changed:
        return commit.stdout.strip()
    digest = f", diff {hashlib.sha1(difference.stdout).hexdigest()[:10]}" if difference.stdout else ""
    return f"{commit.stdout.strip()} with {len(changed)} changed files ({', '.join(changed)}){digest}"


def invocations(record):
    """The report runs that filled a folder, oldest first. A folder of one run keeps them at the top level."""
    keys = ("command", "started", "tree", "tree_end", "schematic", "jobs")
    return record.get("invocations") or [{key: record[key] for key in keys if key in record}]


def run_all(out, jobs, schematic, invocation, blocks=BLOCKS):
    """Run the blocks' sets into out. Sets of other blocks that an earlier run left there are kept."""
    out.mkdir(parents=True, exist_ok=True)
    earlier = json.loads((out / "run.json").read_text()) if (out / "run.json").is_file() else None
    sets = run_sets(blocks)
    now = {"command": invocation, "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
           "tree": tree_state(), "schematic": schematic, "jobs": jobs}
    kept, before = [], []
    if earlier is not None:
        if any(entry.get("schematic", False) != schematic for entry in invocations(earlier)):
            raise ReportError(f"{out} holds runs on other netlists (schematic {not schematic}); give another --out")
        names = {run_set["name"] for run_set in sets}
        kept = [entry for entry in earlier["sets"] if entry["name"] not in names]
        before = invocations(earlier)
        for entry in kept:
            entry.setdefault("invocation", 0)
    record = {**now, "invocations": before + [now], "sets": kept}
    environment = os.environ | {"OPENBLAS_NUM_THREADS": "1"}
    for run_set in sets:
        command = sim_command(run_set, out, jobs, schematic)
        print(shlex.join(command), flush=True)
        cpu, wall = cpu_seconds(), time.monotonic()
        with open(out / f"{run_set['name']}.log", "w") as log:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment)
        record["sets"].append(run_set | {"command": shlex.join(command), "exit": done.returncode, "invocation": len(before),
                               "cpu_s": cpu_seconds() - cpu, "wall_s": time.monotonic() - wall})
    now["tree_end"] = record["tree_end"] = tree_state()
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# Reading

def folder_figures(folder):
    """Every 'name = number' line of a run's deck and post logs, names in lower case."""
    figures = {}
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise ReportError(f"{logs[0]} is missing")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if match := VALUE_LINE.match(line):
                value = math.nan if match[2] == "failed" else float(match[2])
                figures.setdefault(match[1].lower(), []).append(value)
    return figures


def shown_figures(text):
    """The figures of one summary line of signoff sim, or None where the line reports a fault."""
    text = re.sub(r" and \d+ more$", "", text)
    shown = {}
    for word in text.split(", "):
        match = SHOWN.fullmatch(word)
        if not match:
            return None
        shown[match[1]] = None if match[2] == "none" else (float(match[3]), float(match[4] or match[3]))
    return shown


def agree(shown, figures, where):
    """Check the figures read from the logs against those that signoff printed, to 5 significant digits."""
    for name, printed in shown.items():
        values = figures.get(name)
        if values is None:
            raise ReportError(f"{where}: signoff printed {name}, which the logs do not hold")
        finite = [value for value in values if not math.isnan(value)]
        if printed is None:
            if finite and len(finite) == len(values):
                raise ReportError(f"{where}: signoff printed {name}=none, the logs hold numbers")
            continue
        for read, want in ((min(finite, default=math.nan), printed[0]), (max(finite, default=math.nan), printed[1])):
            if not math.isclose(read, want, rel_tol=1e-4, abs_tol=1e-15):
                raise ReportError(f"{where}: {name} is {read:g} in the logs, signoff printed {want:g}")


def point_folder(label):
    return re.sub(r"[^\w.+-]", "_", label)


def read_set(run_set, out):
    log_path = out / f"{run_set['name']}.log"
    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    exit_code = run_set["exit"]
    summaries = dict(re.findall(r"(?m)^(\S+ \S+(?: \S+=\S+)*(?: mismatch)?): (.*)$", text))
    netlists = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", text)
    runs = []
    at = tuple(run_set.get("at", {}).items())
    omit = set(run_set.get("omit", []))
    for bench in run_set["benches"]:
        for corner in run_set["corners"]:
            point = " ".join([bench, corner, *at_words(at)])
            labels = [(point, 0)]
            if run_set["samples"]:
                labels.append((f"{point} mismatch", run_set["samples"]))
            for label, samples in labels:
                run = Run(bench, corner, samples, at)
                runs.append(run)
                summary = summaries.get(label)
                if summary is None:
                    run.fault = f"signoff sim printed no result for this run (exit {exit_code}, log {log_path})"
                    continue
                shown = shown_figures(summary)
                if shown is None:
                    run.fault = summary
                    continue
                base = out / run_set["name"] / "spec" / bench
                if samples:
                    for number in range(1, samples + 1):
                        sample = point_folder(f"{point.split(' ', 1)[1]} sample {number}")
                        for name, values in folder_figures(base / sample).items():
                            run.figures.setdefault(name, []).extend(values)
                else:
                    run.figures = folder_figures(base / point_folder(point.split(" ", 1)[1]))
                agree(shown, run.figures, label)
                run.figures = {name: values for name, values in run.figures.items() if f"{bench}.{name}" not in omit}
    return runs, netlists[1] if netlists else None


# Writing

def number(value):
    return "failed" if math.isnan(value) else f"{value:.4g}"


def shown_values(values):
    if len(values) == 1 or min(values) == max(values):
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def judge(figure, values, corner, all_rows, typical):
    """Limit text, verdict and the rows missed (each with whether it binds here), for one figure at one corner."""
    matching = [row for row in all_rows if row.figure == figure and not row.stretch]
    if not matching:
        return "", "", []
    binding = [row for row in matching if row.bound_corners(typical) is None or corner in row.bound_corners(typical)]
    chosen = binding or matching
    missed = [(row, bool(binding)) for row in chosen if not row.holds(values)]
    limit = "; ".join(dict.fromkeys(row.limit() for row in chosen))
    verdict = "missed" if missed else "met"
    if not binding:
        verdict += f" (row binds at {', '.join(matching[0].bound_corners(typical))} only)"
    return limit, verdict, missed


def case_title(corner, samples, settings, at=()):
    if samples:
        return f"{corner}, {samples} mismatch samples"
    setting = settings.get(corner)
    if not setting:
        return " ".join([corner, *at_words(at)])
    passives = f"{setting['res']} passives" if "res" in setting else "typical passives"
    offset = dict(at).get("vddlo_offset")
    if offset is not None:
        return (f"{corner} with vddlo {setting['vdd'] + offset:g} V ({setting['process']}, vdd {setting['vdd']:g} V, "
                f"{setting['temp']:g} C, {passives})")
    conditions = "".join(f", {word}" for word in at_words(at))
    return f"{corner} ({setting['process']}, {setting['vdd']:g} V, {setting['temp']:g} C, {passives}{conditions})"


def case_name(run):
    return " ".join([run.corner, *at_words(run.at)]) + (f", {run.samples} samples" if run.samples else "")


def collect(record, out):
    """Every run of a crossings folder, and the netlists that signoff sim reports it simulated."""
    # signoff sim names the blocks that it took from their schematics, so the others are extracted
    runs, schematics, unreported = [], set(), []
    for run_set in record["sets"]:
        found, netlist = read_set(run_set, out)
        runs += found
        if netlist is None:
            unreported.append(f"not reported by signoff sim for {run_set['name']}")
        elif netlist.startswith("Schematic of "):
            schematics.update(netlist.removeprefix("Schematic of ").split(", "))
    drawn = [cell for cell in read_toml(SIGNOFF_CONFIG).get("library", {}).get("cells", []) if cell not in schematics]
    netlists = [f"schematic of {', '.join(sorted(schematics))}"] * bool(schematics)
    netlists += [f"extracted layout of {', '.join(drawn)}"] * bool(drawn) + unreported
    return runs, netlists


def comparison(out, compare, figures):
    """Lines of a table of the row figures of this run against an earlier one, case by case."""
    record = json.loads((compare / "run.json").read_text()) if (compare / "run.json").is_file() else None
    if record is None:
        raise ReportError(f"{compare / 'run.json'} is missing")
    earlier, earlier_netlists = collect(record, compare)
    now, now_netlists = collect(json.loads((out / "run.json").read_text()), out)
    table = {}
    for which, runs in enumerate((earlier, now)):
        for run in runs:
            for name, values in run.figures.items():
                figure = f"{run.bench}.{name}"
                if figure in figures and not run.fault:
                    table.setdefault((case_name(run), figure), [None, None])[which] = values
    first = invocations(record)[0]
    lines = [f"Earlier run: `{first['command']}`, started {first['started']}, {'; '.join(earlier_netlists)}. "
             f"This run: {'; '.join(now_netlists)}.", "",
             "| Case | Figure | Earlier run | This run |", "|---|---|---|---|"]
    for (case, figure), (before, after) in table.items():
        lines.append(f"| {case} | {figure} | {shown_values(before) if before else 'not run'} | "
                     f"{shown_values(after) if after else 'not run'} |")

    # The tightest row, noise figure at ss_hot, in words
    before, after = table.get(("ss_hot", "noise.nf_max_db"), (None, None))
    limit = next((row.max for row in rows() if row.figure == "noise.nf_max_db"), None)
    if before and after and limit is not None:
        lines += ["", f"The noise figure at ss_hot is {max(before):.2f} dB in the earlier run and {max(after):.2f} dB "
                  f"in this one, {max(after) - max(before):.2f} dB apart, which leaves {limit - max(after):.2f} dB "
                  f"below the {limit:g} dB row."]
    return lines


def records(folders):
    """Lines of a table of every figure of single signoff sim runs kept outside the crossings."""
    lines = ["| Run folder | Bench | Corner | Finished | Figure | Value |", "|---|---|---|---|---|---|"]
    for folder in folders:
        benches = sorted((folder / "spec").glob("*/*/run.log"))
        if not benches:
            raise ReportError(f"{folder} holds no signoff sim run")
        for log in benches:
            finished = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
            post = log.parent / "post.log"
            if not post.is_file():
                raise ReportError(f"{post} is missing, so the run's figures were never measured")
            for name, values in folder_figures(log.parent).items():
                if name.startswith(("gain", "p1db", "drop", "recovery")) or name.endswith("shift_mv"):
                    lines.append(f"| {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder} | "
                                 f"{log.parent.parent.name} | {log.parent.name} | {finished:%Y-%m-%d %H:%M} UTC | "
                                 f"{name} | {shown_values(values)} |")
    return lines


def write_document(out, document=ROOT / DOCUMENT, compare=None, large_signal=()):
    record = json.loads((out / "run.json").read_text()) if (out / "run.json").is_file() else None
    if record is None:
        raise ReportError(f"{out / 'run.json'} is missing: run the crossings first")
    all_rows = rows()
    corners = crossing_corners()
    settings = {corner["name"]: corner for corner in corners}
    locked = {corner["name"]: corner for corner in read_toml(LIMITS).get("corner", [])}
    settings.update(locked)
    typical = [name for name, corner in locked.items() if corner.get("process") == "tt"]

    runs, netlists = collect(record, out)

    cases = {}
    for run in runs:
        cases.setdefault((run.corner, run.samples, run.at), []).append(run)
    order = list(dict.fromkeys([(corner["name"], 0, ()) for corner in corners if (corner["name"], 0, ()) in cases] + list(cases)))

    missed, failed, tables = [], [], []
    summary_figures = list(dict.fromkeys(row.figure for row in all_rows if not row.stretch))
    summary = {}
    for key in order:
        corner, samples, at = key
        title = case_title(corner, samples, settings, at)
        lines = [f"### {title}", ""]
        if samples:
            lines += ["| Bench | Figure | Least | Greatest | Limit | Verdict |", "|---|---|---|---|---|---|"]
        else:
            lines += ["| Bench | Figure | Value | Limit | Verdict |", "|---|---|---|---|---|"]
        for run in cases[key]:
            if run.fault:
                failed.append((title, run.bench, run.fault))
                lines.append(f"| {run.bench} | | {escape(run.fault)} |" + " |" * (2 if samples else 1) + " failed |")
                continue
            for name, values in run.figures.items():
                figure = f"{run.bench}.{name}"
                limit, verdict, missed_rows = judge(figure, values, corner, all_rows, typical)
                missed += [(title, row, binds, values) for row, binds in missed_rows]
                if figure in summary_figures:
                    summary.setdefault(title, {})[figure] = (values, verdict)
                if samples:
                    finite = [value for value in values if not math.isnan(value)]
                    least = number(min(finite)) if finite else "failed"
                    greatest = number(max(finite)) if finite else "failed"
                    if len(finite) < len(values):
                        greatest += f" ({len(values) - len(finite)} failed)"
                    lines.append(f"| {run.bench} | {name} | {least} | {greatest} | {limit} | {verdict} |")
                else:
                    lines.append(f"| {run.bench} | {name} | {shown_values(values)} | {limit} | {verdict} |")
        tables += lines + [""]

    by_name = {entry["name"]: entry for entry in record["sets"]}
    cpu = sum(entry["cpu_s"] for entry in record["sets"])
    wall = sum(entry["wall_s"] for entry in record["sets"])
    text = [
        f"Generated by `{shlex.join(['python3', 'crossings/report.py', *sys.argv[1:]])}` (`make crossings`) from the "
        "runs below; edit the generator, not this file.",
        "",
        "# Corner crossings",
        "",
        "The locked corners pair slow transistors with a low supply and the high-resistance, high-capacitance passives, "
        "and fast transistors with a high supply and the low ones. The specification's supply and temperature ranges "
        "and the kit's corners allow other pairings, and some of them are harder for micwake than any locked corner. "
        "We run the shortest bench of every block once at each crossing below, outside CI, and judge each figure "
        "against the specification's locked rows and the project's own rows of the sign-off configuration. "
        "A figure with no row is printed without a verdict. A row that holds at one corner only (active power at tt, "
        "power-down current at ff_hot, the mismatch rows at tt) is judged here for information and marked so.",
        "",
        "The crossings configuration includes the sign-off configuration, so it simulates whatever netlists that "
        "configuration names. Once the core has its layout key there, `make crossings` runs on the extracted core, "
        "and `make crossings SCHEMATIC=1` goes back to the schematics. A schematic run holds only the wire loads "
        "that the schematics estimate, so the crossings are run again on the extracted core.",
        "",
        "| Case | Transistors | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                    f"{corner.get('res', 'typical')} |")
    text += ["", f"The LNA's benches ({', '.join(LNA_BENCHES)}) run at {', '.join(LNA_CORNERS)}, and the receiver's "
             f"({', '.join(RX_BENCHES)}) at {', '.join(RX_CORNERS)}."]
    if "mismatch" in by_name and "reference" in by_name:
        mismatch, reference = by_name["mismatch"], by_name["reference"]
        text[-1] += (f" Mismatch runs take {mismatch['samples']} fixed-seed samples of the "
                     f"{', '.join(mismatch['benches'])} bench at {' and '.join(mismatch['corners'])}. The "
                     f"{', '.join(reference['benches'])} bench also runs at {', '.join(reference['corners'])} for comparison.")
    text += ["", "The LO path takes en and enb from the vdd domain, so the receiver also runs with its two supplies "
             f"{SPLIT_SUPPLY:g} V apart, each at one end of the specification's range, active (rx) and in power-down "
             "(rx_pd). The vddlo_offset parameter of those benches moves vddlo and the 2xLO clock's level from the "
             "corner's vdd. ss_cold_1v32 is ss_cold with vdd at the top of the range, for the case with vddlo below vdd. "
             "The rx bench's script reads its p_lo_mw at vddlo = vdd, so the split cases leave that figure out.", "",
             "| Case | Transistors | Temperature (C) | vdd (V) | vddlo (V) |", "|---|---|---|---|---|"]
    for split in SPLIT:
        for name in split["corners"]:
            setting = settings[name]
            vddlo = setting["vdd"] + split["at"]["vddlo_offset"]
            text.append(f"| {name}, vddlo_offset {split['at']['vddlo_offset']:+g} | {setting['process']} | "
                        f"{setting['temp']:g} | {setting['vdd']:g} | {vddlo:g} |")
    text += ["", "## Run", "", "| Item | Value |", "|---|---|"]
    for number, invocation in enumerate(invocations(record)):
        text += [f"| Command | `{invocation['command']}` |",
                 f"| Started | {invocation['started']} |",
                 f"| Sources | {escape(invocation.get('tree', 'not recorded'))} |"]
        if invocation.get("tree_end", invocation.get("tree")) != invocation.get("tree"):
            text.append(f"| Sources at the end | {escape(invocation['tree_end'])}, so files changed during the run |")
        for entry in record["sets"]:
            if entry.get("invocation", 0) == number:
                text.append(f"| {entry['name']} | `{entry['command']}` exited {entry['exit']}, "
                            f"{entry['cpu_s'] / 60:.1f} CPU min |")
    text += [f"| Netlists | {escape('; '.join(netlists))} |",
             f"| CPU time | {cpu / 60:.1f} min |",
             f"| Wall time | {wall / 60:.1f} min with {record['jobs']} parallel jobs |"]
    text += ["", "## Missed rows", ""]
    if missed:
        text += ["Rows that bind only at another corner are judged here for information.", "",
                 "| Case | Row | Binds here | Figure | Value | Limit |", "|---|---|---|---|---|---|"]
        text += [f"| {title} | {row.name} ({row.source}) | {'yes' if binds else 'no'} | {row.figure} | "
                 f"{shown_values(values)} | {row.limit()} |" for title, row, binds, values in missed]
    else:
        text.append("Every row that binds was met in every case that ran.")
    text += ["", "## Failed runs", ""]
    if failed:
        text += ["| Case | Bench | Fault |", "|---|---|---|"]
        text += [f"| {title} | {bench} | {escape(fault)} |" for title, bench, fault in failed]
    else:
        text.append("Every run finished.")
    columns = [figure for figure in summary_figures if any(figure in values for values in summary.values())]
    text += ["", "## Summary", "", "Row figures in each case, with the worst sample of a mismatch run. "
             "A missed row is marked with an asterisk.", "",
             "| Case | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for title, values in summary.items():
        cells = []
        for figure in columns:
            if figure not in values:
                cells.append("")
                continue
            numbers, verdict = values[figure]
            cells.append(shown_values(numbers) + (" *" if verdict.startswith("missed") else ""))
        text.append(f"| {title} | " + " | ".join(cells) + " |")
    if compare is not None:
        text += ["", "## Against the earlier run", "",
                 "The same cases from an earlier run, row figures only. With the schematic as the earlier run, "
                 "this shows what the drawn core's wiring costs.", ""]
        text += comparison(out, compare, set(summary_figures))
    if large_signal:
        text += ["", "## Large-signal records", "",
                 "Single runs through the sign-off configuration, kept outside CI: the input P1dB sweep "
                 "(`make p1db`, at tt) and the blocker transient (`make blocker`, at ff_hot). Each figure is read "
                 "from the run folder named.", ""]
        text += records(large_signal)
    text += ["", "## Figures", ""] + tables
    document.write_text("\n".join(text).rstrip() + "\n")
    return missed, failed


def escape(text):
    return text.replace("|", r"\|").replace("\n", " ")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 crossings/report.py", description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings", help="run folder (default build/crossings)")
    parser.add_argument("--jobs", type=int, default=2, help="parallel simulations (default 2)")
    parser.add_argument("--schematic", action="store_true", help="simulate schematics even where a layout exists")
    parser.add_argument("--blocks", nargs="+", choices=BLOCKS, default=BLOCKS,
                        help="run these blocks' benches and keep the others' runs in --out (default all)")
    parser.add_argument("--write-only", action="store_true", help="write the document from an earlier run")
    parser.add_argument("--document", type=Path, default=ROOT / DOCUMENT, help=f"where to write it (default {DOCUMENT})")
    parser.add_argument("--compare", type=Path, help="an earlier crossings run folder to set beside this one")
    parser.add_argument("--large-signal", type=Path, nargs="*", default=[],
                        help="signoff sim run folders of the p1db and blocker benches to record")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    try:
        if not arguments.write_only:
            run_all(out, arguments.jobs, arguments.schematic, shlex.join(["python3", "crossings/report.py", *sys.argv[1:]]),
                    arguments.blocks)
        missed, failed = write_document(out, arguments.document, compare=arguments.compare and arguments.compare.resolve(),
                                        large_signal=[folder.resolve() for folder in arguments.large_signal])
    except ReportError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 2
    binding = sum(binds for _, _, binds, _ in missed)
    print(f"{arguments.document}: {binding} binding rows missed, {len(missed) - binding} more for information, {len(failed)} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
