invref TEST entry and exit, or SEL rising, with a meter or a tester on ATEST
.include circuits/invref.spice

* One scenario a run, chosen by the rows:
*
*   scenario  SEL                      ATEST
*   1         low                      10 pF meter
*   2         low                      100 pF meter
*   3         low                      tester forcing 0.6 V
*   4         high                     10 pF meter
*   5         high                     100 pF meter
*   6         high                     tester forcing 0.6 V
*   7         rises at 1 us, TEST high  tester forcing 0.6 V

vsupply vdd 0 {vdd}
vref ref 0 0.75
rsource ref vin 5k
ren vdd en 10k
rtest test_drive test 10k
rsel sel_drive sel 10k
xdut vdd 0 vin vout vout en test sel atest invref
cload vout 0 2p

.if (scenario == 7)
* SEL rises at 1 us with TEST high throughout
vtest test_drive 0 {vdd}
vsel sel_drive 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
.else
* TEST rises at 1 us and falls at 6 us
vtest test_drive 0 pulse(0 {vdd} 1u 1n 1n 5u 100u)
vsel sel_drive 0 {vdd*(scenario > 3)}
.endif

.if (scenario == 3 || scenario >= 6)
vforce atest 0 0.6
.else
rmeter atest 0 10meg
cmeter atest 0 {scenario == 2 || scenario == 5 ? 100p : 10p}
.endif

* VOUT is back within 2 uV of rest less than 0.9 us after each edge at the
* typical and slow_cold corners, so we stop 2 us after the last edge. The post
* script fails a run whose largest move comes in its last microsecond.
.param tstop = {scenario == 7 ? 3u : 8u}
.csparam tstop = {tstop}

.control
save vout xdut.vbn atest
* VOUT's kicks ring for tens of nanoseconds after each edge. Steps held to
* 2 ns read their peaks up to 8 % above a run at 0.5 ns with trtol 1, and
* the tighter truncation error alone (trtol 1 for 7) brings them within 4 %.
* The 8 ns limit is for the slow settling of ATEST and vbn in between.
option trtol=1
tran 1n $&tstop 0 8n

* the post script takes VOUT's move from its rest at 0.9 us, and vbn and
* ATEST of the SEL-high 10 pF case
wrdata testmode.txt v(vout) v(xdut.vbn) v(atest)
.endc
.end
