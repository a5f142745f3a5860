Long kickback waveforms read slowly
===================================

A sequence of 4000 kicks on the model writes about 2.2 million rows
(325 MB) at the 50 ps step limit. With the project's line-by-line wrdata
reader, one sequence took 6 min 10 s and 1 GB of memory, of which ngspice
took 1 min 40 s. Parsing the file in one numpy call still left 3 min 40 s of
measurement, because every kick masked the whole run and interpolated in a
column that was a strided view of the table, which numpy copies in each call.

The kickback measurement now parses the file in one call and checks the
count of values against the count of lines, so a garbled row still fails.
The columns are made contiguous once, and each kick works on its own slice,
found by binary search. A sequence is now measured in 5 s, and the runner
deletes the waveform once its per-kick table is written.
