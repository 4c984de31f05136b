* nanpam4 lane bench: the slice behind its bench sources, package and stripline into the bench receiver

* Clocks, data and the trained codes arrive from the bench sources through their source resistance.
.subckt lane ck250_src p0_src p1_src p2_src p3_src
+ dm0_0s dm0_1s dm1_0s dm1_1s dm2_0s dm2_1s dm3_0s dm3_1s
+ dl0_0s dl0_1s dl1_0s dl1_1s dl2_0s dl2_1s dl3_0s dl3_1s
+ zq5s zq4s zq3s zq2s zq1s zq0s post3s post2s post1s post0s trim5s trim4s trim3s trim2s trim1s trim0s
+ rxp rxn vdd vss

* clock sources
rck ck250_src ck250 50
rp0 p0_src p0 50
rp1 p1_src p1 50
rp2 p2_src p2 50
rp3 p3_src p3 50

* data sources
rdm00 dm0_0s dm0_0 100
rdm01 dm0_1s dm0_1 100
rdm10 dm1_0s dm1_0 100
rdm11 dm1_1s dm1_1 100
rdm20 dm2_0s dm2_0 100
rdm21 dm2_1s dm2_1 100
rdm30 dm3_0s dm3_0 100
rdm31 dm3_1s dm3_1 100
rdl00 dl0_0s dl0_0 100
rdl01 dl0_1s dl0_1 100
rdl10 dl1_0s dl1_0 100
rdl11 dl1_1s dl1_1 100
rdl20 dl2_0s dl2_0 100
rdl21 dl2_1s dl2_1 100
rdl30 dl3_0s dl3_0 100
rdl31 dl3_1s dl3_1 100

* code sources, held by the logic's register outputs
rzq5 zq5s zq5 100
rzq4 zq4s zq4 100
rzq3 zq3s zq3 100
rzq2 zq2s zq2 100
rzq1 zq1s zq1 100
rzq0 zq0s zq0 100
rpost3 post3s post3 100
rpost2 post2s post2 100
rpost1 post1s post1 100
rpost0 post0s post0 100
rtrim5 trim5s trim5 100
rtrim4 trim4s trim4 100
rtrim3 trim3s trim3 100
rtrim2 trim2s trim2 100
rtrim1 trim1s trim1 100
rtrim0 trim0s trim0 100

* In ACTIVE the logic holds zqcal off with its test and over legs low, and the word clock is left
* out: the lane's serialisers start at CK250.
rlow vss low 100
rhigh vdd high 100
xtx ck250 p0 p1 p2 p3
+ dm0_0 dm0_1 dm1_0 dm1_1 dm2_0 dm2_1 dm3_0 dm3_1
+ dl0_0 dl0_1 dl1_0 dl1_1 dl2_0 dl2_1 dl3_0 dl3_1
+ zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0 trim5 trim4 trim3 trim2 trim1 trim0
+ high high
+ rext low low low low low zqcal_out
+ padp padn vdd vss tx
czqcal zqcal_out vss 10f

* bench precision resistor of zqcal behind its pad
xrext rext_pad rext vdd vss pad
rbench rext_pad vss 200

* package, stripline and bench receiver
xch padp padn rxp rxn channel
rrx rxp rxn 100
crxp rxp vss 1p
crxn rxn vss 1p
.ends lane
