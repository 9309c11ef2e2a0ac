Test inputs written by the project for tests/test_stand_in.py: a small configuration with an included
limits file, a pending list, and a signoff output folder shaped like the one that signoff 1.6c writes when its
spec check stops (report.json with the stopped 'run' item and a faults item that could not compare, the spec
table, and the report of one planted fault's run). The figures in them are made up.
