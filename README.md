# nanpam4

nanpam4 is a PAM4 transmitter slice for 2 GBd (4 Gb/s) in SKY130 at 1.8 V, for -40 to 125 °C. It is
the host-link port of an accelerator and drives a board trace to the processor. The output stage is
an LVDS-style current-mode H-bridge whose common mode is held by two NMOS pairs against a reference
instead of a resistor pair, fed by low-swing inverter pre-drivers whose rails come from replicas of
the output switches. PAM4 is made of an MSB and an LSB current segment weighted 2:1, with a
post-cursor segment that has MSB and LSB parts in the same ratio. The slice trains itself: a
sequencer calibrates the termination against a precision resistor and trims the LSB segment until
the four levels at the pads are evenly spaced.

```
 32-bit word @125 MHz -> logic: PRBS7, Gray map, RTL 2:1, sequencer, ZQ search, level trim, registers
 ser2 x8 (2:1 on CK250)  ->  retime4 x2 (P2, then P(k-1))  ->  mux4 x2 main, x2 post (4:1, P0..P3)
        ->  predrv x5 (VGL..VGH rails from prebias)  ->  drv (MSB, LSB, post MSB, post LSB,
            NMOS-pair CM detector and integrating amplifier, idle tail replica, 2 x 50 ohm with ZQ legs)
        ->  pad x2  ->  BGA package + FR-4 stripline (8.0 dB at 1 GHz)  ->  100 ohm, 1 pF per side
 sensor (StrongARM and 9-bit ladder) on the pads; zqcal (termination replica) against the bench resistor
 clkbuf x5 buffers CK250 and P0..P3 from the bench; bias holds the bandgap, vcmref and the ZQ-trimmed V-to-I
```

Every leaf block is a transistor-level xschem schematic in `cells/`, edited directly as the source,
with the reason for each size written beside its device. The slice and the lane bench above them
are hand-written SPICE (`spice/tx.spice`, `spice/lane.spice`). The logic is SystemVerilog in `rtl/`.
The channel is our own model (`model/channel.py`).

The main driver, drv, is also drawn: `layout/drv.tcl` places the kit's devices with Magic's
generators and wires them on straight metal, and every bench simulates its extracted netlist in
place of the schematic. Magic extracts one transistor a finger, which made the benches some 25
times slower, so `model/pex.py` folds the parallel fingers of each device back into one
multi-finger device, adding their junction areas and keeping every coupling capacitor.

## How the lane is checked

The link model (`model/link.py`) is built at each corner from block runs of that corner
(`model/blocks.py`): segment currents against code, the termination against its zq code, the pad
step response with the line attached, the main and post-cursor step responses at the receiver, the
sensor's ladder step and trip point, and the zqcal replica with its test legs. The real logic then
trains on that model in Icarus through cocotb (`model/train.py`), and the codes it finds are the
codes that the transistor benches use. The post-cursor code is the one that gives the model the
largest smallest sub-eye.

| Bench | What it runs |
|---|---|
| `lane` | trains on the model, then the whole transistor lane carries 131 symbols of Gray-coded PRBS7 through pads, package and stripline into the bench receiver and compares the bits, and the IBIS-AMI model of the corner drives the same load for an eye of the same pattern |
| `levels` | trains on the model, then reads the four static levels at the pads (trained trim and mid-scale), their common mode, and the return loss looking into the pads |
| `model` | the model's figures: calibration time, eye, level ratio and the timing margin at 1e-12 |
| `logic` | Icarus reset test, and the self-checking cocotb bench on the model at tt, ss and ff, each link characterised from the lane's netlist with drv extracted |
| `wake` | trained and active, IDLE entered in transient and held 2 µs, release on the outer level |
| `edges` | a 64-symbol PRBS7 burst at post code 15 from the bias cell, clock buffers and mux4s through pre-drivers, driver, pads and channel: switch gate edges, pad edges and the pad common mode over the burst |
| review decks | `stack` (with the path resistance budget in series with the driver's supply and pad ports), `deemph`, `cmdet` (pads forced to ±450 mV), `cmloop`, `outer`, and the cell decks of `bias`, `zqcal` and `sensor` |
| `ibis` | trains on the model, then sweeps padp from -vdd to 2 vdd at +3, at -3 (centre tap and N-tail gate held at their operating values) and with the tails off, switches it from -3 to +3 and back into 50 ohm to 0.9 V, and reads C_comp at 1 GHz; the corner's column of `ibis/nanpam4.ibs` is rebuilt from these and held against the committed one |
| `drvcm`, `paths` | the drawn driver's own benches (`signoff/drv.toml`): its common mode with rails and bias from the bias, prebias and pre-driver cells, and the drops on its supply and pad paths from a resistance extraction of the layout |

The lane bench also holds the board team's model against the transistors (`model/ibis.py`). It
reads the corner's column of `ibis/nanpam4.ibs` (typ, min or max for tt, ss or ff), each column
against its own voltage references, and solves the switching coefficients Ku and Kd of each edge
from its waveforms with C_comp taken out first, so the pad capacitance counts once. An edge with two
waveforms in different fixtures is solved as a pair of equations. One fixture alone cannot tell the
pull-up from the pull-down, so an edge with one waveform takes Ku + Kd = 1 as its second. A behavioural
buffer of table-driven B sources on each pad first replays every waveform into its own fixture
(rows `ibis_replay_rising` and `ibis_replay_falling`, 1% of the swing). It then drives the channel
subcircuit and the bench receiver with one UI between the outer levels. The channel subcircuit
already holds the BGA package, so the file's [Package] is not applied again. The impulse of that
pulse passes through AMI_Init with the trained post code, and the PAM4 eye of the lane's pattern is
built from the result by superposition. `ibis_eye_error_pct` is the difference of the smallest
sub-eye heights in percent of the lane's.

## Results

Every figure below was printed by one run of `.ci/run` on a clean clone of this repository at
commit e521aa7, on 8 cores with `../shared` beside it and an empty HOME: the `signoff run` of
`signoff/nanpam4.toml`, bench named in the last column. That run took 59.0 minutes and exited 0.
The run at 8e68ad7 before it, with the same benches, printed every figure of the table the same,
and so did the run at 5b04311 after it (one reader of the configuration for the table tools; run
with HOME set; 60.1 minutes, 16,231 CPU seconds in the spec stage, exit 0).
`signoff/nanpam4.toml` ended SIGNOFF OPEN and `signoff/drv.toml` SIGNOFF OPEN, each with every
failing item on `signoff/pending`, and the test of `make venv lane` passed beside them. The table
is the output of `python -m model.results_table signoff/nanpam4.toml build/signoff/nanpam4`, which
reads each figure from the bench logs of that run and which CI prints at its end. Every
bench that carries the driver simulates drv's folded extraction (source "drv extracted"), and the
other cells are transistor-level schematics. The model is the link model built on them at the same
corner, and the channel is our own model. The slow corner is 1.71 V and 125 °C with high resistors
and capacitors, the fast one 1.89 V and -40 °C with low ones. A range is the spread over the row's
runs at that corner (-40 and 125 °C, or 8 mismatch samples at tt). The eye rows hold at ss;
figures in brackets were printed at the other corners and judge nothing. ngspice devices are
noiseless in transient, so a lane run shows no error rate below one in its 262 bits, only that
those bits arrive.

| Figure | Limit | tt | ss | ff | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| codes the logic found on the model: zq / trim / post | | 28 / 32 / 9 | 49 / 32 / 9 | 12 / 33 / 9 | | logic on the model | `lane` |
| bit errors, 127-symbol Gray-coded PAM4 PRBS7 at 2 GBd through package and stripline | ≤ 0 | 0 | (0) | (0) |  | schematic, drv extracted | `lane` |
| bit errors, 127-symbol Gray-coded PAM4 PRBS7 at 2 GBd, every corner | ≤ 0 | 0 | 0 | 0 |  | schematic, drv extracted | `lane` |
| symbols compared with those sent in the lane run | ≥ 127 | 131 | 131 | 131 |  | schematic, drv extracted | `lane` |
| smallest sub-eye height at the receiver termination | ≥ 40 | (97.43) | 91.46 | (102) | mV | schematic, drv extracted | `lane` |
| smallest sub-eye width at the receiver termination | ≥ 0.35 | (0.4617) | 0.4787 | (0.4587) | UI | schematic, drv extracted | `lane` |
| link model against the transistor lane, smallest sub-eye height | ≤ 20 | 8.14 | 11.91 | 7.55 | % | model and schematic, drv extracted | `lane` |
| IBIS-AMI eye against the lane with the extracted driver, smallest sub-eye height | ≤ 20 | 6.18 | 7.99 | 8.35 | % | IBIS-AMI model and schematic, drv extracted | `lane` |
| lane supply energy per bit during PRBS | ≤ 10 (stretch) | 9.388 | 8.642 | 10.29 | pJ/bit | schematic, drv extracted | `lane` |
| level-separation ratio at the driver pads on static patterns, after trim | ≥ 0.95 | 0.9992 | 0.9986 | 0.9949 |  | schematic, drv extracted | `levels` |
| level-separation ratio after trim over fixed-seed mismatch samples | ≥ 0.95 | 0.997 to 0.9999 |  |  |  | schematic, drv extracted | `levels` |
| level-separation ratio before trim, printed | printed (stretch) | 0.9992 | 0.9986 | 0.9995 |  | schematic, drv extracted | `levels` |
| lowest output common mode over the static levels | ≥ 0.84 | 0.8888 to 0.9017 | 0.9056 to 0.9138 | 0.8699 to 0.8853 | V | schematic, drv extracted | `levels` |
| highest output common mode over the static levels | ≤ 0.96 | 0.8889 to 0.9017 | 0.9056 to 0.914 | 0.8702 to 0.8854 | V | schematic, drv extracted | `levels` |
| lowest output common mode over mismatch samples | ≥ 0.84 | 0.8821 to 0.9171 |  |  | V | schematic, drv extracted | `levels` |
| highest output common mode over mismatch samples | ≤ 0.96 | 0.8841 to 0.9175 |  |  | V | schematic, drv extracted | `levels` |
| smallest differential return loss up to 1 GHz with pad and ESD, after calibration | ≥ 10 | 11.65 | 11.85 | 11.41 | dB | schematic, drv extracted | `levels` |
| de-emphasis at the lowest post-cursor code | ≥ -0.1 and ≤ 0.1 | 2.82e-06 | 0.0007108 | 0 | dB | schematic, drv extracted | `deemph` |
| de-emphasis at the highest post-cursor code | ≥ 6 | 8.772 | 8.766 | 8.765 | dB | schematic, drv extracted | `deemph` |
| largest de-emphasis step between adjacent codes | ≤ 1 | 0.6439 | 0.6387 | 0.6465 | dB | schematic, drv extracted | `deemph` |
| from idle release until the common mode stays within 20 mV of final | ≤ 150 |  | 27.97 |  | ns | schematic, drv extracted | `wake` |
| from idle release until the outer level stays within 5% of final | ≤ 150 |  | 10.3 |  | ns | schematic, drv extracted | `wake` |
| idle release common-mode settling over fixed-seed mismatch samples, where the CM amplifier's offset acts | ≤ 150 | 23.95 to 115.5 |  |  | ns | schematic, drv extracted | `wake` |
| word clocks from reset release to calibration done, logic on the model | ≤ 2048 | 1512 | 1512 | 1512 |  | logic on the model | `model` |
| timing margin of the smallest sub-eye at 1e-12, an estimate with the noise and jitter that the model states | ≥ 0.2 (stretch) | 0.3767 | 0.3832 | 0.3717 | UI | model | `model` |
| differential insertion loss of package and stripline at 1 GHz | ≥ 7.9 and ≤ 8.1 | 8.006 |  |  | dB | channel model in ngspice | `channel` |
| ngspice pulse response against an FFT of the channel's S21, largest error as a share of the peak | ≤ 5 | 0.15 |  |  | % | channel model in ngspice | `channel` |
| failed checks of the self-checking logic bench on the link model | ≤ 0 | 0 |  |  |  | logic on the model | `logic` |
| tests run by the logic bench, the calibration-failure case among them | ≥ 6 | 93 |  |  |  | logic on the model | `logic` |
| outputs unknown after reset in the Icarus reset test | ≤ 0 | 0 |  |  |  | logic on the model | `logic` |
| worst setup or hold slack at the slow Liberty corner with a 5% derate, routed | ≥ 0 |  |  |  | ns | no bench yet | `flow` |
| worst setup or hold slack at the fast Liberty corner with a 5% derate, routed | ≥ 0 |  |  |  | ns | no bench yet | `flow` |
| detailed-route DRC violations of the logic | ≤ 0 |  |  |  |  | no bench yet | `flow` |
| antenna violations of the routed logic | ≤ 0 |  |  |  |  | no bench yet | `flow` |
| smallest Vds - Vdsat of the four stack devices of each segment at k = 15 peak current | ≥ 50 | 122.8 | 57.38 | 182.3 | mV | schematic, drv extracted | `stack` |
| smallest Vt - Vgs of the off switches at k = 15 peak current | ≥ 300 | 582.7 | 452.9 | 619.7 | mV | schematic, drv extracted | `stack` |
| slowest 10-90% edge of the switch gate nodes in a k = 15 PRBS7 burst, pre-drivers fed by mux4 and clkbuf and biased by prebias and bias | ≤ 100 | 53.01 | 93.84 | (48.71) | ps | schematic, drv extracted | `edges` |
| pad common mode averaged over a 64-symbol PRBS7 burst at post code 15, through package and stripline into the bench receiver | ≥ 0.84 and ≤ 0.96 | 0.9005 | 0.8965 | 0.8938 | V | schematic, drv extracted | `edges` |
| CM detector reading against the pad average for 0 to 450 mV differential (the k = 15 transition swing) in 50 mV steps, largest error | ≤ 2 | 0.168 to 1.107 | 0.1423 to 1.785 | 0.1747 to 0.774 | mV | schematic, drv extracted | `cmdet` |
| CM loop phase margin with the channel attached | ≥ 60 | 65.91 | 66.06 | 65.81 | deg | schematic, drv extracted | `cmloop` |
| CM loop gain margin with the channel attached, at the line's half-wave peak | ≥ 10 | 18.07 | 21.49 | 14.76 | dB | schematic, drv extracted | `cmloop` |
| CM loop phase margin in idle, closed through the tail replica, with the channel attached | ≥ 60 | 63.99 | 64.58 | 63.55 | deg | schematic, drv extracted | `cmloop` |
| CM loop gain margin in idle, closed through the tail replica, with the channel attached | ≥ 10 | 20.59 | 20.76 | 20.4 | dB | schematic, drv extracted | `cmloop` |
| capacitance looking into one pad with the pad block at 1 GHz, trimmed code, k = 15 | ≤ 1.5 | 1.806 (not met) | 1.818 (not met) | 1.865 (not met) | pF | schematic, drv extracted | `stack` |
| static outer level (+3, post code 0) at the pads into 100 ohm differential and 1 pF a side, with the ZQ code found for 50 ohm and trim at mid-scale, within 10% of the 301.9 mV read at tt | ≥ 271.8 and ≤ 332.1 | 303.5 | 296.7 | 312.3 | mV | schematic, drv extracted | `outer` |
| common-mode reference from the bandgap, every corner and both temperature ends | ≥ 0.88 and ≤ 0.92 | 0.8949 to 0.8996 | 0.892 to 0.9 | 0.8946 to 0.8994 | V | schematic | `bias_unit` |
| replica against a copy of the termination half (centre tap 0.9 V) at the comparator's decision point with the 200 ohm bench resistor, the midpoint between the code where it turns and the code below | ≥ -2 and ≤ 2 | 0.06188 | -0.4926 | -0.06482 | % | schematic | `zqcal` |
| bench resistance where the comparator turns against four times the termination half at the midpoint between that code and the code below, in zq steps, with comparator, replica and termination mismatch | ≥ -1 and ≤ 1 | -0.1041 to 0.6411 |  |  | steps | schematic | `zqcal` |
| bench resistance where the comparator turns against four times the termination half at the midpoint between that code and the code below, in zq steps, at each corner without mismatch | ≥ -1 and ≤ 1 | -0.02745 | -0.8824 | -0.125 | steps | schematic | `zqcal` |
| zqcal comparator input offset at its turning point, about half a zq step at tt | ≥ -2 and ≤ 2 | -0.6144 to 0.5867 |  |  | mV | schematic | `zqcal` |
| with test_lo the replica reads this far below the termination's code-63 value | ≥ 30 | 48.75 | 50.69 | 48.35 | % | schematic | `zqcal` |
| with test_hi the replica reads this far above the termination's code-0 value | ≥ 30 | 104.7 | 84.27 | 133.4 | % | schematic | `zqcal` |
| with test_lo the comparator reads 0 at every code | ≥ 1 | 1 | 1 | 1 |  | schematic | `zqcal` |
| with test_hi the comparator reads 1 at every code | ≥ 1 | 1 | 1 | 1 |  | schematic | `zqcal` |
| with the over leg the comparator turns exactly one code lower, so code 63 is read at 63.5 | ≥ 1 and ≤ 1 | 1 | 1 | 1 |  | schematic | `zqcal` |
| clock edge to out at half supply, slowest decision | ≤ 2 | 0.8901 | 1.144 | 0.5845 | ns | schematic | `zqcal` |
| zqcal supply current with en low, leakage only | ≤ 5 | 0.1684 | 1.485 | 0.1188 | uA | schematic | `zqcal` |
| the corner's column of ibis/nanpam4.ibs regenerated against the committed one: largest difference of any I-V or waveform table in % of its span, of C_comp, the ramps and the package in % of their value | ≤ 1 | 0 | 0 | 0 | % | schematic, drv extracted | `ibis` |
| pull-up or pull-down and clamp tables of the corner's column, read back from the file and summed, against the pad current measured from -vdd to 2 vdd at +3 and -3, largest gap in % of that current or of the fixture current at the level | ≤ 1 | 0.0001322 | 0.0001775 | 0.0003384 | % | schematic, drv extracted | `ibis` |
| level ratio 3 min(s)/sum(s) that the link model predicts at the codes the logic found on it | ≥ 0.95 | 0.9992 | 0.9992 | 0.9948 |  | model | `model` |
| largest distance of the IBIS buffer's replay of each [Rising Waveform] into its own fixture from the table, in percent of its swing, the corner's column of ibis/nanpam4.ibs | ≤ 1 | 0.319 | 0.176 | 0.374 | % | model | `lane` |
| largest distance of the IBIS buffer's replay of each [Falling Waveform] into its own fixture from the table, in percent of its swing, the corner's column of ibis/nanpam4.ibs | ≤ 1 | 0.203 | 0.21 | 0.192 | % | model | `lane` |
| sensor input-referred offset at code 256 over fixed-seed mismatch samples | ≥ -20 and ≤ 20 | -15.62 to 6.375 |  |  | mV | schematic | `sensor_unit` |
| average differential ladder step, 1.76 mV within 10% | ≥ 1.584 and ≤ 1.936 | 1.759 | 1.66 | 1.86 | mV | schematic | `sensor_unit` |
| largest deviation of one ladder step from the average over all 511 steps | ≤ 0.5 | 1.02e-06 | 0.0003545 | 8.31e-07 | step | schematic | `sensor_unit` |
| ladder DNL over fixed-seed mismatch samples | ≤ 0.5 | 0.1619 to 0.2857 |  |  | step | schematic | `sensor_unit` |
| top of the ladder against the +321 mV static outer level | ≥ 340 and ≤ 500 | 448.6 | 423.4 | 474.4 | mV | schematic | `sensor_unit` |
| bottom of the ladder against the -321 mV static outer level | ≥ -500 and ≤ -340 | -450.4 | -425.1 | -476.2 | mV | schematic | `sensor_unit` |
| refp - refn through both trees against the taps at codes setting every bit both ways | ≤ 0.5 | 0.0002681 | 0.003626 | 0.00019 | mV | schematic | `sensor_unit` |
| ladder error at the next edge after a 128-code change 0.3 ns after an edge | ≤ 1 | 0.08936 | 0.09543 | 0.08472 | step | schematic | `sensor_unit` |
| clock edge to out at 1 mV overdrive after a decision of the other sign | ≤ 2 | 0.7759 | 1.005 | 0.5994 | ns | schematic | `sensor_unit` |
| largest pad disturbance from the sensor's clock edges, pads from 50 ohm | ≤ 2 | 0.0264 | 0.0147 | 0.0589 | mV | schematic | `sensor_unit` |
| sensor load on one pad at 1 GHz, reset and decided | ≤ 20 | 14.09 | 14.78 | 13.14 | fF | schematic | `sensor_unit` |
| sensor supply current with en low, leakage only | ≤ 1000 | 2.704 | 68.89 | 0.9322 | nA | schematic | `sensor_unit` |
| sensor out with en low | ≤ 0.1 | 3.608e-07 | 1.077e-05 | 5.955e-08 | V | schematic | `sensor_unit` |

The model's timing margin assumes 1 mV rms of noise at the receiver, 1 ps rms of random jitter and
25 ps of deterministic jitter (the budget of each output UI), and the bench prints them with the
figure. The four planted faults were each caught in the same run: a degeneration resistor of the
CM detector drawn one digit short and a narrow LSB tail (both in the schematic and the layout), a
sign slip in the level trim, and the detector pairs' drains swapped in the layout alone, which
LVS of `signoff/drv.toml` catches.

The stack deck runs with the full path budget in series with the driver's ports: 3 mV at the k = 15
peak current on vdd, vss and each pad (0.291, 0.294 and 0.690 ohm at ss), and keeps 57.38 mV of
Vds margin at ss. In the `edges` burst the pad common mode, averaged over the burst, holds 0.894
to 0.900 V, while its instantaneous value at a few transitions reaches 0.832 V at ss and 0.970 V
at ff (printed, and listed for review).

The ZQ search decides at the midpoint between codes (see the datasheet's training section), and
the logic bench runs 31 cases at each of tt, ss and ff on links characterised from the lane's own
netlist with drv extracted, 16 of them with the replica's crossing at and around both end codes
(-3 to 66). All 93 passed. Where the level criterion at a trim end code lies within two ladder
steps of zero, trim_error is not judged, and the bench prints those cases (none in this run).

Still open, with figures and reasons in `signoff/pending`: the pad capacitance of the extracted
driver (1.806 to 1.865 pF against the 1.5 pF budget, which the schematic met at 1.40 to 1.47 pF;
the locked return loss row holds at 11.41 dB or more), the drops from the switch bank to the pad
ports (5.06 and 5.01 mV at ss, 3.38 and 3.37 mV at tt, against 3 mV, after three layout attempts),
the CPU of CI (below), two crossed corners at
ff, 125 °C and 1.71 V that were run on the schematic (pad capacitance 1.552 pF, zqcal disabled
current 77 µA), the instantaneous common mode of the burst, a planted CM-detector slip that cmdet
does not catch, a blind spot of the IBIS table sum kept as a listed miss, and the parts not built
yet: the logic's OpenROAD flow (the four `flow` rows) and the rest of the datasheet. The energy per bit at ff (10.29 pJ/bit) misses the
10 pJ stretch row, which gates nothing. Crossed corners (ss at -40 °C, ff at 125 °C and 1.71 V, tt
with passives high and low) were run once outside CI on the schematic and are in
`doc/corners.rst`.

![Eye at the receiver at ss, lane bench of the clean-clone run at 670dbfa (schematic cells, drv extracted)](doc/eye_ss.png)

![Channel loss of package and stripline, our channel model (channel bench)](doc/channel_loss.png)

![Training at tt on the link model, logic bench of the clean-clone run at 670dbfa (model)](doc/training_tt.png)

![Bathtub of the smallest sub-eye at tt, model bench of the clean-clone run at 670dbfa (model)](doc/bathtub_tt.png)

## CI time

Every bench prints the CPU seconds of its own ngspice runs and Python (`cpu_s`), and
`python -m model.cpu_table` sums them by bench and corner from a finished run, failing on a bench
that printed none. The tables below are its output for the clean-clone run named in Results.
No other job of this project ran on the machine during that run.

| Configuration | Bench | tt | ss | ff | Temperatures | Samples | Total |
|---|---|---|---|---|---|---|---|
| drv | drvcm |  |  |  | 50.8 |  | 50.8 |
| drv | paths | 147.3 | 140.2 | 150.1 |  |  | 437.6 |
| nanpam4 | lane | 981.0 | 851.0 | 1132.0 |  |  | 2964.0 |
| nanpam4 | model | 273.0 | 248.0 | 306.0 |  |  | 827.0 |
| nanpam4 | levels | 414.0 | 357.0 | 481.0 | 1725.0 | 1994.0 | 4971.0 |
| nanpam4 | logic | 762.0 |  |  |  |  | 762.0 |
| nanpam4 | ibis | 306.0 | 272.0 | 336.0 |  |  | 914.0 |
| nanpam4 | channel | 2.7 |  |  |  |  | 2.7 |
| nanpam4 | deemph | 137.8 | 123.4 | 298.8 |  |  | 560.0 |
| nanpam4 | stack | 81.8 | 62.0 | 93.1 |  |  | 236.9 |
| nanpam4 | edges | 478.9 | 466.1 | 484.8 |  |  | 1429.8 |
| nanpam4 | cmdet |  |  |  | 233.1 |  | 233.1 |
| nanpam4 | cmloop | 66.1 | 64.5 | 65.3 |  |  | 195.9 |
| nanpam4 | wake |  | 96.6 |  |  | 877.9 | 974.5 |
| nanpam4 | outer | 51.6 | 42.7 | 60.2 |  |  | 154.6 |
| nanpam4 | zqcal | 175.6 | 176.9 | 174.4 |  | 1319.1 | 1846.0 |
| nanpam4 | sensor_unit | 196.0 | 174.2 | 212.5 |  | 484.0 | 1066.8 |
| nanpam4 | bias_unit |  |  |  | 171.8 |  | 171.8 |

| Configuration | Check | Wall s | CPU s |
|---|---|---|---|
| drv | drc | 283.3 | |
| drv | lvs | 130.2 | |
| drv | pex | 101.1 | |
| drv | spec | 485.4 | 488.4 |
| drv | faults | 255.0 | 0.0 |
| nanpam4 | lock | 0.1 | |
| nanpam4 | spec | 2631.6 | 17310.3 |
| nanpam4 | faults | 546.1 | 1562.5 |
| all | spec | | 17798.7 |

| CI stage | Wall s |
|---|---|
| make venv | 75 |
| make all | 161 |
| make test | 37 |
| signoff run signoff/drv.toml | 742 |
| lane test | 1446 |
| signoff run signoff/nanpam4.toml | 3179 |

The spec stage took 17,310 CPU seconds against the 8000 that CI aims at, and the whole run 59.0
minutes against 30, so both stay open in `signoff/pending`. The run at 8e68ad7, with the same
benches, took 15,987 CPU seconds in the same stage: identical work varies by some 8% between runs
on this machine. The `ibis` bench adds about 300 CPU seconds a corner (training, the operating
point, the I-V sweeps, the two waveforms and C_comp), and the lane's IBIS-AMI comparison 2 to 3
seconds a corner. CPU seconds read while every core is busy run well above those of an idle
machine: `edges` at tt took 176 CPU seconds alone and 479 in this run. The link model's
characterisations in `levels` (17 runs), the lane (three corners and the test of `make venv lane`)
and the logic bench take most of it. Three changes have been made so far and are recorded in
`doc/failures.rst`: benches that only train characterise no receiver step responses, the settled
block runs and `edges` run under KLU where every figure stayed within 2% of the default solver's,
and drv's configuration simulates the folded extraction.

## Drawn driver

drv is drawn by one Magic script, `layout/drv.tcl`, with the kit's device generators and straight
metal and vias. Three regions stand side by side with their tops aligned, and the nets they share
run on metal 4 in a channel above them. Each pad's port sits on a metal-5 plate over its half of
the switch bank, where the switches' current leaves, and a 10 µm metal-5 band joins the plate to
the termination's legs. The detector's sense taps are 1 µm branches off the plates and carry no
current. The vdd and vss ports sit on metal-4 and metal-5 straps over the output stage's supply
buses, and every current path goes through cut arrays.

| Region | What it holds | Size |
|---|---|---|
| CM loop | pad and replica detectors, each a common-centroid quad (A1 A2 B2 B1 B1 B2 A2 A1) with its sinks and loads in the same order, integrator, ngate driver, pbias servo and reference | 306.8 × 143.9 µm |
| output stage | a column for each segment and leg with its P enable, P tail, N enable and N tail rows and dummies at the row ends, every switch in one bank under the pad plates and gate pins, the decode logic | 312.7 × 200.8 µm |
| termination | padp's resistor legs mirrored by padn's about the centre tap, the ZQ switches in one isolated p-well, and the 300 pF centre-tap capacitor as 20 units of four 99.9 µm fingers | 223.4 × 245.0 µm |

The figures below come from the `signoff run` of `signoff/drv.toml` in the clean-clone CI run named
in Results, on the extracted layout. The block measures 269,970 µm² (0.270 mm², `drv.area_um2`)
and its extraction carries 15.57 pF of wiring capacitance (`drv.wiring_fF`), 2.78 pF of it on the
centre tap. The run ended SIGNOFF OPEN: no DRC error in the kit's KLayout deck or in Magic's full
rules, an LVS match (370 devices, 33 ports), the planted layout slip caught by LVS, the common mode
of the driver alone (`drvcm`, rails and bias from the bias, prebias and pre-driver cells, 100 ohm
and 1 pF a side) at 0.8757 to 0.9107 V over the three corners and both temperature ends, and the
two pad path rows open. Like the slice's benches, drv's configuration simulates the folded
extraction (`extracted = "$drv_netlist"`), about 5 CPU seconds and 278 MB a `drvcm` run.

`paths` makes Magic's resistance extraction of vdd, vss, padp and padn (wiring, vias and contacts
down to the devices' local interconnect, with the tech file's resistance corner) and solves it
with the terminal currents of an op of the folded driver at k = 15 peak current, at both peak
symbols, each folded device's current split among its fingers by width.

| Path at k = 15 peak current | Limit | tt | ss | ff |
|---|---|---|---|---|
| vdd port to the P tail legs | ≤ 3 mV | 1.570 mV | 1.759 mV | 1.317 mV |
| N tail legs to the vss port | ≤ 3 mV | 1.645 mV | 2.157 mV | 1.307 mV |
| switch bank to the padp port | ≤ 3 mV | 3.384 mV (not met) | 5.060 mV (not met) | 2.214 mV |
| switch bank to the padn port | ≤ 3 mV | 3.372 mV (not met) | 5.011 mV (not met) | 2.188 mV |

The pad drops come from the N switches, whose current enters the bottom switch row 123 µm below the
port through one column of contacts and via1 a stripe. They stay open after three layout
attempts (`doc/failures.rst`). The stack deck carries the full 3 mV budget in series with each
port, so its margin covers any layout that meets these rows. In the folded extraction of the same
run each pad net carries 320 to 336 fF of wiring, the MSB P tail node 235 fF, each switch gate net
35 to 64 fF and ngate 497 fF. The schematic's estimates were 18, 30, 16 to 40 and 80 fF, so the
pad capacitance misses its 1.5 pF budget on the extracted driver (the return loss row still holds),
and the replica node's capacitor and the pre-drivers were grown for the ngate and gate wiring.

![drv layout, built from layout/drv.tcl (KLayout render of build/gds/drv.gds)](doc/layout_drv.png)

## Board-team model (IBIS-AMI)

Board and package teams receive the slice as an IBIS-AMI model held against its transistors.

| File | What it holds |
|---|---|
| `ibis/nanpam4.ibs` | [Component] nanpam4 with padp and padn as one [Diff Pin] pair, [Model] nanpam4_tx (Output) with typ, min and max from the tt, ss and ff runs (1.8, 1.71 and 1.89 V; 25, 125 and -40 °C), pull-up, pull-down and clamp tables, C_comp, [Ramp], rising and falling waveforms into 50 ohm to 0.9 V, and the [Algorithmic Model]. Generated by `make ibis` (`model/ibis_tables.py`); never edited by hand |
| `ibis/nanpam4.ami` | Init_Returns_Impulse True, GetWave_Exists False, Modulation PAM4, and `post_code` (Integer, In, 0 to 15) |
| `ami/nanpam4_ami.cpp` | AMI_Init and AMI_Close with C linkage. AMI_Init applies h(t) - (k/32) h(t - UI) to the impulse at the sample interval and bit time it is given, and refuses a garbled parameter string, a post code out of range or a bit time that is not a whole number of samples. `make ami` builds `build/ami/nanpam4_ami.so` with g++ |

The analog tables describe the driver with the post-cursor segments off (k = 0), and the
algorithmic model adds the tap once. The I-V tables were swept with the centre tap and the N-tail
gate held at their operating values, because the common-mode loop does not act within a symbol,
and the termination sits in the clamps, so the pull tables carry only what the switches add. Set
`post_code` to the DEEMPH code of the link (9 at every corner in the run named in Results, the
code that gives the link model its largest smallest sub-eye). The [Package] entry is a lumped stand-in (1 ohm, 6.6 nH, 2.66 pF) for the
BGA package of our channel model, which is a distributed 120 ps line; the lane comparison takes the
package from the channel model and applies it once.

In the clean-clone run named in Results (e521aa7) the lane bench read the IBIS-AMI eye 6.18, 7.99
and 8.35% from the transistor lane's smallest sub-eye at tt, ss and ff (103.45 against 97.43 mV at
tt, row `ibis_agreement`, 20%), with each waveform replayed into its own fixture within 0.38%, and
the `ibis` bench rebuilt each corner's column equal to the committed one, its summed tables within
0.0004% of the measured currents (model and schematic, drv extracted). The IBIS-AMI eye reads
higher than the lane's in every corner. The superposition of one pulse response assumes a linear,
time-invariant driver with evenly spaced levels, which the transistor lane is not; how much of the
difference each departure makes has not been separated.

pyibis-ami (10.1.0) parses both files and loads the library. `python -m model.ami` checks the
committed files that way, and the AMI tests run it in `make test`. In a channel simulator, load
`ibis/nanpam4.ibs`, select [Model] nanpam4_tx with its [Algorithmic Model], and put
`nanpam4_ami.so` and `nanpam4.ami` beside the .ibs (the Executable line names Linux_gcc_64).

## Getting started

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with its built-in
slang front end, GNU make, Python 3.11 with venv, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that
judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.
The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb, pyibis-ami) are
installed into `.venv` from `requirements.txt`, and g++ builds the AMI library (`make ami`, part of
`make all`).

Run the lane at the typical corner (it prints the codes, the bits compared, the bit errors and the
eye, writes the eye plot to `build/lane/eye_tt.png`, and then lists the lane's rows as met, open or
failed; it exits non-zero only when a row that is built fails, and a row listed in
`signoff/pending` as not built yet is open):

    make venv lane

Regenerate the board team's IBIS file `ibis/nanpam4.ibs` (tt, ss and ff as its typ, min and max
columns, each corner characterised, trained and run through the table decks in a process of its
own; `IBIS_JOBS=1` runs them one after another):

    make venv ibis

Run the tests:

    make venv test

`make test` leaves out the one test that runs `make venv lane` as given above (a whole lane at tt,
some 10 minutes); CI starts it beside the signoff runs (`pytest -m lane tests`).

Run one bench at one corner while designing:

    signoff sim signoff/nanpam4.toml levels --corner ss

Build the drv layout (`build/gds/drv.gds`) and its folded extraction (`build/pex/drv.spice`), and
check the layout and its common mode:

    make gds pex
    signoff run signoff/drv.toml

The design decks of the leaf cells carry no row and stay out of CI. They run by hand from their
own configuration, for example `signoff sim benches/cells/cells.toml retime4_unit --corner ss`.

CI (`.ci/run`) installs the Python packages into `.venv`, builds the netlists, the channel, the
Yosys check of the logic and the drv layout with its extraction, runs `make test`, then
`signoff run` on every configuration in `signoff/` (`nanpam4.toml` for the lane and the blocks,
`drv.toml` for the drawn driver) beside the test of `make venv lane`, and prints
`signoff/pending`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the slice (`tx`) and the lane bench above the cells |
| `layout/` | the drv layout script, and the KLayout render of its plot |
| `rtl/` | the logic: pattern and 2:1, sequencer, ZQ search, level trim, registers |
| `ibis/` | the board team's IBIS file (generated) and its .ami |
| `ami/` | the AMI library's C++ source |
| `model/` | channel model, block runs, link model, the lane, levels, model and logic benches, the IBIS tables and reader, the AMI wrapper, the extraction fold, and the README's results and CPU tables from a finished run |
| `benches/` | review decks, and the design decks of the cells in `benches/cells/` |
| `signoff/` | sign-off configurations (the slice, and the drawn drv), the locked rows and the open items |
| `doc/` | datasheet (its training section so far), design review, failures met, crossed corners, plots |
| `tests/` | pytest tests, the logic's cocotb bench and reset test in `tests/logic/`, planted faults in `tests/faults/` |
