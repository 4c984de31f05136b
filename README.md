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

All figures come from transistor-level schematics of the cells (no layout is drawn yet), from the
link model built on them, or from our channel model, as the Source column says. They were printed
by one run of `.ci/run` on a clean clone of this repository (the `signoff run` of
`signoff/nanpam4.toml`, bench named in the last column), except where a note says otherwise.
ngspice devices are noiseless in transient, so a lane run shows no error rate below one in its 262
bits; it proves only that those bits arrive. The slow corner is 1.71 V and 125 °C with high
resistors and capacitors, the fast one 1.89 V and -40 °C with low ones.

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| trained zq / trim / post code | | 33 / 32 / 9 | 59 / 32 / 9 | 15 / 33 / 9 | model and logic | `lane`, `levels` |
| calibration, word clocks from reset release | 2048 at most | 1512 | 1512 | 1512 | model and logic | `lane`, `model` |
| bit errors, 131 symbols (262 bits) of Gray-coded PRBS7 | 0 | (0) | 0 | not read | schematic | `lane` |
| smallest sub-eye height at the receiver | 40 mV at ss | (95.4 mV) | 89.97 mV | not read | schematic | `lane` |
| smallest sub-eye width at the receiver | 0.35 UI at ss | (0.517 UI) | 0.486 UI | not read | schematic | `lane` |
| model's smallest sub-eye against the lane's | 20% at most | (11.6%) | 13.2% | not read | model and schematic | `lane` |
| energy per bit (slice supply over the compared bits) | 10 pJ (stretch) | (9.03 pJ) | 8.40 pJ | not read | schematic | `lane` |
| level-separation ratio at the pads after trim | 0.95 at least | 0.9988 | 0.9977 | 0.9955 | schematic | `levels` |
| the same before trim (mid-scale code) | printed | 0.9988 | 0.9977 | 0.9992 | schematic | `levels` |
| level ratio after trim, 8 mismatch samples at tt | 0.95 at least | 0.9963 to 0.9994 | | | schematic | `levels` |
| pad common mode, all four levels, -40 and 125 °C | 0.84 to 0.96 V | 0.8898 to 0.9095 V | 0.9045 to 0.9196 V | 0.8723 to 0.8938 V | schematic | `levels` |
| pad common mode, 8 mismatch samples at tt | 0.84 to 0.96 V | 0.843 to 0.966 V (not met) | | | schematic | `levels` |
| differential return loss up to 1 GHz, with pads, over temperature | 10 dB at least | 14.03 dB | 11.92 dB | 12.81 dB | schematic | `levels` |
| de-emphasis at post code 0 / 15 | ±0.1 / 6 dB | 0.00 / 8.77 dB | 0.00 / 8.76 dB | 0.00 / 8.76 dB | schematic | `deemph` |
| largest de-emphasis step | 1 dB at most | 0.64 dB | 0.64 dB | 0.65 dB | schematic | `deemph` |
| common mode settled within 20 mV after idle release | 150 ns at ss | | 21.8 ns | | schematic | `wake` |
| outer level within 5% after idle release | 150 ns at ss | | 6.4 ns | | schematic | `wake` |
| common-mode settling, 8 mismatch samples at tt | 150 ns at most | 16.9 to 110.2 ns | | | schematic | `wake` |
| channel loss at 1 GHz (package and 42.5 in of stripline) | 7.9 to 8.1 dB | 8.006 dB | | | model in ngspice | `channel` |
| channel pulse error against its S21 | 5% at most | 0.15% | | | model in ngspice | `channel` |

The `logic` bench and the `model` bench's timing margin are in the table below it.

The lane at tt and ff was not read in that run, because the slice then still carried the level
sensor and both runs passed the bench's 60-minute limit. The tt figures in brackets come from an
earlier lane run.

Since that run the driver, bias, sensor and zqcal were changed, and the lane, levels, model and
logic benches were made faster. The figures below come from single-bench `signoff sim` runs of the
schematic, not from a whole CI run, and each names its bench.

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| bit errors / smallest sub-eye / width / model error / energy | 0 / 40 mV / 0.35 UI / 20% / 10 pJ (stretch) | 0 / 97.25 mV / 0.513 UI / 8.5% / 9.23 pJ | 0 / 91.18 mV / 0.520 UI / 12.3% / 8.48 pJ | 0 / 100.68 mV / 0.507 UI / 8.2% / 10.13 pJ | schematic and model | `lane` |
| pad common mode, 8 mismatch samples at tt | 0.84 to 0.96 V | 0.8863 to 0.9183 V | | | schematic | `levels` |
| level ratio after trim, 8 mismatch samples at tt | 0.95 at least | 0.9963 to 0.9994 | | | schematic | `levels` |
| capacitance of one pad at 1 GHz | 1.5 pF | 1.425 pF | 1.472 pF | 1.444 pF | schematic | `stack` |
| Vds - Vdsat of the output stack, least | 50 mV | 120.0 mV | 54.8 mV | 180.8 mV | schematic | `stack` |
| CM loop phase / gain margin, active | 60° / 10 dB | 70.3° / 16.4 dB | 70.7° / 19.7 dB | 70.0° / 13.4 dB | schematic | `cmloop` |
| static outer level, post code 0 | 271.8 to 332.1 mV | 304.7 mV | 297.5 mV | 312.1 mV | schematic | `outer` |
| sensor offset, 8 mismatch samples | ±20 mV | -15.6 to +6.1 mV | | | schematic | `sensor_unit` |
| zqcal calibration error without mismatch / 8 samples at tt | ±1 step | +0.17 / -0.15 to +1.01 (not met) | -0.70 | +0.07 | schematic | `zqcal` |

The lane figures in that table come from the lane bench of a whole `.ci/run` on a clean clone of
this commit that was stopped before its verdict. The lane deck runs KLU from a nodeset of the
default solver's operating point, within 0.25% of the default solver at every corner
(`doc/failures.rst`).

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| logic bench on the model at tt, ss and ff: cases run, failed; unknown outputs after reset | 6 at least, 0; 0 | 51, 0; 0 | | | logic on the model | `logic` |
| level ratio that the model predicts at the trained codes | 0.95 at least | 0.9990 | 0.9990 | 0.9952 | model | `model` |
| model's smallest sub-eye at the best post code (9) | | 106.4 mV | 101.9 mV | | model | `model` |
| timing margin at 1e-12, least of the three sub-eyes | 0.2 UI (stretch) | 0.390 UI | 0.392 UI | 0.383 UI | model | `model` |
| Vds - Vdsat of the output stack at post code 15, least | 50 mV | 112.6 mV | 54.2 mV | 170.5 mV | schematic | `stack` |
| off switches below threshold, least | 300 mV | 579 mV | 455 mV | 616 mV | schematic | `stack` |
| capacitance of one pad at 1 GHz | 1.5 pF (not met) | 1.574 pF | 1.589 pF | 1.699 pF | schematic | `stack` |
| CM loop phase / gain margin, active | 60° / 10 dB | 61.5° / 13.7 dB | 62.2° / 17.8 dB | 61.0° / 10.0 dB | schematic | `cmloop` |
| CM loop phase / gain margin, idle | 60° / 10 dB | 62.7° / 19.5 dB | 63.5° / 19.6 dB | 61.8° / 19.0 dB | schematic | `cmloop` |
| static outer level, post code 0, into 100 ohm | 271.8 to 332.1 mV | 301.9 mV | 291.9 mV | 312.1 mV | schematic | `outer` |
| vcmref at -40 and 125 °C | 0.88 to 0.92 V | 0.8988 to 0.9017 V | 0.8988 to 0.9013 V | 0.8987 to 0.9012 V | schematic | `bias_unit` |

The model's timing margin assumes 1 mV rms of noise at the receiver, 1 ps rms of random jitter and
25 ps of deterministic jitter (the budget of each output UI), and the bench prints them with the
figure. The planted faults had not run in the clean-clone run when these notes were written. The
same run gave vcmref 0.8987 to 0.9017 V at -40 and 125 °C at every corner, zqcal tracking within
0.8% at tt, ss and ff with a calibration error of up to 1.90 zq steps over 8 mismatch samples, and
a sensor ladder step of 1.674 to 1.849 mV with offsets of -20.1 to +9.6 mV over 8 samples.
Crossed corners (ss at -40 °C, ff at 125 °C and 1.71 V, tt with passives high and low) were run
once outside CI and are in `doc/corners.rst`.

The open rows, with their figures and reasons, are in `signoff/pending`: zqcal's calibration error
over mismatch (one sample of eight at 1.01 steps), besides the parts not built yet (IBIS-AMI
model, drv layout, the logic's OpenROAD flow).

![Eye at the receiver at ss, clean-clone run of the lane](doc/eye_ss.png)

![Channel loss](doc/channel_loss.png)

![Training at tt on the link model, clean-clone run of the logic bench](doc/training_tt.png)

![Bathtub of the smallest sub-eye at tt, link model, clean-clone run of the model bench](doc/bathtub_tt.png)

## Getting started

The project needs ngspice, xschem, Icarus Verilog, Yosys with its built-in slang front end, GNU make,
Python 3.11 with venv, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that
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

The design decks of the leaf cells carry no row and stay out of CI. They run by hand from their
own configuration, for example `signoff sim benches/cells/cells.toml retime4_unit --corner ss`.

CI (`.ci/run`) installs the Python packages into `.venv`, builds the netlists, the channel and the
Yosys check of the logic, runs `make test`, then `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the slice (`tx`) and the lane bench above the cells |
| `rtl/` | the logic: pattern and 2:1, sequencer, ZQ search, level trim, registers |
| `model/` | channel model, block runs, link model, and the lane, levels, model and logic benches |
| `benches/` | review decks, and the design decks of the cells in `benches/cells/` |
| `signoff/` | sign-off configuration, the locked rows and the open items |
| `doc/` | design review, failures met, crossed corners, plots |
| `tests/` | pytest tests, the logic's cocotb bench and reset test in `tests/logic/`, planted faults in `tests/faults/` |
