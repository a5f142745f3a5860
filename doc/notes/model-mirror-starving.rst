Rising edge too fast at the slow corners
========================================

With the EKV law in M6 and a linear mirror, the model settled the rising edge
in 10.1 ns at slow_hot and 11.2 ns at slow_cold, against 13.0 and 14.1 ns on
the transistors (-22.6 % and -20.4 %), while the falling edge held within
2 % (``signoff sim signoff/invref.toml model``). The transistors overshoot
the rising edge by 2.4 mV at slow_hot, just outside the 2 mV band, and the
model by 1.4 mV.

On the rising edge VIN leads VFB by up to 0.2 V, so M1 switches off and d3
rises by 60 mV at slow_hot. M3 then runs deep in weak inversion at a
fraction of its rest current, its gm3 falls with the current, and the mirror
pole moves far below its rest value of gm3/c3. When M1 turns back on at the
end of the slew, M4 follows late and VOUT overshoots. On the falling edge M3 carries
twice its rest current and the mirror pole only speeds up, so the fall does
not show it. A mirror of fixed gm3 misses this.

M3 now follows the EKV law as well, with its rest current i5/2, gm3, and a
slope nvt3 fitted to the mirror's supply current against d3, swept with d3
forced. M4 copies M3's current. The rising error is then +3.4 % at
slow_hot, +5.7 % at slow_cold, +5.1 % at typical and +6.6 % at fast_cold.
