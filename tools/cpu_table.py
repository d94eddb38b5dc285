#!/usr/bin/env python3
"""CPU time of a sign-off run, bench by bench, from its run folders."""
import json
import sys
from collections import defaultdict
from pathlib import Path

# A run's time is from its command file to the last file it wrote. Each run
# is one ngspice thread, so its wall time is its CPU time as long as the run
# had a core of its own.


COMMANDS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    start = min((folder / name).stat().st_mtime for name in COMMANDS if (folder / name).exists())
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return max(0.0, end - start)


def group_of(config_folder, folder):
    parts = folder.relative_to(config_folder).parts
    if parts[0] == "faults":
        return "fault %s" % parts[1]
    if parts[0] == "spec" and len(parts) >= 3:
        return parts[1]
    return None


def table(build):
    rows = defaultdict(lambda: [0, 0.0])
    for config_folder in sorted(path for path in build.iterdir() if (path / "report.json").exists()):
        report = json.loads((config_folder / "report.json").read_text())
        name = report["name"]
        print("cpu: reading %s" % config_folder, file=sys.stderr)

        # count every run folder of a bench or a fault once; a fault's own
        # folder holds the runs that it repeats, which ran side by side, so
        # only the innermost folders are timed
        folders = {command.parent for name in COMMANDS for command in config_folder.rglob(name)}
        inner = {parent for folder in folders for parent in folder.parents}
        for folder in sorted(folders):
            if folder in inner:
                continue
            group = group_of(config_folder, folder)
            if group is None:
                continue
            rows[(name, group)][0] += 1
            rows[(name, group)][1] += run_seconds(folder)

        # layout checks take their own time from the report
        for check in ("drc", "lvs", "pex"):
            seconds = report["checks"].get(check, {}).get("seconds", 0.0)
            if seconds:
                rows[(name, check)] = [1, seconds]
    if not rows:
        sys.exit("cpu: no sign-off report under %s" % build)
    return rows


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    rows = table(build)
    total = 0.0
    print("| Configuration | Bench or check | Runs | CPU minutes |")
    print("|---|---|---|---|")
    for (name, group), (runs, seconds) in sorted(rows.items()):
        total += seconds
        print("| %s | %s | %d | %.1f |" % (name, group, runs, seconds / 60))
    print("| all | | | %.1f |" % (total / 60))


if __name__ == "__main__":
    main()
