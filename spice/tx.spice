* nanpam4 transmitter slice: clock buffers, serialisers, retimers, muxes, pre-drivers, driver, pads, bias
* and ZQ replica

.subckt tx ck250 p0 p1 p2 p3
+ dm0_0 dm0_1 dm1_0 dm1_1 dm2_0 dm2_1 dm3_0 dm3_1
+ dl0_0 dl0_1 dl1_0 dl1_1 dl2_0 dl2_1 dl3_0 dl3_1
+ zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0 trim5 trim4 trim3 trim2 trim1 trim0
+ tail_en en
+ rext ck125 zq_test_lo zq_test_hi zq_over zqcal_en zqcal_out
+ padp padn vdd vss

* clock buffers
xck250 ck250 ck250i ck250ib vdd vss clkbuf
xp0 p0 p0i p0ib vdd vss clkbuf
xp1 p1 p1i p1ib vdd vss clkbuf
xp2 p2 p2i p2ib vdd vss clkbuf
xp3 p3 p3i p3ib vdd vss clkbuf

* half-rate 2:1, four a plane
xsm0 dm0_0 dm0_1 ck250i ck250ib sm0 vdd vss ser2
xsm1 dm1_0 dm1_1 ck250i ck250ib sm1 vdd vss ser2
xsm2 dm2_0 dm2_1 ck250i ck250ib sm2 vdd vss ser2
xsm3 dm3_0 dm3_1 ck250i ck250ib sm3 vdd vss ser2
xsl0 dl0_0 dl0_1 ck250i ck250ib sl0 vdd vss ser2
xsl1 dl1_0 dl1_1 ck250i ck250ib sl1 vdd vss ser2
xsl2 dl2_0 dl2_1 ck250i ck250ib sl2 vdd vss ser2
xsl3 dl3_0 dl3_1 ck250i ck250ib sl3 vdd vss ser2

* retimers, one a plane
xrm sm3 sm2 sm1 sm0 p3i p2i p1i p0i rm3 rm2 rm1 rm0 vdd vss retime4
xrl sl3 sl2 sl1 sl0 p3i p2i p1i p0i rl3 rl2 rl1 rl0 vdd vss retime4

* main muxes
xmm rm3 rm2 rm1 rm0 p3i p2i p1i p0i qm qmb vdd vss mux4
xml rl3 rl2 rl1 rl0 p3i p2i p1i p0i ql qlb vdd vss mux4

* post-cursor muxes: window k takes stream k-1, so each symbol comes out one UI later
xpm rm2 rm1 rm0 rm3 p3i p2i p1i p0i qpm qpmb vdd vss mux4
xpl rl2 rl1 rl0 rl3 p3i p2i p1i p0i qpl qplb vdd vss mux4

* pre-drivers, two units on the MSB segment
* post inputs are crossed so that the post segments subtract the previous symbol
xdm0 qm qmb gm gmb vgl vgh vdd vss predrv
xdm1 qm qmb gm gmb vgl vgh vdd vss predrv
xdl ql qlb gl glb vgl vgh vdd vss predrv
xdpm qpmb qpm gpm gpmb vgl vgh vdd vss predrv
xdpl qplb qpl gpl gplb vgl vgh vdd vss predrv
xpb ib1 vcmref vgl vgh en vdd vss prebias

* driver and pads
xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ib0 vcmref corep coren vgl vgh vdd vss drv
xpadp padp corep vdd vss pad
xpadn padn coren vdd vss pad

* bias
xbias en zq5 zq4 zq3 zq2 zq1 zq0 ib1 ib0 vcmref vdd vss bias

* ZQ replica against the resistor on rext. The level sensor sits on the pads beside the slice: it is
* off in ACTIVE and doubles the lane's run time, so the benches that use it (levels, the block runs)
* place it themselves.
xzqcal rext zq5 zq4 zq3 zq2 zq1 zq0 zq_test_lo zq_test_hi zq_over ck125 zqcal_en zqcal_out vdd vss zqcal
.ends tx
