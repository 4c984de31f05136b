Design review
=============

Before any circuit was drawn the plan went through a design review, after the first lane the
revised plan (calibration, idle, bias and the link model) was reviewed again, and after drv was
drawn the design as built was reviewed a third time. Each finding below names its failing case,
how serious it is, the fix taken into the design, and the run that covers it. A run named here is
a bench of ``signoff/nanpam4.toml`` (or of ``signoff/drv.toml`` where it says so), and every figure
comes from one clean-clone CI run of ``.ci/run`` at commit 670dbfa, in which every bench that
carries the driver simulates drv's extracted layout and the other cells are schematics. Figures
at each corner are in the tables that ``signoff run`` leaves in ``build/signoff/nanpam4/spec``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With gate rails at 0.6 and 1.1 V the PMOS switch has about 0.1 V of overdrive, the stack
       shares too little saturation voltage, the switches double in width and the pad capacitance
       breaks the return-loss row at ss.
     - serious
     - prebias sets VGL and VGH from replicas of both switches at their tail-node voltages, so the
       on switch keeps about 0.25 V of overdrive and the off switch stays 0.3 V below threshold.
     - ``stack`` (rows ``stack_vds_margin``, ``stack_off_margin``, ``stack_pad_capacitance``)
       at tt, ss and ff with the code trimmed to 50 ohm in the deck and the path budget of R15
       in series: Vds margin 122.8, 57.4 and 182.3 mV, off switches 452.9 mV or more below
       threshold. The pad reads 1.806 to 1.865 pF, over its 1.5 pF budget and listed open
       (the schematic read 1.425 to 1.472 pF), while ``return_loss`` in ``levels`` holds at
       11.41 dB or more.
   * - R2
     - A current-mode pre-driver gives 250 to 600 ps gate edges and closes the sub-eye width
       below 0.35 UI at ss.
     - serious
     - predrv is a CMOS inverter between the regulated VGL and VGH rails, budget 100 ps at ss.
     - ``edges`` (row ``gate_edge``), pre-drivers fed by mux4 and biased by the bias cell
       (R17): 53.0 ps at tt and 93.8 ps at ss. ``lane`` eye width 0.479 UI at ss, and energy.
   * - R3
     - Post current k/40 gives only 6.85 dB at k = 15, and on the channel the line's resistance
       pulls the reading lower still.
     - serious
     - Post current k/32 of main. The de-emphasis deck reads DC levels into 100 ohm and 1 pF per
       side with no line.
     - ``deemph`` (rows ``deemph_zero``, ``deemph_max``, ``deemph_step``) at every corner:
       0.0007 dB, 8.765 dB and 0.646 dB at worst. The same deck reads k = 0 on the channel at
       -8.60 to -8.69 dB at UI 1 and -1.46 to -1.50 dB at UI 7 against the outer level on the
       resistive load (``channel_ui1_db``, ``channel_ui7_db``, information only).
   * - R4
     - A single NMOS pair across the pads reads the common mode low by v²/(2·Vov) at the outer
       level, so the loop sets the true common mode 60 to 140 mV high.
     - serious
     - Two NMOS pairs, each comparing one pad with vcmref, drains cross-summed, so the detector is
       odd-symmetric and the swing adds no offset.
     - ``cmdet`` (row ``cmdet_error``, known answer 0 within 2 mV) to ±450 mV (R16) at every
       corner and both temperature ends: 1.785 mV at worst (ss, -40 °C). A degeneration resistor
       planted one digit short reads 10.1 to 11.4 mV there and is caught. The deck balances named
       devices, so a cross-sum wiring slip is not caught and stays a listed miss. ``vcm_low`` and
       ``vcm_high`` in ``levels`` at all four static levels: 0.8695 to 0.9140 V over the corners
       and temperatures, 0.8817 to 0.9175 V over 8 samples at tt. The common mode during data is
       R16's burst.
   * - R5
     - The CM plant is about 280 pF of pads and the line's even mode, so the loop must integrate,
       winds up in IDLE and settles too slowly at release. The line's peak is at its half wave.
     - serious
     - Integrating loop with a zero and a pole, the channel attached in every loop run, and the
       idle state of R9 and R13.
     - ``cmloop`` (rows ``cmloop_phase_margin``, ``cmloop_gain_margin``) at every corner: 65.81°
       and 14.76 dB at ff at worst. ``wake`` for the release.
   * - R6
     - Driver decks without their real loads read return loss 4.6 dB optimistic and put the CM
       loop crossing at the wrong frequency.
     - serious
     - Each deck instantiates its load: pads and channel for the lane, levels, wake and the CM
       loop, pads into 100 ohm and 1 pF per side for de-emphasis.
     - every deck above carries its load. ``levels`` prints the pad capacitance that its
       return-loss run sees.
   * - R7
     - A linear level trim from mid-scale needs up to 33 passes and overruns 2048 word clocks,
       and RLM has no sign to step on.
     - serious
     - Six-bit successive approximation on the sign of s2 - (s1 + s3)/2, the four levels in a
       fixed order, each after a settling wait (24 word clocks, see the failures), an end code kept
       with trim_error.
     - ``logic``: LSB ratio errors of -20, -12, -4, +4, +12 and +22% on the link model at tt, ss
       and ff, each final trim within one code of the model's best and trim_error only beyond the
       range (51 cases, no failure). ``model`` (row ``cal_clocks``, 1512 word clocks at every
       corner) and ``levels`` (``rlm_trimmed`` and its mismatch row, 0.9949 or more).
       ``sensor_unit`` gives the ladder step, 1.660 to 1.860 mV.
   * - R8
     - The first power table gave 10.6 to 17.6 pJ/bit.
     - moderate
     - Driver 14.5 mW at k = 11, inverter pre-drivers 6 mW, about 7.1 pJ/bit.
     - ``energy`` of ``lane`` at every corner: 8.64 to 10.29 pJ/bit, over the 10 pJ stretch row
       at ff.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - In IDLE the NMOS tail gate held only on the integrator's capacitor leaks about 90 pA at ss
       and 125 °C (2 V/s), so after a long idle the tails carry a fraction of their current and
       the common mode runs off at release.
     - serious
     - In IDLE the integrator stays closed around an always-on replica of the tail stack, so the
       gate is regulated for any idle length.
     - ``stack`` prints the hold node's shift between active and idle (-4.4, +0.3 and -5.6 mV at
       tt, ss and ff). ``cmloop`` in idle (R13) and ``wake``, which enters IDLE in transient.
   * - R10
     - A termination needing code 66: the ZQ search ends at 63, and reading the comparator at
       code 0 says "higher" again, so the keep-end-code branch is never taken.
     - serious
     - zqcal has test legs that move its replica far past either end. At an end code the logic
       reads the comparator with the opposite leg: a change keeps the end code, none selects
       mid-scale, and both set zq_error.
     - ``zqcal`` at tt, ss and ff (rows ``zqcal_test_lo``, ``zqcal_test_hi`` and the two codes
       rows): with test_lo the replica reads 48.4 to 50.7% below the code-63 value and out is 0 at
       every code, with test_hi 83.5 to 132.4% above code 0 and out is 1 at every code. ``logic``:
       cases needing code 66 (63, zq_error) and -3 (0, zq_error), a dead comparator (32, zq_error),
       the bench resistor missing (32, zq_error, PRBS still sent), in-range cases with no error.
   * - R11
     - The tails drive about 280 pF with a high output impedance, so an integrating amplifier
       leaves the phase margin near 0°, and a zero alone keeps the gain near 1 at the line's
       half-wave peak.
     - serious
     - Zero below the crossing, pole near 20 MHz, 150 pF centre-tap capacitor.
     - ``cmloop`` at three corners with the channel (R5).
   * - R12
     - Release at ss, post code 11: a lasting P/N error of 0.4 mA stays outside 20 mV until
       227 ns, and the replica at vcmref drain voltages, a detector restarting at release, the
       hold switch's charge and the P tails kicking pbias add up to 166 to 205 ns.
     - serious
     - The replica is the whole stack at the real drain voltages, the pad detector stays biased
       in IDLE, the unused detector output is held at the hold voltage, and pbias has a buffer of
       about 50 ohm.
     - ``wake`` (rows ``wake_cm``, ``wake_level`` at ss, ``wake_cm_mismatch`` over 8 samples at
       tt): 27.97 ns and 10.3 ns at ss with 0.110 mA of P/N error at release, and 23.97 to
       116.0 ns over the 8 samples with a P/N error of 0.047 to 0.239 mA.
   * - R13
     - In IDLE the integrator drives the small replica node instead of 400 pF, so its loop gain is
       4.5 to 9 times higher and crosses at 56 to 97 MHz.
     - serious
     - A capacitor on the replica node (11.5 pF on the drawn driver) scales the IDLE plant to the
       active one.
     - ``cmloop`` in idle (rows ``cmloop_phase_margin_idle``, ``cmloop_gain_margin_idle``):
       63.99°, 64.58° and 63.55°, 20.59, 20.76 and 20.40 dB at tt, ss and ff.
   * - R14
     - At ss and k = 15 the bandgap lifts the common mode to 0.9 V and the trimmed termination
       lowers the swing by only 21 mV, so the pad high reaches 1.12 V and the PMOS switch runs
       about 30 mV short of saturation.
     - serious
     - prebias re-splits the top headroom 0.40 to 0.60 with its replica centred on vcmref, and the
       PMOS switch is 88 µm/mA.
     - ``stack`` with the bandgap and the trimmed code (R1): pad high 1.113 to 1.123 V, margin
       57.4 mV at ss. ``bias_unit`` (row ``vcmref``): 0.8920 to 0.8996 V at every corner and
       both temperature ends.

Third review
------------

After drv was drawn, the design as built was read against the plan, and the plan's new sections
(drawn-driver rules, the board-team model, the logic's implementation, the CI budget) were reviewed
by the same rules. R18 to R24 belong to parts that are not built yet or to CI time, and their runs
come with those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - Each pad port was labelled on the detector's 1 um sense tap, about 24 ohm (29 ohm at ss)
       from the switches and termination, and the supply ports at the far ends of their tracks.
       The capacitance-only extraction hides it, and with the bond pad on the port the outer
       level would fall from 302 to about 243 mV.
     - serious
     - Pad ports on metal-5 plates over each pad's half of the switch bank, joined to the
       termination by 10 um bands, the sense taps thin branches off the plates, supply ports on
       metal-4 and metal-5 straps over the supply buses, cut arrays on every current path.
     - ``paths`` of ``signoff/drv.toml`` (rows ``path_vdd_drop``, ``path_vss_drop``,
       ``path_padp_drop``, ``path_padn_drop``, 3 mV each) from Magic's resistance extraction of the
       layout and an op at k = 15 peak current at both peak symbols: vdd 1.57, 1.76 and 1.32 mV and
       vss 1.65, 2.15 and 1.31 mV at tt, ss and ff (met), padp 3.38, 5.06 and 2.22 mV and padn 3.37,
       5.00 and 2.19 mV (over 3 mV at tt and ss). The pad rows stay open after three recorded layout
       attempts (the path through the N switches' contacts and via1). ``stack`` at every corner with
       the full 3 mV budget in series with each port (0.291 ohm on vdd, 0.294 ohm on vss, 0.690 ohm
       on each pad at ss): Vds margin 57.4 mV at ss.
   * - R16
     - ``cmdet`` forced the pads over ±250 mV only, while they swing ±302 mV at the outer level and
       about ±440 mV at a k = 15 transition, and no bench read the common mode during data.
     - serious
     - The detector is checked to ±450 mV. It holds there, so it was not changed.
     - ``cmdet`` (row ``cmdet_error``) to ±450 mV at every corner and both temperature ends: 1.785
       mV at worst, at ss and -40 °C, where it is largest at ±450 mV. ``edges`` runs a 64-symbol
       PRBS7 burst at post code 15 through the channel (row ``burst_cm_average``): 0.9006, 0.8966
       and 0.8939 V at tt, ss and ff. The instantaneous common mode is printed and listed open for
       review, since it leaves the 60 mV window for tens of picoseconds at some transitions at ss
       and ff (0.8318 to 0.9207 V at ss, 0.8429 to 0.9697 V at ff).
   * - R17
     - ``drvcm`` held the gate rails and bias at their tt values at every corner, and ``edges`` fed
       the pre-drivers from ideal sinks, an ideal vcmref and 40 ps ramps.
     - moderate
     - ``drvcm`` and ``paths`` take the rails, gate drive and bias from the bias, prebias and
       pre-driver cells at each corner. ``edges`` is driven by the bias cell, clkbuf and mux4.
     - ``drvcm`` (row ``drv_common_mode``) at every corner and both temperature ends: 0.8755 to
       0.9110 V, with VGL, VGH, the gate drive and ibias of each corner and temperature. ``edges``
       (row ``gate_edge``): 53.0 ps at tt and 93.8 ps at ss (48.7 ps at ff).
   * - R18
     - IBIS I-V tables swept with the CM loop active would rail the N tails and give a 0 ohm low
       level.
     - serious
     - Tables with the centre tap and the N-tail gate held.
     - The run of ``make ibis`` that wrote ``ibis/nanpam4.ibs`` (transistors, drv extracted)
       printed each state's small-signal resistance from the tables at its level into 50 ohm to
       0.9 V: 49.85 and 49.70 ohm at tt (+3 and -3), 50.17 and 49.70 ohm at ss, 49.54 and
       49.31 ohm at ff, with the pull tables alone at 3.8 to 6.9 kohm. The ``ibis`` bench at tt
       printed the same.
   * - R19
     - The termination and C_comp counted twice in the IBIS tables.
     - serious
     - Pull tables less the clamps, switching coefficients solved with C_comp.
     - The run of ``make ibis`` that wrote the file: the pull and clamp tables summed give the
       measured currents within 0.00013, 0.00018 and 0.00034% at tt, ss and ff (row
       ``ibis_table_sum``, 1%). The clean-clone run at 8e68ad7: the ``ibis`` bench printed the
       same sums (0.00013, 0.00018 and 0.00034%) and rebuilt each corner's column with 0%
       difference from the committed one (``ibis_column``); ``lane`` replayed each waveform into
       its own fixture within 0.38% (rows ``ibis_replay_rising`` and ``ibis_replay_falling``), and
       the IBIS-AMI eye read 6.18, 7.99 and 8.35% from the transistor lane's smallest sub-eye at
       tt, ss and ff (``ibis_agreement``, 20%).
   * - R20
     - pyibis-ami keeps only typical voltage references, and refuses a file without
       [Manufacturer] and [Package].
     - serious
     - Each column read against its own [Voltage Range]; the file carries both keywords.
     - ``tests/test_ibis.py``: the reader takes a min column against 1.71 V, and a 50 ohm pull-up
       on each column's rail reads 1.71, 1.8 and 1.89 V open-circuit at ss, tt and ff in ngspice.
       ``tests/test_ami.py``: pyibis-ami parses the committed .ibs and .ami and loads the library
       in ``make test``; both passed in the clean-clone runs at 8e68ad7 and e521aa7.
   * - R21
     - CI is bound by CPU, with 26 characterisations of the link model and the faults after
       everything else.
     - serious
     - Each bench characterises only what it uses, the settled block runs and ``edges`` run
       under KLU, drv's configuration simulates the folded extraction, and every bench prints its
       CPU seconds.
     - ``model.cpu_table`` on the clean-clone run at 51e4c32 (README, CI time): 14570 CPU s in the
       slice's spec stage against 8000 and 49.9 minutes against 30, with one other job sharing the
       machine. At e521aa7, with the ``ibis`` bench added (about 300 CPU s a corner): 17310 CPU s
       and 59.0 minutes. Not met, and open in ``signoff/pending`` with the three changes made.
   * - R22
     - The ZQ search truncates, so a termination that fits an end code is flagged or lands a
       code low.
     - moderate
     - Decide at the midpoint between codes: the replica runs half a step light, code 0 is read
       at -0.5, and an over leg reads code 63 at 63.5.
     - ``logic`` at 51e4c32: 16 cases a corner with the crossing from -3 to 66 around both end
       codes, all met at tt, ss and ff. ``zqcal`` (schematic): the over leg moves the turn by one
       code at every corner, and the calibration error over 8 samples reads -0.10 to +0.64 steps.
   * - R23
     - The logic bench trains on links built from the schematic cells, not from the lane's
       netlists with drv extracted.
     - moderate
     - Build the logic bench's links from the lane's netlists.
     - ``logic`` at 51e4c32 on signoff's netlist with drv extracted, at tt, ss and ff: 93 cases,
       no failure.
   * - R24
     - At 1.95 V the kit's 100 °C library is faster on some arcs than the -40 °C one.
     - moderate
     - Hold timed at both fast libraries.
     - Not run yet: the logic's OpenROAD flow is not built (``signoff/pending``).
   * - cm-trim
     - The datasheet and the sequencer said the common mode settles before TRIM; it is still
       settling when TRIM starts.
     - minor
     - Datasheet and comment corrected.
     - None: no bench trains from power-up through TRIM on transistors.
