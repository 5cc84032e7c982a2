#!/usr/bin/env python3
"""Records of the campaigns outside CI (make crossings, make mismatch) from their signoff runs."""

import csv
import datetime
import math
import os
import re
import subprocess
import sys

STAMP = "stamp.txt"
CALL_STAMP = ".stamp"
STAMP_KEYS = ("command", "date", "commit", "changed")

# One figure a line, as ngspice's print and the post scripts write it
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TITLE = re.compile(r"^\* run at (\w+), ([-+0-9.]+) V, ([-+0-9.]+) C")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)")
SAMPLE = re.compile(r"_sample_(\d+)$")

# Lines of a run's logs that void it, and the host's lines about wrong words
CAUSE = re.compile(r"\berror\b|too small|no figure|not finish|not settled|[a-z]+\.py:", re.IGNORECASE)
NOTE = re.compile(r"^host:")

# Figures that each bench must print, and those that the record shows beside them
NEEDED = {
    "function": ["bit_errors"],
    "hold": ["snm_mv"],
    "startup": ["error_mv"],
    "sleep": ["current_na", "sramvss_v"],
    "read": ["bit_errors", "access_ns", "sramvss_peak_mv"],
}
SHOWN = {
    "function": ["bit_errors", "reads_checked", "sramvss_checker_mv", "sramvss_inverse_mv",
                 "dwell_checker_us", "dwell_inverse_us", "bias_ok_us"],
    "hold": ["snm_mv", "sramvss_v", "a1_v", "a2_v", "ref_na"],
    "startup": ["error_mv", "sramvss_v", "ref_na", "ref_op_na", "release_ratio",
                "clamp_settle_us", "bias_ok_us"],
    "sleep": ["current_na", "sramvss_v", "reduction", "idle_na", "clamp_share", "footer_share",
              "periphery_sleep_na", "data_errors"],
    "read": ["bit_errors", "access_ns", "sramvss_peak_mv"],
}

TEXT = {
    "crossings": (
        "Crossings of the supply and temperature ranges",
        "The signoff corners pair slow devices with low supply and cold, and fast devices with high "
        "supply and heat. The specification's ranges (1.08 to 1.32 V, 0 to 70 C) also allow the other "
        "pairings, so we run the function, hold and start-up benches at each of them once. Every point "
        "is a signoff corner with its supply or temperature moved by `signoff sim ... --at`, so it keeps "
        "that corner's device, resistor and capacitor models."),
    "mismatch": (
        "Mismatch records",
        "These runs add fixed-seed mismatch samples where CI runs none. The sleep bench at ff gives the "
        "datasheet's spread of the sleep current and of the settled SramVSS. The startup bench at ff and "
        "sf shows that the reference is live and `bias_ok` rises after the clamp gates settle in every "
        "sample. The read bench at sf covers the corner with the shortest sense delay for the same cell "
        "current."),
}


class RecordError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_lines(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read().splitlines()
    except OSError:
        return None


def write_stamp(path, command):
    """Commit, date and command of a campaign or of one call, written before its first run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git: {error}")
    changed = [line[3:] for line in status if line.strip()]
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"command = {command}\n")
        handle.write(f"date = {date}\n")
        handle.write(f"commit = {commit}\n")
        handle.write(f"changed = {' '.join(changed) if changed else 'none'}\n")


def read_stamp(folder, name=STAMP):
    lines = read_lines(os.path.join(folder, name))
    if lines is None:
        raise RecordError(f"{folder}: no {name}")
    stamp = {}
    for line in lines:
        key, _, value = line.partition(" = ")
        if key in STAMP_KEYS and value.strip():
            stamp[key] = value.strip()
    missing = [key for key in STAMP_KEYS if key not in stamp]
    if missing:
        raise RecordError(f"{folder}/{name}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{40}", stamp["commit"]):
        raise RecordError(f"{folder}/{name}: commit is not a git hash")
    return stamp


def array_view(call):
    """How the array was simulated in one signoff call, from the netlists that it wrote.

    None for a call whose benches hold no array (the hold bench loads the
    generator with its own load cells).
    """
    folder = os.path.join(call, "netlists")
    try:
        names = [name for name in os.listdir(folder) if name.startswith("array.")]
    except OSError:
        raise RecordError(f"{call}: no netlists folder")
    if not names:
        return None
    if len(names) > 1:
        raise RecordError(f"{call}: expected one array netlist, found {len(names)}")
    view = names[0].split(".")[1]
    return "schematic" if view == "schematic" else f"extracted ({names[0]})"


def read_run(folder, bench):
    """Point, sample, figures and failure causes of one run folder."""
    name = os.path.basename(folder)
    found = SAMPLE.search(name)
    run = {"bench": bench, "name": name, "sample": int(found.group(1)) if found else 0,
           "figures": {}, "causes": [], "notes": []}

    deck = read_lines(os.path.join(folder, "run.sp"))
    if deck is None:
        raise RecordError(f"{folder}: no run.sp")
    title = TITLE.match(deck[0]) if deck else None
    if not title:
        raise RecordError(f"{folder}/run.sp: no title line with process, supply and temperature")
    run["process"], run["vdd"], run["temp"] = title.group(1), float(title.group(2)), float(title.group(3))
    seeds = [SEED.match(line) for line in deck]
    seeds = [match.group(1) for match in seeds if match]
    run["seed"] = seeds[0] if seeds and run["sample"] else ""

    for log in ("run.log", "post.log"):
        lines = read_lines(os.path.join(folder, log))
        if lines is None:
            if log == "run.log":
                run["causes"].append("no run.log")
            continue
        for line in lines:
            match = FIGURE.match(line)
            if match:
                value = number(match.group(2))
                if value is None:
                    run["causes"].append(f"{log}: garbled figure: {line.strip()}")
                elif not math.isfinite(value):
                    run["causes"].append(f"{log}: {match.group(1)} is not finite")
                else:
                    run["figures"][match.group(1)] = value
            elif CAUSE.search(line):
                run["causes"].append(f"{log}: {line.strip()}")
            elif NOTE.search(line):
                run["notes"].append(line.strip())

    if bench not in NEEDED:
        raise RecordError(f"{folder}: no record is kept of bench {bench}")
    missing = [figure for figure in NEEDED[bench] if figure not in run["figures"]]
    if missing:
        run["causes"].append(f"no {', '.join(missing)}")
    run["failed"] = bool(run["causes"])
    return run


def call_stamp(call, campaign):
    """The call's own stamp, which a rerun of the rule writes beside it, or else the campaign's."""
    folder, name = os.path.split(call)
    if os.path.exists(f"{call}{CALL_STAMP}"):
        return read_stamp(folder, name + CALL_STAMP)
    if campaign is None:
        raise RecordError(f"{call}: no {name}{CALL_STAMP} and no {STAMP} in {folder}")
    return campaign


def read_call(call, campaign=None):
    """Every run of one signoff sim call, its stamp, row lines, exit status and own failure."""
    status = read_lines(call + ".rc")
    if not status or number(status[0]) is None:
        raise RecordError(f"{call}.rc: signoff's exit status is missing or garbled")
    output = read_lines(call + ".log")
    if output is None:
        raise RecordError(f"{call}.log: signoff's output is missing")
    result = {"name": os.path.basename(call), "stamp": call_stamp(call, campaign), "runs": [],
              "status": int(number(status[0])),
              "rows": [line.strip() for line in output if line.startswith("row ")],
              "view": None, "failure": None}

    spec = os.path.join(call, "spec")
    if os.path.isdir(spec):
        for bench in sorted(os.listdir(spec)):
            bench_folder = os.path.join(spec, bench)
            if not os.path.isdir(bench_folder):
                continue
            for name in sorted(os.listdir(bench_folder), key=run_order):
                if os.path.isdir(os.path.join(bench_folder, name)):
                    result["runs"].append(read_run(os.path.join(bench_folder, name), bench))
    if result["runs"]:
        result["view"] = array_view(call)
    else:
        said = [line.strip() for line in output if line.strip()]
        result["failure"] = said[-1] if said else "signoff printed nothing"
    return result


def run_order(name):
    """The nominal run first, then the samples by number."""
    found = SAMPLE.search(name)
    return (SAMPLE.sub("", name), int(found.group(1)) if found else 0)


def statistics(values):
    """Count, mean, sigma (n - 1), mean - 3 sigma, mean + 3 sigma, least and greatest."""
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return {"count": count, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma,
            "high": mean + 3 * sigma, "least": min(values), "greatest": max(values)}


def point_label(run):
    return f"{run['process']}, {run['vdd']:g} V, {run['temp']:g} C"


def groups(calls):
    """Runs by bench and point, in the order met."""
    result = {}
    for call in calls:
        for run in call["runs"]:
            result.setdefault((run["bench"], point_label(run)), []).append(run)
    return result


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def text(value):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |" for cells in rows]
    return lines


def made_by(calls):
    """Who made the runs, as a sentence and, for several make commands, a table.

    A make rule stamps each of its signoff calls as it starts it, so the calls
    of one make command share command, commit and changes and differ in date.
    """
    commands = []
    for call in calls:
        key = (call["stamp"]["command"], call["stamp"]["commit"], call["stamp"]["changed"])
        if key not in commands:
            commands.append(key)
    if len(commands) == 1:
        command, commit, changed = commands[0]
        dates = sorted({call["stamp"]["date"] for call in calls})
        when = f"on {dates[0]}" if len(dates) == 1 else f"in {len(calls)} calls from {dates[0]} to {dates[-1]}"
        changes = "" if changed == "none" else f" (with uncommitted changes to {changed})"
        return f"The runs were made by `{command}` {when} at commit {commit[:10]}{changes}", []
    rows = [[f"`{call['name']}`", f"`{call['stamp']['command']}`", call["stamp"]["date"],
             call["stamp"]["commit"][:10], call["stamp"]["changed"]] for call in calls]
    return (f"The runs were made by {len(commands)} make commands, whose signoff calls are listed "
            f"under Calls with their dates and commits",
            ["## Calls", ""] + table(["Call", "Command", "Date", "Commit", "Uncommitted changes"], rows) + [""])


def render(kind, calls, csv_name, generator):
    title, intro = TEXT[kind]
    views = sorted({call["view"] for call in calls if call["view"]})
    failed = [run for call in calls for run in call["runs"] if run["failed"]]
    broken = [call for call in calls if call["failure"]]
    lines = [f"<!-- generated by {generator} -->", "", f"# {title}", "", intro, ""]
    view = f"with the array as {' and '.join(views)}" if views else "with no run of the array"
    sentence, calls_table = made_by(calls)
    lines += [f"{sentence}, {view}. "
              f"Each run is one thread of ngspice, and each mismatch sample has a fixed seed. "
              f"The campaign made {counted(sum(len(c['runs']) for c in calls), 'run')}, of which "
              f"{len(failed)} failed, and {len(broken)} of its {counted(len(calls), 'call')} of "
              f"`signoff sim` made no run. "
              f"Every figure of every run is in {csv_name}.", ""]
    lines += calls_table

    lines += ["## Summary", ""]
    summary = []
    for (bench, point), runs in groups(calls).items():
        samples = [run for run in runs if run["sample"] and not run["failed"]]
        nominal = [run for run in runs if not run["sample"]]
        for figure in NEEDED[bench]:
            values = [run["figures"][figure] for run in samples]
            spread = statistics(values) if values else None
            summary.append([point, bench, figure,
                            text(nominal[0]["figures"].get(figure)) if nominal else "",
                            str(len(values)),
                            text(spread["mean"]) if spread else "",
                            text(spread["low"]) if spread else "",
                            text(spread["high"]) if spread else "",
                            f"{text(spread['least'])} to {text(spread['greatest'])}" if spread else "",
                            str(sum(run["failed"] for run in runs))])
    lines += table(["Point", "Bench", "Figure", "Nominal", "Samples", "Mean", "Mean - 3 sigma",
                    "Mean + 3 sigma", "Range", "Failed runs"], summary)
    lines += ["", "Sigma is taken over the samples that ran (n - 1). A failed sample counts in no statistic.", ""]

    lines += ["## Rows as signoff judged them", "",
              "Each call of `signoff sim` judges the specification's rows at the point that it ran. "
              "Its lines are quoted as printed, with its exit status.", ""]
    for call in calls:
        lines.append(f"- `{call['name']}` (exit status {call['status']}):")
        lines += [f"  - {row}" for row in call["rows"]] or ["  - no row line"]
    lines.append("")

    if broken:
        lines += ["## Calls that made no run", ""]
        lines += table(["Call", "Exit status", "Last line from signoff"],
                       [[f"`{call['name']}`", str(call["status"]), call["failure"]] for call in broken])
        lines.append("")
    if failed:
        lines += ["## Failed runs", ""]
        lines += table(["Point", "Bench", "Run", "Cause"],
                       [[point_label(run), run["bench"], run["name"], "<br>".join(run["causes"])]
                        for run in failed])
        lines.append("")
    noted = [run for call in calls for run in call["runs"] if run["notes"]]
    if noted:
        lines += ["## Words read wrong", "", "The host's lines about each word that it read wrong.", ""]
        lines += table(["Point", "Bench", "Run", "Host"],
                       [[point_label(run), run["bench"], run["name"], "<br>".join(run["notes"])]
                        for run in noted])
        lines.append("")

    lines += ["## Runs", ""]
    for (bench, point), runs in groups(calls).items():
        shown = SHOWN[bench]
        lines += [f"### {bench} at {point}", ""]
        rows = [[run["name"], run["seed"], "failed" if run["failed"] else "ran"]
                + [text(run["figures"].get(figure)) for figure in shown] for run in runs]
        lines += table(["Run", "Seed", "Status"] + [f"`{figure}`" for figure in shown], rows)
        lines.append("")
    return "\n".join(lines)


def write_csv(path, calls, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {generator}\n")
        writer = csv.writer(handle)
        writer.writerow(["call", "bench", "run", "process", "vdd", "temp", "seed", "failed", "figure", "value"])
        for call in calls:
            for run in call["runs"]:
                common = [call["name"], run["bench"], run["name"], run["process"], f"{run['vdd']:g}",
                          f"{run['temp']:g}", run["seed"], int(run["failed"])]
                for figure, value in run["figures"].items():
                    writer.writerow(common + [figure, repr(value)])
                for cause in run["causes"]:
                    writer.writerow(common + ["cause", cause])


def gather(kind, folder, output):
    campaign = read_stamp(folder) if os.path.exists(os.path.join(folder, STAMP)) else None
    calls = sorted(os.path.join(folder, name[:-3]) for name in os.listdir(folder) if name.endswith(".rc"))
    if not calls:
        raise RecordError(f"{folder}: no signoff call")
    calls = [read_call(call, campaign) for call in calls]
    csv_path = os.path.splitext(output)[0] + ".csv"
    commands = []
    for call in calls:
        if call["stamp"]["command"] not in commands:
            commands.append(call["stamp"]["command"])
    generator = f"python3 sweeps/records.py {kind} from the runs of {' and '.join(commands)}"
    document = render(kind, calls, os.path.basename(csv_path), generator)
    write_csv(csv_path, calls, generator)
    with open(output, "w") as handle:
        handle.write(document)
    return (sum(run["failed"] for call in calls for run in call["runs"])
            + sum(call["failure"] is not None for call in calls))


def main(arguments):
    if len(arguments) in (3, 4) and arguments[0] == "stamp":
        target = (os.path.join(arguments[1], arguments[3] + CALL_STAMP) if len(arguments) == 4
                  else os.path.join(arguments[1], STAMP))
        try:
            write_stamp(target, arguments[2])
        except RecordError as error:
            print(f"records.py: {error}", file=sys.stderr)
            return 2
        return 0
    if len(arguments) != 3 or arguments[0] not in TEXT:
        print("usage: records.py stamp FOLDER COMMAND [CALL] | records.py crossings|mismatch FOLDER OUTPUT",
              file=sys.stderr)
        return 2
    kind, folder, output = arguments
    try:
        failures = gather(kind, folder, output)
    except RecordError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 2
    print(f"{output}: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
