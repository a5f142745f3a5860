Unity-gain frequency of 50 MHz at slow_hot
==========================================

The stretch row asks for 50 MHz of loop UGF at every corner. The extracted
core gives 45.0 MHz at slow_hot, where both passives are high (RB and Cc at
+10 %) and the pair runs at gm/ID 9.8, against 55.9 MHz at typical
(``signoff run signoff/invref.toml``).

The UGF follows gm1/Cc. Two runs near the final sizes show what each lever
costs (``signoff sim tools/crossings.toml loop``, schematic with estimated
wire loads, M6 at w=450u l=0.35u):

- Cc from 0.80 to 0.75 pF raised the slow_hot UGF by 2.0 MHz and lowered the
  fast_cold phase margin by 2.3 deg.
- Three more tail units (66 uA, +7.2 uW) raised it by 2.4 MHz and lowered the
  margin by 1.3 deg, because the UGF at fast_cold rises with it.

Closing the last 5 MHz takes about twice either step: some 15 uW more in the
tail, where the power row leaves 8 uW at typical (0.392 mW against 0.4 mW), or
Cc down by a tenth, which takes the fast_cold phase margin from 57.1 deg to
about 52.5 deg, below the 55 deg we hold for settling without ringing. The
tail must also stay a multiple of ten units for the 1:10 copy. We keep the
row listed as a stretch row.
