cdac switch leakage at the top of the ramp
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 temp_c=27
.temp {temp_c}

* The slope of a 1 nA ramp on the whole cdac cannot resolve 30 pA, because the
* solver residue through the 255 series resistors of cap_cmim is of that order.
* The switches are therefore biased alone, with the sizes of xschem/cdac.sch.
vstart vstart 0 0.8
vramp ramp 0 1.8
vbot bot 0 1.8
vgate off 0 0

* precharge switch, drain on RAMP
xpre ramp off vstart 0 sg13_hv_nmos w=32u l=0.45u ng=16

* code switches of every bit, off, with the bottom plates near the top of the ramp
xsw0 bot off vstart 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw1 bot off vstart 0 sg13_hv_nmos w=1u l=0.45u ng=2
xsw2 bot off vstart 0 sg13_hv_nmos w=2u l=0.45u ng=4
xsw3 bot off vstart 0 sg13_hv_nmos w=4u l=0.45u ng=8
xsw4 bot off vstart 0 sg13_hv_nmos w=8u l=0.45u ng=16
xsw5 bot off vstart 0 sg13_hv_nmos w=16u l=0.45u ng=32
xsw6 bot off vstart 0 sg13_hv_nmos w=32u l=0.45u ng=64
xsw7 bot off vstart 0 sg13_hv_nmos w=64u l=0.45u ng=128

.control
echo "biasing the switches"
op
let i_precharge = -i(vramp)
let i_switches = -i(vbot)
echo "precharge switch leakage out of RAMP $&i_precharge A"
echo "all code switches off, leakage out of the bottom plates $&i_switches A"
.endc
.end
