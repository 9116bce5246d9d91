* Current DAC code step 63 to 64

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vsupply=3.3
.temp 27

.include ../../build/idac_array.spice
.include ../../build/idac_bias.spice
.include ../../src/idac.spice

* supplies and references
vdd vdd 0 {vsupply}
vstart vstart 0 0.8
ibias ibias 0 100n

* idle RAMP held at VSTART by the precharge switch (estimate 2 kohm) with the cdac and fixed RAMP load
vpre pre 0 0.8
rpre pre ramp 2k
cramp ramp 0 13p

* code 63 to 64 at 1 us, level shifter output through 2 kohm with 1 ns edges
vd0 d0s 0 pwl(0 {vsupply} 1u {vsupply} 1.001u 0)
vd1 d1s 0 pwl(0 {vsupply} 1u {vsupply} 1.001u 0)
vd2 d2s 0 pwl(0 {vsupply} 1u {vsupply} 1.001u 0)
vd3 d3s 0 pwl(0 {vsupply} 1u {vsupply} 1.001u 0)
vd4 d4s 0 pwl(0 {vsupply} 1u {vsupply} 1.001u 0)
vd5 d5s 0 pwl(0 {vsupply} 1u {vsupply} 1.001u 0)
vd6 d6s 0 pwl(0 0 1u 0 1.001u {vsupply})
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
save v(xdac.vcasc) vpre#branch v(pbias)
echo "range tstop v_vcasc i_ramp vcasc_settle(0.1%) iramp_settle(0.1%) vcasc_peak"

* middle range
alter ibias dc = 100n
tran 10n 21u 0 10n
let vc = v(xdac.vcasc)
let ir = vpre#branch
let n = length(vc) - 1
let vfin = vc[n]
let ifin = ir[n]
let verr = abs(vc - vfin) / abs(vfin)
let ierr = abs(ir - ifin) / abs(ifin)
meas tran tv when verr=1e-3 cross=last
meas tran ti when ierr=1e-3 cross=last
meas tran vpk max vc from=1u to=21u
let tvs = tv - 1u
let tis = ti - 1u
echo "middle 21u $&vfin $&ifin $&tvs $&tis $&vpk"
destroy all

* slow range
alter ibias dc = 1n
tran 1u 1.2m 0 1u
let vc = v(xdac.vcasc)
let ir = vpre#branch
let n = length(vc) - 1
let vfin = vc[n]
let ifin = ir[n]
let verr = abs(vc - vfin) / abs(vfin)
let ierr = abs(ir - ifin) / abs(ifin)
meas tran tv when verr=1e-3 cross=last
meas tran ti when ierr=1e-3 cross=last
meas tran vpk max vc from=1u to=1.2m
let tvs = tv - 1u
let tis = ti - 1u
echo "slow 1.2m $&vfin $&ifin $&tvs $&tis $&vpk"
destroy all
.endc
.end
