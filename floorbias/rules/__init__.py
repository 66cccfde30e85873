"""Our own layout rules, run on GDS files with klayout.db."""
