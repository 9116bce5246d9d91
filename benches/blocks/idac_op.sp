* Current DAC operating point alone

.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff
.param vsupply=3.6
.temp 70

.include ../../build/idac_array.spice
.include ../../build/idac_bias.spice
.include ../../src/idac.spice

* supplies, references and an ideal unit bias sink
.param ibias_value=1n
vdd vdd 0 {vsupply}
vstart vstart 0 0.8
ibias ibias 0 {ibias_value}
cibias ibias 0 2p

* idle RAMP held at VSTART
vramp ramp 0 0.8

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
* solve each bias from scratch and print the bias nodes
echo "ibias ratio pbias vcasc voff vg vf xo ref_drain unit_drain"
foreach bias 10u 1u 350n 300n 250n 100n 10n 1n
  alterparam ibias_value = $bias
  reset
  op
  let ratio = vramp#branch / (127 * $bias)
  echo "$bias $&ratio $&v(pbias) $&v(xdac.vcasc) $&v(xdac.voff) $&v(xdac.xbias.vg) $&v(xdac.xbias.vf) $&v(xdac.xbias.xo) $&v(xdac.xref) $&v(xdac.x6)"
end
.endc
.end
