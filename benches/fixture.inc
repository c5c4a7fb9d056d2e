* rufvga bench fixture

* references, with the supply and vcm sources in each bench
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 10meg
rvcm vcmsrc vcm 1k

* next stage: a copy of the input transconductor at code 7, on its own supply and bias
vnvdd nvdd 0 {vdd}
xnext outp outn vcm nvdd nvdd nvdd nvdd nvdd nvdd nvdd nvdd vss vss vss vss vss vss vss vss nextp nextn nvbn nvbnc nvdd vss rufvga_gm_in
xnbias niref vcm nvbn nvbnc nvbp nvbpc nvbd nvbt nvbtc nvdd vss rufvga_bias
iniref 0 niref 10u
vnextp nextp 0 1.1
vnextn nextn 0 1.1
