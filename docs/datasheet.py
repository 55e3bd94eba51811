#!/usr/bin/env python3
"""Albanc's datasheet generator (`make datasheet`): writes docs/datasheet.md and its plots in docs/.

Sources, each named in the datasheet beside the figures it gives:
  - the last whole `signoff run signoff/albanc.toml` (`make test`): build/signoff/albanc/report.json
    (verdict, each row's worst figure and corner, pending reasons, notes), spec/values.csv beside it
    (each row's figure at each corner) and the logs of its bench runs under spec/BENCH/CORNER/
    (startup, model). The run must be whole, its spec check run, no older than the newest file in
    spice/, and every input that it hashed must be unchanged; else the script stops and asks for
    `make test`.
  - bench runs that this script makes itself, `signoff sim CONFIG BENCH --corner C --out
    WORK/BENCH.C -j 1`, at most two at a time, each in its own run folder: ds_response (tt), codes
    (every corner), noise (slow_hot), settle (tt), ds_levels (every corner). ds_response and
    ds_levels are the decks under bench/datasheet/; CONFIG must hold their [[bench]] entries.
  - records: runs/modes.md (`make modes`), runs/corners.md (`make corners`: the mismatch of the DC
    current out of X1), and the model's records runs/stabmap.csv (`make stabmap`), runs/model-thd.csv
    and runs/model-step.csv (the model issue's records); the model's parameters come from the
    sign-off run's model bench logs (spec/model/CORNER/command.log), as report.json carries only the
    rows' figures.
  - signoff/pending (each missed row's reason), the configuration and its locked limits (rows,
    limits, corners), spice/albanc.spice (pins), bench/fixture.spice (the bench's reference current).
A missing source stops the script with a message naming it: it never writes a datasheet with a hole.
--draft (never used by make) writes "not recorded yet" where a source is missing and accepts a
partial or stale sign-off report, with a banner that says so.

    python3 docs/datasheet.py                       # docs/datasheet.md and docs/ds_*.png
    python3 docs/datasheet.py --draft --out build/ds/datasheet.md --config build/ds/albanc.toml \
        --work build/ds/sim --records build/ds/records [--report PATH] [--reuse]

Exits non-zero, saying why, when a source is missing or unreadable or a bench run fails.
"""

import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import configfiles  # noqa: E402

NOT_RECORDED = "not recorded yet"
# What in signoff sim's output says that a bench did not run (as the Makefile's typ target reads it).
NOT_RUN = re.compile(r"runs failed|gave no value|ngspice:|exited with|SIGNOFF ERROR")
# A printed figure: `name = number` (echo, print), or meas's `name = number from= ... to= ...`.
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)(?=\s|$)")
PLOT = dict(figsize=(6, 3.4), dpi=100)
LIMIT_DB = 1.0  # the peaking rows' limit, for the stability map


class Missing(Exception):
    """A source of the datasheet is missing or unreadable."""


def fail(message):
    print(f"datasheet: {message}", file=sys.stderr)
    sys.exit(1)


def rel(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def stamp(path):
    """UTC date and time of a file, as the captions give a run's date."""
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def num(value, digits=3):
    """A figure as the text prints it: `digits` significant digits, no exponent for usual ranges."""
    if value is None:
        return "—"
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.1e}"
    if 1e-3 <= abs(value) < 10 ** digits:
        return f"{value:.{max(0, digits - 1 - int(np.floor(np.log10(abs(value)))))}f}"
    if abs(value) < 1e5:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def si(value, unit):
    """A value in SI with a prefix (fitted model parameters)."""
    if value is None:
        return "—"
    if value == 0:
        return f"0 {unit}"
    for factor, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "µ"), (1e-9, "n"),
                           (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= factor:
            return f"{value / factor:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def figures(*paths):
    """The `name = number` lines of the given logs (later files win)."""
    found = {}
    for path in paths:
        if Path(path).is_file():
            found.update((m[1], float(m[2])) for m in FIGURE.finditer(Path(path).read_text(errors="replace")))
    return found


# ---------------------------------------------------------------- configuration and sign-off report

def load_config(path):
    """The configuration with its includes: corners, rows (in the report's order), benches, cells."""
    try:
        tables = configfiles.parts(path, ROOT)
    except configfiles.ConfigError as error:
        raise Missing(str(error)) from error
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    # included files first, in the order listed, then the configuration's own
    for _, part in reversed(tables):
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += part.get(key, [])
        merged["library"].update(part.get("library", {}))
    return merged


def load_report(path, draft, banner):
    """report.json of the last whole sign-off run, checked for age and inputs; None in a draft when missing."""
    path = ROOT / path
    ask = "run `make test` (a whole `signoff run signoff/albanc.toml`) first"
    problems = []
    if not path.is_file():
        if draft:
            banner.append(f"No sign-off report at {rel(path)}: the specification table is {NOT_RECORDED}.")
            return None
        raise Missing(f"{rel(path)} is missing: {ask}")
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Missing(f"{rel(path)} can't be read ({error}): {ask}")
    spec = report.get("checks", {}).get("spec")
    if spec is None or "spec" in report.get("not_run", []):
        if draft:
            banner.append(f"The sign-off report {rel(path)} has no spec check: the table is {NOT_RECORDED}.")
            return None
        raise Missing(f"{rel(path)} is from a run without its spec check (verdict {report.get('verdict')}): {ask}")
    if report.get("verdict") == "PARTIAL":
        problems.append(f"it is a partial run (--only), verdict PARTIAL, not run: {', '.join(report.get('not_run', []))}")
    newest = max((ROOT / "spice").iterdir(), key=lambda p: p.stat().st_mtime)
    if newest.stat().st_mtime > path.stat().st_mtime:
        problems.append(f"it is older than {rel(newest)} ({stamp(path)} against {stamp(newest)})")
    changed = []
    for name, digest in report.get("inputs", {}).items():
        try:
            if hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest:
                changed.append(name)
        except OSError:
            changed.append(f"{name} (missing)")
    if changed:
        problems.append(f"inputs changed since it ran: {', '.join(changed)}")
    if problems:
        if not draft:
            raise Missing(f"{rel(path)} is not of this tree: {'; '.join(problems)}: {ask}")
        banner.append(f"The sign-off report ({rel(path)}, {stamp(path)}) would be refused outside a draft: "
                      + "; ".join(problems) + ".")
    return report


def report_values(report_path):
    """spec/values.csv beside report.json: {row: {where: value}} and the netlist word of each row."""
    path = (ROOT / report_path).parent / "spec/values.csv"
    if not path.is_file():
        raise Missing(f"{rel(path)} (the sign-off run's figures at each corner) is missing: run `make test` first")
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
            except (KeyError, ValueError) as error:
                raise Missing(f"{rel(path)}: unreadable line {row} ({error})")
    return values


def schematic_cells(report):
    """The cells that the sign-off run simulated from their schematic (its spec notes say which)."""
    cells = set()
    for note in report["checks"]["spec"].get("notes", []):
        if "simulated from the SPICE netlist" in note:
            cells.update(c.strip() for c in note.split(":")[0].split(","))
    return cells


def read_pending():
    path = ROOT / "signoff/pending"
    if not path.is_file():
        raise Missing("signoff/pending is missing")
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


# ---------------------------------------------------------------- the script's own bench runs

class Sims:
    """signoff sim runs, each in its own run folder WORK/BENCH.CORNER, at most two at a time."""

    def __init__(self, config, work, reuse):
        self.config, self.work, self.reuse = config, ROOT / work, reuse

    def folder(self, bench, corner):
        return self.work / f"{bench}.{corner}"

    def run_dir(self, bench, corner):
        return self.folder(bench, corner) / "spec" / bench / corner

    def one(self, job):
        bench, corner = job
        out = self.folder(bench, corner)
        log = self.work / f"{bench}.{corner}.log"
        if self.reuse and (self.run_dir(bench, corner) / "run.log").is_file() and log.is_file():
            return job, None
        command = ["signoff", "sim", self.config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", rel(out)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        text = done.stdout + done.stderr
        # signoff sim ends 1 when a row that the bench feeds is missed (printed, as make typ takes it): that
        # run ran; any other exit, or a sign of a run that did not run, fails.
        ran = done.returncode == 0 or (done.returncode == 1 and re.search(r"(?m)^row \S+, missed", text))
        if not ran or NOT_RUN.search(text) or not (self.run_dir(bench, corner) / "run.log").is_file():
            return job, f"`{' '.join(command)}` did not run (exit {done.returncode}; log {rel(log)})"
        return job, None

    def run(self, jobs):
        self.work.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            errors = [e for _, e in pool.map(self.one, jobs) if e]
        if errors:
            fail("bench runs failed:\n  " + "\n  ".join(errors))

    def figures(self, bench, corner):
        d = self.run_dir(bench, corner)
        found = figures(d / "run.log", d / "post.log", d / "command.log")
        if not found:
            fail(f"{rel(d)} holds no figures")
        return found

    def netlist(self, bench, corner):
        """'extracted core' when the run simulated the core's extraction (its cells folder holds it)."""
        return "extracted core" if (self.folder(bench, corner) / "cells/albanc_core/flat.spice").is_file() else "schematic"

    def caption(self, bench, corner):
        d = self.run_dir(bench, corner)
        return f"`signoff sim` {bench} at {corner}, {self.netlist(bench, corner)}, {stamp(d / 'run.log')}"


# ---------------------------------------------------------------- records

def read_modes(path):
    """The tables of the mode runs' record, by mode: {mode: {title, header, rows, outcome}}, and its header."""
    if not path.is_file():
        raise Missing(f"{rel(path)} (the mode runs, `make modes`) is missing")
    text = path.read_text()
    made = re.search(r"on (\d{4}-\d\d-\d\d \d\d:\d\d UTC)", text)
    extracted = "**extracted** albanc_core" in text
    modes = {}
    for section in re.split(r"(?m)^## ", text)[1:]:
        title_line = section.splitlines()[0]
        m = re.search(r"\((mode_\w+)", title_line)
        if not m:
            continue
        lines = [ln for ln in section.splitlines() if ln.startswith("|")]
        if len(lines) < 3:
            raise Missing(f"{rel(path)}: the section of {m[1]} has no table")
        cells = [[c.strip() for c in ln.strip("|").split("|")] for ln in lines]
        outcome = re.search(r"(?m)^Outcome: (.*)$", section)
        modes[m[1]] = {"title": title_line.split(" (")[0], "header": cells[0], "rows": cells[2:],
                       "outcome": (outcome[1] if outcome else "no outcome line").rstrip(". ")}
    return modes, (made[1] if made else stamp(path)), extracted


def mode_column(mode, name):
    try:
        i = mode["header"].index(name)
    except ValueError:
        raise Missing(f"the mode record of {mode['title']} has no column {name}")
    return [row[i] for row in mode["rows"]]


def fnum(text):
    m = re.match(r"\s*([-+0-9.eE]+)", text.replace("−", "-"))
    return float(m[1]) if m else None


def read_csv(path, columns):
    if not path.is_file():
        raise Missing(f"{rel(path)} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))  # '#': the generator's line
    if not rows or any(c not in rows[0] for c in columns):
        raise Missing(f"{rel(path)} lacks its columns ({', '.join(columns)})")
    out = []
    for row in rows:
        try:
            out.append({c: (row[c] if c == "corner" else float(row[c])) for c in columns})
        except ValueError as error:
            raise Missing(f"{rel(path)}: unreadable line {row} ({error})")
    return out


# ---------------------------------------------------------------- plots

def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_response(sims, path):
    d = sims.run_dir("ds_response", "tt")
    fig, ax = plt.subplots(**PLOT)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for code in range(8):
        data = np.loadtxt(d / f"response_code{code}.txt")
        if code == 0:
            ax.semilogx(data[:, 0], data[:, 3], "k--", lw=1.2, label="bare line")
        ax.semilogx(data[:, 0], data[:, 1], color=colours[code], lw=1, label=f"code {code}")
    ax.axhline(-3, color="grey", lw=0.5)
    ax.set_xlim(1e5, 1e9)
    ax.set_ylim(-30, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|V(LINE)/V(pixel)| (dB)")
    ax.set_title("Line response, 10 kΩ source, 4 pF line, tt", fontsize=9)
    ax.legend(fontsize=7, ncol=3)
    ax.grid(True, which="both", lw=0.3)
    save(fig, path)


def plot_codes(codes, corners, path):
    fig, ax = plt.subplots(**PLOT)
    n = np.arange(8)
    target = 2.2 + 0.15 * n
    ax.fill_between(n, 0.85 * target, 1.15 * target, color="0.9", label="2.2 + 0.15 n pF ± 15%")
    ax.plot(n, target, "k--", lw=0.8)
    for corner in corners:
        ax.plot(n, [codes[corner][f"code{c}_pf"] for c in n], "o-", ms=3, lw=1, label=corner)
    ax.set_xlabel("code n")
    ax.set_ylabel("cancelled capacitance at 1 MHz (pF)")
    ax.set_title("Cancelled capacitance against code, five corners", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    save(fig, path)


def plot_ratio(resp, path):
    fig, ax = plt.subplots(**PLOT)
    n = np.arange(8)
    ax.plot(n, [resp[f"ratio_code{c}"] for c in n], "o-")
    ax.axhline(2.5, color="r", lw=0.6, ls="--", label="row at code 6: 2.5")
    ax.axhline(4.0, color="b", lw=0.6, ls=":", label="stretch at code 7: 4")
    ax.set_xlabel("code n")
    ax.set_ylabel("line bandwidth / bare line's")
    ax.set_title("Bandwidth ratio against code, 10 kΩ, tt", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    save(fig, path)


def plot_noise(sims, path):
    data = np.loadtxt(sims.run_dir("noise", "slow_hot") / "noise_density.txt")
    fig, ax = plt.subplots(**PLOT)
    ax.loglog(data[:, 0], data[:, 1] * 1e9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise at LINE (nV/√Hz)")
    ax.set_title("Output noise density at the line, code 4, source noiseless, slow_hot", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    save(fig, path)


def plot_step(sims, path):
    folder = sims.run_dir("settle", "tt")
    fig, axes = plt.subplots(1, 2, **PLOT)
    for ax, step in zip(axes, ("up", "down")):
        data = np.loadtxt(folder / f"settle_10k_{step}.txt")
        t = data[:, 0] * 1e6
        ax.plot(t, data[:, 3] * 1e3, "k--", lw=1, label="bare line")
        ax.plot(t, data[:, 1] * 1e3, lw=1, label="with Albanc, code 6")
        ax.set_xlim(0.1, 1.2)
        ax.set_xlabel("time (µs)")
        ax.set_title(f"step {step}", fontsize=8)
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("V(LINE) (mV)")
    axes[0].legend(fontsize=7)
    fig.suptitle("100 mV pixel steps, 10 kΩ, tt", fontsize=9)
    save(fig, path)


def plot_stabmap(points, corners, cline, path):
    fig, axes = plt.subplots(1, len(corners), figsize=(2.2 * len(corners) + 0.6, 2.9), dpi=100, sharey=True, squeeze=False)
    for ax, corner in zip(axes[0], corners):
        here = [p for p in points if p["corner"] == corner and p["cline_pf"] == cline]
        ok = [p for p in here if p["peak_db"] <= LIMIT_DB]
        over = [p for p in here if p["peak_db"] > LIMIT_DB]
        ax.scatter([p["rs_ohm"] for p in ok], [p["code"] for p in ok], s=14, c="tab:green", marker="o", label="≤ 1 dB")
        ax.scatter([p["rs_ohm"] for p in over], [p["code"] for p in over], s=22, c="tab:red", marker="x", label="> 1 dB")
        ax.set_xscale("log")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("source (Ω)", fontsize=8)
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("code")
    axes[0][0].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"Peaking over 1 dB, model, {cline:g} pF line", fontsize=9)
    save(fig, path)


def plot_thd(points, corners, path):
    fig, axes = plt.subplots(1, len(corners), figsize=(2.2 * len(corners) + 0.6, 2.9), dpi=100, sharey=True, squeeze=False)
    for ax, corner in zip(axes[0], corners):
        for code in sorted({p["code"] for p in points if p["corner"] == corner}):
            here = sorted((p["amp_mvpp"], p["thd_db"]) for p in points if p["corner"] == corner and p["code"] == code)
            ax.plot(*zip(*here), "o-", ms=2, lw=1, label=f"code {code:g}")
        ax.axhline(-40, color="r", lw=0.6, ls="--")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("amplitude (mVpp)", fontsize=8)
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("THD at the line (dB)")
    axes[0][0].legend(fontsize=6)
    fig.suptitle("THD against amplitude, 1 MHz, model", fontsize=9)
    save(fig, path)


# ---------------------------------------------------------------- the datasheet's sections

def pins_table():
    """The top subckt's ports, read from spice/albanc.spice; their direction, level and role."""
    text = (ROOT / "spice/albanc.spice").read_text()
    m = re.search(r"(?im)^\.subckt\s+albanc\s+(.*)$", text)
    if not m:
        raise Missing("spice/albanc.spice has no .subckt albanc line")
    ports = m[1].split()
    about = {
        "LINE": ("analog in/out", "the pixel's level (0.75 V in every bench), shifted by the DC of section 4",
                 "X1's output and the follower's gate: the canceller takes the line's capacitance here"),
        "OUT": ("analog out", "LINE less the follower's VGS (section 4)", "the column's NMOS source follower (100 µA) into the sampling load"),
        "IBIAS": ("analog in (current)", "10 µA sunk, the pin's level below", "reference current into the bias block's NMOS diode"),
        "CODE0": ("digital in, static", "CMOS, VSS/VDD", "code bit 0 (LSB): the line loses 2.2 + 0.15·n pF at code n"),
        "CODE1": ("digital in, static", "CMOS, VSS/VDD", "code bit 1"),
        "CODE2": ("digital in, static", "CMOS, VSS/VDD", "code bit 2 (MSB)"),
        "RST_N": ("digital in", "CMOS, VSS/VDD", "low forces code 0 (the least cancellation) whatever CODE is"),
        "VDD": ("supply", "1.08-1.32 V", "the IP's supply"),
        "VSS": ("ground", "0 V", "the IP's ground and substrate"),
    }
    lines = ["| pin | direction | level | what it does |", "|---|---|---|---|"]
    for port in ports:
        if port not in about:
            raise Missing(f"spice/albanc.spice: the port {port} is not described by this script")
        lines.append(f"| {port} | " + " | ".join(about[port]) + " |")
    return lines


def diagram():
    """The block diagram as the README draws it."""
    text = (ROOT / "README.md").read_text()
    m = re.search(r"```\n( pixel Rs.*?)```", text, re.S)
    if not m:
        raise Missing("README.md has no block diagram (a ``` block starting with ' pixel Rs')")
    return ["```", m[1].rstrip("\n"), "```"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def spec_source(row, extracted):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against the extracted transistors"
    if bench == "logic":
        return "RTL (Icarus)"
    if bench == "flow":
        return "routed logic (stock OpenROAD flow)"
    if "." not in row["figure"] or bench.startswith("albanc"):
        return "drawn layout"
    return "extracted core, other blocks schematic" if extracted else "schematic"


def spec_section(config, report, report_path, pending, draft):
    out = ["## 2. Specification", ""]
    if report is None:
        out += [f"The sign-off run's table: {NOT_RECORDED}.", ""]
        return out
    values = report_values(report_path)
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    for note in report["checks"]["spec"].get("notes", []):  # stretch rows stand in the notes, not the items
        m = re.match(r"stretch row (\w+), (met|missed)[^:]*: (.*)$", note)
        if m:
            items.setdefault(m[1], {"name": m[1], "status": "pass" if m[2] == "met" else "fail", "text": m[3]})
    extracted = "albanc_core" not in schematic_cells(report) and \
        any(c.get("name") == "albanc_core" and c.get("layout") for c in config["cell"])
    date = stamp(ROOT / report_path)
    out += [f"Every row of the specification (its locked limits and the project's rows), from `signoff run "
            f"signoff/albanc.toml` ({date}, verdict {report['verdict']}). tt: typical MOS, 1.2 V, 27 °C; worst: the "
            "worst of the corners that the row binds (or of its 30 mismatch samples at tt). Figures in each row's "
            "unit. Netlist: what the figure was simulated on; \"extracted core\" is the core (both VCIIs, C1, R2, "
            "the R1 bank) extracted from its drawing with Magic's capacitance, and the bias, VR buffer, follower "
            "and logic as schematics (kit models, estimated wire loads). Sign-off's own table words all of them "
            "\"on the schematic\".", "",
            "| row | what | limit | tt | worst (where) | state | netlist |", "|---|---|---|---|---|---|---|"]
    missed = []
    for row in config["spec"]:
        name = row["name"]
        item = items.get(name)
        if item is None:
            raise Missing(f"the sign-off report has no item for the row {name}: run `make test` first")
        text = item.get("text", "")
        worst = re.match(r"([-+0-9.eE]+)\s*\S*\s*\(.*?\) at (.+?)(;|$)", text)
        per_corner = values.get(name, {})
        tt = per_corner.get("tt")
        if worst:
            worst_text = f"{num(float(worst[1]))} ({worst[2]})"
            if row.get("samples"):
                worst_text += f", {len(per_corner)} samples"
        else:
            worst_text = "—"
        if item["status"] == "pass":
            state = "met (stretch)" if row.get("stretch") else "met"
        elif worst is None:
            state = "not built"
        else:
            state = "missed (stretch)" if row.get("stretch") else "missed"
        if item["status"] != "pass":
            missed.append((row, item, worst_text, state))
        out.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | {num(tt) if tt is not None else '—'} | "
                   f"{worst_text} | {state} | {spec_source(row, extracted)} |")
    out += ["", f"Sign-off verdict of that run: **{report['verdict']}** (only SIGNOFF PASS is signed off; OPEN means "
            "that all that failed stands on the pending list).", ""]
    out += ["### Rows missed or not built, with their best figures and why", "",
            "The run's worst figure, then the reason that the pending list gives (its figures are from the run "
            "that it names).", ""]
    for row, item, worst_text, state in missed:
        reason = pending.get(f"albanc:spec:{row['name']}") or item.get("pending")
        if reason is None:
            reason = "**not on the pending list**: this row fails the sign-off"
        shown = (worst_text.replace(" (", f" {row.get('unit', '')} (", 1) if row.get("unit") else worst_text) \
            if state != "not built" else item.get("text", "")
        out.append(f"- **{row['name']}** ({state}; limit {limit_text(row)}): {shown}. {reason}")
    others = [(k, v) for k, v in pending.items() if not k.startswith("albanc:")]
    if others:
        out += ["", "Parts not built yet (pending list):", ""]
        out += [f"- {k}: {v}" for k, v in others]
    out.append("")
    return out


def least_rs(points, cline, corners):
    """Per code, the least source at and above which every mapped point is within 1 dB at every corner."""
    safe = {}
    for code in range(8):
        here = [p for p in points if p["cline_pf"] == cline and p["code"] == code and p["corner"] in corners]
        sources = sorted({p["rs_ohm"] for p in here})
        bad = [p["rs_ohm"] for p in here if p["peak_db"] > LIMIT_DB]
        if not sources:
            safe[code] = None
        elif not bad:
            safe[code] = sources[0]
        else:
            above = [rs for rs in sources if rs > max(bad)]
            safe[code] = above[0] if above else float("inf")
    return safe


def kohm(rs):
    if rs is None:
        return "—"
    if rs == float("inf"):
        return "none mapped"
    return f"≥ {rs / 1e3:g} kΩ"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="docs/datasheet.md", help="the datasheet (its plots go beside it)")
    parser.add_argument("--config", default="signoff/albanc.toml", help="configuration for signoff sim (holds ds_* benches)")
    parser.add_argument("--report", default="build/signoff/albanc/report.json", help="the whole sign-off run's report")
    parser.add_argument("--work", default="build/datasheet", help="run folders of this script's bench runs")
    parser.add_argument("--records", default="runs", help="folder of stabmap.csv, model-thd.csv, model-step.csv")
    parser.add_argument("--modes", default="runs/modes.md", help="the mode runs' record")
    parser.add_argument("--corners", default="runs/corners.md", help="the corners and mismatch record")
    parser.add_argument("--draft", action="store_true", help="write 'not recorded yet' for missing sources")
    parser.add_argument("--reuse", action="store_true", help="draft only: keep bench runs already in --work")
    args = parser.parse_args()
    if args.reuse and not args.draft:
        fail("--reuse is for drafts only: the datasheet's curves come from runs that it makes")
    try:
        build(args)
    except Missing as error:
        fail(f"{error}{'' if args.draft else ' (the datasheet was not written)'}")


def build(args):
    out_md = ROOT / args.out
    folder = out_md.parent
    banner = []
    config = load_config(args.config)
    corners = [c["name"] for c in config["corner"]]
    benches = {b["name"] for b in config["bench"]}
    for needed in ("ds_response", "ds_levels", "codes", "noise", "settle"):
        if needed not in benches:
            raise Missing(f"{args.config} has no [[bench]] named {needed} (the datasheet's runs need it)")
    report = load_report(args.report, args.draft, banner)
    pending = read_pending()
    modes, modes_made, modes_extracted = read_modes(ROOT / args.modes)

    records = {}
    for key, columns in (("stabmap", ["corner", "cline_pf", "code", "rs_ohm", "peak_db", "bw_ratio"]),
                         ("model-thd", ["corner", "code", "amp_mvpp", "thd_db"]),
                         ("model-step", ["corner", "code", "step_mv"])):
        path = ROOT / args.records / f"{key}.csv"
        try:
            records[key] = (read_csv(path, columns), path)
        except Missing:
            if not args.draft:
                raise
            records[key] = None
            banner.append(f"{rel(path)} is missing: its section reads \"{NOT_RECORDED}\".")

    if args.draft and Path(args.records).resolve() != (ROOT / "runs").resolve():
        banner.append(f"Model records read from {args.records}/, not the project's runs/: section 5 and the "
                      "source table of section 1 are tries, not records.")
    # Every source read before any run or plot: a missing one stops the script with nothing written.
    pins, drawing, mode_md = pins_table(), diagram(), mode_lines(modes)
    model_md = model_lines(report, args.report, corners, args.draft)
    spec_md = spec_section(config, report, args.report, pending, args.draft)
    mismatch = mismatch_dc(ROOT / args.corners) if report is not None else None
    startup = startup_figures(args.report, corners) if report is not None else None
    layout_png = ROOT / "docs/layout.png"
    if not layout_png.is_file():
        raise Missing("docs/layout.png is missing: run `make layout`")

    # -- the script's bench runs --
    sims = Sims(args.config, args.work, args.reuse)
    jobs = [("ds_response", "tt"), ("noise", "slow_hot"), ("settle", "tt")]
    jobs += [("codes", c) for c in corners] + [("ds_levels", c) for c in corners]
    sims.run(jobs)
    resp = sims.figures("ds_response", "tt")
    codes = {c: sims.figures("codes", c) for c in corners}
    levels = {c: sims.figures("ds_levels", c) for c in corners}
    noise = sims.figures("noise", "slow_hot")
    settle = sims.figures("settle", "tt")

    folder.mkdir(parents=True, exist_ok=True)
    png = {}
    for key, draw in (("response", lambda p: plot_response(sims, p)),
                      ("codes", lambda p: plot_codes(codes, corners, p)),
                      ("bw_ratio", lambda p: plot_ratio(resp, p)),
                      ("noise", lambda p: plot_noise(sims, p)),
                      ("step", lambda p: plot_step(sims, p))):
        png[key] = folder / f"ds_{key}.png"
        draw(png[key])

    stab_corners, cline = [], 4.0
    if records["stabmap"]:
        points = records["stabmap"][0]
        stab_corners = [c for c in corners if any(p["corner"] == c for p in points)]
        stab_corners += sorted({p["corner"] for p in points} - set(stab_corners))
        clines = sorted({p["cline_pf"] for p in points})
        cline = 4.0 if 4.0 in clines else clines[len(clines) // 2]
        png["stabmap"] = folder / "ds_stabmap.png"
        plot_stabmap(points, stab_corners, cline, png["stabmap"])
    if records["model-thd"]:
        points = records["model-thd"][0]
        thd_corners = [c for c in corners if any(p["corner"] == c for p in points)]
        thd_corners += sorted({p["corner"] for p in points} - set(thd_corners))
        png["thd"] = folder / "ds_thd.png"
        plot_thd(points, thd_corners, png["thd"])
    for path in png.values():
        if path.stat().st_size > 60_000:
            print(f"datasheet: note: {rel(path)} is {path.stat().st_size // 1000} kB (aim: under 60 kB)", file=sys.stderr)

    def img(key, caption):
        return [f"![{key}]({png[key].name})", "", f"*{caption}*", ""]

    md = ["# Albanc: negative-capacitance canceller for image-sensor column lines", "",
          "IHP SG13G2, sg13_lv MOS, 1.2 V. Product IP, transistor level. Datasheet.", ""]
    if args.draft:
        md += ["> **Draft** (`--draft`): not a datasheet of record. " + " ".join(banner), ""]
    md += ["*Generated by `docs/datasheet.py` (`make datasheet`) on "
           + datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
           + ": do not edit by hand. Each figure names the run that made it and the netlist it ran on.*", ""]

    # 1. what the IP is
    lo_v = min(c["vdd"] for c in config["corner"])
    hi_v = max(c["vdd"] for c in config["corner"])
    lo_t = min(c["temp"] for c in config["corner"])
    hi_t = max(c["temp"] for c in config["corner"])
    iref = re.search(r"iref=(\S+)", (ROOT / "bench/fixture.spice").read_text())
    md += ["## 1. Overview", "",
           "Albanc is a grounded negative capacitor that sits on an image-sensor column line and removes most of "
           "its capacitance, so the line settles several times faster. It is the negative multiplier GCM-2 of "
           "*Active grounded capacitance multipliers from two VCIIs* (section III): two VCII+ blocks (each a "
           "class-A current follower into a flipped-voltage-follower buffer), one cap_cmim C1 and rppd resistors "
           "R1 and R2, with R1 switched over eight codes; the line loses Cn = K·C1·α1α2β1β2, K = R1/R2, aimed at "
           "2.2 + 0.15·n pF at code n, untrimmed. C1 blocks DC: the canceller has no DC loop and no latch state. "
           "It includes the column's NMOS source follower, the bias from a 10 µA reference, the VR buffer "
           "(R1's return) and the code logic (kit standard cells).", "", *drawing, "",
           "### Pins", "", *pins, "",
           "### Operating range", ""]
    md += [f"| quantity | range | source |", "|---|---|---|",
           f"| supply VDD | {lo_v:g} to {hi_v:g} V | the specification's corners |",
           f"| temperature | {lo_t:g} to {hi_t:g} °C | the specification's corners |",
           f"| IBIAS | {iref[1] if iref else '10u'}A sunk (the bench reference); pin at "
           f"{min(v['ibias_v'] for v in levels.values()):.3f} to {max(v['ibias_v'] for v in levels.values()):.3f} V "
           f"over the corners | ds_levels at every corner, extracted core |",
           f"| LINE, DC | the pixel's level; 0.75 V in every bench (the follower's sink saturated at slow_cold); "
           "shift below. The rows are met, where section 2 says met, with the line at 0.75 V. At fast_hot the "
           "bandwidth row fails with the pixel at 0.83 V, the top of the THD row's swing: above 0.75 V VCII #1's Z "
           "buffer input (MN5) runs out of drain room and the canceller cancels less (a bw run at fast_hot with "
           "the pixel at 0.83 V, not among this datasheet's runs). | the specification's bench |", ""]
    least = modes.get("mode_leastline")
    if least is None:
        raise Missing(f"{rel(ROOT / args.modes)} has no mode_leastline section (the least line per code)")
    md += ["**Line capacitance per code.** The least line (plus the IP's own loading) with at most 1 dB of peaking "
           "at 10 kΩ and 100 kΩ and no right-half-plane pole, at each corner (mode run mode_leastline, "
           f"`make modes`, {modes_made}, {'extracted core' if modes_extracted else 'schematic'}); the datasheet's "
           "figure is the largest over the corners. The bench line is 4 pF. These hold for a lumped line at LINE. "
           "Wire resistance between LINE and the line's capacitance adds delay to the canceller's loop: with 2 kΩ "
           "of wire spread along the line, top code at 10 kΩ and mid code at 2 kΩ peak far over 1 dB at fast_cold "
           "(fail; not among this datasheet's runs).", "",
           "| code | " + " | ".join(str(c) for c in range(8)) + " |", "|---|" + "---|" * 8]
    per_corner = {row[0]: [fnum(x) for x in row[1:9]] for row in least["rows"]}
    worst_line = [max(v[c] for v in per_corner.values()) for c in range(8)]
    md.append("| least line (pF) | " + " | ".join(f"{v:.2f}" for v in worst_line) + " |")
    worst_at = [max(per_corner, key=lambda k: per_corner[k][c]) for c in range(8)]
    md += ["| at | " + " | ".join(worst_at) + " |", ""]
    md.append("**Source impedance per code** (4 pF lumped at LINE; a resistive line: see the line capacitance "
              "above): the least pixel source at and above which the stability "
              "map keeps peaking within 1 dB at every mapped corner:")
    md.append("")
    if records["stabmap"]:
        points, path = records["stabmap"]
        safe = least_rs(points, cline, stab_corners)
        md += [f"| code | " + " | ".join(str(c) for c in range(8)) + " |", "|---|" + "---|" * 8,
               "| source | " + " | ".join(kohm(safe[c]) for c in range(8)) + " |", "",
               f"(model, `make stabmap`, {rel(path)}, {stamp(path)}, corners {', '.join(stab_corners)}; section 5.) The "
               "specification's own cases: top code at 10 kΩ and 100 kΩ and mid code at 2 kΩ (section 2).", ""]
    else:
        md += [f"{NOT_RECORDED} (the stability map, `make stabmap`).", ""]

    # 2. the specification
    md += spec_md

    # 3. curves
    md += ["## 3. Curves", "",
           f"Bandwidth of the bare line {num(resp['bw_bare_mhz'])} MHz; with the canceller, code by code "
           f"(ds_response at tt, extracted core):", "",
           "| code | " + " | ".join(str(c) for c in range(8)) + " |", "|---|" + "---|" * 8,
           "| bandwidth (MHz) | " + " | ".join(num(resp[f"bw_code{c}_mhz"]) for c in range(8)) + " |",
           "| ratio to bare | " + " | ".join(num(resp[f"ratio_code{c}"]) for c in range(8)) + " |",
           "| peaking (dB) | " + " | ".join(num(resp[f"peak_code{c}_db"], 2) for c in range(8)) + " |",
           "| gain at 10 kHz (dB) | " + " | ".join(num(float(np.loadtxt(sims.run_dir("ds_response", "tt")
                                                   / f"response_code{c}.txt")[0, 1]), 2) for c in range(8)) + " |",
           "", "Peaking is over the gain at 10 kHz; the bare line's gain at 10 kHz is "
           f"{num(float(np.loadtxt(sims.run_dir('ds_response', 'tt') / 'response_code0.txt')[0, 3]), 2)} dB.", ""]
    low = float(np.loadtxt(sims.run_dir("ds_response", "tt") / "response_code4.txt")[0, 1])
    md += img("response", f"Line response V(LINE)/V(pixel) at codes 0-7 and the bare line, 10 kΩ, 4 pF: "
              f"{sims.caption('ds_response', 'tt')}. At 10 kHz the line sits {num(-low, 2)} dB under the pixel "
              f"at code 4, as if the IP loaded it with about {num(10e3 / (10 ** (-low / 20) - 1) / 1e3)} kΩ against "
              "the 10 kΩ source; the -3 dB points are taken from that level.")
    md += img("codes", "Cancelled capacitance at 1 MHz against code, the line against the bare line: codes bench at "
              + ", ".join(corners) + f"; {sims.netlist('codes', 'tt')}, "
              + stamp(sims.run_dir("codes", "tt") / "run.log") + ".")
    md += ["| corner | " + " | ".join(f"code {c}" for c in range(8)) + " | worst error % |", "|---|" + "---|" * 9]
    for c in corners:
        md.append(f"| {c} | " + " | ".join(f"{codes[c][f'code{n}_pf']:.3f}" for n in range(8))
                  + f" | {num(codes[c]['worst_err_pct'])} |")
    md += ["", "(pF; the specification's code law is judged at tt.)", ""]
    md += img("bw_ratio", f"Bandwidth ratio (the line's -3 dB point over the bare line's) against code, 10 kΩ: "
              f"{sims.caption('ds_response', 'tt')}.")
    md += img("noise", f"Noise density at LINE, code 4, 10 kΩ source noiseless: {sims.caption('noise', 'slow_hot')}. "
              f"Integrated 1 kHz to 20 MHz: {num(noise['line_uv'])} µV rms at the line, "
              f"{num(noise['added_uv'])} µV added over the bare line's.")
    shares = sorted(((v, k[6:-3]) for k, v in noise.items() if k.startswith("share_") and k.endswith("_uv")), reverse=True)
    if shares:
        md += ["Largest shares (same run): " + ", ".join(f"{k} {num(v)} µV" for v, k in shares[:6]) + ".", ""]
    md += img("step", f"Step response: 100 mV pixel steps up and down, each from a line at rest, code 6, 10 kΩ, with and "
              f"without the canceller: {sims.caption('settle', 'tt')}. 1% settling: up {num(settle['t_up_ns'])} ns "
              f"(bare {num(settle['t_bare_up_ns'])} ns), down {num(settle['t_down_ns'])} ns (bare "
              f"{num(settle['t_bare_down_ns'])} ns), ratio {num(settle['ratio'])}, overshoot "
              f"{num(settle['overshoot_pct'])}%, X1's current peak {num(settle['peak_ix1_ua'])} µA. "
              + step_levels(sims.run_dir("settle", "tt")))
    md += ["The drawn core (`make layout`): both VCIIs, C1, R2 and the R1 bank.", "",
           f"![layout]({os.path.relpath(ROOT / 'docs/layout.png', folder)})", "",
           f"*The core's layout: `make layout` (layout/core.py), drawn view, {stamp(layout_png)}.*", ""]

    # 4. DC shift, modes, supply
    md += ["## 4. DC shift, modes of operation, supply current", ""]
    if report is not None:
        rows = list(startup.items())
        md += ["**DC shift at the line.** There is no DC feedback: with the pixel at 0.75 V, the DC current out of "
               "X1 shifts the line by that current times the source resistance (away from 0.75 V the DC transfer "
               "below adds to it). Startup bench of the sign-off run "
               f"({stamp(ROOT / args.report)}, extracted core):", "",
               "| corner | DC current out of X1 (µA) | × 10 kΩ (mV) | × 100 kΩ (mV) | shift at 10 kΩ (mV) | shift at 100 kΩ (mV) | "
               "follower sink margin at 100 kΩ (mV) |", "|---|---|---|---|---|---|---|"]
        for c, f in rows:
            md.append(f"| {c} | {num(f['idc_x1_ua'])} | {num(f['idc_x1_ua'] * 10)} | {num(f['idc_x1_ua'] * 100)} | "
                      f"{num(f['shift_10k_mv'])} | {num(f['shift_100k_mv'])} | {num(f.get('sink_margin_mv'))} |")
        md += ["", "The shift is untrimmed. " + mismatch, ""]
    else:
        md += [f"DC shift at the line: {NOT_RECORDED} (the sign-off run's startup bench).", ""]

    md += ["**DC transfer from the pixel.** The line's DC level against the pixel's, as the slope over a pixel "
           "sweep from 0.70 to 0.80 V (code 4; ds_levels at every corner, "
           f"{sims.netlist('ds_levels', 'tt')}, {stamp(sims.run_dir('ds_levels', 'tt') / 'run.log')}). Below 1, the IP "
           "loads the line at DC, as a resistance R to a level near 0.75 V: a pixel signal reaches the line "
           "scaled by the gain, and the settle bench's times are to that scaled level.", "",
           "| corner | gain at 10 kΩ | gain at 100 kΩ | R from 10 kΩ (kΩ) | R from 100 kΩ (kΩ) |", "|---|---|---|---|---|"]
    for c in corners:
        g10, g100 = levels[c]["dcgain_10k"], levels[c]["dcgain_100k"]
        md.append(f"| {c} | {g10:.4f} | {g100:.4f} | {num(10 * g10 / (1 - g10)) if g10 < 1 else '—'} | "
                  f"{num(100 * g100 / (1 - g100)) if g100 < 1 else '—'} |")
    md.append("")
    md += [f"**Modes of operation** (mode runs of the design review, `make modes`, {modes_made}, "
           f"{'extracted core' if modes_extracted else 'schematic'}, at {', '.join(corners)}):", ""]
    md += mode_md

    md += ["**Supply current** (the IP's own VDD source; the IBIAS reference excluded):", "",
           "| corner | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
           "| ds_levels, code 4 (µA) | " + " | ".join(num(levels[c]["idd_ua"]) for c in corners) + " |"]
    if report is not None:
        md.append("| sign-off startup bench, after power-up (mA) | "
                  + " | ".join(num(startup[c].get("idd_ma")) for c in corners) + " |")
    md += ["", f"(ds_levels: {sims.netlist('ds_levels', 'tt')}, {stamp(sims.run_dir('ds_levels', 'tt') / 'run.log')}. "
           "The row binds at tt: 1.2 mA.) OUT's DC level with the line at 0.75 V: "
           + ", ".join(f"{num(levels[c]['out_v'])} V ({c})" for c in corners) + ".", ""]

    # 5. the model's sections
    md += ["## 5. From the VCII model", ""]
    md += ["### Stability map", ""]
    if records["stabmap"]:
        points, path = records["stabmap"]
        over = [p for p in points if p["peak_db"] > LIMIT_DB]
        clines = sorted({p["cline_pf"] for p in points})
        md += img("stabmap", f"Peaking of the line (model) over code and source, {cline:g} pF line, one panel per "
                  f"corner; crosses over 1 dB: `make stabmap` ({rel(path)}, {stamp(path)}), model VCIIs fitted in the "
                  "extracted core.")
        md += [f"{len(over)} of {len(points)} mapped points peak over 1 dB. Least safe source per code and line "
               f"(every mapped corner: {', '.join(stab_corners)}):", "",
               "| line (pF) | " + " | ".join(f"code {c}" for c in range(8)) + " |", "|---|" + "---|" * 8]
        for cl in clines:
            safe = least_rs(points, cl, stab_corners)
            md.append(f"| {cl:g} | " + " | ".join(kohm(safe[c]) for c in range(8)) + " |")
        md.append("")
    else:
        md += [f"{NOT_RECORDED}.", ""]
    md += ["### THD against amplitude", ""]
    if records["model-thd"]:
        points, path = records["model-thd"]
        md += img("thd", f"THD at the line against amplitude at 1 MHz, per code and corner (model record {rel(path)}, "
                  f"{stamp(path)}); the dashed line is the row's -40 dB.")
        worst = {}
        for p in points:
            if abs(p["amp_mvpp"] - 160) < 1e-6:
                worst[p["code"]] = max(worst.get(p["code"], -1e9), p["thd_db"])
        if worst:
            md += ["Worst corner at 160 mVpp: " + ", ".join(f"code {c:g} {v:.1f} dB" for c, v in sorted(worst.items()))
                   + " (model).", ""]
    else:
        md += [f"{NOT_RECORDED}.", ""]
    md += ["### Largest linear step per code", ""]
    if records["model-step"]:
        points, path = records["model-step"]
        pc = [c for c in corners if any(p["corner"] == c for p in points)]
        pc += sorted({p["corner"] for p in points} - set(pc))
        md += [f"The largest pixel step (mV) that the line follows linearly (model record {rel(path)}, {stamp(path)}):", "",
               "| corner | " + " | ".join(f"code {c}" for c in range(8)) + " |", "|---|" + "---|" * 8]
        for c in pc:
            by = {int(p["code"]): p["step_mv"] for p in points if p["corner"] == c}
            md.append(f"| {c} | " + " | ".join(num(by.get(n)) for n in range(8)) + " |")
        least_step = {n: min((p["step_mv"] for p in points if int(p["code"]) == n), default=None) for n in range(8)}
        md += ["| least | " + " | ".join(num(least_step[n]) for n in range(8)) + " |", ""]
    else:
        md += [f"{NOT_RECORDED}.", ""]
    md += ["### The model's agreement and parameters", ""]
    md += model_md

    md += ["## Sources", "",
           f"- Sign-off run: `{rel(ROOT / args.report)}`" + (f" ({stamp(ROOT / args.report)})" if report else f" ({NOT_RECORDED})"),
           f"- Bench runs of this datasheet: `{rel(sims.work)}/BENCH.CORNER/` (configuration `{args.config}`)",
           f"- Mode runs: `make modes` ({modes_made})",
           f"- Model records: `{args.records}/` (stabmap.csv, model-thd.csv, model-step.csv)", ""]
    out_md.write_text("\n".join(md))
    print(f"datasheet: wrote {rel(out_md)} and " + ", ".join(rel(p) for p in png.values()))


def step_levels(folder):
    """How far the canceller's line is from its operating point 2 us after each edge (the settle bench's finals)."""
    out = []
    for step in ("up", "down"):
        final = np.loadtxt(folder / f"settle_10k_{step}_op.txt", ndmin=1)[1]
        data = np.loadtxt(folder / f"settle_10k_{step}.txt")
        out.append(f"{step} {num(1e3 * abs(data[-1, 1] - final))} mV")
    return ("Each line is judged to its operating point with the pixel at the new level; 2 µs after the edge "
            f"the canceller's line is {', '.join(out)} from it (settle bench, tail_mv).")


def mode_lines(modes):
    need = ["mode_code", "mode_noibias", "mode_shortline", "mode_steps", "mode_kick"]
    for m in need:
        if m not in modes:
            raise Missing(f"the mode runs' record has no {m} section")
    out = []
    m = modes["mode_code"]
    glitch = max(fnum(x) for col in ("glitch_0_7_mv", "glitch_7_4_mv") for x in mode_column(m, col))
    recover = max(fnum(x) for col in ("recover_0_7_us", "recover_7_4_us") for x in mode_column(m, col))
    out.append(f"- **Code change on a live line** (0 to 7 to 4, design review R12): glitch at most {num(glitch)} mV, "
               f"back within 1 mV in at most {num(recover)} µs; {m['outcome']}.")
    m = modes["mode_noibias"]
    shift = max(abs(fnum(x)) for x in mode_column(m, "shift_100k_mv"))
    out.append(f"- **IBIAS = 0** (power-up with no reference): the line stays the pixel's, within {num(shift)} mV at "
               f"100 kΩ; no latch; {m['outcome']}.")
    m = modes["mode_shortline"]
    peaks = ", ".join(f"{r[0]} {r[m['header'].index('top_10k_db')]} dB" for r in m["rows"])
    out.append(f"- **A 3.5 pF line at top code** (design review R12): peaking at 10 kΩ {peaks}; "
               f"{m['outcome']}. This is the documented limit: keep the line above the least line per code "
               "(section 1).")
    m = modes["mode_steps"]
    h = m["header"]
    fails = [f"{r[0]} {r[1]} mV (ratio {r[h.index('ratio')]})" for r in m["rows"] if r[h.index("pass")] == "0"]
    peak = max(fnum(r[h.index("peak_ix1 µA")]) for r in m["rows"]) if "peak_ix1 µA" in h else None
    out.append(f"- **Large pixel steps** at code 6 (100, 160, 300 mV, both ways; design review R4): "
               + (f"settling ratio under 2 at {'; '.join(fails)}" if fails else "every step settles at a ratio of at least 2")
               + (f"; X1's current moves up to {num(peak)} µA" if peak is not None else "") + f". {m['outcome']}.")
    m = modes["mode_kick"]
    decay = max(fnum(x) for x in mode_column(m, "decay_ratio"))
    out.append(f"- **Current kick** (2 µA, 1 ns into LINE at top code, 100 kΩ; design review R3): decays to at most "
               f"{num(decay)} of its 200 ns amplitude by 2 µs; {m['outcome']}.")
    return out + [""]


def startup_figures(report_path, corners):
    """The startup bench's figures at each corner of the sign-off run (DC shift, supply current)."""
    rdir = (ROOT / report_path).parent / "spec/startup"
    found = {}
    for c in corners:
        f = figures(rdir / c / "run.log", rdir / c / "post.log")
        if not all(k in f for k in ("idc_x1_ua", "shift_10k_mv", "shift_100k_mv", "idd_ma")):
            raise Missing(f"the sign-off run has no startup figures at {c} ({rel(rdir / c)})")
        found[c] = f
    return found


def mismatch_dc(path):
    """The DC current out of X1 over the mismatch samples of `make corners`, as a sentence."""
    if not path.is_file():
        raise Missing(f"{rel(path)} (`make corners`) is missing")
    text = path.read_text()
    made = re.search(r"on (\d{4}-\d\d-\d\d \d\d:\d\d UTC)", text)
    section = re.search(r"(?ms)^### startup\n(.*?)(^#|\Z)", text)
    if not section:
        raise Missing(f"{rel(path)} has no mismatch section of the startup bench")
    found = re.findall(r"(?m)^(\w+):\s*\n(?:.*\n)*?- `idc_x1_ua`: (\d+) samples, (\S+) to (\S+), mean (\S+), σ (\S+)",
                       section[1])
    if not found:
        raise Missing(f"{rel(path)}: no idc_x1_ua summary in its mismatch section")
    parts = [f"{corner}: {n} samples from {num(float(lo))} to {num(float(hi))} µA, σ {num(float(sd))} µA "
             f"({num(float(lo) * 100)} to {num(float(hi) * 100)} mV at 100 kΩ)" for corner, n, lo, hi, _, sd in found]
    return ("Over fixed-seed mismatch samples the DC current out of X1 spreads beyond the nominal figures: "
            + "; ".join(parts) + f" (`make corners`, {made[1] if made else stamp(path)}, extracted core).")


def model_lines(report, report_path, corners, draft):
    if report is None:
        return [f"{NOT_RECORDED} (no sign-off report).", ""]
    item = next((i for i in report["checks"]["spec"]["items"] if i["name"] == "model_agreement"), None)
    mdir = (ROOT / report_path).parent / "spec/model"
    logs = {c: figures(mdir / c / "command.log", mdir / c / "run.log") for c in corners}
    if item is None or not any(logs.values()):
        if not draft:
            raise Missing(f"the sign-off run has no model bench runs ({rel(mdir)}): build the model and run `make test`")
        return [f"{NOT_RECORDED}: the sign-off run has no model bench runs"
                + (f" (model_agreement: {item['text']})" if item else "") + ".", ""]
    out = [f"Row model_agreement (the model against the extracted transistors, cancelled capacitance at 1 MHz, "
           f"worst of the eight codes): {item['text']}; {'met' if item['status'] == 'pass' else 'missed'}. "
           f"Parameters fitted by the model bench in the extracted core at each corner (sign-off run, "
           f"{stamp(ROOT / report_path)}):", ""]
    keys = [("alpha", ""), ("beta", ""), ("rx", "Ω"), ("cx", "F"), ("ry", "Ω"), ("rz", "Ω"), ("ly", "H"), ("lz", "H"),
            ("fa", "Hz"), ("fb", "Hz"), ("ilim", "A")]
    out += ["| corner | VCII | " + " | ".join(k for k, _ in keys) + " | cn_err_pct |", "|---|---|" + "---|" * (len(keys) + 1)]
    for c in corners:
        if not logs[c]:
            raise Missing(f"the sign-off run has no model figures at {c}")
        for i in (1, 2):
            cells = [(f"{logs[c][k + str(i)]:.4f}" if not unit else si(logs[c][k + str(i)], unit))
                     if (k + str(i)) in logs[c] else "—" for k, unit in keys]
            out.append(f"| {c} | #{i} | " + " | ".join(cells) + f" | {num(logs[c].get('cn_err_pct')) if i == 1 else ''} |")
    return out + [""]


if __name__ == "__main__":
    main()
