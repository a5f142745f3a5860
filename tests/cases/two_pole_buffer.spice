* known-answer buffer for the loop bench: A0 = 1000, poles at 50 kHz and 100 MHz,
* 1 kOhm of output resistance and 10 kOhm across the sense input
.subckt invref vdd vss vin vfb vout en test sel atest
edifference first 0 vin vfb 1000
rfirst first pole1 1k
cfirst pole1 0 3.18309886e-09
esecond second 0 pole1 0 1
rsecond second pole2 1k
csecond pole2 0 1.59154943e-12
eout drive 0 pole2 0 1
rout drive vout 1k
rsense vfb 0 10k
ren en 0 1meg
rpins test 0 1meg
rsel sel 0 1meg
ratest atest 0 1meg
.ends invref
