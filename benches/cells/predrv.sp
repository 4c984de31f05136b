predrv design deck: one unit on its own rails into the LSB gate load, data toggling every UI

vsupply vdd 0 {vdd}
* bias cell outputs: a 100 uA sink and the common-mode reference
ibias ibias 0 100u
vcmref vcmref 0 0.9
x1 ibias vcmref vgl vgh vdd vdd 0 prebias

* rail currents of the unit under test
vsense_high vgh vgh_unit 0
vsense_low vgl_unit vgl 0
x2 inp inn outp outn vgl_unit vgh_unit vdd 0 predrv

* LSB segment gates of one pad on each output, sources and drains held at the tail nodes
* and the common mode; 30 um of met2 at 0.2 fF/um
vptail ptail_bias 0 1.5
vntail ntail_bias 0 0.28
vpad pad_bias 0 0.9
xload_pp pad_bias outp ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=128 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xload_np pad_bias outp ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwire_p outp 0 6f
xload_pn pad_bias outn ptail_bias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=128 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xload_nn pad_bias outn ntail_bias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwire_n outn 0 6f

* mux4 outputs through 50 ohm, 40 ps edges, toggling every UI from 2.5 ns to 10 ns
vdata_p source_p 0 pwl(
+ 0 {vdd} 2500p {vdd} 2540p 0 3000p 0 3040p {vdd} 3500p {vdd}
+ 3540p 0 4000p 0 4040p {vdd} 4500p {vdd} 4540p 0 5000p 0
+ 5040p {vdd} 5500p {vdd} 5540p 0 6000p 0 6040p {vdd} 6500p {vdd}
+ 6540p 0 7000p 0 7040p {vdd} 7500p {vdd} 7540p 0 8000p 0
+ 8040p {vdd} 8500p {vdd} 8540p 0 9000p 0 9040p {vdd} 9500p {vdd}
+ 9540p 0 10000p 0 10040p {vdd})
vdata_n source_n 0 pwl(
+ 0 0 2500p 0 2540p {vdd} 3000p {vdd} 3040p 0 3500p 0
+ 3540p {vdd} 4000p {vdd} 4040p 0 4500p 0 4540p {vdd} 5000p {vdd}
+ 5040p 0 5500p 0 5540p {vdd} 6000p {vdd} 6040p 0 6500p 0
+ 6540p {vdd} 7000p {vdd} 7040p 0 7500p 0 7540p {vdd} 8000p {vdd}
+ 8040p 0 8500p 0 8540p {vdd} 9000p {vdd} 9040p 0 9500p 0
+ 9540p {vdd} 10000p {vdd} 10040p 0)
rsource_p source_p inp 50
rsource_n source_n inn 50

* known edges for the self-check of the edge reading
vcheck_a check_a 0 pwl(
+ 0p 0 4000p 0 4050p 1 6000p 1 6100p 0 8000p 0
+ 8100p 1 10000p 1 10050p 0)
rcheck_a check_a 0 1k
vcheck_b check_b 0 pwl(
+ 0p 0 4000p 0 4100p 1 6000p 1 6050p 0 8000p 0
+ 8050p 1 10000p 1 10100p 0)
rcheck_b check_b 0 1k

.control
tran 1p 11n

meas tran rail_low avg v(vgl) from=3n to=9n
meas tran rail_high avg v(vgh) from=3n to=9n
let swing = rail_high - rail_low
let norm_outp = (v(outp) - rail_low) / swing
let norm_outn = (v(outn) - rail_low) / swing
let norm_check_a = v(check_a)
let norm_check_b = v(check_b)
compose rises values 8 8 2 2
compose falls values 8 8 2 2

* slowest 10-90% rise and fall of each output
let slow_rise = vector(4) * 0
let slow_fall = vector(4) * 0
let index = 0
foreach node norm_outp norm_outn norm_check_a norm_check_b
  let count = rises[index]
  let k = 1
  while k le count
    meas tran t10 when $node=0.1 rise=$&k td=2.2n
    meas tran t90 when $node=0.9 rise=$&k td=2.2n
    if t90 - t10 gt slow_rise[index]
      let slow_rise[index] = t90 - t10
    end
    let k = k + 1
  end
  let count = falls[index]
  let k = 1
  while k le count
    meas tran t90 when $node=0.9 fall=$&k td=2.2n
    meas tran t10 when $node=0.1 fall=$&k td=2.2n
    if t10 - t90 gt slow_fall[index]
      let slow_fall[index] = t10 - t90
    end
    let k = k + 1
  end
  let index = index + 1
end

* delay from the input pin at vdd/2 to the output at mid-rail, slowest of each direction
let supply_v = v(vdd)[0]
let input_mid = supply_v / 2
let output_mid = (rail_low + rail_high) / 2
let delay_rise = 0
let delay_fall = 0
let k = 1
while k le 8
  meas tran t_in when v(inp)=$&input_mid fall=$&k td=2.2n
  meas tran t_out when v(outp)=$&output_mid rise=$&k td=2.2n
  if t_out - t_in gt delay_rise
    let delay_rise = t_out - t_in
  end
  meas tran t_in when v(inp)=$&input_mid rise=$&k td=2.2n
  meas tran t_out when v(outp)=$&output_mid fall=$&k td=2.2n
  if t_out - t_in gt delay_fall
    let delay_fall = t_out - t_in
  end
  let k = k + 1
end

* input charge of one rising edge at inp, and currents over five whole periods
meas tran input_charge integ i(vdata_p) from=2.95n to=3.45n
meas tran supply avg i(vsupply) from=3n to=8n
meas tran high_rail avg i(vsense_high) from=3n to=8n
meas tran low_rail avg i(vsense_low) from=3n to=8n

* the figures stand only if the known edges read back as 80 ps
if abs(slow_rise[2] - 80p) + abs(slow_fall[2] - 80p) + abs(slow_rise[3] - 80p) + abs(slow_fall[3] - 80p) lt 4p
  let rise_ps = vecmax(slow_rise[0,1]) * 1e12
  let fall_ps = vecmax(slow_fall[0,1]) * 1e12
  let delay_rise_ps = delay_rise * 1e12
  let delay_fall_ps = delay_fall * 1e12
  let input_cap_ff = abs(input_charge) / supply_v * 1e15
  let supply_ma = -supply * 1e3
  let vgh_rail_ma = high_rail * 1e3
  let vgl_rail_ma = low_rail * 1e3
  let unit_power_mw = vgh_rail_ma * supply_v
  print rise_ps fall_ps delay_rise_ps delay_fall_ps input_cap_ff
  print supply_ma vgh_rail_ma vgl_rail_ma unit_power_mw
else
  echo "Error: the edge reading misread the known edges"
end
.endc
.end
