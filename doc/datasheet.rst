nanpam4 PAM4 transmitter slice
==============================

nanpam4 is a PAM4 transmitter slice for 2 GBd on SKY130 at 1.8 V. A current-mode H-bridge drives a
100 ohm differential line, with MSB and LSB segments weighted 2:1 and a post-cursor segment of the
same ratio. The slice trains its own termination and level spacing after reset.

Training
--------

Training runs on the word clock (CK125, 8 ns) and takes about 1520 word clocks from the release of
reset. Every step ends by its own time-out if its block never reports done, so a wake takes at most
2051 word clocks.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - State
     - Length
     - Action
   * - RESET
     - until enable
     - Every block is off until CTRL.enable is set.
   * - BIAS_UP
     - 256 clocks
     - Bandgap, V-to-I and common-mode reference start. The bias is within 1% of its final current
       2.0 us after enable at ss and -40 C.
   * - ZQ
     - time-out 192 clocks
     - The termination code is searched against the resistor on rext. The tails come on. The
       common mode is still settling when TRIM starts, and at slow corners and -40 C the pads start
       from the supply, so the first TRIM passes can read no level.
   * - TRIM
     - time-out 1600 clocks
     - The LSB trim is searched on the four static levels at the pads.
   * - ACTIVE or IDLE
     -
     - Data, or IDLE with the tails off and every code kept. Release from IDLE takes one clock.

With CTRL.train clear, BIAS_UP goes straight to ACTIVE or IDLE with the codes the logic holds, or
those of OVERRIDE when use_override is set. A
write to DEEMPH or OVERRIDE while training runs is refused and STATUS.busy reads 1.

ZQ search
~~~~~~~~~

The ZQ search is a 6-bit successive approximation on the zqcal comparator. The replica runs half a
step light, so each trial code is judged at its midpoint with the code below, and the search ends
at the code nearest the replica's crossing. When it ends at code 63, the comparator is read once
more at 63.5 with the over leg, and when it ends at code 0, code 0 itself is read at -0.5. A
crossing inside those midpoints keeps the end code with zq_error clear. A crossing beyond them
takes one more read with the test leg that drives the replica past the other end of the range. A
comparator that changes there keeps the end code and sets zq_error, and one that does not change
tells nothing, so the code goes to mid-scale (32) and zq_error is set.

Level trim
~~~~~~~~~~

TRIM sends static symbols with the post segments off and reads the four levels at the pads with
the level sensor, each by a 9-step binary search of the ladder (1.76 mV differential steps). Each
level is entered from the same preceding level and read 24 word clocks after it starts. From the
separations s1, s2 and s3 the 6-bit trim code is a successive approximation on the sign of
s2 - (s1 + s3) / 2, one pass of four levels a bit, and a seventh pass picks the nearer of the code
and the code above it. A search that ends at trim code 0 or 63 with the criterion still pushing
past it keeps that code and sets trim_error.

Because each level is read to one ladder step, trim_error is exact only where the criterion
2 s2 - s1 - s3 at the end code lies more than two ladder steps (3.5 mV) from zero. Inside that
window at trim code 0 or 63 the flag can read either way. The logic bench judges trim_error only
outside it and prints the cases that fall inside.

Error flags
~~~~~~~~~~~

Neither error stops the lane: training always ends in ACTIVE or IDLE, so the lane carries data with
the codes it found.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - STATUS flag
     - Meaning
   * - zq_error
     - The termination lies beyond the ZQ range (end code kept), or the comparator did not respond
       to its test leg (code 32).
   * - trim_error
     - The level spacing needs more trim than the range gives, and the end code is kept.
   * - timeout
     - ZQ or TRIM did not finish within its time-out, and the sequencer moved on with the codes
       it had.
