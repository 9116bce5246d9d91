* Current DAC leakage into RAMP at code 0

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vsupply=3.0
.temp 70

.include ../../build/idac_unit.spice
.include ../../build/idac_bias.spice
.include ../../src/idac.spice

* supplies and references
vdd vdd 0 {vsupply}
vstart vstart 0 0.8
vramp ramp 0 0.8
ibias ibias 0 1n

* code inputs through the level shifter output resistance
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
vd6 d6s 0 0
rd0 d0s d0 2k
rd1 d1s d1 2k
rd2 d2s d2 2k
rd3 d3s d3 2k
rd4 d4s d4 2k
rd5 d5s d5 2k
rd6 d6s d6 2k

* comparator tail boost device as the PBIAS load
xboost boost pbias vdd vdd sg13_hv_pmos w=96u l=2.6u ng=8
vboost boost 0 1.5

xdac ramp vstart ibias pbias d0 d1 d2 d3 d4 d5 d6 vdd 0 idac

.option method=gear reltol=1e-4

.control
echo "ibias ramp i_ramp(pA)"

* hold RAMP at both ends of the ramp in each range
foreach range 1e-9 1e-7 1e-5
  alter ibias dc = $range
  foreach level 1.0 1.8
    alter vramp dc = $level
    op
    let leak = vramp#branch * 1e12
    echo "$range $level $&leak"
    destroy all
  end
end
.endc
.end
