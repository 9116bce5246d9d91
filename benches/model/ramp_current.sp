* Current into RAMP against its level, every bit alone, each range
.include header.spice
.include cells.spice
.include idac.spice

.param ibias_value=100n code=0

* supplies and references
vdd vdd 0 {vdd}
vstart vstart 0 0.8
vstop vstop 0 1.8
ibias ibias 0 {ibias_value}

* RAMP held by a source whose current is the table
vramp ramp 0 1.3

* current code from the level shifter outputs through 2 kohm
vd0 d0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
rd0 d0_src d0 2k
rd1 d1_src d1 2k
rd2 d2_src d2 2k
rd3 d3_src d3 2k
rd4 d4_src d4 2k
rd5 d5_src d5 2k
rd6 d6_src d6 2k

* blocks on RAMP: current DAC, comparator with its bias, cdac at code 0 with the precharge open
xdac ramp vstart ibias pbias d0 d1 d2 d3 d4 d5 d6 vdd 0 idac wells=1
xbias nbias vdd 0 bias_gen
xcomp ramp vstop reset nbias pbias vdd 0 comparator
xcdac ramp vstart 0 0 0 0 0 0 0 0 0 0 cdac

* absolute current tolerance and gmin of the slow bench, which also runs the wells
* Without the wells the operating point at ss_cold, 1 nA, code 1, RAMP 1.9 V failed every
* stepping method (revision 5c74f1c), while with them it converged at every corner.
.option abstol=1e-14 gmin=1e-15

.control
set noinit
foreach range 10u 100n 1n
  alterparam ibias_value = $range
  foreach code 0 1 2 4 8 16 32 64
    alterparam code = $code
    reset
    dc vramp 0.7 2.1 0.2
    echo "sweep $range $code"
    set table = "current_{$range}_{$code}.txt"
    wrdata $table vramp#branch
    destroy all
  end
end
echo "ramp current tables written"
.endc
.end
