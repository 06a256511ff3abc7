"""Own checks that signoff does not make; each exits non-zero on a failure or an unreadable input, except
yield_flag, the post of the mc bench, which prints all_pass = 0 for a failed sample and exits 0 so that
signoff takes the figure (it exits 2 only on its own configuration errors)."""


def report(check, found):
    """Prints each problem of FOUND and the verdict, each line led by CHECK; returns the exit code."""
    for line in found:
        print("%s: %s" % (check, line))
    print("%s: %s" % (check, "FAIL" if found else "PASS"))
    return 1 if found else 0
