Current DAC start-up, third attempt
===================================

Revision d7815be. The VF capacitor was also returned to VDD, so VF starts
above its level while the VDD-referred follower sets VCASC, and the divider
diodes were shortened to 1u x 5u (10 nA at ss_cold and 3.0 V, 320 nA at
ff_cold and 3.6 V). VF then settles within about 7 us at tt.

The figures below are from ``signoff sim idac_startup`` at revision b51c09a,
whose current DAC is that of d7815be.

========  =========  ===========  =========
Corner    Fast       Middle       Slow
========  =========  ===========  =========
tt        1.82 us    30.6 us      1843 us
ss_hot    2.30 us    33.0 us      2184 us
ss_cold   2.04 us    29.5 us      1612 us
ff_cold   1.94 us    29.4 us      1649 us
========  =========  ===========  =========

The limits are 10 us for the fast and middle ranges and 1000 us for the slow
range. At tt the middle range got 2.5 us slower than in the second attempt,
because VF rising from below had pulled the current down while the gate line
brought it down from above, and the two errors partly cancelled.

Both remaining rows now sit on the gate-line bound. ``benches/blocks/idac_gate_line.sp``
at tt (revision d7815be):

======  ===========  ========  =============  =============
IBIAS   Capacitance  gm        Time constant  4.6 constants
======  ===========  ========  =============  =============
10 uA   16.3 pF      48.9 uS   0.33 us        1.54 us
100 nA  11.5 pF      2.18 uS   5.28 us        24.3 us
1 nA    9.9 pF       25.2 nS   393 us         1.81 ms
======  ===========  ========  =============  =============

The capacitance is mostly the gate of 128 unit sources, whose area is set by
mismatch. Meeting 10 us at 100 nA and 1 ms at 1 nA needs a buffer on PBIAS,
which is a change of the architecture with an offset cost on the range rows.
