* Current DAC output noise in each range

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vsupply=3.3 ibias_value=100n
.temp 27

.include ../../build/idac_array.spice
.include ../../build/idac_bias.spice
.include ../../src/idac.spice

* supplies and references, RAMP held by a source
vdd vdd 0 {vsupply}
vstart vstart 0 0.8
vramp ramp_source 0 1.3
ibias ibias 0 dc {ibias_value} ac 1

* RAMP current as a voltage, 1 V per A
vsense ramp_source ramp 0
hsense current 0 vsense 1

* code from the level shifter outputs, 2 kohm each: bit 0 and bits 1 to 6
vcode0 code0 0 {vsupply}
vcode_upper code_upper 0 {vsupply}
rd0 code0 d0 2k
rd1 code_upper d1 2k
rd2 code_upper d2 2k
rd3 code_upper d3 2k
rd4 code_upper d4 2k
rd5 code_upper d5 2k
rd6 code_upper d6 2k

* comparator tail boost on PBIAS
xboost boost pbias vdd vdd sg13_hv_pmos w=96u l=2.6u ng=8
xboost_mirror boost boost 0 0 sg13_hv_nmos w=10u l=1u ng=2

xdac ramp vstart ibias pbias d0 d1 d2 d3 d4 d5 d6 vdd 0 idac

.option method=gear maxord=2 reltol=1e-4 rshunt=1e13 abstol=1e-14

.control
unset sqrnoise
echo "idac_units current A density A/sqrt(Hz) frequency Hz"

foreach range fast middle slow
  foreach code 127 1
    strcmp not_fast $range fast
    strcmp not_middle $range middle
    if $not_fast = 0
      alterparam ibias_value = 10u
    else
      if $not_middle = 0
        alterparam ibias_value = 100n
      else
        alterparam ibias_value = 1n
      end
    end
    reset
    if $code = 1
      alter vcode_upper dc = 0
    else
      alter vcode_upper dc = 3.3
    end

    * current into RAMP at the trip level and at mid-ramp
    foreach level 1.8 1.3
      alter vramp dc = $level
      op
      let current = -vsense#branch
      echo "idac_current $range $code $level $&current"
      destroy all
    end

    * output noise at mid-ramp
    noise v(current) ibias dec 20 0.1 10g
    setplot previous
    let point = 0
    let points = length(frequency)
    while point < points
      let f = frequency[point]
      let d = onoise_spectrum[point]
      echo "idac_density $range $code $&f $&d"
      let point = point + 1
    end
    destroy all
  end
end
.endc
.end
