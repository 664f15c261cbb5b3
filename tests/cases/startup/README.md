# Recorded startup runs

Each case holds the run.sp, run.log and startup.txt of one run of the startup bench at typ with tramp = 0,
made with `signoff sim signoff/mixif.toml startup --schematic --corner typ` in a copy of the tree. The
kit's path in run.sp is written as `$PDK_ROOT`, since the tests never run the decks. The
record is thinned by `thin.py` to keep the files small:

    PYTHONPATH=. build/venv/bin/python tests/cases/startup/thin.py RUN_FOLDER tests/cases/startup/CASE

It keeps a row every 1 ns for the first 200 ns, every 100 ns up to 10 us after the release and every
50 ns after that, together with the last row and the rows where any column reaches its largest or
smallest value. Kept rows are copied as ngspice wrote them. On the settling case the post prints the
same figures as on the full record, except the settling times, which move by up to the kept spacing.

| case | what was changed in the copy | full record | post |
|---|---|---|---|
| settles | nothing (the clean design) | 1523 rows | iref and tail settle at 1010.7 ns on the thinned record (1020.7 and 1050.7 ns on the full one) |
| dead | tests/faults/no_startup.patch applied, run with `--at tramp=0` | 1211 rows | stays at zero current, no settling time |
| awake | the bench's .ic removed, run with `--at tramp=0` | 1211 rows | fails, the full ibias at the first sample |
| missing_node | v(xb.nd) misspelled as v(xb.ndd) in the bench's .ic, run with `--at tramp=0` | not kept | fails on the warning in run.log |

Only the run.log of missing_node is kept, and the tests pair it with the settling case's record.

`cells/` holds the schematics of bias, mixer and gilbert that the runs were made with. The tests read
the devices from there, and derive the dead case's bias cell from it by removing the XMS and XMCS lines as the
patch does. A change to any of these cells needs the cases to be recorded again.
