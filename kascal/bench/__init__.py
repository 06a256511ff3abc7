"""Command benches that signoff runs in place of a plain deck (architecture 5.2)."""
