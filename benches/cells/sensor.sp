sensor cell: ladder step and linearity, offset, decision time, ladder settling, kick-back, pad load and disabled state

Vdd vdd 0 {vdd}
Vss vss 0 0

* pads from the 50 ohm termination
Vpadp padp_source 0 dc 0.9 pwl(0 0.9 1 0.9) ac 1
Vpadn padn_source 0 dc 0.9 pwl(0 0.9 1 0.9)
Rpadp padp_source padp 50
Rpadn padn_source padn 50

* word clock from a flop, 100 ps edges, rising at 3 ns and every 8 ns after
Vclk clk_source 0 dc 0 pulse(0 {vdd} 3n 100p 100p 3.9n 8n)
Rclk clk_source clk 500

Ven en_source 0 dc {vdd}
Ren en_source en 500

* code[8:0] from one control value, each bit through a flop's output resistance and about 100 ps edges
Vcode code_value 0 dc 256.5 pwl(0 256.5 1 256.5)
B8 bit8 0 V = {vdd} * (floor(v(code_value) / 256) - 2 * floor(v(code_value) / 512))
B7 bit7 0 V = {vdd} * (floor(v(code_value) / 128) - 2 * floor(v(code_value) / 256))
B6 bit6 0 V = {vdd} * (floor(v(code_value) / 64) - 2 * floor(v(code_value) / 128))
B5 bit5 0 V = {vdd} * (floor(v(code_value) / 32) - 2 * floor(v(code_value) / 64))
B4 bit4 0 V = {vdd} * (floor(v(code_value) / 16) - 2 * floor(v(code_value) / 32))
B3 bit3 0 V = {vdd} * (floor(v(code_value) / 8) - 2 * floor(v(code_value) / 16))
B2 bit2 0 V = {vdd} * (floor(v(code_value) / 4) - 2 * floor(v(code_value) / 8))
B1 bit1 0 V = {vdd} * (floor(v(code_value) / 2) - 2 * floor(v(code_value) / 4))
B0 bit0 0 V = {vdd} * (floor(v(code_value)) - 2 * floor(v(code_value) / 2))
R8 bit8 code8 1k
R7 bit7 code7 1k
R6 bit6 code6 1k
R5 bit5 code5 1k
R4 bit4 code4 1k
R3 bit3 code3 1k
R2 bit2 code2 1k
R1 bit1 code1 1k
R0 bit0 code0 1k
C8 code8 0 40f
C7 code7 0 40f
C6 code6 0 40f
C5 code5 0 40f
C4 code4 0 40f
C3 code3 0 40f
C2 code2 0 40f
C1 code1 0 40f
C0 code0 0 40f

x1 padp padn code8 code7 code6 code5 code4 code3 code2 code1 code0 clk en out vdd vss sensor

* a flop input at the output
Cout out 0 5f

* reads 2 ohm in the mismatch samples, which run the ladder and the offset search alone
Rmismatch mismatch_flag 0 {1 + MC_MM_SWITCH}

.control
set num_threads=1

* every operating point starts with gmin stepping: plain Newton fails on this netlist and
* only costs time before it
option noopiter

* bookkeeping lives in the const plot, which every analysis can read
setplot const
let step = 0

* taps of each code: refp takes t[8 c + 4 code[2] + code[0] + 2] and refn
* t[258 - 8 c - 8 code[3] - 2 code[1]], with c = code[8:4]
let uppers = vector(512)
let lowers = vector(512)
let code = 0
while code < 512
  let coarse = floor(code / 16)
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * coarse
  let uppers[code] = 8 * coarse + 4 * bit2 + bit0 + 2
  let lowers[code] = 258 - 8 * coarse - 8 * bit3 - 2 * bit1
  let code = code + 1
end

* supply current in reset, with the ladder on
op
let supply = v(vdd)
let current = -i(vdd) * 1e6
set supply = "$&supply"
set supply_ua = "$&current"
echo "supply_ua = $supply_ua"

* ladder: every tap from one operating point
let taps = vector(259)
let tap = 0
while tap < 259
  let taps[tap] = v("x1.t[$&tap]")
  let tap = tap + 1
end
let ladder = vector(512)
let code = 0
while code < 512
  let upper = uppers[code]
  let lower = lowers[code]
  let ladder[code] = taps[upper] - taps[lower]
  let code = code + 1
end
let average = (ladder[511] - ladder[0]) / 511
let steps = ladder[1,511] - ladder[0,510]
let dnl = abs(steps / average - 1)
let dnl_max = vecmax(dnl)
let step_mv = average * 1000
let low_mv = ladder[0] * 1000
let high_mv = ladder[511] * 1000
* the string's centre against the pads' common mode, which the CM loop holds at vcmref
let centre_mv = (taps[129] - (v(padp) + v(padn)) / 2) * 1000
set average = "$&average"
let end_low = ladder[0]
let end_high = ladder[511]
set ladder_low = "$&end_low"
set ladder_high = "$&end_high"
echo "ladder_step_mv = $&step_mv"
echo "ladder_dnl_max = $&dnl_max"
echo "ladder_low_mv = $&low_mv"
echo "ladder_high_mv = $&high_mv"
echo "ladder_centre_error_mv = $&centre_mv"

setplot const
let supply = $supply
let half = supply / 2
let step = $average
let nominal = 1
if @rmismatch[resistance] > 1.5
  let nominal = 0
end

if nominal = 1

* both trees at codes that set every bit both ways, against their own taps
compose checks values 0 85 86 170 199 255 256 313 341 426 511
let decode_error = 0
let check = 0
while check < length(checks)
  let code = checks[check]
  let value = code + 0.5
  let upper = uppers[code]
  let lower = lowers[code]
  set upper = "$&upper"
  set lower = "$&lower"
  alter vcode dc = $&value
  op
  let error = abs(v(x1.refp) - v(x1.refn) - v("x1.t[$upper]") + v("x1.t[$lower]"))
  set error = "$&error"
  setplot const
  if $error > decode_error
    let decode_error = $error
  end
  let check = check + 1
end
let decode_mv = decode_error * 1000
echo "ladder_decode_error_mv = $&decode_mv"

* ladder settling: the largest change inside a search (128 codes) and the full scale,
* each 0.3 ns after an edge and read just before the next edge, against the static ladder
compose starts values 256.5 256.5 0.5 511.5
compose ends values 384.5 128.5 511.5 0.5
let errors = vector(4)
let jump = 0
while jump < 4
  let start = starts[jump]
  let finish = ends[jump]
  let target = finish - 0.5
  let upper = uppers[target]
  let lower = lowers[target]
  set start = "$&start"
  set finish = "$&finish"
  set upper = "$&upper"
  set lower = "$&lower"
  alter @vcode[pwl] = [ 0 $start 3.3n $start 3.35n $finish ]
  tran 50p 10.95n
  let differential = v(x1.refp) - v(x1.refn)
  let final = v("x1.t[$upper]") - v("x1.t[$lower]")
  let error = abs(differential[length(differential) - 1] - final[0])
  set error = "$&error"
  setplot const
  let errors[jump] = $error / step
  let jump = jump + 1
end
let settle = vecmax(errors[0,1])
let settle_full = vecmax(errors[2,3])
echo "settle_error_steps = $&settle"
echo "settle_full_steps = $&settle_full"
alter @vcode[pwl] = [ 0 256.5 1 256.5 ]
alter vcode dc = 256.5

end

* offset at code 256: binary search of the pad differential, one decision a run
let low = -0.064
let high = 0.064
let flips_low = 0
let flips_high = 0
let pass = 0
while pass < 9
  let middle = (low + high) / 2
  let plus = 0.9 + middle / 2
  let minus = 0.9 - middle / 2
  alter @vpadp[pwl] = [ 0 $&plus 1 $&plus ]
  alter @vpadn[pwl] = [ 0 $&minus 1 $&minus ]
  tran 50p 5.5n
  let decided = v(out)[length(v(out)) - 1]
  set decided = "$&decided"
  setplot const
  if $decided > half
    let high = middle
    let flips_high = 1
  else
    let low = middle
    let flips_low = 1
  end
  let pass = pass + 1
end
let trip = (low + high) / 2
if flips_low * flips_high = 1
  let offset_mv = trip * 1000
  echo "offset_mv = $&offset_mv"
  set trip_found
else
  echo "offset search kept one decision from -64 to 64 mV"
end

* decision time: 1 mV overdrive after a decision of the other sign, both ways
if $?trip_found
  if nominal = 1
    let before_p = 0.9 + (trip - 0.001) / 2
    let before_n = 0.9 - (trip - 0.001) / 2
    let after_p = 0.9 + (trip + 0.001) / 2
    let after_n = 0.9 - (trip + 0.001) / 2
    set threshold = "$&half"
    alter @vpadp[pwl] = [ 0 $&before_p 6n $&before_p 6.1n $&after_p ]
    alter @vpadn[pwl] = [ 0 $&before_n 6n $&before_n 6.1n $&after_n ]
    tran 20p 14n
    meas tran rising_edge when v(clk)=$threshold rise=2
    meas tran rising_out when v(out)=$threshold rise=1 from=10n
    let delay = (rising_out - rising_edge) * 1e9
    set rising = "$&delay"
    setplot const
    alter @vpadp[pwl] = [ 0 $&after_p 6n $&after_p 6.1n $&before_p ]
    alter @vpadn[pwl] = [ 0 $&after_n 6n $&after_n 6.1n $&before_n ]
    tran 20p 14n
    meas tran falling_edge when v(clk)=$threshold rise=2
    meas tran falling_out when v(out)=$threshold fall=1 from=10n
    let delay = (falling_out - falling_edge) * 1e9
    set falling = "$&delay"
    setplot const
    let decision = $rising
    if $falling > decision
      let decision = $falling
    end
    echo "decision_ns = $&decision"
    echo "decision_rise_ns = $rising"
    echo "decision_fall_ns = $falling"
  end
end

if nominal = 1

* kick-back: pads held 50 mV apart through 50 ohm over three clock edges
alter @vpadp[pwl] = [ 0 0.925 1 0.925 ]
alter @vpadn[pwl] = [ 0 0.875 1 0.875 ]
tran 20p 20n
meas tran padp_top max v(padp) from=1n to=20n
meas tran padp_bottom min v(padp) from=1n to=20n
meas tran padn_top max v(padn) from=1n to=20n
meas tran padn_bottom min v(padn) from=1n to=20n
let differential = v(padp) - v(padn)
meas tran differential_top max differential from=1n to=20n
meas tran differential_bottom min differential from=1n to=20n
let kicks = vector(4)
let kicks[0] = padp_top - 0.925
let kicks[1] = 0.925 - padp_bottom
let kicks[2] = padn_top - 0.875
let kicks[3] = 0.875 - padn_bottom
let kick = vecmax(kicks) * 1000
echo "kickback_mv = $&kick"
let kicks[0] = differential_top - 0.05
let kicks[1] = 0.05 - differential_bottom
let kicks[2] = 0
let kicks[3] = 0
let kick = vecmax(kicks) * 1000
echo "kickback_diff_mv = $&kick"

* pad load at 1 GHz, in reset and decided with the clock high
alter vpadp dc = 0.925
alter vpadn dc = 0.875
ac lin 1 1e9 1e9
let reset_ff = -imag(i(vpadp)) / (2 * pi * 1e9) * 1e15
set reset_ff = "$&reset_ff"
alter vclk dc = $supply
ac lin 1 1e9 1e9
let decided_ff = -imag(i(vpadp)) / (2 * pi * 1e9) * 1e15
let pad_cap = $reset_ff
if decided_ff > pad_cap
  let pad_cap = decided_ff
end
echo "pad_cap_ff = $&pad_cap"
echo "pad_cap_reset_ff = $reset_ff"
echo "pad_cap_decided_ff = $&decided_ff"

* disabled, clock high
alter ven dc = 0
op
let off_supply_na = -i(vdd) * 1e9
let off_out_v = v(out)
echo "off_supply_na = $&off_supply_na"
echo "off_out_v = $&off_out_v"

end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end
