Unity-gain frequency of 50 MHz at slow_hot
==========================================

The stretch row asks for 50 MHz of loop UGF at every corner. The extracted
core gives 44.9 MHz at slow_hot, where both passives are high (RB and Cc at
+10 %) and the pair runs at gm/ID 9.8, against 55.7 MHz at typical
(``signoff run signoff/invref.toml``).

The UGF follows gm1/Cc. Two runs near the final sizes show what each lever
costs (``signoff sim tools/crossings.toml loop``, schematic with estimated
wire loads, M6 at w=450u l=0.35u):

- Cc from 0.80 to 0.75 pF raised the slow_hot UGF by 2.0 MHz and lowered the
  fast_cold phase margin by 2.3 deg.
- Three more tail units (66 uA, +7.2 uW) raised it by 2.4 MHz and lowered the
  margin by 1.3 deg, because the UGF at fast_cold rises with it.

The tail must stay a multiple of ten units for the 1:10 copy, so the next
step is 40 units (80 uA) with a copy of 4. With the final sizes that gave
52.9 MHz at slow_hot, but 51.9 deg of phase margin at fast_cold and 0.389 mW
at typical (schematic, same command). The margin is then below the 55 deg we
hold for settling without ringing, and the power is back where a fifth of
the mismatch samples exceed 0.4 mW (doc/notes, power under mismatch). Cc down
by a tenth instead costs about 4.5 deg at fast_cold as well. We keep the row
listed as a stretch row.
