Design review
=============

Before any circuit was drawn the plan went through a design review, and after the first lane the
revised plan (calibration, idle, bias and the link model) was reviewed again. Each finding below
names its failing case, how serious it is, the fix taken into the design, and the run that covers
it. A run named here is a bench of ``signoff/nanpam4.toml`` and its figures come from the
schematic unless the line says otherwise. Figures at each corner are in the tables that
``signoff run`` leaves in ``build/signoff/nanpam4/spec``.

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
       at tt, ss and ff with the code trimmed to 50 ohm in the deck: Vds margin 120.0, 54.8 and
       180.8 mV, off switches 448 mV or more below threshold, and the pad 1.425 to 1.472 pF
       against the 1.5 pF budget, with the P enable switches on the supply side of the tails
       (single ``signoff sim`` runs of ``stack``). ``return_loss`` in ``levels``. On the
       extracted driver (clean-clone CI run at a8598f3) the margins are 125.5, 59.9 and
       185.2 mV, but the pad reads 1.712 to 1.773 pF, over its budget and listed open, while
       ``return_loss`` holds at 11.82 dB or more.
   * - R2
     - A current-mode pre-driver gives 250 to 600 ps gate edges and closes the sub-eye width
       below 0.35 UI at ss.
     - serious
     - predrv is a CMOS inverter between the regulated VGL and VGH rails, budget 100 ps at ss.
     - ``edges`` (row ``gate_edge``): 54.2 ps at tt, 93.8 ps at ss with the wider switches of R14
       on the schematic; 52.3 and 84.0 ps on the extracted driver with pre-drivers 1.22 times
       wider (clean-clone CI run at a8598f3); ``lane`` eye width and energy.
   * - R3
     - Post current k/40 gives only 6.85 dB at k = 15, and on the channel the line's resistance
       pulls the reading lower still.
     - serious
     - Post current k/32 of main. The de-emphasis deck reads DC levels into 100 ohm and 1 pF per
       side with no line.
     - ``deemph`` (rows ``deemph_zero``, ``deemph_max``, ``deemph_step``) at every corner:
       0.0006 dB, 8.76 dB and 0.646 dB at worst. The same deck reads k = 0 on the channel at
       -8.5 to -8.6 dB at UI 1 and -1.45 to -1.49 dB at UI 7 against the outer level on the
       resistive load (``channel_ui1_db``, ``channel_ui7_db``, information only).
   * - R4
     - A single NMOS pair across the pads reads the common mode low by v²/(2·Vov) at the outer
       level, so the loop sets the true common mode 60 to 140 mV high.
     - serious
     - Two NMOS pairs, each comparing one pad with vcmref, drains cross-summed, so the detector is
       odd-symmetric and the swing adds no offset.
     - ``cmdet`` (row ``cmdet_error``, known answer 0 within 2 mV) at every corner and both
       temperature ends. A degeneration resistor planted one digit short reads 5.7 to 5.8 mV there
       and is caught. The deck balances named devices, so a cross-sum wiring slip is not caught and
       stays a listed miss. ``vcm_low`` and ``vcm_high`` in ``levels`` at all four static levels:
       0.8723 to 0.9196 V over the corners and temperatures, 0.843 to 0.966 V over 8 samples.
   * - R5
     - The CM plant is about 280 pF of pads and the line's even mode, so the loop must integrate,
       winds up in IDLE and settles too slowly at release. The line's peak is at its half wave.
     - serious
     - Integrating loop with a zero and a pole, the channel attached in every loop run, and the
       idle state of R9 and R13.
     - ``cmloop`` (rows ``cmloop_phase_margin``, ``cmloop_gain_margin``) at every corner: 61.0°
       and 10.04 dB at ff at worst. ``wake`` for the release.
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
       range. ``model`` (row ``cal_clocks``, 1512 word clocks at every corner) and ``levels``
       (``rlm_trimmed`` and its mismatch row, 0.9949 or more). ``sensor_unit`` gives the ladder
       step the model uses, 1.674 to 1.849 mV. The model's pad step settles within 0.5% after
       24 ns, well inside the 24-clock wait.
   * - R8
     - The first power table gave 10.6 to 17.6 pJ/bit.
     - moderate
     - Driver 14.5 mW at k = 11, inverter pre-drivers 6 mW, about 7.1 pJ/bit.
     - ``energy`` of ``lane`` at every corner.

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
     - ``stack`` prints the hold node's shift between active and idle (-4.5, +0.3 and -5.8 mV at
       tt, ss and ff). ``cmloop`` in idle (R13) and ``wake``, which enters IDLE in transient.
   * - R10
     - A termination needing code 66: the ZQ search ends at 63, and reading the comparator at
       code 0 says "higher" again, so the keep-end-code branch is never taken.
     - serious
     - zqcal has test legs that move its replica far past either end. At an end code the logic
       reads the comparator with the opposite leg: a change keeps the end code, none selects
       mid-scale, and both set zq_error.
     - ``zqcal`` at tt, ss and ff (rows ``zqcal_test_lo``, ``zqcal_test_hi`` and the two codes
       rows): with test_lo the replica reads 49 to 53% below the code-63 value and out is 0 at
       every code, with test_hi 84 to 132% above code 0 and out is 1 at every code. ``logic``:
       cases needing code 66 (63, zq_error) and -3 (0, zq_error), a dead comparator (32,
       zq_error), the bench resistor missing (32, zq_error, PRBS still sent), in-range cases with
       no error.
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
       tt): 21.8 ns and 6.4 ns at ss with 0.014 mA of P/N error at release; over 8 samples run
       by hand at tt, 110.2 ns at worst and P/N error within ±0.16 mA.
   * - R13
     - In IDLE the integrator drives the small replica node instead of 400 pF, so its loop gain is
       4.5 to 9 times higher and crosses at 56 to 97 MHz.
     - serious
     - A capacitor on the replica node (9 pF) scales the IDLE plant to the active one.
     - ``cmloop`` in idle (rows ``cmloop_phase_margin_idle``, ``cmloop_gain_margin_idle``):
       62.7°, 63.5° and 61.8°, 19.5, 19.6 and 19.0 dB at tt, ss and ff.
   * - R14
     - At ss and k = 15 the bandgap lifts the common mode to 0.9 V and the trimmed termination
       lowers the swing by only 21 mV, so the pad high reaches 1.12 V and the PMOS switch runs
       about 30 mV short of saturation.
     - serious
     - prebias re-splits the top headroom 0.40 to 0.60 with its replica centred on vcmref, and the
       PMOS switch is 88 µm/mA.
     - ``stack`` with the bandgap and the trimmed code (R1): pad high 1.118 to 1.126 V, margin
       54.2 mV at ss. ``bias_unit`` (row ``vcmref``): 0.8987 to 0.9038 V at every corner and
       both temperature ends.
