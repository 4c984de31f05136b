Crossed corners
===============

The three locked corners pair the slow process with the low supply and 125 °C, and the fast
process with the high supply and -40 °C. The supply and temperature ranges of the specification
also allow other pairings, and we ran four of them once, outside CI, on the schematic
(transistors with junction areas and estimated wire loads, no layout). In two of them the slow
process meets the cold end and the fast process the hot end, both at the low supply. In the other
two the kit's resistors and capacitors move while the transistors stay typical.

============  =======  ======  ======  =========  ==========
Crossing      Process  Supply  Temp.   Resistors  Capacitors
============  =======  ======  ======  =========  ==========
ss_cold       ss       1.71 V  -40 °C  high       high
ff_hot_low    ff       1.71 V  125 °C  low        low
tt_rc_high    tt       1.8 V   25 °C   high       high
tt_rc_low     tt       1.8 V   25 °C   low        low
============  =======  ======  ======  =========  ==========

Every bench ran through ``signoff sim`` with a private configuration of kind models that holds
only these four corners, and the benches under the names and decks they have in
``signoff/nanpam4.toml`` (sensor and zqcal added to the library cells), one bench and one crossing
a run::

    signoff sim crossed.toml stack --corner ff_hot_low

The benches were ``clkbuf_unit``, ``ser2_unit``, ``retime4_unit``, ``mux4_unit``, ``pad_unit``,
``stack``, ``edges``, ``cmloop``, ``bias_unit``, ``zqcal``, ``sensor_unit`` and ``wake`` (at ss_cold
only). The ``outer`` deck was run at the same crossings separately. CI judges none of this. The
limit column gives the row of ``signoff/nanpam4.toml`` where the figure has one, and the other
figures are printed for comparison with the locked corners.

At tt_rc_high and tt_rc_low clkbuf, ser2, mux4 and pad print identical figures, and retime4
differs only in the fourth digit. Only the resistor and capacitor models change between these two
crossings, and the data-path cells hold no kit resistor or capacitor (the pad only a short metal
resistor). A limit with corners in parentheses holds at those corners only.

Data path
---------

The four data-path benches read their known answers right (``checker_failures`` and
``selfcheck_errors`` are 0) and found no wrong bit or symbol at any crossing. The UI limits are the
25 ps phase-error budget of the plan.

==============================  =======  ==========  ==========  =========  ==========
Figure                          ss_cold  ff_hot_low  tt_rc_high  tt_rc_low  Limit
==============================  =======  ==========  ==========  =========  ==========
clkbuf_unit.p_rise_ps           60.4     61.9        53.8        53.8
clkbuf_unit.p_fall_ps           53.3     68.8        54.2        54.2
clkbuf_unit.p_delay_ps          225.8    192.9       186.1       186.1
clkbuf_unit.p_dcd_ps            -2.3     -1.0        1.1         1.1
clkbuf_unit.ck_rise_ps          37.1     41.6        34.7        34.7
ser2_unit.wrong_bits            0        0           0           0
ser2_unit.unsettled_bits        0        0           0           0
ser2_unit.ckq_rise_max_ps       151.3    115.7       119.9       119.9
ser2_unit.ckq_fall_max_ps       155.9    115.8       119.7       119.7
retime4_unit.wrong_symbols      0        0           0           0
retime4_unit.hold_late_errors   0        0           0           0
retime4_unit.hold_early_errors  0        0           0           0
retime4_unit.clock_to_r_max_ps  197.5    157.9       158.2       158.2
retime4_unit.r_edge_ps          81.4     70.2        67.8        67.8
mux4_unit.wrong_symbols         0        0           0           0
mux4_unit.ui_min_ps             497.3    497.5       497.6       497.6      475 (plan)
mux4_unit.ui_max_ps             502.7    502.6       502.4       502.4      525 (plan)
mux4_unit.crossing_skew_ps      14.5     17.1        6.7         6.7
mux4_unit.edge_ps               51.4     63.3        56.3        56.3
pad_unit.pad_cap_pf             0.572    0.519       0.545       0.545
==============================  =======  ==========  ==========  =========  ==========

Driver, pads and common-mode loop
---------------------------------

``stack`` finds its own ZQ code for 50 ohm at 1 mA before it reads the margins at k = 15.

============================  =======  ==========  ==========  =========  ================
Figure                        ss_cold  ff_hot_low  tt_rc_high  tt_rc_low  Limit
============================  =======  ==========  ==========  =========  ================
stack.zq_code                 63       29          47          18
stack.zq_half_ohm             50.07    49.92       50.01       50.12
stack.vds_margin_min_mv       100.5    -17.3       106.7       118.3      min 50
stack.off_margin_min_mv       870.4    406.4       561.7       598.0      min 300
stack.pad_capacitance_pf      1.706    2.035       1.534       1.618      max 1.5
stack.level_mv                399.2    456.0       437.7       449.2
outer.outer_level_mv          272.93   309.02      298.54      306.32     271.8 to 332.1
stack.pad_high_v              1.120    1.111       1.129       1.124
stack.hold_idle_shift_mv      -3.85    -5.27       -4.90       -4.10
stack.replica_offset_mv       18.16    -14.83      5.24        -4.58
edges.gate_edge_ps            73.3     88.1        55.6        53.0       max 100 (tt, ss)
edges.pad_edge_ps             121.3    112.8       112.5       100.7
edges.crossing_spread_ps      12.8     14.6        10.2        9.2
edges.rail_low_v              0.259    0.606       0.490       0.469
edges.rail_high_v             1.363    1.228       1.307       1.331
cmloop.unity_gain_mhz         6.44     7.17        6.36        8.09
cmloop.phase_margin_deg       60.23    61.54       61.21       61.99      min 60
cmloop.gain_margin_db         15.66    13.62       15.96       10.96      min 10
cmloop.phase_margin_idle_deg  62.30    62.44       62.69       62.66      min 60
cmloop.gain_margin_idle_db    18.94    18.31       19.88       19.12      min 10
============================  =======  ==========  ==========  =========  ================

Bias
----

``bias_unit`` searches the ZQ code with 3 mA through a copy of one termination half, and reads the
output currents at that code.

==============================  ========  ==========  ==========  =========  ============
Figure                          ss_cold   ff_hot_low  tt_rc_high  tt_rc_low  Limit
==============================  ========  ==========  ==========  =========  ============
bias_unit.zq_code               63        24          47          18
bias_unit.termination_half_ohm  54.36     50.20       49.95       50.09
bias_unit.vcmref                0.9013    0.8974      0.9039      0.9038     0.88 to 0.92
bias_unit.ibias0_ua             87.5      100.5       99.9        100.4
bias_unit.ibias1_ua             89.5      101.1       101.6       101.4
bias_unit.supply_ua             181.7     215.0       195.3       224.8
bias_unit.supply_off_ua         7.04e-05  0.126       0.00036     0.000358
bias_unit.startup_us            20.07     20.07       20.09       20.03
bias_unit.wake_ns               1970      1287        1607        1225
==============================  ========  ==========  ==========  =========  ============

ZQ calibration
--------------

``zqcal`` sweeps the code against the 200 ohm bench resistor. At ss_cold it found no code boundary
and so printed no figure that depends on one (shown as --).

==========================  =======  ==========  ==========  =========  =======================
Figure                      ss_cold  ff_hot_low  tt_rc_high  tt_rc_low  Limit
==========================  =======  ==========  ==========  =========  =======================
zqcal.code_boundary         --       24          48          19
zqcal.tracking_error_pct    --       -0.37       0.70        0.80       -2 to 2
zqcal.calibrated_error_pct  --       0.31        -1.13       -1.05
zqcal.code0_half_ohm        --       65.34       82.35       62.13
zqcal.code63_half_ohm       --       36.41       43.95       33.62
zqcal.out_delay_ns          --       0.867       0.833       0.854      max 2
zqcal.offset_mv             --       0.067       -0.050      -0.001     -2 to 2 (tt, 8 samples)
zqcal.offset_steps          --       -0.44       0.61        0.65       -1 to 1 (tt, 8 samples)
zqcal.test_lo_margin_pct    55.1     51.0        51.1        48.3       min 30
zqcal.test_hi_margin_pct    97.5     103.6       94.5        116.0      min 30
zqcal.test_lo_codes_ok      1        1           1           1          min 1
zqcal.test_hi_codes_ok      1        1           1           1          min 1
zqcal.supply_enabled_ma     3.52     4.56        4.74        4.82
zqcal.supply_disabled_ua    0.08     76.98       0.17        0.17       max 5
==========================  =======  ==========  ==========  =========  =======================

Level sensor
------------

``sensor_unit`` reads the ladder, the offset (a search in 0.25 mV steps, each decision read 2.5 ns
after the clock edge), the decision time at 1 mV of overdrive, kick-back, pad load and the disabled
state. The configuration holds no sensor row yet, so no limit is given. The cell changed while
these runs went on, so the tt_rc columns come from a slightly later netlist than the other two.

==================================  ========  ==========  ==========  =========  =====
Figure                              ss_cold   ff_hot_low  tt_rc_high  tt_rc_low  Limit
==================================  ========  ==========  ==========  =========  =====
sensor_unit.supply_ua               126.9     155.9       129.8       160.1
sensor_unit.ladder_step_mv          1.674     1.671       1.764       1.757
sensor_unit.ladder_dnl_max          8.41e-06  0.00016     8.79e-06    6.68e-06
sensor_unit.ladder_low_mv           -428.4    -427.7      -451.6      -449.8
sensor_unit.ladder_high_mv          426.8     426.0       449.8       448.1
sensor_unit.ladder_centre_error_mv  -30.47    -32.82      -4.32       -5.25
sensor_unit.ladder_decode_error_mv  0.000727  0.00385     0.000382    0.000382
sensor_unit.settle_error_steps      1.03      0.95        1.20        0.63
sensor_unit.settle_full_steps       8.29      5.87        6.46        3.94
sensor_unit.offset_mv               6.625     -0.125      -0.375      -0.375
sensor_unit.decision_ns             --        0.948       1.344       1.146
sensor_unit.kickback_mv             0.16      0.43        0.35        0.34
sensor_unit.kickback_diff_mv        0.06      0.05        0.08        0.08
sensor_unit.pad_cap_ff              4.5       4.2         4.3         4.5
sensor_unit.off_supply_na           1.4       16813.3     23.2        23.2
sensor_unit.off_out_v               2.15e-09  0.000255    3.61e-07    3.61e-07
==================================  ========  ==========  ==========  =========  =====

Idle release
------------

``wake`` takes about 2 minutes a run and was run at ss_cold only.

====================  =======  ============
Figure                ss_cold  Limit
====================  =======  ============
wake.zq_code          63
wake.cm_settle_ns     10.1     max 150 (ss)
wake.level_settle_ns  17.6     max 150 (ss)
wake.pn_error_ma      0.052
wake.cm_final_v       0.921
wake.level_final_mv   197.2
====================  =======  ============

Second round
------------

The driver, bias, sensor and zqcal were changed after the runs above, and the benches of the
changed blocks were run once more at the four crossings (``signoff sim``, schematic). The tables
above keep the first figures; the failures they show are mended as follows.

=================================  =======  ==========  ==========  =========  ================
Figure                             ss_cold  ff_hot_low  tt_rc_high  tt_rc_low  Limit
=================================  =======  ==========  ==========  =========  ================
stack.vds_margin_min_mv            101.2    57.6        114.3       126.9      min 50
stack.pad_capacitance_pf           1.425    1.552       1.382       1.475      max 1.5
outer.outer_level_mv               294.4    306.5       300.6       308.6      271.8 to 332.1
sensor_unit.decision_ns            1.121    0.760       0.776       0.776      max 2
sensor_unit.settle_error_steps     0.30     0.19        0.12        0.16       max 1
sensor_unit.offset_mv              -0.125   0.125       0.125       0.125
sensor_unit.pad_cap_ff             16.1     14.2        14.3        14.6       max 20
sensor_unit.off_supply_na          0.44     1385        2.66        2.66
=================================  =======  ==========  ==========  =========  ================

The VGL regulator of prebias now has a 0.25 V level shift in front of its shunt, which lifts VGL
to 0.65 V at ff_hot_low and puts the PMOS switch back in saturation. The ZQ switches of the
termination sit in an isolated p-well tied to the centre tap, so body effect no longer doubles
their resistance at ss_cold, and the fixed legs are shorter. ``stack`` then finds codes 12 to 51
over the three locked corners and the four crossings (41 at ss_cold), with 12 codes to spare at
each end, and ``bias_unit`` reads vcmref 0.892 to 0.900 V and ibias0 96.1 to 102.4 µA at the
crossings. The CM loop keeps 68.9° and 14.2 dB or more when active and 62.0° and 17.9 dB or more
in idle there. The sensor's StrongARM has low-threshold inputs, which decide in 1.12 ns at
ss_cold, and a switch on its decoder supply brings its disabled current at ff_hot_low from
16.8 to 1.4 µA. The pad capacitance at ff_hot_low (1.552 pF) is over the 1.5 pF budget that the
row holds at the locked corners only, and the off switches keep 308.9 mV against 300 mV there.
zqcal follows the termination's new legs with the same body ties. Run again at ss_cold and
ff_hot_low on the final cells, it finds its boundary at both:

============================  =======  ==========  =======================
Figure                        ss_cold  ff_hot_low  Limit
============================  =======  ==========  =======================
zqcal.code_boundary           41       20
zqcal.tracking_error_pct      -0.17    -0.16       -2 to 2
zqcal.calibrated_error_pct    -0.21    -0.43
zqcal.offset_steps            -0.53    -0.24       -1 to 1 (tt, 8 samples)
zqcal.out_delay_ns            1.070    0.826       max 2
zqcal.test_lo_margin_pct      48.4     50.2        min 30
zqcal.test_hi_margin_pct      97.4     103.5       min 30
zqcal.supply_disabled_ua      0.08     77.08       max 5
============================  =======  ==========  =======================

The 800 µm standard-threshold header still leaks 77 µA at ff_hot_low with the cell disabled, which
stays listed. A 400 µm high-threshold header cut it to 1.2 µA but moved the calibration at ss by
2.76 steps (``doc/failures.rst``), so it was not kept.

Failures and figures near their limits
--------------------------------------

PMOS switch out of saturation at ff_hot_low
   ``stack.vds_margin_min_mv`` reads -17.3 mV against the 50 mV row, so the four PMOS switches
   (``mpsmsbp``, ``mpslsbp``, ``mpspostmp``, ``mpspostlp``) run 17 mV into triode. A copy of the
   deck that prints the MSB switch's operating point gives Vsd 269 mV against Vdsat 286 mV, with
   Vsg 837 mV, a threshold of 536 mV, VGL at 0.548 V, the tail node at 1.390 V and the pad high at
   1.111 V. The PMOS tail above it keeps 135 mV of margin at the same point, so the top headroom is
   enough but prebias splits it the wrong way. With the fast process at 125 °C the switch needs
   0.30 V of overdrive for its current, 50 mV more than the plan's 0.25 V, and its source (VGL plus
   Vsg) sits too close to the pad high. To first order, VGL about 75 mV higher would leave the
   switch and the tail near 59 mV each. The locked corners miss this because ss, the other 1.71 V
   corner, has the slow switch, and ff has 1.89 V.

Pad capacitance over budget at every crossing
   ``stack.pad_capacitance_pf`` reads 1.53 to 2.03 pF against 1.5 pF. The row is already open at
   the locked corners (1.57 to 1.70 pF). The worst value, 2.03 pF at ff_hot_low, is close to the
   2.1 pF at which the return loss reaches 10 dB. The pad block alone reads 0.52 pF there, so the
   driver adds 1.5 pF. We have not isolated the extra 0.3 pF over the locked corners. The switch in
   triode (above) is the likely cause, since it ties the large PMOS tail drain node to the pad
   through a low resistance.

ZQ calibration finds no boundary at ss_cold
   The comparator reads "higher" at every code, so ``code_boundary``, ``tracking_error_pct``,
   ``out_delay_ns``, ``offset_mv`` and ``offset_steps`` are not printed, and the rows
   ``zqcal_tracking`` and ``zqcal_delay`` would fail there. The test legs still work, so by the
   logic's end-code rule (not run here) calibration would keep code 63 and set zq_error. A copy of
   the deck that prints the sweep's end points reads the replica at 51.1 ohm a half at code 63,
   against 49.0 ohm for the termination copy, while at code 0 both read 80.4 ohm. The error
   (+4.4% at code 63) thus sits in the switched legs. The replica is read with about 0.84 V across
   it and the termination copy with 10 mV. The likely cause is the replica's NMOS switches, whose
   resistance depends on Vds most where their overdrive is least, at ss, -40 °C and 1.71 V. The
   termination itself has hardly any range left there either. ``stack`` finds code 63 at
   50.07 ohm with 1 mA and ``bias_unit`` code 63 at 54.36 ohm with 3 mA, so the code range of
   about ±30% does not cover the resistor's high corner at -40 °C with the slow switch. With the
   switches' bodies on the centre tap and shorter fixed legs, the second round finds the boundary
   at code 41 there.

Outer level at its lower limit at ss_cold
   ``outer.outer_level_mv`` reads 272.93 mV, 1.1 mV above the 271.8 mV row (-9.6% of the
   301.94 mV read at tt). The termination runs out of range there (code 63 reads 54.4 ohm), and
   the tail reference from bias follows the ZQ code, so ``bias_unit`` gives 87.5 µA on ibias0
   instead of 100 µA. Both come from the ZQ range above.

zqcal disabled current at ff_hot_low
   ``zqcal.supply_disabled_ua`` reads 77.0 µA against 5 µA. An operating point with en low shows
   75.6 µA through the 800 µm PMOS header of the replica (off, gate at the supply), and 71.8 µA of
   it flows on through the replica and the bench resistor. This is subthreshold leakage of the
   fast process at 125 °C, which no locked corner combines. A header with less leakage (a high
   threshold device, a longer channel or two devices in series) would bring it down.

Sensor decision too slow for its bench at ss_cold
   ``sensor_unit`` stops at ss_cold with the measures ``rising_out`` and ``falling_out`` finding
   nothing, so ``decision_ns`` is not printed. The offset search there reads 6.625 mV against
   -0.375 to -0.125 mV elsewhere. A second ss_cold run on the cell's later netlist ends the same
   way, with 6.375 mV. A copy of the deck run with fixed inputs shows why. With +1 mV
   the output crosses half supply about 2.7 ns after the clock edge, and with +3 mV about 2.5 ns
   after it, while -1 and -3 mV correctly leave it low. The search reads each decision 2.5 ns after
   the edge, so it takes slow positive decisions for negative ones and moves its trip point up by
   the overdrive that resolves in 2.5 ns. The decision-time step then sits at 5.6 and 7.6 mV, both
   on the same side of the real trip point, and the output never moves. The real offset is within
   ±1 mV, and the real fault is the decision time of about 2.7 ns at 1 mV, against 1.55 ns at the
   locked ss corner and 0.95 to 1.34 ns at the other crossings. The likely cause is the latch's
   small gate overdrive with the slow process at -40 °C and 1.71 V, where the thresholds are
   highest.

Sensor ladder centre at 1.71 V
   ``sensor_unit.ladder_centre_error_mv`` reads -30.5 and -32.8 mV at the two 1.71 V crossings,
   and -4.3 and -5.3 mV at 1.8 V. The step (1.67 against 1.76 mV) and the span scale with the
   supply too, so the ladder follows the supply rather than vcmref. The same deck at the locked ss
   corner, also at 1.71 V, reads -30.6 mV, so this is not new at the crossings. The level trim
   compares the four levels with each other, and a common shift should cancel there.
   Those runs read the centre against vcmref. The sensor has no vcmref port now, and the deck
   reads the centre against the pads' common mode, held at 0.9 V by the bench.

Sensor disabled current at ff_hot_low
   ``sensor_unit.off_supply_na`` reads 16.8 µA at ff_hot_low, against 0.5 µA at the locked ss
   corner and 23 nA at tt. No row covers it, and it adds to the zqcal leakage above when both
   blocks are off in a hot, fast part.

Common-mode loop margins
   Every loop margin holds, but ``cmloop.phase_margin_deg`` reads 60.23° at ss_cold, 0.23° above
   the row, and ``cmloop.gain_margin_db`` reads 10.96 dB at tt_rc_low. The unity-gain frequency at
   ss_cold (6.44 MHz) is close to that at tt_rc_high (6.36 MHz, 61.21°), which has the same
   resistors and capacitors, so the lost degree likely comes from the slow, cold transistors of the
   amplifier and tails rather than from the compensation network. We did not separate it further.
   At tt_rc_low the low resistors raise the loop gain (unity gain at 8.09 MHz) and with it the
   gain at the line's half-wave peak, as at the locked ff corner, which also has low resistors
   (10.04 dB). The idle margins keep 62.3° and 18.3 dB or more.

Pre-driver edge at ff_hot_low
   ``edges.gate_edge_ps`` is slowest at ff_hot_low (88.1 ps), not at ss_cold (73.3 ps). The row
   is checked at tt and ss only, but this crossing is within 12 ps of its 100 ps. At 125 °C prebias
   sets the gate rails at 0.606 and 1.228 V, 0.62 V apart against 1.10 V at ss_cold, and the
   pre-driver inverters that run between them are likely the weaker for it. The locked ss corner
   (93.8 ps) has the same temperature and supply.

The common-mode replica of the idle loop reads 18.2 mV above vcmref at ss_cold and 14.8 mV below
at ff_hot_low (``stack.replica_offset_mv``, 0.3 mV at tt). No row covers it, and ``wake`` at ss_cold
still settles in 10.1 ns with the common mode at 0.921 V.
