"""Own checks that signoff does not make."""


def report(check, found):
    """Prints each problem of FOUND and the verdict, each line led by CHECK; returns the exit code."""
    for line in found:
        print("%s: %s" % (check, line))
    print("%s: %s" % (check, "FAIL" if found else "PASS"))
    return 1 if found else 0
