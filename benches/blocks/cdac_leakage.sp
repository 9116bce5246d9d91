Floating bottom plates and RAMP leakage
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff
.param vsupply=3.6 code=190 level=1.85
.temp 70

.include ../../build/extracted/cdac_merged.spice

* RAMP is the ground node and the rest sits at minus the RAMP level
* The operating point is solved at the level itself, the transient from VSTART.
* After the step the off bits' bottom plates ride on RAMP through their MIM, and
* what their switches leak reaches RAMP through the same MIM, which no operating
* point shows.
vss vss 0 dc {-level} pwl(0 -0.8 10u -0.8 11u {-level})
vdd vdd vss {vsupply}
vstart vstart vss 0.8
vhold ramp 0 0

* precharge switch open, code bits from the level shifters
rpre pre vss 1k
vb0 b0s vss {vsupply * (floor(code / 1) - 2 * floor(code / 2))}
vb1 b1s vss {vsupply * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2s vss {vsupply * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3s vss {vsupply * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4s vss {vsupply * (floor(code / 16) - 2 * floor(code / 32))}
vb5 b5s vss {vsupply * (floor(code / 32) - 2 * floor(code / 64))}
vb6 b6s vss {vsupply * (floor(code / 64) - 2 * floor(code / 128))}
vb7 b7s vss {vsupply * (floor(code / 128) - 2 * floor(code / 256))}
rb0 b0s b0 2k
rb1 b1s b1 2k
rb2 b2s b2 2k
rb3 b3s b3 2k
rb4 b4s b4 2k
rb5 b5s b5 2k
rb6 b6s b6 2k
rb7 b7s b7 2k
xcdac ramp vstart pre b0 b1 b2 b3 b4 b5 b6 b7 vss cdac

.option method=gear maxord=2 reltol=1e-5 abstol=1e-15

.control
echo "code ramp_V operating_point_pA settled_pA floating_plates_pA"
foreach code 190 211 255
  alterparam code = $code
  foreach level 0.8 1.0 1.85
    alterparam level = $level
    reset

    * operating point at the level, every plate at its own balance
    op
    let dc_pa = vhold#branch * 1e12
    set dc_pa = $&dc_pa

    * step from VSTART to the level and let the plates settle on RAMP
    tran 20u 2m
    meas tran settled avg i(vhold) from=1m to=2m
    let settled_pa = settled * 1e12
    let floating_pa = settled_pa - $dc_pa
    echo "$code $level $dc_pa $&settled_pa $&floating_pa"
  end
end
.endc
.end
