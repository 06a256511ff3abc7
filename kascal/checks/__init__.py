"""Own checks that signoff does not make; each exits non-zero on a failure or an unreadable input."""
