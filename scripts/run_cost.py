#!/usr/bin/env python3
# ==========================================================================
# run_cost.py  CPU seconds of every bench run of a sign-off
# ==========================================================================
import argparse
import pathlib
import re
import sys

CPU = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.M)


class CostError(Exception):
    pass


def run_cost(folder):
    """Seconds of one run folder, and whether they are CPU or wall seconds.

    A command bench prints the CPU seconds of its simulations as cpu_s. A
    deck holds one single-threaded ngspice run, whose wall time from the
    deck to the end of its log stands in for its CPU time.
    """
    command = folder / "command.log"
    if command.is_file():
        found = CPU.findall(command.read_text(errors="replace"))
        if len(found) > 1:
            raise CostError(f"{folder}: {len(found)} cpu_s lines")
        if found:
            try:
                return float(found[0]), "cpu"
            except ValueError:
                raise CostError(f"{folder}: cpu_s is not a number: {found[0]}") from None
        start = folder / "command.log.cmd"
        end = command
    else:
        decks = sorted(folder.glob("*.sp"))
        logs = [deck.with_suffix(".log") for deck in decks if deck.with_suffix(".log").is_file()]
        if not logs:
            raise CostError(f"{folder}: no command log and no deck log")
        start = min(decks, key=lambda p: p.stat().st_mtime)
        end = max(logs, key=lambda p: p.stat().st_mtime)
    if not start.is_file():
        raise CostError(f"{folder}: missing {start.name}")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise CostError(f"{folder}: log older than its start")
    return seconds, "wall"


def run_folders(top):
    """Every folder under top that holds one bench run at one corner or sample.

    A planted fault's folder holds signoff's own run.log beside the folder of
    its bench runs, and no deck, so a run.log counts only beside a deck.
    """
    found = {path.parent for path in top.rglob("command.log")}
    found.update(path.parent for path in top.rglob("run.log") if any(path.parent.glob("*.sp")))
    return sorted(found)


def report(top):
    top = pathlib.Path(top)
    if not top.is_dir():
        raise CostError(f"no folder {top}")
    folders = run_folders(top)
    if not folders:
        raise CostError(f"no bench run under {top}")
    lines = []
    totals = {"cpu": 0.0, "wall": 0.0}
    for folder in folders:
        seconds, kind = run_cost(folder)
        totals[kind] += seconds
        lines.append(f"{str(folder.relative_to(top)):60s} {seconds:8.0f} {kind}")
    lines.append(f"{'total (cpu and deck wall)':60s} {totals['cpu'] + totals['wall']:8.0f}")
    return lines, totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", nargs="+", help="sign-off output folders, such as build/signoff")
    args = parser.parse_args()
    try:
        for top in args.top:
            lines, _ = report(top)
            print("\n".join(lines))
    except CostError as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
