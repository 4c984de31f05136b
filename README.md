# nanpam4

nanpam4 is a PAM4 transmitter slice for 2 GBd (4 Gb/s) in SKY130 at 1.8 V, for -40 to 125 °C. It is
the host-link port of an accelerator and drives a board trace to the processor. The output stage is
an LVDS-style current-mode H-bridge whose common mode is held by two NMOS pairs against a reference
instead of a resistor pair, fed by low-swing inverter pre-drivers whose rails come from replicas of
the output switches. PAM4 is made of an MSB and an LSB current segment weighted 2:1, with a
post-cursor segment that has MSB and LSB parts in the same ratio.

```
 ser2 x8 (2:1 on CK250)  ->  retime4 x2 (P2, then P(k-1))  ->  mux4 x2 main, x2 post (4:1, P0..P3)
        ->  predrv x5 (VGL..VGH rails from prebias)  ->  drv (MSB, LSB, post MSB, post LSB,
            NMOS-pair CM detector and integrating amplifier, 2 x 50 ohm with ZQ legs)
        ->  pad x2  ->  BGA package + FR-4 stripline (8.0 dB at 1 GHz)  ->  100 ohm, 1 pF per side
 clkbuf x5 buffers CK250 and P0..P3 from the bench; bias gives the reference currents and vcmref
```

Every data-path block is a transistor-level xschem schematic in `cells/`, edited directly as the
source, with the reason for each size written beside its device. The slice and the lane bench above them are hand-written SPICE (`spice/tx.spice`,
`spice/lane.spice`). The channel is our own model (`model/channel.py`), and the lane bench
(`model/run.py`) simulates the whole lane in ngspice and compares the bits it receives with the bits
sent.

## Results

All figures below come from transistor-level schematics of the cells (no layout is drawn yet) or
from our channel model, as each row says, and were printed by the runs of `signoff run
signoff/nanpam4.toml` named in the last column. ngspice devices are noiseless in transient, so a
lane run shows no error rate below one in its 262 bits; it proves only that those bits arrive.

| Figure | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| bit errors, 131 symbols (262 bits) of Gray-coded PRBS7 | 0 | 0 | 0 | schematic | `lane` |
| smallest sub-eye height at the receiver | 96.4 mV | 106.0 mV | 95.3 mV | schematic | `lane` |
| smallest sub-eye width at the receiver | 0.509 UI | 0.508 UI | 0.522 UI | schematic | `lane` |
| energy per bit (slice supply over the compared bits) | 8.46 pJ | 8.00 pJ | 9.30 pJ | schematic | `lane` |
| common mode at the receiver | 0.899 V | 0.858 V | 0.938 V | schematic | `lane` |
| channel loss at 1 GHz (package and 42.5 in of stripline) | 8.006 dB | | | model in ngspice | `channel` |
| channel pulse error against its S21 | 0.15% | | | model in ngspice | `channel` |
| de-emphasis at post code 0 / 15 | 0.00 / 8.77 dB | 0.00 / 8.76 dB | 0.00 / 8.76 dB | schematic | `deemph` |
| largest de-emphasis step | 0.64 dB | 0.63 dB | 0.65 dB | schematic | `deemph` |
| smallest Vds - Vdsat in the output stack, post code 15 | 100 mV | -5.8 mV | 172 mV | schematic | `stack` |
| off-switch margin below threshold | 660 mV | 541 mV | 698 mV | schematic | `stack` |
| slowest switch-gate edge (10-90%) | 55 ps | 84 ps | | schematic | `edges` |
| CM detector error, 0 to 250 mV differential, -40 and 125 °C | 0.21 mV | 0.27 mV | 0.25 mV | schematic | `cmdet` |
| CM loop unity gain / phase margin / gain margin | 7.1 MHz / 63.8° / 13.5 dB | 5.7 MHz / 66.4° / 16.3 dB | 8.5 MHz / 62.2° / 10.4 dB | schematic | `cmloop` |

The slow corner is 1.71 V and 125 °C with high resistors and capacitors, the fast one 1.89 V and
-40 °C with low ones. The common mode follows vdd/2 for now, because vcmref comes from a resistor
divider until the bandgap is designed. The stack margin at ss is the one review row not met: with
zq held at mid-scale the termination is 21% high there, which lifts the outer level and leaves the
PMOS switch short of headroom. The rows still open, and why, are listed in `signoff/pending`.

One lane run (86.5 ns of the whole transistor lane, package, stripline and receiver) took
777 CPU seconds at tt, 636 at ss and 875 at ff on one thread of this machine, about 2.2 CPU
seconds a simulated bit at tt.

![Eye at the receiver at tt](doc/eye_tt.png)

![Channel loss](doc/channel_loss.png)

## Getting started

The project needs ngspice, xschem, GNU make, Python 3.11 with venv, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

Run the lane at the typical corner (it prints the bits compared, the bit errors and the eye, and
writes the eye plot to `build/lane/eye_tt.png`):

    make venv lane

Run the tests:

    make venv test

CI (`.ci/run`) installs the Python packages into `.venv`, builds the netlists and the channel,
runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the slice (`tx`) and the lane bench above the cells |
| `model/` | channel model, lane bench and its measurement code |
| `benches/` | review decks, and the design decks of the cells in `benches/cells/` |
| `signoff/` | sign-off configuration, the locked rows and the open items |
| `doc/` | design review, failures met, plots |
| `tests/` | pytest tests of the model and the measurement code |
