#!/usr/bin/python3
# ------------------------------------------------------------------------------
# cpu_profile_tree.py   busy child processes in given folders
# ------------------------------------------------------------------------------

import subprocess
import sys
import time

# Each busy child idles after its loop, so that the profiler samples it once
# more before it ends and its known CPU time is not cut short.
IDLE_S = 0.75


def busy(seconds):
    while time.process_time() < seconds:
        pass
    time.sleep(IDLE_S)


def main():
    if sys.argv[1] == "--busy":
        busy(float(sys.argv[2]))
        return 0

    pairs = list(zip(sys.argv[1::2], sys.argv[2::2]))
    children = [subprocess.Popen([sys.executable, __file__, "--busy", seconds], cwd=folder)
                for folder, seconds in pairs]
    return max(child.wait() for child in children)


if __name__ == "__main__":
    sys.exit(main())
