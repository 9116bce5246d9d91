* RAMP leakage by block and mechanism

.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff
.param vsupply=3.6
.temp 70

.include ../../build/idac_array.spice
.include ../../build/idac_bias.spice
.include ../../build/cdac.spice
.include ../../build/comparator.spice
.include ../../build/bias_gen.spice
.include ../../src/idac.spice

* RAMP is the ground node and VSS sits at minus the RAMP level. Held at a
* nonzero level, the 55 mohm series resistors of the 255 cap_cmim units round
* to a residue of tens of pA, which hides the leakage.
vss vss 0 -0.8
vdd vdd vss {vsupply}
vstart vstart vss 0.8
vstop vstop vss 1.8
ibias ibias vss 1n
cibias ibias vss 2p

* RAMP held apart for each block
vramp_idac ramp_idac 0 0
vramp_cdac ramp_cdac 0 0
vramp_comp ramp_comp 0 0

* code input through the level shifter output resistance
vd0 d0s vss 0
rd0 d0s d0 2k
xdac ramp_idac vstart ibias pbias d0 vss vss vss vss vss vss vdd vss idac

* capacitor DAC at code 0 with the precharge switch open
xcdac ramp_cdac vstart vss vss vss vss vss vss vss vss vss vss cdac

* comparator with its own bias and the tail boost on PBIAS
xnbias nbias vdd vss bias_gen
xcomp ramp_comp vstop reset nbias pbias vdd vss comparator

.csparam vhigh = {vsupply}
.option method=gear reltol=1e-4 abstol=1e-15

.control
echo "ramp code idac_pA cdac_pA comparator_pA total_pA"
foreach level 0.8 1.0 1.85
  alter vss dc = -$level
  alter vd0 dc = 0
  op
  set start_code0 = $&vstart#branch
  let cdac_pa = vramp_cdac#branch * 1e12
  let comp_pa = vramp_comp#branch * 1e12
  let idac_pa = vramp_idac#branch * 1e12
  let total_pa = idac_pa + cdac_pa + comp_pa
  echo "$level 0 $&idac_pa $&cdac_pa $&comp_pa $&total_pa"

  * one off cascode on RAMP, by mechanism (every unit is alike; bit 0 is one unit)
  let ids_pa = @n.xdac.xarray.xu0_0.xm2.nsg13_hv_pmos[ids] * 1e12
  let igidl_pa = @n.xdac.xarray.xu0_0.xm2.nsg13_hv_pmos[igidl] * 1e12
  let ijd_pa = @n.xdac.xarray.xu0_0.xm2.nsg13_hv_pmos[ijd] * 1e12
  let vgs = @n.xdac.xarray.xu0_0.xm2.nsg13_hv_pmos[vgs]
  let vds = @n.xdac.xarray.xu0_0.xm2.nsg13_hv_pmos[vds]
  let source_drain = v(xdac.x0) - v(vss)
  let off_level = v(xdac.voff) - v(vss)
  let cascode_level = v(xdac.vcasc) - v(vss)
  echo "  off cascode xu0_0.xm2 (one unit): channel $&ids_pa pA, gidl $&igidl_pa pA, drain junction $&ijd_pa pA, vgs $&vgs V, vds $&vds V"
  echo "  source drain $&source_drain V, off level $&off_level V, VCASC $&cascode_level V"

  * code 1 leaks what is left after the unit moved from VSTART to RAMP
  alter vd0 dc = $&vhigh
  op
  let idac_pa = (vramp_idac#branch - ($start_code0 - vstart#branch)) * 1e12
  let cdac_pa = vramp_cdac#branch * 1e12
  let comp_pa = vramp_comp#branch * 1e12
  let total_pa = idac_pa + cdac_pa + comp_pa
  echo "$level 1 $&idac_pa $&cdac_pa $&comp_pa $&total_pa"
end
.endc
.end
