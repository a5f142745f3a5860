invref TEST entry and exit with a meter or a tester on ATEST
.include circuits/invref_bias.spice
.include circuits/invref_itest.spice
.include circuits/invref_tmux.spice
.include circuits/invref_tctl.spice
.include circuits/invref_ota.spice
.include circuits/invref.spice

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* TEST rises at 1 us and falls at 6 us
vtest test_drive 0 pulse(0 {vdd} 1u 1n 1n 5u 100u)

* SEL rises at 1 us under a tester still forcing 0.6 V, TEST high throughout
vsel sel_drive 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)

.subckt buffer vdd test_drive sel_drive vout atest
vref ref 0 0.75
rsource ref vin 5k
rtest test_drive test 10k
ren vdd en 10k
rsel sel_drive sel 10k
xdut vdd 0 vin vout vout en test sel atest invref
cload vout 0 2p
.ends buffer

* SEL low: the copy
xlow10 vdd test_drive low out_low10 atest_low10 buffer
rmeter_low10 atest_low10 0 10meg
cmeter_low10 atest_low10 0 10p
xlow100 vdd test_drive low out_low100 atest_low100 buffer
rmeter_low100 atest_low100 0 10meg
cmeter_low100 atest_low100 0 100p
xlowf vdd test_drive low out_lowf atest_lowf buffer
vforce_lowf atest_lowf 0 0.6

* SEL high: the vbn replica
xhigh10 vdd test_drive high out_high10 atest_high10 buffer
rmeter_high10 atest_high10 0 10meg
cmeter_high10 atest_high10 0 10p
xhigh100 vdd test_drive high out_high100 atest_high100 buffer
rmeter_high100 atest_high100 0 10meg
cmeter_high100 atest_high100 0 100p
xhighf vdd test_drive high out_highf atest_highf buffer
vforce_highf atest_highf 0 0.6

* SEL rising under the tester
xswap vdd high sel_drive out_swap atest_swap buffer
vforce_swap atest_swap 0 0.6

.control
save out_low10 out_low100 out_lowf out_high10 out_high100 out_highf out_swap
+ xhigh10.xdut.vbn atest_high10
tran 1n 11u

* largest move of VOUT from its rest at 0.9 us, through entry and exit
meas tran rest_low10 find v(out_low10) at=900n
meas tran top_low10 max v(out_low10) from=900n to=11u
meas tran bottom_low10 min v(out_low10) from=900n to=11u
meas tran rest_low100 find v(out_low100) at=900n
meas tran top_low100 max v(out_low100) from=900n to=11u
meas tran bottom_low100 min v(out_low100) from=900n to=11u
meas tran rest_lowf find v(out_lowf) at=900n
meas tran top_lowf max v(out_lowf) from=900n to=11u
meas tran bottom_lowf min v(out_lowf) from=900n to=11u
meas tran rest_high10 find v(out_high10) at=900n
meas tran top_high10 max v(out_high10) from=900n to=11u
meas tran bottom_high10 min v(out_high10) from=900n to=11u
meas tran rest_high100 find v(out_high100) at=900n
meas tran top_high100 max v(out_high100) from=900n to=11u
meas tran bottom_high100 min v(out_high100) from=900n to=11u
meas tran rest_highf find v(out_highf) at=900n
meas tran top_highf max v(out_highf) from=900n to=11u
meas tran bottom_highf min v(out_highf) from=900n to=11u
meas tran rest_swap find v(out_swap) at=900n
meas tran top_swap max v(out_swap) from=900n to=11u
meas tran bottom_swap min v(out_swap) from=900n to=11u
define larger(a, b) (a + b + abs(a - b))/2
let kick_low10_mv = 1e3*larger(top_low10 - rest_low10, rest_low10 - bottom_low10)
let kick_low100_mv = 1e3*larger(top_low100 - rest_low100, rest_low100 - bottom_low100)
let kick_lowf_mv = 1e3*larger(top_lowf - rest_lowf, rest_lowf - bottom_lowf)
let kick_high10_mv = 1e3*larger(top_high10 - rest_high10, rest_high10 - bottom_high10)
let kick_high100_mv = 1e3*larger(top_high100 - rest_high100, rest_high100 - bottom_high100)
let kick_highf_mv = 1e3*larger(top_highf - rest_highf, rest_highf - bottom_highf)
let kick_swap_mv = 1e3*larger(top_swap - rest_swap, rest_swap - bottom_swap)
let vout_sel_low_mv = larger(larger(kick_low10_mv, kick_low100_mv), kick_lowf_mv)
let vout_sel_high_mv = larger(larger(kick_high10_mv, kick_high100_mv), kick_highf_mv)

* the post script reads vbn and ATEST of the 10 pF meter case
wrdata testmode.txt v(xhigh10.xdut.vbn) v(atest_high10)
echo "kick_low10_mv = $&kick_low10_mv"
echo "kick_low100_mv = $&kick_low100_mv"
echo "kick_lowf_mv = $&kick_lowf_mv"
echo "kick_high10_mv = $&kick_high10_mv"
echo "kick_high100_mv = $&kick_high100_mv"
echo "kick_highf_mv = $&kick_highf_mv"
echo "kick_swap_mv = $&kick_swap_mv"
echo "vout_sel_low_mv = $&vout_sel_low_mv"
echo "vout_sel_high_mv = $&vout_sel_high_mv"
.endc
.end
