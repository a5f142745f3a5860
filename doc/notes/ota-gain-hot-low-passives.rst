DC loop gain at 1.08 V, 105 C with low passives
===============================================

The crossing of 1.08 V and 105 C with the low-resistance, low-capacitance
passives had not been run with the first OTA (M6 at w=360u l=0.4u, pair at
w=9.6u, 100 sink units, Cc 0.8 pF). There the constant-gm bias runs its
highest current, about 1.25 times typical, and the loop gain at 0.75 V was
55.0 to 55.1 dB at tt, ss and ff against the 55 dB limit, and 50.2 to 50.6 dB
at 0.85 V (``signoff sim tools/crossings.toml loop`` at hot_low_tt_bcs,
hot_low_ss_bcs and hot_low_ff_bcs, schematic with estimated wire loads).

The operating point shows where the gain goes. At hot_low_tt_bcs and 0.85 V
the first stage gives 21.9 dB and the second 28.5 dB. M2 has a gm/gds of 17
at 0.28 V of VDS, and its gds is three times that of M4, so the pair sets the
output conductance of the first stage. M6 at L = 0.4 um has only 0.23 V of VSD
and a gm/gds of 34, and its gds is 3.5 times that of M7. The kit's NMOS is the
limit: at 105 C and L = 1 um its gm/gds is about 20 at 0.35 V of VDS, whatever
its gm/ID (the gm/ID tables, slow_hot).

What we tried, each a loop run at slow_hot, fast_cold and hot_low_tt_bcs:

- The pair and the bias reference at L = 2 um with the same W/L gave 1.2 dB
  more gain but dropped the phase margin from 60.5 to 49.7 deg at typical and
  42.4 deg at fast_cold. The pair's gate grows fourfold and forms a pole with
  the 5 kOhm source. L = 1.5 um still cost 6 deg for 0.6 dB.
- M6 longer (L = 0.5 um at the same gm/ID) gave 1 dB but cost 4.7 deg at
  fast_cold, since its gate is most of C1. M3/M4 at L = 0.8 um gave 0.5 dB for
  4.6 deg. M7 at L = 10 um lowered its gds/ID only from 0.135 to 0.104 /V.
- M6 wider and shorter works the other way round. Its lower VSG lifts x1, so
  M2 gains VDS, while the gate capacitance stays near what it was. At
  L = 0.35 um and 45 fingers of 9 um (405 um) the gain rose by 0.2 dB at
  hot_low_tt_bcs and the phase margin at fast_cold by 2.7 deg.

We took M6 at w=576u l=0.3u, 110 units in M7 (220 uA), the pair and the
reference at 12 um and 2 um (gm/ID 13.2 at typical) with RB re-set to 4 x
18.5 um, and Cc at 0.77 pF, with Rz recomputed at 0.97 of its window top
(2.23 um). The schematic with estimated loads then gave 56.5 dB at slow_hot
and 55.5 dB at hot_low_ff_bcs at 0.75 V, with the UGF at slow_hot up from
43.0 to 45.1 MHz and the phase margin at fast_cold from 54.8 to 56.4 deg.
Supply power at typical rose from 0.357 to 0.387 mW. Mismatch later took
M7 back to 100 units (doc/notes, power under mismatch), and the figures of
the drawn core are in the datasheet.

The gain at 0.85 V (52.9 dB at slow_hot, 51.8 dB at hot_low) stays below the
55 dB aim of the plan, and 56.5 dB at 0.75 V is not reached at hot_low. Both
would need the pair longer than the input pole allows or a cascode that the
1.08 V headroom has no room for, so we keep gain_high as a stretch row and
list it.
