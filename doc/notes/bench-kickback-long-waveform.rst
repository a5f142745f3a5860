Long kickback waveforms read slowly
===================================

A sequence of 4000 kicks on the model writes about 2.2 million rows
(325 MB) at the 50 ps step limit. Read with the project's line-by-line
wrdata reader, and measured with a mask over the whole run for every kick,
one sequence took 3 min 40 s in Python against 1 min 40 s in ngspice, and
1 GB of memory. Each kick also interpolated in a column that was a strided
view of the whole table, which numpy copies in every call.

The kickback measurement now parses the file in one numpy call, and checks
the count of values against the count of lines so that a garbled row still
fails. The columns are made contiguous once, and each kick works on its own
slice found by binary search. The same sequence is now measured in 5 s. The
runner deletes the waveform once its per-kick table is written.
