* novrip bench fixture: bridge and load

* 5 kOhm bridge, off chip; its noise is printed apart by the noise bench
rb1 br bp 5k noisy=0
rb2 bp 0 5k noisy=0
rb3 br bn 5k noisy=0
rb4 bn 0 5k noisy=0

* 100 kOhm and 10 pF load, 2 pF a side for the next stage
rload outp outn 100k
cload outp outn 10p
cnextp outp 0 2p
cnextn outn 0 2p
