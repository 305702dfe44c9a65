# Monte Carlo runs

Text before the table.

<!-- begin of the table written by scripts/mc_summary.py from a make mc run -->
old table
<!-- end of the table written by scripts/mc_summary.py -->

Text after the table.
