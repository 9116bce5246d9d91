Current DAC start-up, first attempt
===================================

Revision c04afef. The cascode level VF got a 30 um MIM capacitor to VSS, so
that VCASC holds during code steps. Its divider of three 1u x 20u diodes
charged that capacitor slowly at power-up.

==========  ===========  ===========  ============================
Range       Figure       Limit        Run
==========  ===========  ===========  ============================
Middle      68.9 us      10 us        ``signoff sim idac_startup``, tt
Slow        1775 us      1000 us      ``signoff sim idac_startup``, tt
==========  ===========  ===========  ============================

With IBIAS arriving after the supply, the middle range did not come within
1 % of its final current inside the 60 us window of the bench. Before the
capacitor was added, the middle range took 30.5 us at tt.

The bound that stands behind both rows: a diode-connected reference settles
the gate line of the 128 unit sources with the time constant C / gm of that
line, and from a large error it needs at least 4.6 time constants to come
within 1 %. ``benches/blocks/idac_gate_line.sp`` gives 11.5 pF and 2.18 uS at
100 nA (24.3 us) and 9.9 pF and 25.2 nS at 1 nA (1.81 ms), tt, revision
d7815be.
