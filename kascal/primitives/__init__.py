"""Layout primitives: generators that take parameters and return a klayout.db.Cell."""
