* Transconductor loops with known phase margins, single-ended x to y and differential xp xn to yp yn

* SINGLE-ENDED LOOP
g1 0 n1 in 0 1m
r1 n1 0 100k
c1 n1 0 10p
g2 x 0 n1 0 2m
r2 x 0 2k
c2 x 0 0.2p
cl y 0 1p
rf y in 200k
cf y in 1p
rin in 0 200k
cin in 0 1p

* DIFFERENTIAL LOOP
g1p 0 n1p inp 0 1m
g1n 0 n1n inn 0 1m
r1p n1p 0 100k
r1n n1n 0 100k
c1p n1p 0 10p
c1n n1n 0 10p
g2p xp 0 n1p 0 2m
g2n xn 0 n1n 0 2m
r2p xp 0 2k
r2n xn 0 2k
cx xp xn 1p
c2p xp 0 0.2p
c2n xn 0 0.2p
clp yp 0 1p
cln yn 0 1p
rfp yp inp 200k
rfn yn inn 200k
cfp yp inp 1p
cfn yn inn 1p
rinp inp 0 200k
rinn inn 0 200k
cinp inp 0 1p
cinn inn 0 1p
