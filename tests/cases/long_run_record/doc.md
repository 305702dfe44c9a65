# Record

Text before the record.

<!-- begin of the record written by scripts/long_run_record.py -->
old record
<!-- end of the record written by scripts/long_run_record.py -->

Text after the record.
