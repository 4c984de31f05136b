Design failures
===============

Each failure met while building the lane, with its cause and the fix taken. Runs are at tt on the
schematic unless a corner is named.

Lane and simulation
-------------------

CI out of memory with the drawn driver's benches
   The first clean-clone CI run with ``paths`` and the new ``drvcm`` stopped drv's configuration
   with an error: the kernel killed the ``drvcm`` run at ff and -40 C for memory, and ``paths`` at
   tt ran past its 10 minutes. Each drv deck simulates Magic's finger-level netlist at about
   2.6 GB, and six ``drvcm`` runs, three ``paths`` runs, four lanes at 1.3 GB and the slice's other
   decks ran at once on 24 GB. CI then gave drv's configuration three cores (``-j 3``), and
   ``drvcm`` and ``paths`` got 30 minutes each. Since drv's configuration simulates the folded
   extraction (below), a ``drvcm`` run peaks at 278 MB, and the three-core limit was dropped.

Lane transient stalled
   The first lane run at tt had not finished after 40 minutes, and a drv deck with pads stopped
   with "timestep too small" on a pad diode. The kit's plain diode models (``diode_pd2nw_05v5``,
   ``diode_pw2nd_05v5``) put a series resistance of about a picoohm inside the junction, which
   forces 8 to 20 Newton iterations per time step at every edge. The pad now uses the kit's ESD
   models (``diode_*_05v5_esd``), which keep their 1.1 ohm outside the junction, and the lane deck
   uses KLU with a 20 ps ceiling on the step (the serialiser and mux part alone ran 2.7 times
   faster).

Lane slower than planned, and KLU's operating point
   With KLU the lane took 7.4 CPU minutes at tt, but at ff its operating point put the pads near
   ground and the NMOS tail nodes 56 mV below it, so the ff eye shrank to 44 mV while the loop
   recovered, and one ff run stopped on a tiny time step. The
   default solver finds the right point at every corner. The lane then ran without KLU, at about
   2.2 CPU seconds a simulated bit (777 s at tt) against the plan's 1, and prints the common mode
   at the receiver so that a wrong operating point shows (see the nodeset below).

Lane run time with the calibration cells
   With the bandgap and zqcal in the slice the lane's transient took 1334, 692 and 994 CPU seconds
   at tt, ss and ff with the default solver, and the lane is the longest run of CI. The deck now
   finds its operating point with the default solver in a run of its own, and the transient
   runs under KLU from a ``.nodeset`` of every node of that point, so KLU can't settle on another
   one. Against the default-solver runs of the same netlists and codes the figures moved by
   +0.22%, 0.00% and +0.09% (eye height, 97.34, 89.92 and 98.30 mV), -0.06%, +0.14% and -0.04%
   (eye width) and under 0.01% (energy) at tt, ss and ff, inside the 2% allowed, and the
   transient took 461, 394 and 550 CPU seconds plus 20 to 36 for the operating point.

DC sweeps of the slice fell back to gmin stepping at every point
   The characterisation DC deck took 160 CPU seconds for its 37 cases, about a thousand Newton
   iterations a case, and CI ran it 23 times. A ``dc`` sweep of a dummy source that changes
   nothing still started dynamic gmin stepping at every point, while an ``op`` started from a
   ``.nodeset`` of its own solution converged in 7 iterations, so the slice is not the cause.
   Options did not help (itl2 up to 1000, abstol, reltol, vntol, gmin, rshunt, KLU). The sweep
   now holds each case for 50 us in one backward-Euler transient (``method=gear maxord=1``,
   ``trtol=50``) and reads it at the end of its hold, where the capacitors carry no current.
   At tt the 37 cases agree with the DC sweep to 10 nA and 1 uV and the deck takes 26 CPU
   seconds. Each reading is also taken at 80% of its hold and the run gives no figures if one
   moved by more than 10 nA, 1 uV across the pads or 0.1 mV on a pad. Decks with the line
   attached keep the DC sweep, because the line's fitted poles hold a transient to picosecond
   steps. Second-order Gear was tried first and left a 14 uV tail at 80% of a 1 us RC's hold.

Review decks spent their time in operating points
   deemph's 32 operating points and cmdet's 56 sweep points each ran gmin stepping, 273 and 339
   CPU seconds for deemph at tt and ff and 242 for cmdet's two temperatures at tt. Both decks now
   hold each state for 50 us in one settled transient (second-order Gear, ``trtol=50``) and fail
   when a level moves by 1 uV (deemph) or the detector balance by 1 nA (cmdet) in the last fifth
   of its hold. deemph agrees with the old deck within 1e-5 dB at tt and ff and its line readings
   at ss within 2.5e-4 dB, and cmdet within 1e-8 mV at tt. deemph then takes 65 to 141 CPU seconds and
   cmdet 25 for its two temperatures. The planted cmdet fault still reads 5.72 and 5.77 mV.

deemph's settled transient held at nanosecond steps
   The line copy's T lines, stepped far beyond their 0.12 and 7.4 ns delays, rang by volts from
   step to step and held the first settled deemph deck near 5 ns steps, slower than the ops it
   replaced. The deck sets the four line delays to 1 s and holds the line's step source flat
   during the settled transient, then restores both for the 15 ns line transient.

cmdet's Vhold point at the wrong offset
   An ngspice op takes a pwl source at its time-zero value, so with the offset stepped in time the
   op that sets Vhold would have stood at -20 mV offset. The sources now start with an interval
   at zero offset and differential, and the deck checks that the op saw both at zero.

CI time with the drawn driver
   The clean-clone run of a8598f3 took 54.8 minutes against the 30 that CI aims at (31.8 at
   3949899). The slice's spec stage took 2510 s against 1586 s, with the drawn driver's own run
   (DRC 301 s, LVS 123 s, extraction 103 s, ``drvcm`` on the finger-level extraction 456 s,
   its layout fault 262 s) on the same cores beside it, and the slice's faults took 562 s
   against 261 s, because each drv fault now rebuilds the layout and its extraction. The lane
   itself ran 674, 563 and 763 CPU s at tt, ss and ff, as before. The entries below bring the
   cost down inside each bench.

drv's configuration on the finger-level extraction
   ``drvcm`` simulated Magic's netlist with one device a finger, 43.5 CPU seconds and 2.6 GB a
   run, while the slice's decks simulate the same extraction with the fingers folded. drv's
   configuration now names the folded netlist as its extraction: ``drvcm`` takes 2.7 to 4.7 CPU
   seconds and 278 MB a run and reads 0.8757 to 0.9107 V over every corner and both temperature
   ends (0.8755 to 0.9110 V before), and ``paths`` at ss takes 83 CPU seconds (198 before) with
   vdd 1.759, vss 2.157, padp 5.060 and padn 5.011 mV (1.758, 2.154, 5.055 and 5.004 before).
   ``paths`` maps the resistance extraction's fingers onto the folded devices and splits each
   folded device's current among its fingers by width. Two slips met on the way: ``make pex``
   first read the folded netlist back as Magic's own, and ngspice lowercases a backquoted
   command, so the memory probe matches ``VmHWM`` without regard to case.

Receiver step responses characterised for training alone
   A levels run spent 139 of its 316 characterisation seconds on the receiver step responses of
   the eye, which training does not read. ``levels`` at both temperature ends and over the
   mismatch samples, and the logic bench, now characterise only the currents, the termination,
   the pad step, the ladder and zqcal. ``levels`` at tt and -40 C read the same figures and took
   140 CPU seconds in all. A link built this way refuses the post-cursor step with an error, so
   an eye cannot be formed from it by mistake.

Block-run transients under KLU
   The characterisation's transients ran on the default sparse solver. Under KLU the step decks'
   final operating point came out wrong (an eye of -145 mV at tt), and the DC sweep with the line
   attached stopped with "timestep too small". The settled sweep decks and the step decks then
   found their operating point with the default solver and switched to KLU for the transient,
   failing when its first point left that op by more than 1 uA or 1 mV. The model bench at tt read
   the same figures, and its characterisation took 53 CPU seconds against 146.

   The step decks did not hold. KLU's own operating point for the transient lay 0.156 V of pad
   difference away at ss in the logic bench. In the next clean-clone run, from a ``.nodeset`` of
   the default solver's point, it lay 0.15 to 0.16 V away at tt on mismatch sample 3, at tt and
   -40 C and in the planted LSB-tail fault. In the run after, without the nodeset and with a rerun
   on the default solver where the start moved, it lay 0.09 to 0.45 V away in 12 of the
   characterisations that had finished when the run was stopped (ss, ff, tt at -40 C and mismatch
   samples), and the reruns made it longer than the runs before this change. The step decks are
   back on the default solver alone, as before.

   The settled dc deck keeps KLU. A first run lists the default solver's operating point and the
   deck runs from a ``.nodeset`` of it, failing when the first case's current moves by more than
   1 uA. The first such run stopped at once with "out of memory": KLU has no diagonal entry for a
   node that only voltage sources touch (the case index, a behavioural difference), so those
   nodes get no nodeset. Its start check has not failed in any run since.

Solver options of the review decks
   ``edges`` under KLU took 176 CPU seconds at tt against 388, with every figure within 0.4% of
   the default run (``crossing_spread`` 10.065 to 10.076 ps, ``cm_excursion`` 29.61 to 29.71 mV),
   so it was kept. A 10 ps ceiling on its time step moved ``cm_excursion`` by -2.8%, beyond the
   2% allowed, and was not kept. ``wake`` under KLU stopped at ss, so it keeps the default
   solver (about 23 CPU seconds a run).

CPU of CI after three changes
   With benches that only train characterising no receiver step responses, KLU for the settled
   block runs and ``edges``, and drv's configuration on the folded extraction, the clean-clone run
   at 51e4c32 took 49.9 minutes and 14570 CPU seconds in the slice's spec stage (one other job of
   up to three cores shared the machine), against 30 minutes and 8000. The zqcal bench grew by
   the over leg's sweep and the logic bench from 51 to 93 cases in the same change. CPU seconds
   read with every core busy are not those of an idle machine: ``edges`` at tt took 176 alone and
   403 in that run. ``levels`` (17 runs, 4615 CPU seconds), the lanes (2710) and ``edges`` (1253)
   are the largest. The budget stays open.

Channel
-------

Vector fit slow
   The fit took minutes with multi-threaded BLAS on a small problem. One BLAS thread is set before
   numpy loads, and the fit now takes about 0.3 s.

Vector fit leaked at DC
   Trimming the port reflections in time gave a 0.1% pulse error but a DC leak and a 41% error in
   the open-end impedance at 1 MHz. No trimming is done now, DC is enforced, and the build rejects
   a fit with a wrong DC resistance, any DC leak, or more than 0.02 dB of error at 1 GHz.

Too many time points in the channel
   The T elements forced a tiny step (140,000 points for 100 ns). ``rel=10`` on every T line
   brought it to 21,000.

Clock buffer and serialiser
---------------------------

clkbuf output stage four times too small
   Widths were entered per finger where the kit takes total width, giving a 136 ps rise. The
   stages are now sized in total width.

clkbuf out and outb skew
   Four stages to ``out`` and three to ``outb`` matched only at one sizing (skew up to 36 ps). Both
   paths now have three stages, the complement path starting with an always-on pass gate, and a
   weak cross-coupled pair aligns the crossings (under 1 ps at tt).

ser2 fall slower than rise
   The mux PMOS stack was weak (clock to q 94 to 130 ps). Wider mux and output PMOS give 94 to
   120 ps.

Pre-driver and its rails
------------------------

prebias error amplifier stalled
   VGL sat at 0.28 V with 120 mV of offset because the normal-threshold PMOS loads (about 1 V of
   threshold at long L) pushed the NMOS input pair into triode. Low-threshold PMOS loads fixed it.

prebias replica tails in triode
   The replica tails had 0.33 V of Vdsat and delivered 101 and 117 µA against 125 µA. Wider units
   bring Vdsat to about 0.19 V.

predrv edges too slow
   The first sizing gave 77 to 92 ps edges at tt on the real rails, because the PMOS has only about
   1.3 V of drive with its well on vdd. A low-threshold NMOS and resizing give 44 to 46 ps.

Rail droop too large
   The first regulators showed 20 to 33 ohm and 27 to 40 mV peak to peak. Larger sense and shunt
   devices and 150 pF of MOS plus 36 pF of MIM per rail bring it to 17 and 24 mV peak to peak.

prebias drew 290 µA when disabled
   The amplifier inputs floated to vdd. The sense branch now opens with a series PMOS and the
   loads switch off.

NMOS tail margin too thin
   A one-third share of the headroom for the NMOS tail left 52 mV of margin at tt. The tail nodes
   now take 45% (PMOS) and 40% (NMOS), giving about 0.1 V of margin and a 0.93 V gate swing.

Bias and pad
------------

Bias PMOS mirror too small
   With 4/2 units the gate sat too low and the current fell 6% from 1.8 to 1.7 V. 16/2 units hold
   it within about 1.5% over 1.71 to 1.89 V.

Bias outputs near triode
   The receivers' inputs sit at 0.45 V (drv) and 0.58 V (prebias), lower than assumed, and the
   output NMOS had only 65 mV of margin. 8/2 units bring Vdsat to 0.20 V.

Retimer and mux
---------------

retime4 clock to output 300 ps
   The flops ran off two local clock inverters, so the slave opened late and was driven weakly.
   The flops now take the pin directly plus one local inverter, rank 2 is larger, and r leaves
   through two inverters (158 ps).

mux4 windows uneven by 88 ps
   The delay depended on each window's position in the NAND4 stack, whose inner nodes charge on
   the rising edge. Four rotated stacks give every window every position once (UI widths 497.7 to
   502.3 ps).

mux4 q and qb crossing 15 ps apart with PRBS
   A window whose data had just fallen shared charge with its discharged stack nodes. The data
   input moved to the top of the NAND3 stacks, and a larger r_bar inverter removed the remaining
   2 to 5 ps (5.9 ps at most).

mux4 output stage sized for the wrong load
   The predrv input is about 102 fF per unit, four times the first estimate. The output buffer is
   now four inverters ending in 32/84 µm.

Driver
------

Termination 262 ohm per half
   The kit's ``res_high_po`` ignores ``mult`` (it only enters its mismatch term). Parallel
   resistors are now separate instances, and the schematic library no longer offers ``mult`` for
   them.

CM offset of 8 mV
   The amplifier mirror's Vds differed from the held voltage. Matching its degeneration and
   density brought it to 0.2 mV.

Hold leakage 112 pA at tt
   The PMOS half of a low-threshold transmission gate leaked into the held node, whose switch
   output floats to vdd in idle. A lone NMOS switch leaks 0.007 pA at tt and 90 pA at ss and
   125 °C.

Detector pair in triode at ss
   With a PMOS actuator the held node sat at 0.65 V at ss. The NMOS actuator moved it up.

CM error of 23 mV at ss and 125 °C at the outer level of post code 15
   The detector sink on the low pad had only 0.12 V across it. A four times wider pair, 6.5 kohm
   gate resistors and longer sinks (L = 4 µm) bring the error to 12 mV, and the detector's own
   error to 0.12 mV (``cmdet``).

CM loop gain margin 9.9 dB at ff
   The loop gain is about 1.5 times higher at ff than at ss, and the margin at the line's
   half-wave peak (48 MHz) is set by the pole capacitor, not by the zero resistor. Trimming the
   zero resistor by 5% alone moved it by 0.06 dB. The zero resistor is now 10% lower and the pole
   capacitor 10% larger, giving 62.2° and 10.4 dB at ff, 66.4° and 16.3 dB at ss (``cmloop``),
   with the unity-gain frequency at ss down to 5.7 MHz from 6.1 MHz.

Stack margin at ss
   At ss with zq held at mid-scale the termination was about 21% high, so the outer level of post
   code 15 swung the pad to 1.115 V and the PMOS switch kept -5.8 mV of Vds - Vdsat against the
   row's 50 mV (``stack``). The switch is now 88 µm/mA, prebias splits the top headroom 0.40
   (tail) to 0.60 (switch) with its replica centred on vcmref, and the deck finds the code that
   trims the half nearest 50 ohm. The margin is 112.6, 54.2 and 170.5 mV at tt, ss and ff, the
   smallest at ss being the post LSB P tail.

Gate edge 120 ps at ss
   The wider PMOS switches added 30% to the gate load. The pre-driver is 1.38 times wider
   (``edges``: 93.8 ps at ss, 54.2 ps at tt).

pbias buffer 10 mV low
   The short input pair of the buffer had its two drains 0.85 V apart, and drain-induced
   threshold shift put 9% extra current into the tails. L = 4 µm and an 8% narrower feedback
   device bring the offset to 0.5 to 0.9 mV.

Idle loop with 31° of phase margin
   The replica detector shared the pad detector's reference nodes, so reference and sense saw
   different filters (the active loop also fell to 58.7°), and in idle the keeper let the centre
   tap move the bench's injected vcmref. The replica detector has its own input resistors, the
   bench grounds vcmref for AC on the bias side, and the replica node carries 9 pF, giving 61.8°
   or more in idle at every corner (``cmloop``).

Pad capacitance over its budget, attempts 1 and 2
   With the PMOS switches at 88 µm/mA the pad reads 1.574, 1.589 and 1.699 pF at tt, ss and ff
   against the plan's 1.5 pF (``stack``). The switches alone added 0.14 pF at tt, and the ZQ legs
   that are off show their switch drains through the leg resistors (0.12 pF at tt, more at ff
   where code 16 leaves more legs off). Halving the ZQ switches gave 1.542 pF at tt and 1.648 pF
   at ff, still over, and was not kept because bias copies those legs. Return loss keeps its own
   row in the levels bench. Attempts 3 and 4 are below.

Wake deck with a false 700 mV level
   Trapezoidal integration rang from point to point on the channel model over the long steps of
   the idle hold, and the deck read 550 ns of settling. The wake deck integrates with Gear.

Where the pad capacitance came from
   A deck that puts a 0 V source in front of every branch on padp split the 1.574 pF at tt
   (code 33) into 0.545 pF of pad block, 0.751 pF of PMOS switches, 0.071 pF of NMOS switches,
   0.066 pF of fixed termination, 0.119 pF of ZQ legs and 0.022 pF of wire and detector input.
   With the PMOS tail nodes tied to ground for AC the switches showed only 0.270 pF, so 0.48 pF
   was the tail node seen through the on switch. At L = 0.15 um its gm/gds is about 6, and the
   pad sees roughly the tail node capacitance times gds/gm. The centre-tap capacitor's reactance
   in series with the termination showed as another 0.06 to 0.10 pF on a single pad.

Pad capacitance over its budget, attempt 3 (1.448, 1.518 and 1.463 pF)
   The P enable switches now sit between the supply and the tail devices, so their channel and
   junctions no longer load the tail node. The pbias reference, the tail replica and the detector
   bias got series copies of the enable switch, so the tails keep their current. The pad read
   1.448, 1.518 and 1.463 pF at tt, ss and ff, still over at ss. A PMOS switch of L = 0.17 um
   reached 1.452 pF at ss but cost the ss stack margin (49.9 mV), and tail devices of
   L = 0.35 um left 47 mV, so neither was kept.

Pad capacitance over its budget, attempt 4 (1.425, 1.472 and 1.444 pF)
   The centre-tap MOS capacitor is doubled to 300 pF, which halves the reactance that a single
   pad sees through the termination (-51 fF at ss). The CM loop gained margin (70 degrees and
   13.4 dB or more) and its unity-gain frequency fell from 5.7 to 4.6 MHz at ss. With the ZQ
   changes below the row reads 1.425, 1.472 and 1.444 pF at tt, ss and ff (``stack``) and is
   met. At ff_hot_low it reads 1.552 pF, which no row covers.

PMOS switch in triode at ff_hot_low
   The VGL regulator could not lift VGL above 0.55 V there. The shunt of its flipped follower
   needs only 0.58 V of gate at ff, 125 C and 1.71 V, so the common-gate sense device had 26 mV
   of drain voltage and the error amplifier sat at 1.62 V. A 10 kohm resistor with 25 uA
   (RLS, MNLS, bypassed by 2 pF) now puts the shunt gate 0.25 V below the sense drain. VGL
   reaches 0.65 V and ``stack.vds_margin_min_mv`` goes from -17.3 to 57.6 mV at ff_hot_low.
   The pad there drops from 2.035 to 1.552 pF, since the switch is back in saturation.

Stack margin at ss after the VGL fix
   With the regulator no longer starved at ss either, VGL came 7 mV closer to its target and the
   P tails kept 51.7 mV. The enable switches are now twice as wide (640 um/mA, 5 mV at ss),
   which costs no pad capacitance on the supply side, and the margin is 54.8 mV at ss with the
   final vcmref. The replica's outer level still sits 37 mV above the real pad at ss because
   its resistors are not trimmed, so the tails get a little less than the 0.40 share there.

Termination out of range at ss_cold
   At ss, -40 C and 1.71 V a ZQ unit read 8.4 kohm, 3.5 kohm of it in the switch, because
   the switch source sits on the 0.9 V centre tap with its body on ground. The ZQ switches now
   sit in an isolated p-well tied to the centre tap, and the four fixed resistors are 3.6 um
   long (277 ohm each) instead of 3.84 um. ``stack`` finds codes 12 (ff) to 51 (ss), 41 at
   ss_cold, and ``bias_unit`` (3 mA) 12 to 50. Both ends keep 12 codes. ``outer`` reads 294.4 mV
   at ss_cold, up from 272.9 mV, and ibias0 is 96.1 uA there instead of 87.5 uA.

Common mode over mismatch
   Over 8 samples at tt (``drv_unit``, which now prints vcmref and the offset from it) vcmref
   spanned 0.848 to 0.956 V, while the loop's own offset spanned -8.4 to +22.5 mV. Removing
   the mismatch of one group at a time in ``bias`` showed the core amplifier pair, then the
   core mirror and the amplifier loads, and the buffer pair (up to 7 mV). In the loop it was the
   0.35 um wide degeneration resistors of the detector mirror. The core pair is now 24/12 um,
   its loads and the mirror 32/4 um, the buffer pair 8/4 um and the detector mirror resistors
   1.41 um wide. The same samples then read vcmref 0.889 to 0.917 V and a loop offset of -1.1
   to +5.1 mV.

bias wake reading rang
   With the larger bandgap devices ``bias_unit`` printed a wake time of 8 us at tt_rc_low. The
   trapezoidal rule rang from point to point on ibias0 by about 1%, which the 1% settling
   reading took for late settling. Both transients of the deck now integrate with Gear, and the
   wake reads 1.0 to 2.0 us (2.0 us at ss_cold, as before).

vcmref buffer too slow for idle release
   A buffer pair of 16/8 um cut its offset to 2 mV but slowed its recovery from the kick that
   drv gives vcmref at release, so ``wake_cm_mismatch`` read 155.6 ns at ss (sample 8). An 8/4 um
   pair with 16/2 um loads settles that sample in 27.6 ns.


Driver layout
-------------

drv is drawn by ``layout/drv.tcl`` in three regions (output stage, termination, CM loop) wired on
metal 4 above them. Figures here are from the extracted layout unless a run says otherwise.

Extracted driver 25 times slower than the schematic
   Magic extracts one transistor a finger, 3466 in drv against 215 in the schematic. With every
   finger a device of its own the ``edges`` deck ran past 2700 CPU s against 106 s, and ``stack``
   took 1173 CPU s against 41 s, so the lane would have taken hours a corner. Magic's own
   ``ext2spice merge`` keeps only the first finger's junction area, up to a factor of two on the
   pad nets. ``model/pex.py`` now folds the parallel fingers of signoff's extraction into one
   multi-finger device each, adding their areas and perimeters and keeping every coupling
   capacitor, and names each device after the schematic's. ``edges`` then took 110 CPU s.

Latch-up distance in the MOS capacitors
   The centre-tap capacitor drawn as two rows of 42 long fingers, and the integrator capacitor as
   one device of seven 80 um fingers, left diffusion up to 100 um from a tap (LU.2 allows 15 um).
   Both are now units of a few fingers whose tap rings share their sides: the centre tap is 20
   units of four 99.9 um fingers and the integrator seven single 80 um fingers.

Abutting rings and untied bodies in the CM loop
   Rings of unlike devices placed edge to edge put their tap contacts too close (licon.2), and the
   first detector had no ring tied to vss in metal, so LVS saw every NMOS body on a net of its
   own. Unlike devices now sit 0.6 um apart with an li strip between their rings, and every ring
   is taken to a vss trunk.

Bottom tail row left open
   LVS counted 85 NMOS groups against 72: the row stacker of the output stage wrote the bottom
   tap position over the first row's top, so 13 leg spines missed the lowest tail row. The
   bottom tap has a position of its own now.

Wiring capacitance on the tail and pad nodes
   The first output stage put 1395 fF of coupling on msb_ptail and 536 fF on padp, where the
   schematic's wire loads allowed 30 and 18 fF. The generator's source and drain metal ran the
   full finger, four bars crossed each device and the spines of tail and leg ran side by side.
   Contacting each stripe only under its own bar and spacing the spines gave 615 and 346 fF.
   Contacting the switch and source stripes at one end only gave 66 fF on padp, but the
   unsilicided diffusion would then drop about 180 mV along the MSB switch (hand estimate), so
   the contacts run along the stripes again. All switches of all segments now sit in one bank
   under the pad pins, which gives 238 fF on msb_ptail and 103 fF on padp in the output stage.

Ring taps of the isolated p-well
   The assembled layout failed Magic's nwell.4 on the ring of the ZQ switches' p-well, which
   had one n-tap at its right end, 187 um from its left end; the region alone had passed. The
   ring now has an n-tap strip on every side.

Pad capacitance on the extracted driver, attempts 1 to 4 (2.181, 2.012, 1.738, 1.735 pF)
   ``stack`` at ss reads the pad at 2.181 pF with the first assembled layout, against 1.472 pF on
   the schematic and a budget of 1.5 pF. Placing the switches next to the termination with thin
   taps to the detector gave 2.012 pF (attempt 2), the switch bank above gave 1.738 pF (attempt
   3), and pad tracks kept 4 um from the others 1.735 pF (attempt 4). The pad nets still carry
   about 250 fF of wiring and the tail nodes 100 to 240 fF, so the budget can't be met by wiring
   alone, and the row stays open. In the clean-clone run of the final layout ``stack`` reads
   1.712, 1.720 and 1.773 pF at tt, ss and ff. The locked return loss row holds: 10.68 dB at tt
   with the first layout, and 12.08, 12.31 and 11.82 dB at tt, ss and ff in that run (``levels``).

Switch gate edge at ss on the extracted driver
   ``edges`` read the slowest switch gate edge at 126 ps at ss against 100 ps (93.9 ps on the
   schematic), because the gate nets ran 300 um side by side from pins at the far end of the
   output stage and carried 92 to 133 fF each against 16 to 40 fF of estimate. With the gate pins
   above the switch bank and short tracks the gate nets carry 19 to 42 fF and the edge read
   100.07 ps. The pre-drivers are now 1.22 times wider (PMOS 176 um, NMOS 28 um), since the
   bank's own gate straps stay.

Idle CM loop phase margin at ss
   On the extracted driver ``cmloop`` read 59.8 degrees in idle at ss against 60, because the
   drawn ngate net carries about 500 fF against the 80 fF estimate. The replica node's capacitor
   went from 9 to 11.5 pF (MCREP, three fingers of 46.67 um), which gave 64.6 degrees (idle) and
   66.1 degrees (active) at ss.

Ports at the far ends of their tracks
   The first run of ``paths`` (``signoff/drv.toml``) on the layout as it was read drops of 24.5,
   33.1, 120.9 and 143.8 mV at tt from the vdd port to the P legs, from the N legs to the vss
   port, and between the switches and the padp and padn ports, against 3 mV, and 28.8 to 186.8 mV
   at ss. Every port was labelled at the left end of its metal-4 track, which for the pads is the
   detector's 1 um sense tap. The pad ports now sit on metal-5 plates over each pad's half of the
   switch bank, with 10 um bands to the termination, and the supply ports on metal-4 and metal-5
   straps over the supply buses, all joined with cut arrays.

Pads shorted and switches cut off while moving the ports
   LVS of the first moved layout joined padp and padn, because the metal-3 cut segments of a pad
   bar ran past the bar's end where the spines on its right were not clipped. Clipping every
   blocked span to its bar mended it. The next build left each pad's switches on a net of their
   own, because two loop variables of the plate procedure overwrote the plate's centre and width
   and drew it 0.6 um wide in the wrong place. The loop variables were renamed.

Pad path to the N switches, attempts 1 to 3 (9.43, 5.59, 5.06 mV at ss)
   With the ports moved, ``paths`` read the padp drop at 9.434 mV and the padn drop at 9.098 mV at
   ss (5.5 mV at tt), each at the peak symbol that turns that pad's N switches on (attempt 1). A
   pad's whole N-switch current, 7.64 mA at ss in 32 fingers of 4 um, enters the bottom switch row
   about 123 um below the port, some 0.48 mA a drain stripe, and each stripe holds one column of
   contacts (23 ohm a contact at ss) and via1 only under its pad bar, because the tail bar takes
   the rest. Contacts and metal 1 along the whole pad stripe gave 7.02 mV, and then a taller pad
   band, a 4 um via3 and via4 band at the bottom row and the old metal-3 strap taken out gave
   5.59 and 5.35 mV (attempt 2). Plates over each whole half of the bank with via4 along every
   pad bar gave 4.91 mV but 22 fF more on each pad, and plates kept 10 um apart 5.06 and 5.00 mV
   at ss, 3.38 and 3.37 mV at tt and 2.22 and 2.19 mV at ff (attempt 3). At ss the drop splits
   into about 1.4 mV in the stripe's contacts, 1.1 mV in via1, 0.9 mV in via2, metal 3 and via3,
   and 1.5 mV in the plate and via4. The rows stay open with these figures. The rest needs a
   change of floorplan (the N switch row next to the port) or more N-switch fingers. Magic's
   extraction takes each via2 and via3 rectangle as one resistor, which likely overstates their
   share. The vdd and vss drops hold, 1.76 and 2.15 mV at ss.

Pad capacitance of the current paths, attempts 5 and 6 (1.801, 1.818 pF at ss)
   The pad plates, bands and cut arrays added about 75 fF of wiring to each pad (padp 242.6 to
   322.7 fF in the folded extraction), about 40 fF of it to vss, 15 to 25 fF to the switch gates
   and 8 fF to vdd, and ``stack`` read 1.801 pF at ss and 1.848 pF at ff (attempt 5). Narrowing
   the plate from 30 to 20 um and lowering the bands won back only about 30 fF. The N-switch path
   above needed the plates over the whole half bank, and the layout now carries 336.3 and
   319.6 fF on padp and padn, 1.818 pF at ss in ``stack`` (attempt 6). ``return_loss`` read
   11.47 dB at ff with attempt 5, against its 10 dB.

Device resistance counted twice by the path extraction
   Magic's resistance extraction first counted each transistor's own diffusion and contacts,
   about 84 ohm on a 1 um finger, which the kit's device models already hold. ``paths`` runs
   Magic with a copy of the tech file in its run folder that sets the devices' diffusion and
   diffusion contacts to 1 mohm, so the network ends at the device's local interconnect, and
   every metal, via and mcon above it counts.

Resistance extraction time
   The extraction took 710 to 830 CPU seconds a corner, most of it on vss (256,565 resistors,
   half of them in the termination). Leaving out the p-well cut it to 347 s and left the body
   terminals outside the network. With Magic's network simplification turned off the networks
   and the figures were the same and the extraction took about 60 s.

Stack pad capacitance read behind the budget resistors
   With 0.69 ohm in series with each pad the stack deck read the pad at 1.675 pF instead of
   1.720 pF at ss, because it takes the capacitance from the admittance behind the 50 ohm
   termination, and the idle hold reading moved from 0.305 to -2.34 mV. The deck sets the wiring
   back to 1 mohm, the worse case, for those two readings.

Bandgap and V-to-I
------------------

Amplifiers latched low
   The amplifier tails were first biased from the core mirror, and every amplifier latched with
   its outputs low (360 µA through the outputs). Each tail now takes its bias from its own supply
   resistor, about 10 µA.

V-to-I offset of 10 mV
   Weak amplifier loads (W = 4, L = 2, about 1.26 V of Vsg) left the input pair in triode with
   0.11 V of Vds. Loads of W = 8, L = 1 and a matching current density in the feedback device
   remove it.

V-to-I loops rang together
   Both ends of the resistor copy are driven by current devices, and the output current swung by
   about ±15% after a step. Miller capacitors on both loops settle a current step in about 0.5 µs
   without ringing at every corner.

Narrow switches in the resistor copy
   Switches scaled to W/32 (down to 0.42 µm) read up to 10% high at ss and -40 °C, since narrow
   devices have a different threshold. The copy now uses the driver's 5.64 µm unit switch in
   series stacks.

vcmref lifted by the idle keeper
   In idle the driver pushes about 1.3 µA into vcmref through the keeper at ss and 125 °C, which
   lifted the unbuffered 44 kohm string by 56 mV. vcmref is buffered now (2 µA moves it by less
   than 0.2 mV). While the buffer's sink was held off during disable, vcmref overshot to 1.77 V at
   wake, so the sink now stays on.

ZQ calibration
--------------

Comparator offset from kick-back
   With no mismatch the comparator turned at 1.5 mV, about a third of a step. The latch's clock
   edge kicked the preamplifier outputs in common mode, which moved the 2.4 kohm reference node
   through the input device's gate-drain capacitance but not the low-impedance rext node. 1.8 pF
   of MIM on the reference brought it to -0.03 mV.

Replica 2% low at ss
   A 300 µm header dropped 60 mV, so the replica's switch sources sat at 0.82 V, where the weak ss
   switches run stronger than against a 0.9 V centre tap. An 800 µm header gives +0.05% at ss.

Comparator mismatch of -2.6 to +4.6 mV
   Over 8 samples at tt, from 0.35 µm loads and 0.15 µm latch devices. 1.41 µm loads, a 96 µm²
   input pair and 0.5 to 1 µm latch devices give -0.6 to +0.6 mV.

test_lo leg too weak
   A 40 µm PMOS was 111 ohm rather than 20, so code 63 with test_lo read only 19% below the end
   value. Four resistors and a 120 µm switch give 49 to 53%.

Calibration error over mismatch, attempt 1
   Over 8 samples at tt the bench resistance at which the comparator turns lies 0.12 to 1.90 zq
   steps from four times the termination half, 3 of 8 beyond one step (``zqcal``). A systematic
   +0.7 step comes from the replica's switches seeing about 80 mV of Vds where the driver's see
   none, and about 0.5% sigma from replica and termination resistor mismatch, mostly the heads of
   the 0.35 µm units. A replica at twice the scale would cut the mismatch part by a factor of
   1.4 and has not been tried.


Calibration error over mismatch, attempt 2
   The replica got four times the termination's resistor devices and a 400 µm hvt header that
   drops 55 mV, which put its switch sources 28 mV below half the supply. Over 8 samples the
   error read -0.02 to +0.58 steps at tt and +0.13 to +0.47 steps at ff, but -2.76 steps at ss
   without mismatch (-2.03 to -2.93 over samples). The replica's switch sources follow half the
   supply while the termination's sit at the centre tap, and no header drop fits tt and ss
   together, so this cell was not kept. A row of our own (``zqcal_calibration_corners``) now holds
   the error within one step at tt, ss and ff without mismatch.

Calibration error over mismatch, attempt 3
   The termination's ZQ switches now sit in an isolated p-well tied to the centre tap, and the
   replica's switches follow with their bodies on their sources, so neither sees body effect. The
   fixed legs of both are 3.6 µm long. Without mismatch the error reads +0.17, -0.70 and
   +0.07 steps at tt, ss and ff, and over 8 samples at tt -0.15 to +1.01 steps, one sample
   0.01 step over the row (``signoff sim`` of ``zqcal``). The rest is resistor mismatch between
   the replica and the termination. The replica with four times the devices of attempt 2 halves
   its own share and was left for the next change of this cell.

ZQ search truncated at the end codes
   The comparator judged each code against the replica's crossing itself, so the search kept the
   last code below it: a termination up to a step above a code landed on it, a termination that
   fitted code 63 was flagged, and one that fitted code 0 landed there only by reading 0 at code 1.
   The replica now runs half a step light, so each code is judged at its midpoint with the code
   below and the search ends at the nearest code. Its fixed legs are drawn 3.62 um long rather than
   3.6, which takes 0.31 of a step out of it on top of the 0.17 step that the comparator already
   read. Code 0 is then read at -0.5, and a copy of bit 0 (the over leg, drawn last in the netlist
   so the mismatch samples keep every other device's draw) reads code 63 at 63.5, so only a
   crossing beyond either midpoint sets zq_error. ``zqcal`` at tt without mismatch reads -0.03
   steps (+0.17 before), the over leg moves the turn by exactly one code, and over 8 samples at tt
   the error reads -0.10 to +0.64 steps, so ``zqcal_calibration_error`` is met (``signoff sim`` of
   ``zqcal`` at tt).

Level sensor
------------

Kick-back into the reference ladder
   The first sensor put four inputs on the StrongARM. At tt with no mismatch it showed -19 to
   -25 mV of offset that changed with the time step, and a decision after one of the other sign
   did not resolve at 1 mV of overdrive. Each clock edge kicked the tree outputs, tens of kohm
   through an NMOS path on one side and a PMOS path on the other. A static degenerated
   preamplifier now sits in front of the latch, so the ladder sees only static gates, and the
   kick-back at the pads is 0.2 to 0.4 mV.

Preamplifier outputs too low
   With regular-threshold PMOS loads the preamplifier outputs sat at 0.56 V and the StrongARM never
   evaluated. Low-threshold loads put them near 1.0 V.

Hold latch skewed the decision
   A NAND hold latch loaded the two latch outputs unequally and by state, giving -4.6 mV of
   systematic offset and over 2 mV of hysteresis. Equal inverters on both outputs and a NOR latch
   bring the systematic offset to -0.4 to -0.1 mV.

Ladder settling, first ladder
   The string and trees recovered slowly from the charge that the trees draw at a code change.
   12 ohm segments (from 24) and 1 µm² preamplifier gates (from 2.5) helped. Wider tree switches
   made it worse (2.04 steps at ss) and were taken back. A 128-code jump still leaves 1.65 steps
   at ss against one step. The ladder was rebuilt (below).

Offset spread over mismatch, attempt 1
   The first 8 samples at tt gave up to -63.1 mV, from load and tail mismatch divided by the
   degenerated pair's transconductance. Loads of W = 20, L = 2 and tails of W = 4, L = 4 bring the
   worst sample to -20.1 mV against the ±20 mV row. Attempts 2 and 3 are below.

Reference ladder rebuilt around one string and two short trees
   Two 512-tap trees made the cell 1583 MOSFETs, and its characterisation deck took 141 CPU
   seconds at tt. The string now has 258 segments of 1.76 mV, and each tree decodes seven of the
   nine code bits. With c = code[8:4], refp takes t[8 c + 4 code[2] + code[0] + 2] and refn takes
   t[258 - 8 c - 8 code[3] - 2 code[1]], so refp - refn is exactly code - 256 steps while the
   pair's common mode stays within -4 and +3.5 steps of the centre. The cell has 558 MOSFETs, and
   the deck takes 30 to 33 CPU seconds at tt, 23 at ss, 38 at ff and 26 on a mismatch sample.

Single tap against vcmref rejected
   A reference pair with refn held at the centre and refp carrying the whole difference was tried
   on a copy of the preamplifier, with both inputs driven from sources. Its common mode then moves
   by half the difference, so at -321 mV the trip moved by 20 mV and at +321 mV no trip lay within
   30 mV, because the reference pair's tails went into triode. The reference pair therefore stays
   symmetric about the centre.

Coarse and fine reference pairs rejected
   A third input pair for the four low bits, on a fine section of the string, was tried on a copy
   of the preamplifier. The trip stepped by 4.9 mV (2.8 steps) between codes 415 and 416. The
   fine pair works near zero input while the signal and coarse pairs compare at 0.3 V, where the
   slope of a degenerated pair is 17% lower, so the fine steps come out 17% too large there.

Centring buffer tilted the steps
   With the vcmref buffer feeding the centre tap, the two halves of the string carried currents
   about 3% apart at 1.71 V. A code step moves refp and refn by different numbers of segments (up
   to eleven), so the nominal DNL read 0.16 step at ss. The buffer was taken out and the string
   now centres itself on half the supply. The centre reads -42 mV from vcmref at ss (-30.6 mV
   before), and the nominal DNL 0.0004 step.

Reference kicked through the preamplifier
   The StrongARM moves the preamplifier outputs by about 0.3 V in common mode at each clock edge.
   With 4 um2 pairs that kick reached refp and refn through the pair drains, and because the two
   trees return to the same tap through unequal impedances, refp - refn still read -1.8 mV at the
   next edge at ff. The decision after one of the other sign then did not come at 1 mV of
   overdrive. A cascode on each output (gates at 0.66 of the supply) took the error to about
   -0.2 mV, and the settling error at tt fell from 0.76 to 0.14 step.

Pad load with the cascodes
   With the cascodes in place the 4 um2 pairs put 22.1 fF on each pad at ss, against 20 fF. Pairs
   of 3 um2 read 15.7 fF at ss. Longer pairs of the same area read more (22.8 fF for W = 4,
   L = 1), and narrower tails less, because the source follower then bootstraps the gate better
   at 1 GHz.

Kick-back figure taken for a unit error
   With the cascodes the kick-back at the pads reads 0.02 to 0.06 mV, and signoff took the figure
   for one printed without its unit's prefix. The figure is right, so the ``sensor_unit`` bench
   lists ``kickback_mv`` under ``as_printed``, as it does the trees' decode error.

Decision too slow at ss_cold
   At ss, -40 °C and 1.71 V the preamplifier outputs sit near 0.79 V, where the standard-threshold
   StrongARM inputs barely conduct, and the decision at 1 mV took about 2.7 ns. Low-threshold
   inputs decide in 1.12 ns there, and the offset search reads -0.125 mV.

Disabled current at ff_hot_low
   The cell drew 16.8 µA with en low at ff, 125 °C and 1.71 V. Most of it is leakage of the static
   code buffers and decoders, about 0.1 µA for each µm of off device. The smaller decoders of the
   new trees brought it to 8.6 µA, and a switch on their supply (MPLOGIC, off while disabled) to
   1.5 µA. The rest is the clock and output inverters and the enable switches.

Offset spread over mismatch, attempt 2
   The first cell with the new ladder had pairs of W = 8, L = 0.5 low-threshold devices, tails of
   W = 60, L = 6 that stay saturated down to 0.15 V, loads of W = 60, L = 6 and low-threshold
   StrongARM inputs. Eight samples at tt read -8.1 to +10.4 mV, met, but the cell failed the
   decision after one of the other sign at ff (see the reference kick above).

Offset spread over mismatch, attempt 3
   The cell keeps the new tails, and adds the cascodes, pairs of 3 um2 for the pad load,
   StrongARM inputs of W = 8 and loads of W = 80, L = 8. By gate-offset sensitivities at tt the
   four input devices give 6.3 mV of sigma, the loads 2.0 mV, the StrongARM inputs 1.6 mV and the
   tails 1.1 mV. Eight samples read -15.6 to +6.1 mV at tt, -16.4 to +6.4 mV at ss and -15.4 to
   +5.9 mV at ff, so the row is met with 3.6 mV to spare on its worst sample. More gate area on the
   signal pair would cost pad load, and the reference pair must stay equal to it.


Link model
----------

Block decks without the kit's simulator settings
   The block decks stopped with "could not find a valid modelname" on drv's multi-finger PMOS,
   because a deck in a fresh folder ran without the kit's ``ngbehavior=hsa``. Each block run now
   writes its own ``.spiceinit``.

Offset search that never moved
   The sensor's offset search printed 0, because its bounds were vectors of each transient's plot
   and went with it. The search state lives in the const plot now.

Characterisation time
   The sensor's operating points each need gmin stepping, so its characterisation took about
   440 CPU seconds at ff. The ladder is now read at three codes and the trip point in four passes,
   and the DC cases of the slice run as one sweep, which starts each point from the last.
   Characterisation still takes 300 to 525 CPU seconds a corner against the 180 planned.

Levels deck slowed by the calibration cells
   With the sensor and zqcal on the pads every step of the levels sweep needed gmin stepping, and
   the deck took 455 CPU seconds at tt against about 90 without them. Enabling the sensor as in
   the trim and leaving zqcal out (it sits on its own pad and is off while the levels are read)
   was the first fix tried. A shunt of 1 Tohm on every node changed nothing, so the cause is not a
   floating node. Later runs of the same deck took about 12 CPU minutes at tt with 7 of its 9 steps
   in gmin stepping, and the bench runs 17 times in CI. Raising the Newton limits (itl1 and itl2
   to 500), finer sweep steps and a transient operating point did not avoid the gmin stepping.
   The static sweep now runs without the sensor (18 CPU seconds at tt), and a second deck puts
   the sensor on the pads for the outer level and the return loss (94 CPU seconds). The sensor
   loads the pads only through its input gates, and the bench prints how far it moves the outer
   level (``sensor_shift_uv``).


Idle release check too early
   The logic bench looked half a word clock after the release write, before the state could
   change. It now counts clock edges from the write. Release takes one word clock.

Trim settling wait
   On a link with the plan's pad settling (0.5% at 136 ns) a 19-clock wait left the ±4% cases one
   code low, because the tail of the previous level's step pushes the criterion the same way in
   every pass. The trim waits 24 word clocks.

Bias settling before the trim
   The bandgap and V-to-I reach 1% of their final current 1.0 to 2.0 µs after en (2.0 µs at ss
   and -40 °C), longer than the 64 word clocks first planned for BIAS_UP. BIAS_UP now waits 256
   word clocks.

Verification
------------

cmdet blind to the detector's wiring
   A planted slip that cross-sums the detector pairs the wrong way passes ``cmdet`` (0.126 mV at
   tt), because the deck balances the currents of named devices and never looks at which drain
   net each current reaches. The slip actually makes the detector blind to the common mode, so a
   deck that balances the detector's output would find no balance point. The slip stays as a
   listed miss, and the fault that the project carries is a detector degeneration resistor drawn
   one digit short, which ``cmdet`` catches at every corner (5.7 to 5.8 mV).

Lane run time doubled by the level sensor
   With the sensor and zqcal added to the slice the lane at ss took 3096 CPU seconds (the CI run on
   a clean clone), and tt and ff ran past 45 minutes, so the whole check neared its two-hour limit.
   A 6 ns lane run with the sensor on the pads took over 280 CPU seconds, enabled or not, against
   145 without it. The sensor is off in ACTIVE and its pad load is about 4.4 fF (``sensor_unit``),
   so it left the slice and sits on the pads only in the benches that use it: the levels bench and
   the block runs of the link model.

Pad common mode at the transitions of a k = 15 burst
   In the ``edges`` burst (post code 15, 64 symbols through the channel) the pad common mode
   averaged over the burst holds 0.894 to 0.901 V at tt, ss and ff, but its instantaneous value
   reaches 0.8318 V at ss and 0.9697 V at ff, outside the 60 mV window (clean-clone CI run at
   670dbfa). A single run at ss on the layout before the port move, with its waveform saved, was
   outside the window for 95 ps in 32 ns in all, the lowest point on a -1 to +1 transition where
   the MSB and LSB segments switch opposite ways, and over one UI it stayed within 0.890 to
   0.905 V. The average is a row and the extremes are printed. Nothing was changed in the driver.

Decks
-----

Magic's resistance extraction writing nothing
   Without ``select top cell`` the extraction wrote no network ("Couldn't find def corresponding
   to box"), a comma-separated ``extresist include`` list extracted no net and said only "Total
   Nodes: 0", and repeated ``include`` calls add up. ``model/paths.py`` selects the top cell,
   gives one include a net, and fails on a net that comes back without a network.

ngspice vectors start at their index
   ``vector(n)`` holds 0 to n - 1, not zeros, so the first zqcal sweep took unset decisions for
   their index. The deck uses ``vector(n) * 0``, and its offset search now reads at the eighth
   edge after en, once the reference has settled.

ngspice control-language traps
   In ``.control`` sections ``>`` and ``<`` redirect output, ``c`` is the speed of light inside
   ``define``, ``let`` vectors vanish with the plot that each ``op`` makes, and a loop that ends
   on a failed measure makes signoff void the run. The decks use ``gt``/``lt``, keep results in
   the const plot, and visit only known transitions.

Long delay lines in a deck
   A 1.98 ns T line doubled the time steps of the retime4 deck and, with more copies, stopped it.
   LC ladders replaced it.

IBIS-AMI model
--------------

A refused AMI_Init would have passed through pyibis-ami
   pyibis-ami 10.1.0 calls AMI_Init without reading its return value, so a post code out of range
   or a bit time that is not a whole number of samples would have handed back the impulse
   untouched, as if the tap had been applied. This was found in its source while writing
   ``model/ami.py``, not in a run. The wrapper reads the return value through ctypes as the call
   returns and raises with the library's message. After a refusal with less than one sample a UI,
   pyibis-ami then divides by zero, so the wrapper reports the refusal before that error.

IBIS eye off centre
   The first IBIS-AMI eye was built around the low level of the untapped pulse. The post-cursor
   tap pulls both outer levels in, so the plotted eye and its thresholds sat about 45 mV below
   centre at tt, though the heights were right. The eye is now built around the middle level of
   the untapped pulse, and a test holds the middle threshold at 0 mV.

IBIS bench stopped on a removed constant
   The ``ibis`` bench was written beside the change that put the step decks back on the default
   solver, which removed the step decks' start bound from ``model/blocks.py``. The waveform deck
   still named it, so the bench stopped at every corner of the clean-clone run at 079d823 with an
   AttributeError, and no unit test had built that deck. The waveform deck has its own bound now,
   and a test writes both table decks.

Sweep start check at the ends of the pad sweep
   The I-V sweep of ``model/ibis_tables.py`` starts with padp forced to -1.98 V, where the pad's
   ESD diode carries 1.24 A (tt, drv extracted). The check that KLU's first reading stays within 1 µA of the default
   solver's operating point failed by 3 µA, 2.4 parts per million of that current. The bound of
   the I-V deck now adds 10 parts per million of the current at the first case.

Executable line dropped by pyibis-ami
   IBIS names the library's platform as Platform_Compiler_Bits, with 32 or 64 last. With
   ``Executable Linux_gcc_x86_64 nanpam4_ami.so nanpam4.ami`` pyibis-ami 10.1.0 still parsed the
   file ("Success!") but kept no executable, since it reads "x86" where the bits stand. The file
   says ``Linux_gcc_64``, which it reads as Linux, 64 bits.

Sum check blind to a current-source pull-up read against another supply
   A planted pull-up of 6 mA and 10 kohm read 90 mV off its column's supply moves by 9 µA, 0.3% of
   its current, so ``table_sum_error_pct`` stays under its 1% when the clamps are a plain
   termination. In the real tables the POWER clamp's diode shows the same slip (the test with a
   diode clamp fails it), and the per-column reading is held by tests of the writer and reader.
   The current-source case stays in the tests as a listed miss (strict xfail).
