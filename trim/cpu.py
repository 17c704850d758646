"""Processor time of a bench, which make results gathers into the README."""

import resource


def processor_seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_processor_time():
    print(f"note: processor time {processor_seconds():.1f} s", flush=True)
