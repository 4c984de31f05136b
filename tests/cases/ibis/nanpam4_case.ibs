[IBIS Ver]      7.0
[File Name]     nanpam4_case.ibs
[File Rev]      1.0
[Date]          December 21, 2026
[Source]        Test case for model/ami.py: linear 50 ohm pull tables and
                10 ohm clamps below -0.6 V, no measured data.
[Component]     nanpam4_case
[Manufacturer]  nanpam4 project
[Package]
| variable      typ       min       max
R_pkg           0.20      0.15      0.25
L_pkg           1.0nH     0.8nH     1.2nH
C_pkg           0.30pF    0.25pF    0.35pF
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
A1     padp         nanpam4_tx  0.20   1.0nH  0.30pF
A2     padn         nanpam4_tx  0.20   1.0nH  0.30pF
A3     vdd          POWER
A4     vss          GND
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
A1          A2       0.1V   0ns         NA          NA
[Model]         nanpam4_tx
Model_type      Output
C_comp          1.5pF     1.4pF     1.6pF
[Temperature Range]  25   125  -40
[Voltage Range]      1.8  1.71 1.89
[Pulldown]
| voltage     I(typ)      I(min)      I(max)
 -1.80    -36.000mA   -32.727mA   -40.000mA
 -0.90    -18.000mA   -16.364mA   -20.000mA
  0.00      0.000mA     0.000mA     0.000mA
  0.90     18.000mA    16.364mA    20.000mA
  1.80     36.000mA    32.727mA    40.000mA
  2.70     54.000mA    49.091mA    60.000mA
  3.60     72.000mA    65.455mA    80.000mA
[Pullup]
| voltage     I(typ)      I(min)      I(max)
 -1.80     36.000mA    32.727mA    40.000mA
 -0.90     18.000mA    16.364mA    20.000mA
  0.00      0.000mA     0.000mA     0.000mA
  0.90    -18.000mA   -16.364mA   -20.000mA
  1.80    -36.000mA   -32.727mA   -40.000mA
  2.70    -54.000mA   -49.091mA   -60.000mA
  3.60    -72.000mA   -65.455mA   -80.000mA
[GND Clamp]
| voltage     I(typ)      I(min)      I(max)
 -1.80   -120.000mA  -120.000mA  -120.000mA
 -0.90    -30.000mA   -30.000mA   -30.000mA
  0.00      0.000mA     0.000mA     0.000mA
  0.90      0.000mA     0.000mA     0.000mA
  1.80      0.000mA     0.000mA     0.000mA
  2.70      0.000mA     0.000mA     0.000mA
  3.60      0.000mA     0.000mA     0.000mA
[POWER Clamp]
| voltage     I(typ)      I(min)      I(max)
 -1.80   -120.000mA  -120.000mA  -120.000mA
 -0.90    -30.000mA   -30.000mA   -30.000mA
  0.00      0.000mA     0.000mA     0.000mA
  0.90      0.000mA     0.000mA     0.000mA
  1.80      0.000mA     0.000mA     0.000mA
  2.70      0.000mA     0.000mA     0.000mA
  3.60      0.000mA     0.000mA     0.000mA
[Ramp]
| variable    typ           min           max
dV/dt_r       0.45/0.10n    0.43/0.12n    0.47/0.08n
dV/dt_f       0.45/0.10n    0.43/0.12n    0.47/0.08n
R_load = 50
[Algorithmic Model]
Executable Linux_gcc_64 nanpam4_ami.so nanpam4.ami
[End Algorithmic Model]
[End]
