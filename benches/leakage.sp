* RAMP leakage at the unit bias of the slow range
.include ../src/idac.spice
.csparam vsupply='vdd'

* current DAC, capacitor DAC with the precharge switch open and comparator input
* RAMP is held at the ground node and the leakage circuit's VSS sits at minus the
* RAMP level. Held at a nonzero level, the 55 mohm series resistors of the
* cap_cmim units round to a residue of pA, which hides the leakage.
vleak_ground vss_leak 0 -0.8
vleak_supply vdd_leak vss_leak {vdd}
vhold ramp_hold 0 0
vleak_start vstart_leak vss_leak 0.8
ileak_bias ibias_leak vss_leak 1n
cleak_bias ibias_leak vss_leak 2p
* comparator threshold and code bit 0 as Norton sources
* A voltage source that drives only gates carries next to no current, so its branch
* current must settle to abstol alone, and at 1 nA and 70 C every stepping method failed.
ileak_stop vss_leak vstop_leak 1.8m
rleak_stop vstop_leak vss_leak 1k
ileak_code vss_leak leak_d0 0
rleak_code leak_d0 vss_leak 2k
xleak_idac ramp_hold vstart_leak ibias_leak pbias_leak leak_d0 vss_leak vss_leak vss_leak vss_leak vss_leak vss_leak
+ vdd_leak vss_leak idac
xleak_cdac ramp_hold vstart_leak vss_leak vss_leak vss_leak vss_leak vss_leak vss_leak vss_leak vss_leak vss_leak
+ vss_leak cdac
xleak_nbias nbias_leak vdd_leak vss_leak bias_gen
xleak_comp ramp_hold vstop_leak reset_leak nbias_leak pbias_leak vdd_leak vss_leak comparator

.option method=gear maxord=2 reltol=1e-4 rshunt=1e13

.control
set vsupply = $&vsupply
let code_current = $vsupply / 2000
set code_current = $&code_current

* hold RAMP at three levels, current code 0 and 1
set leak_worst = 0

* resolve fA without stalling the operating point
* With abstol=1e-15 the operating point at 1 nA and 70 C failed gmin and source
* stepping at the second RAMP level. 10 fA gives the same leakage figures.
option abstol=1e-14
foreach level 0.8 1.0 1.85
  alter vleak_ground dc = -$level
  alter ileak_code dc = 0
  op
  set ramp_code0 = $&vhold#branch
  set start_code0 = $&vleak_start#branch
  alter ileak_code dc = $code_current
  op
  let leak_code0_pa = $ramp_code0 * 1e12
  let leak_code1_pa = (vhold#branch - ($start_code0 - vleak_start#branch)) * 1e12
  echo "RAMP at $level V: leakage $&leak_code0_pa pA at code 0, $&leak_code1_pa pA at code 1"
  let worst_here = max(abs(leak_code0_pa), abs(leak_code1_pa))
  if worst_here > $leak_worst
    set leak_worst = $&worst_here
  end
end
let ramp_leakage_pa = $leak_worst
print ramp_leakage_pa

.endc
.end
