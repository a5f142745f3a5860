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

With the output cascode
-----------------------

The power that the cascode freed (0.341 mW at typical, doc/notes, loop gain
at 0.85 V) gave room for one more try at 40 tail units: the pair at 16 um,
the mirror at 8 fingers of 9 um, a copy of 4 units with its cascode at
3.2 um, M7 at 110 units and Cc at 0.95 pF (cap_cmim 25.1 um square), Rz
unchanged. Loop runs on the schematic (``signoff sim signoff/invref.toml loop
--schematic`` with the circuit so changed) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF
     - Phase margin
     - Gain at 0.85 V
   * - typical
     - 63.6 MHz
     - 58.3 deg
     - 61.6 dB
   * - slow_hot
     - 51.5 MHz
     - 64.0 deg
     - 55.2 dB
   * - slow_cold
     - 54.6 MHz
     - 61.8 deg
     - 59.4 dB
   * - fast_cold
     - 78.6 MHz
     - 52.0 deg
     - 65.2 dB

The stretch is met at every corner and the power at typical is 0.389 mW, but
30 fixed-seed mismatch samples of the power bench at typical put 5 samples
above 0.4 mW (0.365 to 0.412 mW, against 0.320 to 0.361 mW with the circuit
as taken). The phase margin at fast_cold leaves little for the ADC's pin and
route: a load sweep at fast_cold keeps 50 deg only up to about 2.3 pF,
against 2.8 pF as taken (both schematic). With M7 at 100 units and Cc at 0.91 pF the loop
gave 52.5 MHz at slow_hot and 49.1 deg at fast_cold. We keep the row
listed as a stretch row.
