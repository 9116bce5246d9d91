* Current DAC output against RAMP level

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
vramp ramp 0 dc 0.8 ac 1
ibias ibias 0 100n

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

.csparam vhigh = {vsupply}

.control
echo "range code i_ramp(0.8) i_ramp(1.8) i_ramp(1.95) worst_change i_vstart v_pbias v_vcasc i_supply"

* sweep RAMP for each range and code
foreach range 1e-9 1e-7 1e-5
  alter ibias dc = $range
  foreach code 1 64 127
    let c = $code
    foreach k 0 1 2 3 4 5 6
      let lev = vhigh * (floor(c / 2^$k) - 2 * floor(c / 2^($k + 1)))
      alter vd$k dc = $&lev
    end
    dc vramp 0.8 1.95 0.01
    let iout = vramp#branch
    let inom = iout[50]
    let change = vecmax(abs(iout - inom)) / inom
    let i08 = iout[0]
    let i18 = iout[100]
    let i195 = iout[115]
    let ivs = vstart#branch[50]
    let isup = -vdd#branch[50]
    let vpb = v(pbias)[50]
    let vcs = v(xdac.vcasc)[50]
    echo "$range $code $&i08 $&i18 $&i195 $&change $&ivs $&vpb $&vcs $&isup"
    destroy all
  end
end

* compare bits at RAMP 1.3 V
echo "range bit i_bit ratio_error"
alter vramp dc = 1.3
foreach range 1e-9 1e-7 1e-5
  alter ibias dc = $range
  let ione = 0
  foreach k 0 1 2 3 4 5 6
    foreach j 0 1 2 3 4 5 6
      alter vd$j dc = 0
    end
    alter vd$k dc = $&vhigh
    op
    let ibit = vramp#branch
    if $k = 0
      let ione = ibit
    end
    let ratio = ibit / (ione * 2^$k) - 1
    echo "$range $k $&ibit $&ratio"
    destroy all
  end
end
* capacitance on RAMP at 1.3 V, middle range
echo "code c_ramp(fF)"
alter ibias dc = 1e-7
foreach code 0 127
  let c = $code
  foreach k 0 1 2 3 4 5 6
    let lev = vhigh * (floor(c / 2^$k) - 2 * floor(c / 2^($k + 1)))
    alter vd$k dc = $&lev
  end
  ac lin 1 1e6 1e6
  let cramp = imag(vramp#branch) / (2 * pi * 1e6) * 1e15
  let cabs = abs(cramp)
  echo "$code $&cabs"
  destroy all
end
.endc
.end
