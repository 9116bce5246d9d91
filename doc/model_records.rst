.. Written by scripts/model_records.py (make model-records); do not edit.

Model records
=============

The real-number model (model/pulsegen.sv) was run in Icarus at revision 070dd05
with the parameters that the model bench fitted at each corner (model/params).
The model picks its own trimmed capacitor code, the one whose middle-range code
127 width is nearest 1 us, and then runs every current code from 1 to 127 in each
range. The errors are against the nominal width times 127 / code (10 ns, 1 us
and 100 us at code 127). Where the specification has a limit on the figure, the
last column says whether the model is within it. These are model figures; the
transistor figures are in the README's results table.

==============  =======  ============  ============  ====================  ====================  ============  =========  ========================================
Corner          Range    Code 127      Code 1        Error 16-127          Error 1-127           Code 1 / 127  INL        Limit
==============  =======  ============  ============  ====================  ====================  ============  =========  ========================================
tt (189)        fast     10.35 ns      1.267 us      +3.55 % at 127        +3.55 % at 127        -3.65 %       0.498      8.5-11.5 ns: within
                middle   0.9995 us     126.2 us      -0.51 % at 16         -0.65 % at 1          -0.60 %       0.131      trim 3 %: within, INL 0.5: within
                slow     98.3 us       12.43 ms      -1.78 % at 19         -2.53 % at 2          -0.44 %       0.035      ratio 8 %: within
ss_hot (171)    fast     10.04 ns      1.262 us      +1.16 % at 60         +1.16 % at 60         -0.99 %       0.548      8.5-11.5 ns: within
                middle   0.9971 us     125.8 us      -0.78 % at 16         -0.93 % at 1          -0.64 %       0.136      trim 3 %: within, INL 0.5: within
                slow     98.04 us      12.37 ms      -2.39 % at 31         -2.58 % at 1          -0.64 %       0.238      ratio 8 %: within, 95-105 us: within
ss_cold (172)   fast     10.25 ns      1.265 us      +2.53 % at 127        +2.53 % at 127        -2.82 %       0.291      8.5-11.5 ns: within
                middle   0.9985 us     126 us        -0.62 % at 16         -0.75 % at 1          -0.61 %       0.134      trim 3 %: within, INL 0.5: within
                slow     98.63 us      12.48 ms      -1.47 % at 35         -2.10 % at 2          -0.35 %       0.040      ratio 8 %: within
ff_cold (211)   fast     10.48 ns      1.268 us      +4.75 % at 127        +4.75 % at 127        -4.66 %       0.828      8.5-11.5 ns: within
                middle   0.9985 us     126.1 us      -0.58 % at 16         -0.72 % at 1          -0.57 %       0.123      trim 3 %: within, INL 0.5: within
                slow     98.23 us      12.32 ms      -1.92 % at 17         -2.98 % at 1          -1.22 %       0.037      ratio 8 %: within
==============  =======  ============  ============  ====================  ====================  ============  =========  ========================================

The corner column gives the model's trimmed capacitor code in parentheses.
Corner temperatures: tt 27 C, ss_hot 70 C, ss_cold and ff_cold 0 C.
