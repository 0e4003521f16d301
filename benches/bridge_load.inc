* novrip bench fixture: bridge and load

* 5 kOhm bridge, off chip; its noise is printed apart by the noise bench
* A deck that wants an imbalance redefines the parameter after this file. It is the
* bridge's output over its supply, so the imbalance follows the supply.
.param imbalance=0
rb1 br bp {5k*(1-imbalance)} noisy=0
rb2 bp 0 {5k*(1+imbalance)} noisy=0
rb3 br bn {5k*(1+imbalance)} noisy=0
rb4 bn 0 {5k*(1-imbalance)} noisy=0

* 100 kOhm and 10 pF load, 2 pF a side for the next stage
rload outp outn 100k
cload outp outn 10p
cnextp outp 0 2p
cnextn outn 0 2p
