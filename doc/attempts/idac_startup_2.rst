Current DAC start-up, second attempt
====================================

Revision 03829c7. The VOFF hold capacitor was returned to VDD instead of
VSS, so VOFF starts at the supply and the off side of every steering pair
stays off while the diode chain pulls VOFF down to its level. Before this,
the VSTART-side cascodes took the unit currents until VOFF passed VCASC.

==========  ===========  ===========  ============================
Range       Figure       Limit        Run
==========  ===========  ===========  ============================
Middle      28.1 us      10 us        ``signoff sim idac_startup``, tt
Middle      40.8 us      10 us        ``signoff sim idac_startup``, ss_cold
Slow        1841 us      1000 us      ``signoff sim idac_startup``, tt
Slow        1.60 ms      1000 us      ``signoff sim idac_startup``, ss_cold
==========  ===========  ===========  ============================

The slow range at ss_cold went from 5.89 ms to 1.60 ms. The middle range
was then held back by VF, whose divider carried only 2.3 nA at ss_cold and
3.0 V and charged its 30 um capacitor from VSS for more than 60 us. VCASC
followed VF up, every source drain rose with it, and the Cgd of 127 sources
pulled PBIAS up by about 0.6 mV, which is 2 % of the current at 100 nA.

The gate-line bound of the first attempt (24.3 us at 100 nA, 1.81 ms at
1 nA, tt) is unchanged by this attempt.
