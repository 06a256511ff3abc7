"""Command benches that signoff runs in place of a plain deck (architecture 5.2): each edits or
reads $SIGNOFF_NETLIST, runs its own ngspice decks in $SIGNOFF_DIR and prints `name = value`."""
