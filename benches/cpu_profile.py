#!/usr/bin/python3
# ------------------------------------------------------------------------------
# cpu_profile.py   CPU seconds of each run folder of a command
# ------------------------------------------------------------------------------

import argparse
import os
import select
import shlex
import signal
import sys
import time

INTERVAL_S = 0.25
TICK_S     = 1 / os.sysconf("SC_CLK_TCK")

HEADERS = {
    "command":   str,
    "root":      str,
    "exit":      int,
    "cores":     int,
    "affinity":  int,
    "wall_s":    float,
    "user_s":    float,
    "system_s":  float,
    "sampled_s": float,
    "runs":      int,
}


class ProfileError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def read_processes():
    processes = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            with open(f"/proc/{entry.name}/stat") as stat:
                text = stat.read()
        except OSError:
            continue
        # the name may hold spaces and parentheses, so the fields are taken
        # after the last closing parenthesis
        head, _, tail = text.rpartition(")")
        fields = tail.split()
        processes[int(entry.name)] = {
            "name":   head.partition("(")[2],
            "parent": int(fields[1]),
            "ticks":  int(fields[11]) + int(fields[12]),
            "start":  int(fields[19]),
        }
    return processes


class Sampler:
    def __init__(self, root_pid, root_folder):
        self.root_pid = root_pid
        self.root_folder = root_folder
        self.seen = {}
        self.ticks = {}
        self.programs = {}

    def folder(self, pid, key):
        try:
            path = os.readlink(f"/proc/{pid}/cwd")
        except OSError:
            # a zombie or a process that just ended keeps its last folder
            return self.seen[key]["folder"] if key in self.seen else "(unknown)"
        path = path.removesuffix(" (deleted)")
        if path == self.root_folder:
            return "."
        if path.startswith(self.root_folder + "/"):
            return path[len(self.root_folder) + 1:]
        return path

    # A process belongs to the tree when it descends from the command, or
    # once did. A process that its parent left to init is therefore still
    # followed, and so are its own children.
    def members(self, processes):
        member = {}

        def belongs(pid):
            if pid in member:
                return member[pid]
            member[pid] = False
            process = processes[pid]
            if pid == self.root_pid or (pid, process["start"]) in self.seen:
                member[pid] = True
            elif process["parent"] in processes:
                member[pid] = belongs(process["parent"])
            return member[pid]

        return [pid for pid in processes if belongs(pid)]

    # CPU time is charged to the folder that the process is in when sampled,
    # so a shell that changes folder charges each one its own share.
    def sample(self):
        processes = read_processes()
        for pid in self.members(processes):
            process = processes[pid]
            key = (pid, process["start"])
            folder = self.folder(pid, key)
            last = self.seen.get(key, {"ticks": 0})["ticks"]
            self.seen[key] = {"ticks": process["ticks"], "folder": folder}
            if process["ticks"] > last:
                self.ticks[folder] = self.ticks.get(folder, 0) + process["ticks"] - last
                self.programs.setdefault(folder, set()).add(process["name"].replace(" ", "_") or "?")


# ------------------------------------------------------------------------------
# Run mode
# ------------------------------------------------------------------------------

# Every process is sampled each INTERVAL_S, so the CPU that a process spends
# after its last sample is lost, at most INTERVAL_S for each of its threads.
# A process that lives less than INTERVAL_S can be missed altogether. The
# exact total comes from the rusage of os.wait4, which holds every process of
# the tree that was waited for.
def run(arguments):
    command = arguments.command
    if command and command[0] == "--":
        command = command[1:]
    if not command:
        print("cpu_profile: no command given", file=sys.stderr)
        return 2

    root_folder = os.path.realpath(arguments.root)
    start = time.monotonic()
    try:
        pid = os.posix_spawnp(command[0], command, os.environ)
    except OSError as error:
        print(f"cpu_profile: {command[0]}: {error.strerror}", file=sys.stderr)
        return 127

    # Interrupts from the terminal reach the command's own process group, and
    # the profile is still written after the command has ended.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGQUIT, signal.SIG_IGN)
    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, lambda received, frame: os.kill(pid, received))

    try:
        exit_watch = os.pidfd_open(pid)
    except OSError:
        exit_watch = None

    # The exit is seen without reaping the command, so that its zombie can be
    # sampled once more with its final CPU time.
    sampler = Sampler(pid, root_folder)
    while True:
        began = time.monotonic()
        sampler.sample()
        if os.waitid(os.P_PID, pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None:
            break
        pause = max(0.0, INTERVAL_S - (time.monotonic() - began))
        if exit_watch is not None:
            select.select([exit_watch], [], [], pause)
        else:
            time.sleep(pause)
    sampler.sample()

    _, status, usage = os.wait4(pid, 0)
    wall_s = time.monotonic() - start
    code = os.waitstatus_to_exitcode(status)
    if code < 0:
        code = 128 - code

    folders = sorted(sampler.ticks)
    lines = [
        "# cpu_profile.py   CPU seconds of each run folder",
        f"command   {' '.join(shlex.join(command).split())}",
        f"root      {root_folder}",
        f"exit      {code}",
        f"cores     {os.cpu_count()}",
        f"affinity  {len(os.sched_getaffinity(0))}",
        f"wall_s    {wall_s:.2f}",
        f"user_s    {usage.ru_utime:.2f}",
        f"system_s  {usage.ru_stime:.2f}",
        f"sampled_s {sum(sampler.ticks.values()) * TICK_S:.2f}",
        f"runs      {len(folders)}",
        "# run  CPU seconds  programs  folder",
    ]
    for folder in folders:
        programs = ",".join(sorted(sampler.programs[folder]))
        lines.append(f"run  {sampler.ticks[folder] * TICK_S:.2f}  {programs}  {folder}")

    try:
        os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
        partial = arguments.out + ".partial"
        with open(partial, "w") as profile:
            profile.write("\n".join(lines) + "\n")
        os.replace(partial, arguments.out)
    except OSError as error:
        print(f"cpu_profile: {arguments.out}: {error.strerror}", file=sys.stderr)
        return code or 1
    return code


# ------------------------------------------------------------------------------
# Report mode
# ------------------------------------------------------------------------------

def read_profile(path):
    try:
        with open(path) as profile:
            text = profile.read()
    except FileNotFoundError:
        raise ProfileError(f"{path}: no such profile")
    except (OSError, UnicodeDecodeError) as error:
        raise ProfileError(f"{path}: unreadable: {error}")
    if not text.strip():
        raise ProfileError(f"{path}: empty profile")

    headers = {}
    runs = []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("#"):
            continue
        key, _, value = line.strip().partition(" ")
        value = value.strip()
        if key == "run":
            words = value.split(None, 2)
            if len(words) != 3:
                raise ProfileError(f"{where}: garbled run line: {line}")
            try:
                seconds = float(words[0])
            except ValueError:
                raise ProfileError(f"{where}: garbled CPU seconds: {words[0]}")
            if not seconds >= 0 or seconds == float("inf"):
                raise ProfileError(f"{where}: garbled CPU seconds: {words[0]}")
            if any(words[2] == run["folder"] for run in runs):
                raise ProfileError(f"{where}: run folder given twice: {words[2]}")
            runs.append({"seconds": seconds, "programs": words[1], "folder": words[2]})
        elif key in HEADERS:
            if key in headers:
                raise ProfileError(f"{where}: {key} given twice")
            if not value:
                raise ProfileError(f"{where}: {key} has no value")
            try:
                headers[key] = HEADERS[key](value)
            except ValueError:
                raise ProfileError(f"{where}: garbled {key}: {value}")
            if HEADERS[key] is not str and key != "exit" and \
                    not 0 <= headers[key] < float("inf"):
                raise ProfileError(f"{where}: garbled {key}: {value}")
        else:
            raise ProfileError(f"{where}: unknown line: {line}")

    missing = [key for key in HEADERS if key not in headers]
    if missing:
        raise ProfileError(f"{path}: missing {', '.join(missing)}")
    if not runs:
        raise ProfileError(f"{path}: no run folder")
    if len(runs) != headers["runs"]:
        raise ProfileError(f"{path}: {len(runs)} run lines where runs gives {headers['runs']}")
    sampled = sum(run["seconds"] for run in runs)
    if abs(sampled - headers["sampled_s"]) > 0.005 * len(runs) + 0.01:
        raise ProfileError(f"{path}: run lines add up to {sampled:.2f} s, "
                           f"where sampled_s gives {headers['sampled_s']:.2f} s")
    return headers, runs


def report(arguments):
    try:
        headers, runs = read_profile(arguments.profile)
    except ProfileError as error:
        print(f"cpu_profile: {error}", file=sys.stderr)
        return 1

    runs.sort(key=lambda run: (-run["seconds"], run["folder"]))
    listed = runs[:arguments.top] if arguments.top else runs
    total = headers["user_s"] + headers["system_s"]
    sampled = headers["sampled_s"]
    wall = headers["wall_s"]

    def share(seconds):
        return f"{100 * seconds / total:.1f}%" if total > 0 else "n/a"

    listed_seconds = sum(run["seconds"] for run in listed)
    which = f"{len(listed)} largest of {len(runs)}" if len(listed) < len(runs) else f"all {len(runs)}"
    average = f", {total / wall:.2f} cores on average" if wall > 0 else ""
    print(f"command   {headers['command']} (exit {headers['exit']})")
    print(f"root      {headers['root']}")
    print(f"cores     {headers['cores']} ({headers['affinity']} in affinity)")
    print(f"wall      {wall:.2f} s")
    print(f"CPU       {total:.2f} s ({headers['user_s']:.2f} s user, "
          f"{headers['system_s']:.2f} s system){average}")
    folders = "1 run folder" if len(runs) == 1 else f"{len(runs)} run folders"
    print(f"sampled   {sampled:.2f} s in {folders} ({share(sampled)} of CPU)")
    print(f"listed    {which}, {listed_seconds:.2f} s ({share(listed_seconds)} of CPU)")
    print()

    width = max(len("programs"), *(len(run["programs"]) for run in listed))
    print(f"{'CPU s':>10}  {'share':>6}  {'programs':<{width}}  run folder")
    for run in listed:
        print(f"{run['seconds']:>10.2f}  {share(run['seconds']):>6}  "
              f"{run['programs']:<{width}}  {run['folder']}")
    return 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be at least 1")
    return value


def main():
    parser = argparse.ArgumentParser(description="CPU seconds of each run folder of a command")
    modes = parser.add_subparsers(dest="mode", required=True)

    run_parser = modes.add_parser("run", help="run a command and profile its processes")
    run_parser.add_argument("--out", required=True, help="profile to write")
    run_parser.add_argument("--root", default=".",
                            help="folder that run folders are named from (default: the current one)")
    run_parser.add_argument("command", nargs=argparse.REMAINDER, help="-- COMMAND ...")

    report_parser = modes.add_parser("report", help="print a profile, largest run first")
    report_parser.add_argument("profile")
    report_parser.add_argument("--top", type=positive, help="list only the N largest runs")

    arguments = parser.parse_args()
    return run(arguments) if arguments.mode == "run" else report(arguments)


if __name__ == "__main__":
    sys.exit(main())
