#!/usr/bin/env python3
"""Records too long for CI: PVT corners with mismatch (make corners) and the mode runs (make modes).

    python3 bench/records.py corners [--jobs 2] [--full] [--samples 30]   -> runs/corners.md
    python3 bench/records.py modes [--jobs 2]                              -> runs/modes.md

Every simulation goes through `signoff sim`, which supplies the kit's corner models, the cells and the
seeds; this script only chooses the points, reads each run's printed figures (`name = number` in the
run folder's run.log and post.log) and judges them against the rows of signoff/albanc.toml and of the
locked file it includes. Work folders are under build/records/ (emptied by signoff on each call).

corners (design review R2, R10): the benches codes, bw and peak at every MOS corner (tt ss ff sf fs)
crossed with rppd and MIM each at both ends (bcs, wcs), at -20 and 85 C and at 1.08 and 1.32 V: 80
points, and the typical corner beside them. The locked file names five corners only, so the 80 points
are corners of a configuration generated here, build/records/corners.toml, which includes
signoff/albanc.toml and adds them (checked with `signoff validate`). thd and noise run at each MOS
corner's worst points, chosen from the codes run (see WORST below); --full runs them at all 80.
Mismatch: 30 fixed-seed samples (signoff's seeds 1..30) at the locked corners slow_cold and slow_hot,
of peak and of startup (its DC current out of X1, idc_x1_ua, or shift_100k_mv where the startup
bench does not print it yet). Named crossings (CROSSINGS below: the worst crossing for peaking, design
review R25) run with the 80 points and get a section of their own beside their locked twin.

modes (design review R3, R4, R12, R28, P2): the mode decks of bench/modes/ at the five locked corners;
each prints its figures and outcome_pass, except the two that document a range (mode_leastline,
mode_range).

Netlists: as the configuration gives them (a drawn cell is simulated extracted, as the sign-off
judges it), or with --schematic every cell's schematic; the record names which cells were which.

Exit status: 0 when every run ran and gave its figures, whatever they are (a missed row is recorded,
not fatal); 1 when a run failed, a figure that a row or the record needs is missing, signoff could
not be run, or a file under spice/, bench/, signoff/ or build/layout/ changed while the runs went on
(the record says so); the record is still written, with those runs listed as failures. 2 on a usage
error. --mos and --to make a partial record elsewhere while working on the script.
"""
import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import configfiles

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/albanc.toml"
WORK = Path("build/records")
SIGNOFF = shutil.which("signoff") or "signoff"

MOS = ["tt", "ss", "ff", "sf", "fs"]
ENDS = ["bcs", "wcs"]  # rppd 234 / 286 Ohm/sq; cap_cmim -10% / +10% (kit notes, corners)
TEMPS = [-20, 85]
SUPPLIES = [1.08, 1.32]
LOCKED = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
MC_CORNERS = ["slow_cold", "slow_hot"]

# Named crossings: PVT points that a review found worse than the locked corners. Each is run by every
# make corners (added when --mos leaves it out) and shown beside its locked twin.
CROSSINGS = [
    dict(finding="R25", title="Worst crossing for peaking", key="corners:worst_crossing_peak",
         mos="ss", res="bcs", cap="wcs", temp=-20, vdd=1.32,
         twin=dict(mos="ff", res="wcs", cap="wcs", temp=-20, vdd=1.32, label="fast_cold"),
         figures=[("peak", "top_10k_db"), ("peak", "mid_2k_db"), ("peak", "top_100k_db"),
                  ("codes", "code4_pf"), ("codes", "code7_pf"), ("bw", "ratio_code6")]),
]

# Figures shown in each bench's table (every figure that a row judges is added to these).
SHOWN = {
    "codes": [f"code{n}_pf" for n in range(8)] + ["worst_err_pct", "min_step_pf", "max_step_pf"],
    "bw": ["bw_bare_mhz", "bw_code6_mhz", "ratio_code6", "bw_code7_mhz", "ratio_code7"],
    "peak": ["top_10k_db", "top_100k_db", "mid_2k_db"],
    "thd": ["line_vpp_mv", "line_db", "h2_dbc", "h3_dbc"],
    "noise": ["line_uv", "added_uv"],
    "startup": ["idd_ma", "settle_us", "settle_100k_us", "shift_10k_mv", "shift_100k_mv"],
    "mode_shortline": ["top_10k_db", "top_100k_db", "lead_10k_deg", "lead_100k_deg", "ratio_10k", "peak_ok",
                       "kick_peak_mv", "amp_200n_uv", "amp_2u_uv", "tail_uv", "decay_ratio", "kick_pass",
                       "outcome_pass"],
}
WORST = """For each MOS corner, thd runs at 1.08 V (the least headroom: the review of the first cut traced
the THD miss to X1's PMOS source at the top of the swing) at both -20 and 85 C, and noise at 1.08 V and
85 C (the least gm and the most thermal noise, as the locked noise row's slow_hot); each at the rppd
and MIM pair that gives the highest code-4 cancellation (codes bench, code4_pf) at that supply and
temperature, the most loop gain and the most of VCII #2's noise reaching the line. Both benches run at
the union of these points, so noise is shown at the cold points as well."""

# Mode runs: bench, title, review finding, and the words that state how the outcome is judged.
MODES = [
    ("mode_code", "Code change 0 to 7 to 4 on a driven line, 10 kOhm and 100 kOhm", "R12, P2",
     "pass when, after each change, the line is back within 1 mV (1% of the 100 mV step) of the pixel's "
     "level over the last 1 us of its 60 us window; the re-null time is the last moment it was outside "
     "that band, counted from the change, and the line's offset before the first change is shown"),
    ("mode_reset", "RST_N released to code 6 on a driven line, 10 kOhm and 100 kOhm", "P2",
     "as the code change: back within 1 mV of the pixel's level over the last 1 us of the 60 us window "
     "after the release, the re-null time counted from the release"),
    ("mode_noibias", "IBIAS = 0: power-up with no reference current", "R12",
     "pass when, with 10 kOhm and with 100 kOhm, the line's mean over the last 5 us of 60 us is within "
     "5 mV of the pixel's 0.75 V and within 1 mV peak to peak: no latch, the line stays the pixel's"),
    ("mode_shortline", "A 3.5 pF line at top code 7", "R12",
     "pass when peaking is at most 1 dB with 10 kOhm and with 100 kOhm and a 2 uA, 1 ns kick at "
     "100 kOhm decays; expected to fail where the cancelled capacitance nears 3.5 pF: a fail documents "
     "the limit (the least line per code is in the next table)"),
    ("mode_leastline", "The least line per code", "R12",
     "documents, no limit: the least line (bisection to 0.05 pF) with at most 1 dB of peaking at "
     "10 kOhm and 100 kOhm and no phase lead over 5 degrees (a right-half-plane pole); fails only when "
     "the search leaves its 0.5 to 8 pF range"),
    ("mode_steps", "Pixel steps of 100 (reference) to 300 mV at code 6, both polarities", "R4, R28",
     "pass (per step) when every edge settles to 1% within 2 us at a ratio of at least 2 over the "
     "bare line (the function_settle row's limit); peak_ix1 is the largest change of the current out "
     "of the IP's LINE port (X1's, with under 50 fF of follower gate and wire). A step is linear when "
     "each edge also ends within 1% of the step of where the 100 mV step's gains put it; the largest "
     "linear step and the 300 mV falling edges against the bare line are documented"),
    ("mode_range", "The line's DC range: X1's source and sink at the edge of saturation", "R28",
     "documents, no limit: code 6, 10 kOhm, the pixel's DC level swept from 0.30 to 1.20 V; the pixel and "
     "line levels where X1's PMOS source (MP3) and its NMOS sink (MN3C over MN3) reach VDS = VDS,sat; "
     "fails only when an edge lies outside the sweep or an operating point fails"),
    ("mode_kick", "A 2 uA, 1 ns current kick into LINE at top code, 100 kOhm", "R3",
     "pass when the amplitude about the settled line around 2 us after the kick, and over the run's "
     "last 200 ns, is at most a tenth of that around 200 ns (or under 1 uV); slow_hot is the corner "
     "the review names, the others are shown too"),
]
STEP_SIZES = (100, 160, 200, 250, 300)
DOCUMENTS = {"mode_shortline", "mode_leastline"}  # a fail here documents a limit (still listed)
# Mode runs judged to the pixel's level: their changes, as the deck's figures name them
RENULL = {"mode_code": [("0_7", "0 to 7"), ("7_4", "7 to 4")], "mode_reset": [("0_6", "release to 6")]}
RANGE = ["source_margin_mv", "sink_margin_mv", "top_pix_v", "top_line_v", "bottom_pix_v", "bottom_line_v"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                    re.IGNORECASE)
SUMMARY = re.compile(r"^(\S+) ([^:]+): (.*)$")


def fail_usage(message):
    print(f"records.py: {message}", file=sys.stderr)
    sys.exit(2)


# ---------------------------------------------------------------- configuration and rows

def config_tables(config):
    """(name, table) of `config` and of each file it includes; exits if one is unreadable."""
    try:
        return configfiles.parts(config, ROOT)
    except configfiles.ConfigError as error:
        print(f"records.py: {error}", file=sys.stderr)
        sys.exit(1)


def load_rows(config):
    """Every [[spec]] row of `config` and the files it includes, as dicts; exits if one is unreadable."""
    tables = config_tables(config)
    rows = []
    for name, table in tables:
        for row in table.get("spec", []):
            row = dict(row)
            row["file"] = name
            rows.append(row)
    return rows


def corner_name(mos, res, cap, temp, vdd):
    return f"{mos}_res{res}_cap{cap}_{'m' if temp < 0 else ''}{abs(temp)}c_{str(vdd).replace('.', 'v')}"


def pvt_points(mos_corners):
    points = []
    for mos in mos_corners:
        for res in ENDS:
            for cap in ENDS:
                for temp in TEMPS:
                    for vdd in SUPPLIES:
                        points.append(dict(name=corner_name(mos, res, cap, temp, vdd), mos=mos, res=res,
                                           cap=cap, temp=temp, vdd=vdd))
    return points


def write_corner_config(points):
    """build/records/corners.toml: signoff/albanc.toml plus the 80 points as corners."""
    lines = ["# Generated by bench/records.py corners: signoff/albanc.toml and the 80 PVT points of",
             "# make corners as corners of their own (MOS x rppd x MIM x temperature x supply). Not for CI.",
             f'include = "{CONFIG}"', ""]
    for p in points:
        lines += ["[[corner]]", f'name = "{p["name"]}"', f'process = "{p["mos"]}"', f"vdd = {p['vdd']}",
                  f"temp = {p['temp']}", f'res = "{p["res"]}"', f'cap = "{p["cap"]}"', ""]
    path = WORK / "corners.toml"
    path.write_text("\n".join(lines))
    check = subprocess.run([SIGNOFF, "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        print(f"records.py: signoff does not accept {path}", file=sys.stderr)
        sys.exit(1)
    return str(path)


# ---------------------------------------------------------------- running and reading

class Runs:
    """Figures of every run of one `signoff sim` call, by (bench, folder), and the runs that failed."""

    def __init__(self, schematic=False):
        self.schematic = schematic  # --schematic: signoff simulates schematics where a layout exists
        self.figures = {}  # (bench, folder) -> {name: value}
        self.errors = []  # (bench, folder or corner, message)
        self.seconds = 0.0
        self.commands = []


def signoff_sim(runs, config, benches, corners, out, jobs, samples=0):
    """One `signoff sim` call; its runs' figures go into `runs`, its failures into runs.errors."""
    flag = ["--schematic"] if runs.schematic else []
    command = [SIGNOFF, "sim", config, *benches, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out), *flag]
    shown = ["signoff", "sim", config, *benches, "--corner", "<%d corners>" % len(corners)
             if len(corners) > 6 else ",".join(corners), "--samples", str(samples), "-j", str(jobs),
             "--out", str(out), *flag]
    runs.commands.append(" ".join(shown))
    print("records.py: " + " ".join(shown), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs.seconds += time.monotonic() - start
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "records.stdout").write_text(result.stdout + result.stderr)
    stated = {}
    for line in result.stdout.splitlines():
        match = SUMMARY.match(line)
        if not match or match[1] not in benches:
            continue
        bench, where, text = match[1], match[2], match[3]
        if not re.match(r"\s*\w+=", text):
            runs.errors.append((bench, where, text.strip()))  # a run (or a sample) that failed
            continue
        if where.endswith(" mismatch"):
            continue  # ranges over the samples; each sample's log is read below
        stated[(bench, where)] = dict(re.findall(r"(\w+)=([^,\s]+)", text))
    # signoff sim exits 1 when a row is missed (a record, not an error) and ends with "Not a sign-off";
    # anything else, or a line saying that runs failed, is a run that did not run.
    text = result.stdout + result.stderr
    for line in text.splitlines():
        if re.search(r"SIGNOFF ERROR|Traceback|runs failed|gave no value|exited with", line):
            runs.errors.append(("signoff", "-", line.strip()))
    if result.returncode not in (0, 1) or "Not a sign-off" not in result.stdout:
        runs.errors.append(("signoff", "-", f"signoff sim exited {result.returncode} without its closing "
                            f"line; see {out}/records.stdout"))
    for bench in benches:
        for corner in corners:
            folders = [corner] + [f"{corner}_sample_{k}" for k in range(1, samples + 1)]
            for folder in folders:
                path = ROOT / out / "spec" / bench / folder
                found = {}
                for log in ("run.log", "post.log"):
                    if (path / log).exists():
                        for line in (path / log).read_text(errors="replace").splitlines():
                            match = FIGURE.match(line)
                            if match:
                                found[match[1]] = float(match[2])
                if not found:
                    if not any(e[0] == bench and e[1] == folder for e in runs.errors):
                        runs.errors.append((bench, folder, f"no figures in {path.relative_to(ROOT)}"))
                    continue
                bad = [n for n, v in found.items() if not math.isfinite(v)]
                if bad:
                    runs.errors.append((bench, folder, "not a number: " + ", ".join(bad)))
                # The figures that signoff's summary shows must be the ones read here.
                for name, text in stated.get((bench, folder), {}).items():
                    try:
                        value = float(text)
                    except ValueError:
                        continue
                    if name not in found or not math.isclose(found[name], value, rel_tol=1e-3, abs_tol=1e-9):
                        runs.errors.append((bench, folder, f"{name}: signoff printed {text}, the log holds "
                                            f"{found.get(name)}"))
                runs.figures[(bench, folder)] = found


# ---------------------------------------------------------------- judging

def judge(rows, bench, name, value, corner, sample):
    """(state, the rows that set it, each as "name bound") for one figure at one point.

    A nominal run is judged by the rows without samples: 'miss' where the row binds (every corner, or
    a corner it names), 'beyond' past the limit of a row that binds elsewhere only (a tt-only row at
    another corner, or a stretch row), 'met', or 'metx' within a row that does not bind here.
    A mismatch sample is judged by a row with samples where that row binds (its corners, typical
    when it names none: 'miss'), and otherwise, off typical, by the limit of any row that binds at its
    corner ('offmc': the review's off-typical mismatch, R10); '' when no row judges the figure."""
    states = []
    for row in rows:
        if row.get("figure") != f"{bench}.{name}" or ("samples" in row and not sample):
            continue
        low, high = row.get("min"), row.get("max")
        ok = (low is None or value >= low) and (high is None or value <= high)
        here = "corners" not in row or corner in row["corners"]
        if row.get("stretch"):
            state = "metx" if ok else "beyond"
        elif "samples" in row:
            binds = corner in row.get("corners", ["tt"])
            state = ("met" if ok else "miss") if binds else ("met" if ok else "offmc")
        elif sample:
            state = ("met" if ok else "offmc") if here else ("metx" if ok else "beyond")
        else:
            state = ("met" if ok else "miss") if here else ("metx" if ok else "beyond")
        bound = " and ".join(b for b in (f"≥ {low}" if low is not None else "",
                                         f"≤ {high}" if high is not None else "") if b)
        states.append((state, f"{row['name']} {bound} {row.get('unit', '')}".strip()))
    for state in ("miss", "offmc", "beyond", "met", "metx"):
        which = [text for s, text in states if s == state]
        if which:
            return state, which
    return "", []


def limit_text(rows, bench, name):
    parts = []
    for row in rows:
        if row.get("figure") != f"{bench}.{name}":
            continue
        bound = " and ".join(b for b in (f"≥ {row['min']}" if "min" in row else "",
                                         f"≤ {row['max']}" if "max" in row else "") if b)
        if "samples" in row:
            scope = f"{row['samples']} samples at {', '.join(row.get('corners', ['tt']))}"
        else:
            scope = f"at {', '.join(row['corners'])} only" if "corners" in row else "every corner"
        scope = ("stretch, " if row.get("stretch") else "") + scope
        parts.append(f"{row['name']} {bound} {row.get('unit', '')} ({scope}; {row['file']})".replace("  ", " "))
    return "; ".join(parts)


def fmt(value):
    if value is None:
        return "—"
    if value == 0:
        return "0"
    mag = abs(value)
    if float(value).is_integer() and mag < 1e6:
        return str(int(value))
    for bound, digits in ((1000, 0), (100, 1), (10, 2), (1, 3), (0.001, 4)):
        if mag >= bound:
            return f"{value:.{digits}f}"
    return f"{value:.2e}"


MARK = {"miss": " ✗", "beyond": " ◦", "offmc": " ✗", "met": "", "metx": "", "": ""}


def shown_figures(rows, bench, runs_of_bench):
    names = list(SHOWN.get(bench, []))
    for row in rows:
        fig = row.get("figure", "")
        if fig.startswith(bench + ".") and fig.split(".", 1)[1] not in names:
            names.append(fig.split(".", 1)[1])
    if not names:  # a bench with no list: every figure it printed, in order
        for figures in runs_of_bench:
            for name in figures:
                if name not in names:
                    names.append(name)
    return names


class Record:
    def __init__(self, rows):
        self.rows = rows
        self.lines = []
        self.failures = []  # (kind, text)
        self.tally = {}  # (section, bench.figure) -> [points judged by a binding row, missed, worst value]

    def add(self, *lines):
        self.lines.extend(lines)

    def table(self, bench, points, runs, header_cols, cells, required=(), limits=True):
        """A table of `bench` over `points` (dicts with name, folder, corner and the header columns)."""
        figs = [runs.figures.get((bench, p["folder"])) for p in points]
        names = shown_figures(self.rows, bench, [f for f in figs if f])
        self.add("| " + " | ".join(header_cols + names) + " |",
                 "|" + "---|" * (len(header_cols) + len(names)))
        for point, figures in zip(points, figs):
            row = cells(point)
            if figures is None:
                self.add("| " + " | ".join(row + ["did not run"] + [""] * (len(names) - 1)) + " |")
                continue
            for name in names:
                value = figures.get(name)
                if value is None:
                    row.append("—")
                    if name in required or any(r.get("figure") == f"{bench}.{name}" and (
                            "corners" not in r or point["corner"] in r["corners"]) for r in self.rows):
                        self.failures.append(("missing", f"{bench} {point['label']}: no {name}"))
                    continue
                state, which = judge(self.rows, bench, name, value, point["corner"], point.get("is_sample", False))
                row.append(fmt(value) + MARK[state])
                if state in ("met", "miss", "offmc"):
                    key = ("mismatch" if point.get("is_sample") else "nominal", f"{bench}.{name}")
                    entry = self.tally.setdefault(key, [0, 0, []])
                    entry[0] += 1
                    if state != "met":
                        entry[1] += 1
                        excess = max(max(value - r.get("max", math.inf), r.get("min", -math.inf) - value)
                                     for r in self.rows if r.get("figure") == f"{bench}.{name}")
                        entry[2].append((excess, value, point["label"]))
                if state in ("miss", "offmc", "beyond"):
                    self.failures.append((state, f"{bench}.{name} = {fmt(value)} at {point['label']}: "
                                          + "; ".join(which)))
            self.add("| " + " | ".join(row) + " |")
        shown = [f"`{n}`: {limit_text(self.rows, bench, n)}" for n in names if limit_text(self.rows, bench, n)]
        if limits and shown:
            self.add("", "Limits: " + "; ".join(shown) + ".")
        self.add("")

    def glance(self):
        """Lines of a table: for each figure that a binding row judges, how many points missed it."""
        out = ["| figure | runs | judged where its row binds | missed | worst miss |", "|---|---|---|---|---|"]
        for (section, figure), (judged, missed, worst) in sorted(self.tally.items(), key=lambda kv: kv[0][::-1]):
            far = max(worst) if worst else None
            out.append(f"| {figure} | {section} | {judged} | {missed} | "
                       + (f"{fmt(far[1])} ({far[2]})" if far else "—") + " |")
        return out + [""]

    def failure_list(self, errors):
        self.add("## Failures", "")
        groups = [("miss", "Binding rows missed at their corners"),
                  ("offmc", "Mismatch samples off the typical corner beyond the row's limit (the locked rows "
                            "bind samples at typical; this is the review's R10 record)"),
                  ("missing", "Figures missing"),
                  ("beyond", "Beyond the limit of a row that binds elsewhere only (tt-only rows at other "
                             "corners, stretch rows): shown, not a miss of that row")]
        if errors:
            self.add("Runs that did not run or gave no figures (each is a failure of this record):", "")
            self.add(*[f"- {bench} {where}: {text}" for bench, where, text in errors], "")
        total = len(errors)
        for kind, title in groups:
            items = [text for k, text in self.failures if k == kind]
            if kind != "beyond":
                total += len(items)
            self.add(f"{title}: {len(items) or 'none'}", "")
            if items:
                self.add(*[f"- {text}" for text in items], "")
        return total


def netlists(schematic):
    """(short label, sentence) on the netlists that signoff simulates: a cell with a layout in CONFIG or
    a file that it includes is extracted unless --schematic; the rest are schematics."""
    tables = config_tables(CONFIG)
    library, keyed = {}, {}
    for _, table in tables:
        library.update(table.get("library", {}))
        keyed.update({c.get("name"): c for c in table.get("cell", [])})
    extracted, plain = [], []
    for cell in library.get("cells", []):
        layout = keyed.get(cell, {}).get("layout", library.get("layout", "")).replace("{cell}", cell)
        (extracted if layout and not schematic else plain).append((cell, layout))
    if not extracted:
        return "schematic", ("**schematic** for every cell (" + ", ".join(c for c, _ in plain)
                             + "), as the configuration's schematic keys give them")
    label = "extracted " + ", ".join(c for c, _ in extracted) + "; schematic elsewhere"
    return label, ("**extracted** " + ", ".join(f"{c} (from {l}, Magic's capacitance, no estimated wire "
                                                f"loads)" for c, l in extracted)
                   + "; **schematic** " + ", ".join(c for c, _ in plain)
                   + " (as the configuration's schematic keys give them)")


def fingerprint():
    """Size and modification time of every file that the runs read, to notice a tree that moved."""
    seen = {}
    for folder in ("spice", "bench", "signoff", "build/layout"):
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts and path.name != "pending":
                stat = path.stat()
                seen[str(path.relative_to(ROOT))] = (stat.st_size, stat.st_mtime_ns)
    return seen


def moved(before):
    after = fingerprint()
    return sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))


def header(kind, command, seconds, commands, netlist, changed):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    def git(*words):
        try:
            return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        except OSError:
            return ""
    top = git("rev-parse", "--show-toplevel")
    if not top or Path(top).resolve() != ROOT:
        tree = f"a copy of the project at {ROOT}, outside a git work tree of its own (no commit known)"
    else:
        dirty = git("status", "--porcelain", "--untracked-files=no")
        tree = f"commit {git('rev-parse', '--short', 'HEAD') or 'unknown'}" + (
            " with uncommitted changes in the tree" if dirty else "")
    lines = [f"*Generated by `{command}` (`make {kind}`) on {now}: do not edit by hand; rerun the target.*", "",
             f"Source: {tree}. Netlists (kit models through `signoff sim`): {netlist}. Simulation time "
             f"{seconds / 60:.1f} min. Calls:", "", *[f"    {c}" for c in commands], ""]
    if changed:
        lines += [f"**Not a coherent record: these files changed while the runs went on: {', '.join(changed)}. "
                  "Rerun on a still tree.**", ""]
    return lines


# ---------------------------------------------------------------- make corners

def corners(args):
    rows = load_rows(CONFIG)
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    points = pvt_points(args.mos)
    for crossing in CROSSINGS:
        name = corner_name(crossing["mos"], crossing["res"], crossing["cap"], crossing["temp"], crossing["vdd"])
        if name not in [p["name"] for p in points]:
            points.append(dict(name=name, **{k: crossing[k] for k in ("mos", "res", "cap", "temp", "vdd")}))
    config = write_corner_config(points)
    label, netlist = netlists(args.schematic)
    before = fingerprint()
    runs = Runs(args.schematic)
    # 1. codes, bw, peak at the 80 points and at tt.
    signoff_sim(runs, config, ["codes", "bw", "peak"], ["tt"] + [p["name"] for p in points],
                WORK / "corners" / "pvt", args.jobs)
    # 2. thd and noise at each MOS corner's worst points (or everywhere with --full).
    chosen, why = [], {}
    for mos in args.mos:
        for temp, vdd in ([(-20, 1.08), (85, 1.08)]):
            cands = [p for p in points if p["mos"] == mos and p["temp"] == temp and p["vdd"] == vdd]
            scored = [(runs.figures.get(("codes", p["name"]), {}).get("code4_pf"), p) for p in cands]
            scored = [(c, p) for c, p in scored if c is not None]
            if scored:
                best = max(scored, key=lambda s: s[0])
                pick, reason = best[1], f"highest code4_pf, {best[0]:.3f} pF"
            else:
                pick = next(p for p in cands if p["res"] == "wcs" and p["cap"] == "wcs")
                reason = "codes gave no code4_pf here: rppd and MIM high (wcs) taken"
                runs.errors.append(("codes", f"{mos} {temp} C {vdd} V", "no code4_pf to choose the worst point"))
            chosen.append(pick)
            why[pick["name"]] = reason
    extra = points if args.full else chosen
    signoff_sim(runs, config, ["thd", "noise"], [p["name"] for p in extra], WORK / "corners" / "worst", args.jobs)
    # 3. Mismatch at slow_cold and slow_hot.
    signoff_sim(runs, CONFIG, ["peak", "startup"], MC_CORNERS, WORK / "corners" / "mc", args.jobs,
                samples=args.samples)
    have_idc = any("idc_x1_ua" in f for (b, _), f in runs.figures.items() if b == "startup")
    dc_name = "idc_x1_ua" if have_idc else "shift_100k_mv"
    changed = moved(before)

    rec = Record(rows)
    rec.add(f"# Corners and mismatch ({label})", "",
            "PVT: every MOS corner (tt ss ff sf fs) × rppd (bcs 234, wcs 286 Ω/sq) × MIM (bcs −10%, wcs "
            "+10%) × −20 and 85 °C × 1.08 and 1.32 V: 80 points, as corners of a configuration that this "
            "script generates (build/records/corners.toml, which includes signoff/albanc.toml), with the "
            "typical corner first (1.2 V, 27 °C). The bench line stays 4 pF of metal at every point. "
            "Marks: ✗ a row missed where it binds (or a mismatch sample beyond its row's limit); ◦ beyond "
            "the limit of a row that binds elsewhere only (a tt-only or stretch row): shown, not a miss; "
            "— no figure.", "")

    def pvt_point(p):
        return dict(p, folder=p["name"], corner=p["name"],
                    label=f"{p['mos']}, rppd {p['res']}, MIM {p['cap']}, {p['temp']} °C, {p['vdd']} V")

    tt_point = dict(name="tt", folder="tt", corner="tt", mos="tt", res="typ", cap="typ", temp=27, vdd=1.2,
                    label="tt (1.2 V, 27 °C, typical passives)")
    cols = ["MOS", "rppd", "MIM", "T °C", "VDD"]

    def cells(p):
        return [p["mos"], p["res"], p["cap"], str(p["temp"]), str(p["vdd"])]

    all_points = [tt_point] + [pvt_point(p) for p in points]
    for bench, title in (("codes", "codes: cancelled capacitance at 1 MHz, every code (pF)"),
                         ("bw", "bw: −3 dB bandwidth, codes 6 and 7, 10 kΩ, over the bare line"),
                         ("peak", "peak: peaking, top code at 10 kΩ and 100 kΩ, mid code at 2 kΩ (dB)")):
        rec.add(f"## {title}", "")
        rec.add(*summary_lines(rows, bench, all_points, runs), "")
        rec.table(bench, all_points, runs, cols, cells)
    for crossing in CROSSINGS:
        rec.add(*crossing_lines(crossing, runs), "")
    rec.add("## thd and noise at the worst points", "", WORST, "")
    rec.add("Points chosen: " + "; ".join(f"{pvt_point(p)['label']} ({why[p['name']]})" for p in chosen)
            + ("; with --full every point runs." if args.full else "."), "")
    for bench in ("thd", "noise"):
        rec.add(f"### {bench}", "")
        rec.table(bench, [pvt_point(p) for p in extra], runs, cols, cells)
    rec.add("## Mismatch: 30 fixed-seed samples at slow_cold and slow_hot", "",
            f"Samples 1 to {args.samples} (signoff's seeds), the locked corners slow_cold (ss, 1.08 V, −20 °C, "
            "rppd and MIM wcs) and slow_hot (ss, 1.08 V, 85 °C, wcs), the nominal run first. The DC current "
            "out of X1 is " + ("the startup bench's idc_x1_ua (100 kΩ)." if have_idc else
                               "not printed by the startup bench yet: shift_100k_mv (the line's DC shift "
                               "at 100 kΩ, about −100 kΩ times that current) stands in for it."), "")
    for bench in ("peak", "startup"):
        rec.add(f"### {bench}", "")
        for corner in MC_CORNERS:
            pts = [dict(folder=corner, corner=corner, label=f"{corner} nominal", sample="nominal")]
            pts += [dict(folder=f"{corner}_sample_{k}", corner=corner, label=f"{corner} sample {k}",
                         sample=str(k), is_sample=True) for k in range(1, args.samples + 1)]
            rec.add(f"{corner}:", "")
            rec.add(*mc_summary(rows, bench, pts, runs, dc_name if bench == "startup" else None), "")
            rec.table(bench, pts, runs, ["sample"], lambda p: [p["sample"]],
                      required=(dc_name,) if bench == "startup" else (), limits=corner == MC_CORNERS[-1])
    total = rec.failure_list(runs.errors)
    partial = args.mos != MOS
    command = ("python3 bench/records.py corners" + (" --full" if args.full else "")
               + (" --schematic" if args.schematic else "")
               + f" --jobs {args.jobs} --samples {args.samples}"
               + (f" --mos {','.join(args.mos)}" if partial else ""))
    top = header("corners", command, runs.seconds, runs.commands, netlist, changed) + [
        f"**Outcome:** {total} failures ({len(runs.errors)} of them runs that did not run, the rest binding "
        "rows missed, mismatch samples beyond their row's limit and missing figures); the list is at the end."
        + (f" **Partial record: MOS corners {', '.join(args.mos)} only, {len(points)} points.**"
           if partial else ""), "",
        "At a glance (nominal: the PVT points and the nominal runs of the mismatch corners; mismatch: the "
        "samples, judged against the row's limit; the worst miss is the one farthest beyond it):", "",
        *rec.glance()]
    target = args.to or "runs/corners.md"
    (ROOT / target).write_text("\n".join(top + rec.lines) + "\n")
    print(f"records.py: wrote {target} ({total} failures; {runs.seconds / 60:.1f} min of simulation)")
    return finish(runs, changed, rec)


def finish(runs, changed, rec):
    """Exit status: 1 when a run did not run, a needed figure is missing or the tree moved, else 0."""
    status = 0
    missing = [text for kind, text in rec.failures if kind == "missing"]
    if missing:
        print(f"records.py: {len(missing)} needed figures missing: " + "; ".join(missing), file=sys.stderr)
        status = 1
    if runs.errors:
        print(f"records.py: {len(runs.errors)} runs did not run or gave no figures:", file=sys.stderr)
        for e in runs.errors:
            print("  " + " ".join(e), file=sys.stderr)
        status = 1
    if changed:
        print("records.py: files changed during the runs (the record says so): " + ", ".join(changed),
              file=sys.stderr)
        status = 1
    return status


def crossing_lines(crossing, runs):
    """A named crossing's figures beside its locked corner's twin among the PVT points."""
    def where(p):
        return corner_name(p["mos"], p["res"], p["cap"], p["temp"], p["vdd"])

    twin = crossing["twin"]
    lines = [f"## {crossing['title']} (design review {crossing['finding']})", "",
             f"The crossing {crossing['mos']}, rppd {crossing['res']}, MIM {crossing['cap']}, {crossing['temp']} °C, "
             f"{crossing['vdd']} V lies between the locked corners. Every `make corners` runs it, and it stays in "
             f"signoff/pending under {crossing['key']} until its peaking holds. Beside it is the PVT point of "
             f"{twin['label']} ({twin['mos']}, rppd {twin['res']}, MIM {twin['cap']}, {twin['temp']} °C, "
             f"{twin['vdd']} V).", "",
             "| point | " + " | ".join(f"{bench}.{name}" for bench, name in crossing["figures"]) + " |",
             "|---|" + "---|" * len(crossing["figures"])]
    for label, point in ((f"crossing {crossing['finding']}", crossing), (twin["label"], twin)):
        values = [runs.figures.get((bench, where(point)), {}).get(name) for bench, name in crossing["figures"]]
        lines.append(f"| {label} | " + " | ".join(fmt(v) for v in values) + " |")
    return lines


def summary_lines(rows, bench, points, runs):
    """Least and greatest of each judged figure over the points, with where."""
    out = []
    names = shown_figures(rows, bench, [])
    for name in names:
        vals = [(runs.figures[(bench, p["folder"])][name], p["label"]) for p in points
                if name in runs.figures.get((bench, p["folder"]), {})]
        if not vals or not limit_text(rows, bench, name):
            continue
        lo, hi = min(vals), max(vals)
        out.append(f"- `{name}`: {fmt(lo[0])} ({lo[1]}) to {fmt(hi[0])} ({hi[1]}) over {len(vals)} points")
    return out


def mc_summary(rows, bench, points, runs, dc_name):
    out = []
    names = [n for n in shown_figures(rows, bench, []) if limit_text(rows, bench, n) or n == dc_name]
    for name in names:
        vals = [runs.figures[(bench, p["folder"])][name] for p in points[1:]
                if name in runs.figures.get((bench, p["folder"]), {})]
        if len(vals) < 2:
            continue
        mean = sum(vals) / len(vals)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in vals) / (len(vals) - 1))
        out.append(f"- `{name}`: {len(vals)} samples, {fmt(min(vals))} to {fmt(max(vals))}, mean {fmt(mean)}, "
                   f"σ {fmt(sigma)}")
    return out


# ---------------------------------------------------------------- make modes

def modes(args):
    rows = load_rows(CONFIG)
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    label, netlist = netlists(args.schematic)
    before = fingerprint()
    runs = Runs(args.schematic)
    benches = [m[0] for m in MODES]
    signoff_sim(runs, CONFIG, benches, LOCKED, WORK / "modes", args.jobs)
    changed = moved(before)
    rec = Record(rows)
    rec.add(f"# Mode runs of the design review ({label})", "",
            "Plain decks under bench/modes/, each driving the line from the pixel model (0.75 V, Rs, 1 ns "
            "edges) with the follower into its sampling load (bench/fixture.spice), at the five locked "
            "corners: tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, −20 °C, rppd and MIM wcs), slow_hot (ss, "
            "1.08 V, 85 °C, wcs), fast_hot (ff, 1.32 V, 85 °C, bcs), fast_cold (ff, 1.32 V, −20 °C, wcs). "
            "Each deck prints its figures and outcome_pass (1 pass, 0 fail).", "")
    summary, failed = [], []
    for bench, title, finding, rule in MODES:
        rec.add(f"## {title} ({bench}, design review {finding})", "", f"Outcome rule: {rule}.", "")
        states = []
        for corner in LOCKED:
            figures = runs.figures.get((bench, corner))
            if figures is None:
                states.append((corner, "did not run"))
            elif bench == "mode_range":
                absent = [n for n in RANGE if n not in figures]
                states.append((corner, "fail: missing " + ", ".join(absent) if absent else "documented"))
            elif bench == "mode_leastline":
                absent = [f"least_code{n}_pf" for n in range(8) if f"least_code{n}_pf" not in figures]
                bad = [n for n, v in figures.items() if n.startswith("least_code") and v in (0, 99)]
                states.append((corner, "fail: missing " + ", ".join(absent) if absent else
                               "fail: search out of range " + ", ".join(bad) if bad else "documented"))
            elif "outcome_pass" not in figures:
                states.append((corner, "no outcome printed"))
            elif figures["outcome_pass"] == 1:
                states.append((corner, "pass"))
            else:
                states.append((corner, "documented limit (fail)" if bench in DOCUMENTS else "fail"))
        pts = [dict(folder=c, corner=c, label=c) for c in LOCKED]
        if bench == "mode_leastline":
            rec.add("| corner | " + " | ".join(f"code {n}: pF (÷ code value)" for n in range(8)) + " |",
                    "|---|" + "---|" * 8)
            for corner in LOCKED:
                f = runs.figures.get((bench, corner))
                if f is None:
                    rec.add(f"| {corner} | did not run |" + " |" * 7)
                    continue
                rec.add(f"| {corner} | " + " | ".join(
                    f"{fmt(f.get(f'least_code{n}_pf'))} ({fmt(f.get(f'least_over_code{n}'))})" for n in range(8))
                    + " |")
            rec.add("")
        elif bench == "mode_steps":
            edges = [("pu", "up from 0.75"), ("pd", "back down"), ("nd", "down from 0.75"), ("nu", "back up")]
            rec.add("| corner | step mV | " + " | ".join(f"{w}: ns (bare)" for _, w in edges)
                    + " | ratio | overshoot % | peak_ix1 µA | pass |", "|---|---|" + "---|" * 8)
            for corner in LOCKED:
                f = runs.figures.get((bench, corner))
                for mv in STEP_SIZES:
                    if f is None:
                        rec.add(f"| {corner} | {mv} | did not run |" + " |" * 7)
                        continue
                    rec.add(f"| {corner} | {mv} | " + " | ".join(
                        f"{fmt(f.get(f't_{mv}_{e}_ns'))} ({fmt(f.get(f't_bare_{mv}_{e}_ns'))})" for e, _ in edges)
                        + f" | {fmt(f.get(f'ratio_{mv}'))} | {fmt(f.get(f'overshoot_{mv}_pct'))} | "
                        f"{fmt(f.get(f'peak_ix1_{mv}_ua'))} | {fmt(f.get(f'pass_{mv}'))} |")
            rec.add("")
            rec.add("The line's linear range on the same runs: the 100 mV step's gains, whether each step "
                    "is linear (1) or not (0), the largest step up to which every step is linear, and the "
                    "300 mV falling edges, bare line's settling time over the cancelled line's (under 1: "
                    "the cancelled line is slower).", "",
                    "| corner | gain up | gain down | " + " | ".join(f"{mv} mV" for mv in STEP_SIZES)
                    + " | largest linear step mV | 300 mV down ratio | slower than bare |",
                    "|---|---|---|" + "---|" * (len(STEP_SIZES) + 3))
            for corner in LOCKED:
                f = runs.figures.get((bench, corner))
                if f is None:
                    rec.add(f"| {corner} | did not run |" + " |" * (len(STEP_SIZES) + 4))
                    continue
                rec.add(f"| {corner} | {fmt(f.get('gain_up'))} | {fmt(f.get('gain_down'))} | "
                        + " | ".join(fmt(f.get(f"linear_{mv}")) for mv in STEP_SIZES)
                        + f" | {fmt(f.get('largest_step_mv'))} | {fmt(f.get('down_ratio_300'))} | "
                        f"{fmt(f.get('down_slower_300'))} |")
            rec.add("")
        elif bench in RENULL:
            events = RENULL[bench]
            rec.add("| corner | Rs | line less pixel before, mV | "
                    + " | ".join(f"{words}: {what}" for _, words in events
                                 for what in ("largest excursion mV", "at the window's end mV", "re-null µs"))
                    + " |", "|---|---|---|" + "---|" * (3 * len(events)))
            for corner in LOCKED:
                f = runs.figures.get((bench, corner))
                for rs in ("10k", "100k"):
                    if f is None:
                        rec.add(f"| {corner} | {rs} | did not run |" + " |" * (3 * len(events)))
                        continue
                    cells = [fmt(f.get(f"start_{rs}_mv"))]
                    for event, _ in events:
                        renull = f.get(f"renull_{event}_{rs}_us")
                        cells += [fmt(f.get(f"glitch_{event}_{rs}_mv")), fmt(f.get(f"end_{event}_{rs}_mv")),
                                  fmt(renull) if renull is not None else "not back"]
                    rec.add(f"| {corner} | {rs} | " + " | ".join(cells) + " |")
            rec.add("")
        elif bench == "mode_range":
            rec.add("| corner | MP3 margin at 0.75 V, mV | MN3C, MN3 margin at 0.75 V, mV | MP3 at VDS,sat: "
                    "pixel V | line V | MN3C or MN3 at VDS,sat: pixel V | line V |", "|---|---|---|---|---|---|---|")
            for corner in LOCKED:
                f = runs.figures.get((bench, corner))
                if f is None:
                    rec.add(f"| {corner} | did not run |" + " |" * 5)
                    continue
                rec.add(f"| {corner} | " + " | ".join(fmt(f.get(n)) for n in RANGE) + " |")
            rec.add("")
        else:
            rec.table(bench, pts, runs, ["corner"], lambda p: [p["corner"]], required=("outcome_pass",))
        rec.add("Outcome: " + "; ".join(f"{c} {s}" for c, s in states) + ".", "")
        for corner, state in states:
            if state not in ("pass", "documented"):
                failed.append(f"{bench} at {corner}: {state} ({title})")
        bad = [c for c, s in states if s not in ("pass", "documented")]
        if not bad:
            verdict = ("documented at every corner" if bench in ("mode_leastline", "mode_range")
                       else "pass at every corner")
        elif bench in DOCUMENTS and all(s == "documented limit (fail)" for c, s in states if c in bad):
            verdict = "documented limit: fails at " + ", ".join(bad)
        else:
            verdict = "**fail** at " + ", ".join(f"{c} ({s})" if s != "fail" else c for c, s in states if c in bad)
        summary.append(f"| {title} | {finding} | {verdict} |")
    rec.add("## Failures", "")
    if runs.errors:
        rec.add("Runs that did not run or gave no figures:", "",
                *[f"- {b} {w}: {t}" for b, w, t in runs.errors], "")
    rec.add(*([f"- {f}" for f in failed] or ["none"]), "")
    top = header("modes", f"python3 bench/records.py modes --jobs {args.jobs}"
                 + (" --schematic" if args.schematic else ""), runs.seconds, runs.commands, netlist, changed)
    title, body = rec.lines[:4], rec.lines[4:]
    table = ["| mode | review | outcome |", "|---|---|---|", *summary, ""]
    target = args.to or "runs/modes.md"
    (ROOT / target).write_text("\n".join(top + title + table + body) + "\n")
    print(f"records.py: wrote {target} ({len(failed)} mode runs not passed; "
          f"{runs.seconds / 60:.1f} min of simulation)")
    return finish(runs, changed, rec)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("record", choices=["corners", "modes"])
    parser.add_argument("--jobs", "-j", type=int, default=2, help="parallel simulations (default 2)")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate schematics where a cell has a layout (default: as the configuration, "
                             "extracted where drawn, as the sign-off judges)")
    parser.add_argument("--full", action="store_true", help="corners: thd and noise at all 80 points")
    parser.add_argument("--samples", type=int, default=30, help="corners: mismatch samples (default 30)")
    parser.add_argument("--to", help="write the record here (default runs/corners.md or runs/modes.md)")
    parser.add_argument("--mos", default=",".join(MOS),
                        help="corners: only these MOS corners, with commas (default all five; a partial "
                             "record says so)")
    args = parser.parse_args()
    if args.jobs < 1 or args.samples < 2:
        fail_usage("--jobs must be at least 1 and --samples at least 2")
    args.mos = [m for m in args.mos.split(",") if m]
    if not args.mos or any(m not in MOS for m in args.mos):
        fail_usage(f"--mos takes MOS corners among {', '.join(MOS)}")
    if shutil.which(SIGNOFF) is None:
        print("records.py: the signoff command is not on PATH", file=sys.stderr)
        return 1
    return corners(args) if args.record == "corners" else modes(args)


if __name__ == "__main__":
    sys.exit(main())
