# -----------------------------------------------------------------------------
# runlog.py    rows and verdict of make run
# -----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROW = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                 r"(?P<where> on the schematic)?: (?P<text>.*)")
FOOTER = "Not a sign-off."
PASSING = ("met", "measured")
SHOWN_ON_FAILURE = 5


class RunLogError(RuntimeError):
    pass


@dataclass
class Bench:
    name: str
    status: int | None = None
    lines: list = field(default_factory=list)
    binding_misses: list = field(default_factory=list)
    stretch_misses: list = field(default_factory=list)
    problems: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def stretch_rows(config, seen=()):
    """Every row name of a signoff configuration and its includes, mapped to its stretch flag."""
    path = Path(config)
    if path in seen:
        raise RunLogError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunLogError(f"{path}: {error}") from None
    included = data.get("include", [])
    rows = {}
    for name in [included] if isinstance(included, str) else included:
        rows |= stretch_rows(name, (*seen, path))
    for entry in data.get("spec", []):
        if "name" not in entry:
            raise RunLogError(f"{path}: a [[spec]] row has no name")
        rows[entry["name"]] = bool(entry.get("stretch", False))
    return rows


# -----------------------------------------------------------------------------
# One bench
# -----------------------------------------------------------------------------

def read_status(log):
    path = Path(log).with_suffix(".status")
    try:
        return int(path.read_text().strip())
    except FileNotFoundError:
        raise RunLogError(f"{path}: no exit status recorded") from None
    except ValueError:
        raise RunLogError(f"{path}: exit status is not a number") from None


def read_bench(log, rows):
    """Rows of one signoff sim log as make run shows them, with misses and problems."""
    log = Path(log)
    bench = Bench(log.stem)
    try:
        bench.status = read_status(log)
        text = log.read_text(errors="replace")
    except RunLogError as error:
        bench.problems.append(str(error))
        return bench
    except OSError:
        bench.problems.append(f"{log}: no such log")
        return bench

    lines = text.splitlines()
    others = []
    for line in lines:
        if not line.startswith("row "):
            if not line.startswith(FOOTER):
                others.append(line)
            continue
        match = ROW.fullmatch(line)
        if not match:
            bench.problems.append(f"{log}: row line not understood: {line}")
            continue
        name, status = match["name"], match["status"]
        if name not in rows:
            bench.problems.append(f"{log}: row {name} is not in the configuration")
            continue
        if rows[name]:
            bench.lines.append("stretch " + line)
            if status not in PASSING:
                bench.stretch_misses.append(name)
        else:
            bench.lines.append(line)
            if status not in PASSING:
                bench.binding_misses.append(name)

    # Exit status 0 with a binding miss, or no rows, means the log is not what
    # signoff sim writes, so it is not trusted.
    if bench.status == 0:
        if not lines or not lines[-1].startswith(FOOTER):
            bench.problems.append(f"{log}: cut short, no '{FOOTER}' line at the end")
        if not bench.lines:
            bench.problems.append(f"{log}: no rows")
        if bench.binding_misses:
            bench.problems.append(f"{log}: binding rows missed with exit status 0")
    elif not bench.binding_misses:
        bench.lines[:0] = others[-SHOWN_ON_FAILURE:]
        bench.problems.append(f"bench {bench.name}: signoff sim exited {bench.status}, see {log}")
    return bench


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def plural(count, word):
    return f"{count} {word}" + "es" * (count != 1)


def verdict(benches):
    """The one verdict line and the exit status, which is signoff's first non-zero one."""
    binding = [name for bench in benches for name in bench.binding_misses]
    stretch = [name for bench in benches for name in bench.stretch_misses]
    problems = [problem for bench in benches for problem in bench.problems]
    stretch_words = plural(len(stretch), "stretch miss") + f" ({', '.join(stretch)})" * bool(stretch)
    failing = [bench.status for bench in benches if bench.status]

    if not (binding or problems or failing):
        return f"make run: PASS, {plural(len(benches), 'bench')}, {stretch_words}", 0
    parts = []
    if binding:
        parts.append(f"binding rows missed: {', '.join(binding)}")
    parts += problems
    parts.append(stretch_words)
    return "make run: FAIL, " + "; ".join(parts), (failing or [1])[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isebuf.runlog")
    parser.add_argument("mode", choices=["rows", "verdict"])
    parser.add_argument("config", help="signoff configuration of the benches")
    parser.add_argument("logs", nargs="+", help="signoff sim logs, each beside its NAME.status")
    options = parser.parse_args(argv)

    try:
        rows = stretch_rows(options.config)
    except RunLogError as error:
        if options.mode == "rows":
            print(error)
            return 0
        print(f"make run: FAIL, {error}")
        return 1
    benches = [read_bench(log, rows) for log in options.logs]

    if options.mode == "rows":
        for bench in benches:
            for line in bench.lines + bench.problems:
                print(line)
        return 0
    line, status = verdict(benches)
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
