* rufvga bench fixture

* references, with the supply and vcm sources in each bench
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 10meg
rvcm vcmsrc vcm 1k

* next stage: a second core at code 7 on its own supply and bias
* Its outputs are left to its own common-mode loops, so its input wiring is the drawn one once the core is extracted.
vnvdd nvdd 0 {vdd}
xnext outp outn vcm nvdd nvdd nvdd nvdd nvdd nvdd nvdd nvdd vss vss vss vss vss vss vss vss nextp nextn nextp nextn nvbn nvbnc nvbp nvbpc nvbd nvdd vss rufvga_core
xnbias niref vcm nvbn nvbnc nvbp nvbpc nvbd nvbt nvbtc nvdd vss rufvga_bias
iniref 0 niref 10u
