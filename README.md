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
| `lane` | trains on the model, then the whole transistor lane carries 131 symbols of Gray-coded PRBS7 through pads, package and stripline into the bench receiver and compares the bits |
| `levels` | trains on the model, then reads the four static levels at the pads (trained trim and mid-scale), their common mode, and the return loss looking into the pads |
| `model` | the model's figures: calibration time, eye, level ratio and the timing margin at 1e-12 |
| `logic` | Icarus reset test, and the self-checking cocotb bench on the model at tt, ss and ff |
| `wake` | trained and active, IDLE entered in transient and held 2 µs, release on the outer level |
| review decks | `stack`, `edges`, `deemph`, `cmdet`, `cmloop`, `outer`, and the cell decks of `bias`, `zqcal` and `sensor` |

## Results

Every figure below was printed by one run of `.ci/run` on a clean clone of this repository at
commit 3949899, on 8 cores: the `signoff run` of `signoff/nanpam4.toml`, bench named in the last
column. That run took 31.8 minutes and ended SIGNOFF OPEN, with every failing item on
`signoff/pending`. The cells are transistor-level schematics (no layout is drawn yet), the model is
the link model built on them at the same corner, and the channel is our own model. The slow corner
is 1.71 V and 125 °C with high resistors and capacitors, the fast one 1.89 V and -40 °C with low
ones. A range is the spread over the row's runs at that corner (-40 and 125 °C, or 8 mismatch
samples at tt). The eye rows hold at ss; figures in brackets were printed at the other corners and
judge nothing. ngspice devices are noiseless in transient, so a lane run shows no error rate below
one in its 262 bits, only that those bits arrive.

| Figure | Limit | tt | ss | ff | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| codes the logic found on the model: zq / trim / post | | 28 / 32 / 10 | 49 / 32 / 10 | 12 / 33 / 10 | | logic on the model | `lane` |
| bit errors, 127-symbol Gray-coded PAM4 PRBS7 at 2 GBd through package and stripline | ≤ 0 | 0 |  |  |  | schematic | `lane` |
| bit errors, 127-symbol Gray-coded PAM4 PRBS7 at 2 GBd, every corner | ≤ 0 | 0 | 0 | 0 |  | schematic | `lane` |
| symbols compared with those sent in the lane run | ≥ 127 | 131 | 131 | 131 |  | schematic | `lane` |
| smallest sub-eye height at the receiver termination | ≥ 40 | (97.25) | 91.18 | (100.7) | mV | schematic | `lane` |
| smallest sub-eye width at the receiver termination | ≥ 0.35 | (0.513) | 0.52 | (0.507) | UI | schematic | `lane` |
| link model against the transistor lane, smallest sub-eye height | ≤ 20 | 8.510 | 12.34 | 8.230 | % | model and schematic | `lane` |
| lane supply energy per bit during PRBS | ≤ 10 (stretch) | 9.228 | 8.480 | 10.13 | pJ/bit | schematic | `lane` |
| level-separation ratio at the driver pads on static patterns, after trim | ≥ 0.95 | 0.999 | 0.9984 | 0.9953 |  | schematic | `levels` |
| level-separation ratio after trim over fixed-seed mismatch samples | ≥ 0.95 | 0.996 to 0.9993 |  |  |  | schematic | `levels` |
| level-separation ratio before trim, printed | printed (stretch) | 0.999 | 0.9984 | 0.9993 |  | schematic | `levels` |
| lowest output common mode over the static levels | ≥ 0.84 | 0.8889 to 0.9017 | 0.9057 to 0.9139 | 0.8695 to 0.8853 | V | schematic | `levels` |
| highest output common mode over the static levels | ≤ 0.96 | 0.889 to 0.9017 | 0.9057 to 0.9141 | 0.8698 to 0.8855 | V | schematic | `levels` |
| lowest output common mode over mismatch samples | ≥ 0.84 | 0.8841 to 0.9153 |  |  | V | schematic | `levels` |
| highest output common mode over mismatch samples | ≤ 0.96 | 0.8845 to 0.9161 |  |  | V | schematic | `levels` |
| smallest differential return loss up to 1 GHz with pad and ESD, after calibration | ≥ 10 | 13.92 | 13.95 | 13.86 | dB | schematic | `levels` |
| de-emphasis at the lowest post-cursor code | ≥ -0.1 and ≤ 0.1 | 5.64e-06 | 0.0007047 | 0 | dB | schematic | `deemph` |
| de-emphasis at the highest post-cursor code | ≥ 6 | 8.772 | 8.766 | 8.765 | dB | schematic | `deemph` |
| largest de-emphasis step between adjacent codes | ≤ 1 | 0.6433 | 0.6382 | 0.6458 | dB | schematic | `deemph` |
| from idle release until the common mode stays within 20 mV of final | ≤ 150 |  | 26.23 |  | ns | schematic | `wake` |
| from idle release until the outer level stays within 5% of final | ≤ 150 |  | 7.590 |  | ns | schematic | `wake` |
| idle release common-mode settling over fixed-seed mismatch samples, where the CM amplifier's offset acts | ≤ 150 | 22.92 to 105.5 |  |  | ns | schematic | `wake` |
| word clocks from reset release to calibration done | ≤ 2048 | 1512 | 1512 | 1512 |  | logic on the model | `model` |
| timing margin of the smallest sub-eye at 1e-12, an estimate with the noise and jitter that the model states | ≥ 0.2 (stretch) | 0.4202 | 0.4258 | 0.4138 | UI | model | `model` |
| differential insertion loss of package and stripline at 1 GHz | ≥ 7.9 and ≤ 8.1 | 8.006 |  |  | dB | channel model in ngspice | `channel` |
| ngspice pulse response against an FFT of the channel's S21, largest error as a share of the peak | ≤ 5 | 0.15 |  |  | % | channel model in ngspice | `channel` |
| failed checks of the self-checking logic bench on the link model | ≤ 0 | 0 |  |  |  | logic on the model | `logic` |
| tests run by the logic bench, the calibration-failure case among them | ≥ 6 | 51 |  |  |  | logic on the model | `logic` |
| outputs unknown after reset in the Icarus reset test | ≤ 0 | 0 |  |  |  | logic on the model | `logic` |
| smallest Vds - Vdsat of the four stack devices of each segment at k = 15 peak current | ≥ 50 | 120.0 | 54.77 | 180.8 | mV | schematic | `stack` |
| smallest Vt - Vgs of the off switches at k = 15 peak current | ≥ 300 | 577.2 | 447.5 | 614.3 | mV | schematic | `stack` |
| slowest 10-90% edge of the switch gate nodes with PRBS data | ≤ 100 | 54.48 | 93.89 |  | ps | schematic | `edges` |
| CM detector reading against the pad average for 0 to 250 mV differential, largest error | ≤ 2 | 0.02965 to 0.1184 | 0.1039 to 0.1183 | 0.02741 to 0.1238 | mV | schematic | `cmdet` |
| CM loop phase margin with the channel attached | ≥ 60 | 70.32 | 70.70 | 69.98 | deg | schematic | `cmloop` |
| CM loop gain margin with the channel attached, at the line's half-wave peak | ≥ 10 | 16.40 | 19.66 | 13.37 | dB | schematic | `cmloop` |
| CM loop phase margin in idle, closed through the tail replica, with the channel attached | ≥ 60 | 63.15 | 64.15 | 62.36 | deg | schematic | `cmloop` |
| CM loop gain margin in idle, closed through the tail replica, with the channel attached | ≥ 10 | 19.75 | 19.85 | 19.66 | dB | schematic | `cmloop` |
| capacitance looking into one pad with the pad block at 1 GHz, trimmed code, k = 15 | ≤ 1.5 | 1.425 | 1.472 | 1.444 | pF | schematic | `stack` |
| static outer level (+3, post code 0) at the pads into 100 ohm differential and 1 pF a side, with the ZQ code found for 50 ohm and trim at mid-scale, within 10% of the 301.9 mV read at tt | ≥ 271.8 and ≤ 332.1 | 304.7 | 297.5 | 312.1 | mV | schematic | `outer` |
| common-mode reference from the bandgap, every corner and both temperature ends | ≥ 0.88 and ≤ 0.92 | 0.8949 to 0.8996 | 0.892 to 0.9 | 0.8946 to 0.8994 | V | schematic | `bias_unit` |
| replica against a copy of the termination half (centre tap 0.9 V) at the code where the comparator turns with the 200 ohm bench resistor | ≥ -2 and ≤ 2 | 0.2663 | -0.325 | 0.1725 | % | schematic | `zqcal` |
| bench resistance where the comparator turns against four times the termination half, in zq steps, with comparator, replica and termination mismatch | ≥ -1 and ≤ 1 | -0.1528 to 1.010 (not met) |  |  | steps | schematic | `zqcal` |
| bench resistance where the comparator turns against four times the termination half, in zq steps, at each corner without mismatch | ≥ -1 and ≤ 1 | 0.172 | -0.7001 | 0.07405 | steps | schematic | `zqcal` |
| zqcal comparator input offset at its turning point, about half a zq step at tt | ≥ -2 and ≤ 2 | -0.6058 to 0.5905 |  |  | mV | schematic | `zqcal` |
| with test_lo the replica reads this far below the termination's code-63 value | ≥ 30 | 48.80 | 50.74 | 48.41 | % | schematic | `zqcal` |
| with test_hi the replica reads this far above the termination's code-0 value | ≥ 30 | 103.9 | 83.51 | 132.4 | % | schematic | `zqcal` |
| with test_lo the comparator reads 0 at every code | ≥ 1 | 1 | 1 | 1 |  | schematic | `zqcal` |
| with test_hi the comparator reads 1 at every code | ≥ 1 | 1 | 1 | 1 |  | schematic | `zqcal` |
| clock edge to out at half supply, slowest decision | ≤ 2 | 0.8397 | 1.112 | 0.5628 | ns | schematic | `zqcal` |
| zqcal supply current with en low, leakage only | ≤ 5 | 0.1684 | 1.485 | 0.1188 | uA | schematic | `zqcal` |
| level ratio 3 min(s)/sum(s) that the link model predicts at the codes the logic found on it | ≥ 0.95 | 0.999 | 0.999 | 0.9953 |  | model | `model` |
| sensor input-referred offset at code 256 over fixed-seed mismatch samples | ≥ -20 and ≤ 20 | -15.62 to 6.375 |  |  | mV | schematic | `sensor_unit` |
| average differential ladder step, 1.76 mV within 10% | ≥ 1.584 and ≤ 1.936 | 1.759 | 1.660 | 1.860 | mV | schematic | `sensor_unit` |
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
figure. The three planted faults (a degeneration resistor of the CM detector, a narrow LSB tail
and a sign slip in the level trim) were each caught in the same run.

Still open, with figures and reasons in `signoff/pending`: zqcal's calibration error over mismatch
(one sample of eight at 1.01 steps), two crossed corners at ff, 125 °C and 1.71 V (pad capacitance
1.552 pF, zqcal disabled current 77 µA), the sensor ladder centred on half the supply instead of
vcmref, a planted CM-detector slip that cmdet does not catch, and the parts not built yet: the
IBIS-AMI model, the drv layout and the logic's OpenROAD flow. The energy per bit at ff
(10.13 pJ/bit) misses the 10 pJ stretch row, which gates nothing. Crossed corners (ss at -40 °C,
ff at 125 °C and 1.71 V, tt with passives high and low) were run once outside CI and are in
`doc/corners.rst`.

![Eye at the receiver at ss, lane bench of the clean-clone run above (schematic)](doc/eye_ss.png)

![Channel loss of package and stripline, our channel model (channel bench)](doc/channel_loss.png)

![Training at tt on the link model, logic bench of the clean-clone run above](doc/training_tt.png)

![Bathtub of the smallest sub-eye at tt, model bench of the clean-clone run above](doc/bathtub_tt.png)

## Getting started

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with its built-in
slang front end, GNU make, Python 3.11 with venv, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that
judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.
The Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) are installed into
`.venv` from `requirements.txt`. pyibis-ami is not used yet, because the IBIS-AMI model is not
written.

Run the lane at the typical corner (it prints the codes, the bits compared, the bit errors and the
eye, and writes the eye plot to `build/lane/eye_tt.png`):

    make venv lane

Run the tests:

    make venv test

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
`drv.toml` for the drawn driver), and prints `signoff/pending`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the slice (`tx`) and the lane bench above the cells |
| `layout/` | the drv layout script, and the KLayout render of its plot |
| `rtl/` | the logic: pattern and 2:1, sequencer, ZQ search, level trim, registers |
| `model/` | channel model, block runs, link model, the lane, levels, model and logic benches, and the extraction fold |
| `benches/` | review decks, and the design decks of the cells in `benches/cells/` |
| `signoff/` | sign-off configurations (the slice, and the drawn drv), the locked rows and the open items |
| `doc/` | design review, failures met, crossed corners, plots |
| `tests/` | pytest tests, the logic's cocotb bench and reset test in `tests/logic/`, planted faults in `tests/faults/` |
