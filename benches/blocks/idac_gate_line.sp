* Current DAC gate line time constant

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vsupply=3.3
.temp 27

.include ../../build/idac_array.spice
.include ../../build/idac_bias.spice
.include ../../src/idac.spice

* supplies, references and the bias sink with the start-up bench's 2 pF
.param ibias_value=100n
vdd vdd 0 {vsupply}
vstart vstart 0 0.8
ibias ibias 0 {ibias_value}
cibias ibias 0 2p
vramp ramp 0 1.3

* small-signal probe current into the gate line
iprobe 0 pbias dc 0 ac 1

* code 127 from the level shifter outputs, 2 kohm each
rd0 vdd d0 2k
rd1 vdd d1 2k
rd2 vdd d2 2k
rd3 vdd d3 2k
rd4 vdd d4 2k
rd5 vdd d5 2k
rd6 vdd d6 2k

* comparator tail boost on PBIAS
xboost boost pbias vdd vdd sg13_hv_pmos w=96u l=2.6u ng=8
xboost_mirror boost boost 0 0 sg13_hv_nmos w=10u l=1u ng=2

xdac ramp vstart ibias pbias d0 d1 d2 d3 d4 d5 d6 vdd 0 idac

.option method=gear maxord=2 reltol=1e-4 rshunt=1e13 trtol=1

.control
* admittance of the gate line at 1 Hz and 1 kHz in each range
* The real part at 1 Hz is the reference transconductance and the imaginary part
* at 1 kHz gives the line capacitance. 4.6 time constants take a diode reference
* from a large error to 1 % of its current.
echo "ibias gm_s c_f tau_us settle_1pct_us"
foreach bias 10u 100n 1n
  alterparam ibias_value = $bias
  reset
  ac dec 3 1 1k
  let admittance = 1 / v(pbias)
  let gm = real(admittance[0])
  let cline = imag(admittance[9]) / (2 * pi * 1k)
  let tau_us = cline / gm * 1e6
  let settle_us = 4.6 * tau_us
  echo "$bias $&gm $&cline $&tau_us $&settle_us"
  destroy all
end
.endc
.end
