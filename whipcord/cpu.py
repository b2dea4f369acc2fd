"""A bench's CPU time as a figure: its own process and every child that it waited for (ngspice runs, worker
processes and their children), user and system, from getrusage."""

import atexit
import resource


def seconds():
    """CPU seconds so far of this process and its reaped children."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def line(name="cpu_s"):
    return f"{name} = {seconds():.1f}"


def report(name="cpu_s"):
    """Print the figure now."""
    print(line(name), flush=True)


def report_at_exit(name="cpu_s"):
    """Print the figure when the interpreter exits, after a failure too (a failed bench's time is still its cost)."""
    atexit.register(report, name)
