import resource
import sys


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(main, bench, errors):
    """Exit with main's status, or with 1 and one line naming the bench on an expected failure."""
    try:
        sys.exit(main())
    except errors as problem:
        sys.stderr.write(f"{bench} bench: {problem}\n")
        sys.exit(1)
