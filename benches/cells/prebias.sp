prebias design deck: rails and replica at DC, then droop under five pre-drivers with PRBS7

vsupply vdd 0 {vdd}
* bias cell outputs: a 100 uA sink and the common-mode reference
ibias ibias 0 100u
vcmref vcmref 0 0.9

x1 ibias vcmref vgl vgh vdd vdd 0 prebias

* pre-drivers, two units in parallel on the MSB segment
xmsb0 msb msbb gm gmb vgl vgh vdd 0 predrv
xmsb1 msb msbb gm gmb vgl vgh vdd 0 predrv
xlsb lsb lsbb gl glb vgl vgh vdd 0 predrv
xpmsb pmsb pmsbb gpm gpmb vgl vgh vdd 0 predrv
xplsb plsb plsbb gpl gplb vgl vgh vdd 0 predrv

* switch gates of each segment at the shared sizing (post segments sized for k = 15),
* sources and drains held at the tail nodes and the common mode;
* wire at 30 um of met2 per 2 mA of segment current, 0.2 fF/um
vptail ptail_bias 0 1.5
vntail ntail_bias 0 0.28
vpad pad_bias 0 0.9
xload_pm pad_bias gm ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=256 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9
xload_nm pad_bias gm ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
cwire_m gm 0 12f
xload_pmb pad_bias gmb ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=256 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9
xload_nmb pad_bias gmb ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
cwire_mb gmb 0 12f
xload_pl pad_bias gl ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=128 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xload_nl pad_bias gl ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwire_l gl 0 6f
xload_plb pad_bias glb ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=128 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xload_nlb pad_bias glb ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwire_lb glb 0 6f
xload_ppm pad_bias gpm ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=120 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6
xload_npm pad_bias gpm ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
cwire_pm gpm 0 5.6f
xload_ppmb pad_bias gpmb ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=120 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6
xload_npmb pad_bias gpmb ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
cwire_pmb gpmb 0 5.6f
xload_ppl pad_bias gpl ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
xload_npl pad_bias gpl ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
cwire_pl gpl 0 2.8f
xload_pplb pad_bias gplb ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
xload_nplb pad_bias gplb ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
cwire_plb gplb 0 2.8f

* mux4 outputs: PRBS7, Gray-mapped level index on two planes, post planes one symbol later and inverted
vdata_msb source_msb 0 pwl(
+ 0 {vdd} 2500p {vdd} 2540p 0 5500p 0 5540p {vdd} 6000p {vdd}
+ 6040p 0 8500p 0 8540p {vdd} 9500p {vdd} 9540p 0 11500p 0
+ 11540p {vdd} 12000p {vdd} 12040p 0 12500p 0 12540p {vdd} 13000p {vdd}
+ 13040p 0 14500p 0 14540p {vdd} 16500p {vdd} 16540p 0 17500p 0
+ 17540p {vdd} 18000p {vdd} 18040p 0 19500p 0 19540p {vdd} 20000p {vdd}
+ 20040p 0 20500p 0 20540p {vdd} 21500p {vdd} 21540p 0 22500p 0
+ 22540p {vdd} 24000p {vdd} 24040p 0 24500p 0 24540p {vdd} 25000p {vdd}
+ 25040p 0 25500p 0 25540p {vdd} 26000p {vdd} 26040p 0 27000p 0
+ 27040p {vdd} 29500p {vdd} 29540p 0 30000p 0 30040p {vdd} 30500p {vdd}
+ 30540p 0 32500p 0 32540p {vdd})
vdata_msbb source_msbb 0 pwl(
+ 0 0 2500p 0 2540p {vdd} 5500p {vdd} 5540p 0 6000p 0
+ 6040p {vdd} 8500p {vdd} 8540p 0 9500p 0 9540p {vdd} 11500p {vdd}
+ 11540p 0 12000p 0 12040p {vdd} 12500p {vdd} 12540p 0 13000p 0
+ 13040p {vdd} 14500p {vdd} 14540p 0 16500p 0 16540p {vdd} 17500p {vdd}
+ 17540p 0 18000p 0 18040p {vdd} 19500p {vdd} 19540p 0 20000p 0
+ 20040p {vdd} 20500p {vdd} 20540p 0 21500p 0 21540p {vdd} 22500p {vdd}
+ 22540p 0 24000p 0 24040p {vdd} 24500p {vdd} 24540p 0 25000p 0
+ 25040p {vdd} 25500p {vdd} 25540p 0 26000p 0 26040p {vdd} 27000p {vdd}
+ 27040p 0 29500p 0 29540p {vdd} 30000p {vdd} 30040p 0 30500p 0
+ 30540p {vdd} 32500p {vdd} 32540p 0)
rsource_msb source_msb msb 50
rsource_msbb source_msbb msbb 50
vdata_lsb source_lsb 0 pwl(
+ 0 {vdd} 2500p {vdd} 2540p 0 3500p 0 3540p {vdd} 4000p {vdd}
+ 4040p 0 5000p 0 5040p {vdd} 6000p {vdd} 6040p 0 6500p 0
+ 6540p {vdd} 7500p {vdd} 7540p 0 8000p 0 8040p {vdd} 8500p {vdd}
+ 8540p 0 9000p 0 9040p {vdd} 10000p {vdd} 10040p 0 10500p 0
+ 10540p {vdd} 12500p {vdd} 12540p 0 13000p 0 13040p {vdd} 14000p {vdd}
+ 14040p 0 15500p 0 15540p {vdd} 16500p {vdd} 16540p 0 17000p 0
+ 17040p {vdd} 17500p {vdd} 17540p 0 18500p 0 18540p {vdd} 19000p {vdd}
+ 19040p 0 19500p 0 19540p {vdd} 21000p {vdd} 21040p 0 21500p 0
+ 21540p {vdd} 23000p {vdd} 23040p 0 24000p 0 24040p {vdd} 25000p {vdd}
+ 25040p 0 26000p 0 26040p {vdd} 26500p {vdd} 26540p 0 27000p 0
+ 27040p {vdd} 27500p {vdd} 27540p 0 28000p 0 28040p {vdd} 28500p {vdd}
+ 28540p 0 29000p 0 29040p {vdd} 32500p {vdd} 32540p 0)
vdata_lsbb source_lsbb 0 pwl(
+ 0 0 2500p 0 2540p {vdd} 3500p {vdd} 3540p 0 4000p 0
+ 4040p {vdd} 5000p {vdd} 5040p 0 6000p 0 6040p {vdd} 6500p {vdd}
+ 6540p 0 7500p 0 7540p {vdd} 8000p {vdd} 8040p 0 8500p 0
+ 8540p {vdd} 9000p {vdd} 9040p 0 10000p 0 10040p {vdd} 10500p {vdd}
+ 10540p 0 12500p 0 12540p {vdd} 13000p {vdd} 13040p 0 14000p 0
+ 14040p {vdd} 15500p {vdd} 15540p 0 16500p 0 16540p {vdd} 17000p {vdd}
+ 17040p 0 17500p 0 17540p {vdd} 18500p {vdd} 18540p 0 19000p 0
+ 19040p {vdd} 19500p {vdd} 19540p 0 21000p 0 21040p {vdd} 21500p {vdd}
+ 21540p 0 23000p 0 23040p {vdd} 24000p {vdd} 24040p 0 25000p 0
+ 25040p {vdd} 26000p {vdd} 26040p 0 26500p 0 26540p {vdd} 27000p {vdd}
+ 27040p 0 27500p 0 27540p {vdd} 28000p {vdd} 28040p 0 28500p 0
+ 28540p {vdd} 29000p {vdd} 29040p 0 32500p 0 32540p {vdd})
rsource_lsb source_lsb lsb 50
rsource_lsbb source_lsbb lsbb 50
vdata_pmsb source_pmsb 0 pwl(
+ 0 0 3000p 0 3040p {vdd} 6000p {vdd} 6040p 0 6500p 0
+ 6540p {vdd} 9000p {vdd} 9040p 0 10000p 0 10040p {vdd} 12000p {vdd}
+ 12040p 0 12500p 0 12540p {vdd} 13000p {vdd} 13040p 0 13500p 0
+ 13540p {vdd} 15000p {vdd} 15040p 0 17000p 0 17040p {vdd} 18000p {vdd}
+ 18040p 0 18500p 0 18540p {vdd} 20000p {vdd} 20040p 0 20500p 0
+ 20540p {vdd} 21000p {vdd} 21040p 0 22000p 0 22040p {vdd} 23000p {vdd}
+ 23040p 0 24500p 0 24540p {vdd} 25000p {vdd} 25040p 0 25500p 0
+ 25540p {vdd} 26000p {vdd} 26040p 0 26500p 0 26540p {vdd} 27500p {vdd}
+ 27540p 0 30000p 0 30040p {vdd} 30500p {vdd} 30540p 0 31000p 0
+ 31040p {vdd} 33000p {vdd} 33040p 0)
vdata_pmsbb source_pmsbb 0 pwl(
+ 0 {vdd} 3000p {vdd} 3040p 0 6000p 0 6040p {vdd} 6500p {vdd}
+ 6540p 0 9000p 0 9040p {vdd} 10000p {vdd} 10040p 0 12000p 0
+ 12040p {vdd} 12500p {vdd} 12540p 0 13000p 0 13040p {vdd} 13500p {vdd}
+ 13540p 0 15000p 0 15040p {vdd} 17000p {vdd} 17040p 0 18000p 0
+ 18040p {vdd} 18500p {vdd} 18540p 0 20000p 0 20040p {vdd} 20500p {vdd}
+ 20540p 0 21000p 0 21040p {vdd} 22000p {vdd} 22040p 0 23000p 0
+ 23040p {vdd} 24500p {vdd} 24540p 0 25000p 0 25040p {vdd} 25500p {vdd}
+ 25540p 0 26000p 0 26040p {vdd} 26500p {vdd} 26540p 0 27500p 0
+ 27540p {vdd} 30000p {vdd} 30040p 0 30500p 0 30540p {vdd} 31000p {vdd}
+ 31040p 0 33000p 0 33040p {vdd})
rsource_pmsb source_pmsb pmsb 50
rsource_pmsbb source_pmsbb pmsbb 50
vdata_plsb source_plsb 0 pwl(
+ 0 0 3000p 0 3040p {vdd} 4000p {vdd} 4040p 0 4500p 0
+ 4540p {vdd} 5500p {vdd} 5540p 0 6500p 0 6540p {vdd} 7000p {vdd}
+ 7040p 0 8000p 0 8040p {vdd} 8500p {vdd} 8540p 0 9000p 0
+ 9040p {vdd} 9500p {vdd} 9540p 0 10500p 0 10540p {vdd} 11000p {vdd}
+ 11040p 0 13000p 0 13040p {vdd} 13500p {vdd} 13540p 0 14500p 0
+ 14540p {vdd} 16000p {vdd} 16040p 0 17000p 0 17040p {vdd} 17500p {vdd}
+ 17540p 0 18000p 0 18040p {vdd} 19000p {vdd} 19040p 0 19500p 0
+ 19540p {vdd} 20000p {vdd} 20040p 0 21500p 0 21540p {vdd} 22000p {vdd}
+ 22040p 0 23500p 0 23540p {vdd} 24500p {vdd} 24540p 0 25500p 0
+ 25540p {vdd} 26500p {vdd} 26540p 0 27000p 0 27040p {vdd} 27500p {vdd}
+ 27540p 0 28000p 0 28040p {vdd} 28500p {vdd} 28540p 0 29000p 0
+ 29040p {vdd} 29500p {vdd} 29540p 0 33000p 0 33040p {vdd})
vdata_plsbb source_plsbb 0 pwl(
+ 0 {vdd} 3000p {vdd} 3040p 0 4000p 0 4040p {vdd} 4500p {vdd}
+ 4540p 0 5500p 0 5540p {vdd} 6500p {vdd} 6540p 0 7000p 0
+ 7040p {vdd} 8000p {vdd} 8040p 0 8500p 0 8540p {vdd} 9000p {vdd}
+ 9040p 0 9500p 0 9540p {vdd} 10500p {vdd} 10540p 0 11000p 0
+ 11040p {vdd} 13000p {vdd} 13040p 0 13500p 0 13540p {vdd} 14500p {vdd}
+ 14540p 0 16000p 0 16040p {vdd} 17000p {vdd} 17040p 0 17500p 0
+ 17540p {vdd} 18000p {vdd} 18040p 0 19000p 0 19040p {vdd} 19500p {vdd}
+ 19540p 0 20000p 0 20040p {vdd} 21500p {vdd} 21540p 0 22000p 0
+ 22040p {vdd} 23500p {vdd} 23540p 0 24500p 0 24540p {vdd} 25500p {vdd}
+ 25540p 0 26500p 0 26540p {vdd} 27000p {vdd} 27040p 0 27500p 0
+ 27540p {vdd} 28000p {vdd} 28040p 0 28500p 0 28540p {vdd} 29000p {vdd}
+ 29040p 0 29500p 0 29540p {vdd} 33000p {vdd} 33040p 0)
rsource_plsb source_plsb plsb 50
rsource_plsbb source_plsbb plsbb 50

* known excursion for the self-check of the droop reading: +12 mV, -7 mV
vcheck check 0 pwl(0 0.5 10n 0.5 10.1n 0.512 11n 0.512 11.1n 0.493 12n 0.493 12.1n 0.5)
rcheck check 0 1k

.control
op
let vgl_v = v(vgl)
let vgh_v = v(vgh)
* replica switches: overdrive, Vds - Vdsat of switch and tail, and how far an off switch
* sits below threshold (PMOS gate at VGH on the PMOS tail node, NMOS gate at VGL on the NMOS tail node)
let pmos_vth = abs(@m.x1.xmps.msky130_fd_pr__pfet_01v8[vth])
let nmos_vth = abs(@m.x1.xmns.msky130_fd_pr__nfet_01v8[vth])
let pmos_overdrive_v = v(x1.ptail) - v(vgl) - pmos_vth
let nmos_overdrive_v = v(vgh) - v(x1.ntail) - nmos_vth
let pmos_switch_margin_v = abs(@m.x1.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let nmos_switch_margin_v = abs(@m.x1.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let pmos_tail_margin_v = abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let nmos_tail_margin_v = abs(@m.x1.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
let pmos_off_margin_v = pmos_vth - (v(x1.ptail) - v(vgh))
let nmos_off_margin_v = nmos_vth - (v(vgl) - v(x1.ntail))
let ptail_v = v(x1.ptail)
let ntail_v = v(x1.ntail)
let quiescent_ma = -i(vsupply) * 1e3
print vgl_v vgh_v ptail_v ntail_v pmos_overdrive_v nmos_overdrive_v
print pmos_switch_margin_v nmos_switch_margin_v pmos_tail_margin_v nmos_tail_margin_v
print pmos_off_margin_v nmos_off_margin_v quiescent_ma

tran 2p 35n

* droop: largest excursion from the operating point, and peak to peak, over the PRBS window
let excursion = vector(3) * 0
let spread = vector(3) * 0
let index = 0
foreach wave v(vgl) v(vgh) v(check)
  meas tran top max $wave from=2n to=34n
  meas tran bottom min $wave from=2n to=34n
  meas tran rest find $wave at=0
  let excursion[index] = abs(top - rest)
  if abs(bottom - rest) gt excursion[index]
    let excursion[index] = abs(bottom - rest)
  end
  let spread[index] = top - bottom
  let index = index + 1
end
meas tran supply avg i(vsupply) from=2n to=34n

* the figures stand only if the known excursion reads back as 12 mV and 19 mV peak to peak
if abs(excursion[2] - 12m) + abs(spread[2] - 19m) lt 0.2m
  let vgl_droop_mv = excursion[0] * 1e3
  let vgh_droop_mv = excursion[1] * 1e3
  let vgl_ripple_mv = spread[0] * 1e3
  let vgh_ripple_mv = spread[1] * 1e3
  let supply_ma = -supply * 1e3
  print vgl_droop_mv vgh_droop_mv vgl_ripple_mv vgh_ripple_mv supply_ma
else
  echo "Error: the droop reading misread the known excursion"
end
.endc
.end
