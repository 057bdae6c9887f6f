"""CPU time of a command testbench, printed as a note that the cost table reads back."""

import resource


def note():
    """'# cpu_seconds = N': user and system time of this process and of every child it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return f"# cpu_seconds = {total:.1f}"
