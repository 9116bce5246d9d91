* Write-pulse generator top level

* Wire estimates: R from 0.1 ohm/sq (Metal2 to Metal5),
* C from 0.1 fF/um for 0.5 um lines and 0.2 fF/um for 2 um lines, split as a pi.

.subckt pulsegen VDD VSS VDDL TRIG IBIAS VSTART VSTOP
+ IDAC0 IDAC1 IDAC2 IDAC3 IDAC4 IDAC5 IDAC6
+ CDAC0 CDAC1 CDAC2 CDAC3 CDAC4 CDAC5 CDAC6 CDAC7
+ SEL0 SEL1 SITE0 SITE1 SITE2 SITE3 PULSE_LV idac_wells=0

* code and select shifters
xls_idac0 IDAC0 idac_h0 idac_hb0 VDD VDDL VSS ls_up
xls_idac1 IDAC1 idac_h1 idac_hb1 VDD VDDL VSS ls_up
xls_idac2 IDAC2 idac_h2 idac_hb2 VDD VDDL VSS ls_up
xls_idac3 IDAC3 idac_h3 idac_hb3 VDD VDDL VSS ls_up
xls_idac4 IDAC4 idac_h4 idac_hb4 VDD VDDL VSS ls_up
xls_idac5 IDAC5 idac_h5 idac_hb5 VDD VDDL VSS ls_up
xls_idac6 IDAC6 idac_h6 idac_hb6 VDD VDDL VSS ls_up
xls_cdac0 CDAC0 cdac_h0 cdac_hb0 VDD VDDL VSS ls_up
xls_cdac1 CDAC1 cdac_h1 cdac_hb1 VDD VDDL VSS ls_up
xls_cdac2 CDAC2 cdac_h2 cdac_hb2 VDD VDDL VSS ls_up
xls_cdac3 CDAC3 cdac_h3 cdac_hb3 VDD VDDL VSS ls_up
xls_cdac4 CDAC4 cdac_h4 cdac_hb4 VDD VDDL VSS ls_up
xls_cdac5 CDAC5 cdac_h5 cdac_hb5 VDD VDDL VSS ls_up
xls_cdac6 CDAC6 cdac_h6 cdac_hb6 VDD VDDL VSS ls_up
xls_cdac7 CDAC7 cdac_h7 cdac_hb7 VDD VDDL VSS ls_up
xls_sel0 SEL0 sel_h0 sel_hb0 VDD VDDL VSS ls_up
xls_sel1 SEL1 sel_h1 sel_hb1 VDD VDDL VSS ls_up

* trigger path
* trig: pad to edge detector, 100 um Metal2 0.5 um
rw_trig TRIG trig_ed 20
cw_trig_a TRIG VSS 5f
cw_trig_b trig_ed VSS 5f
xedge trig_ed setb VDD VSS edge_detect
* setb: 30 um Metal1
cw_setb setb VSS 3f
xlatch setb reset idac_h0 idac_h1 idac_h2 idac_h3 idac_h4 idac_h5 idac_h6 run pre VDD VSS pulse_latch

* ramp core
xbias nbias VDD VSS bias_gen
xidac ramp_idac vstart_int IBIAS pbias idac_h0 idac_h1 idac_h2 idac_h3 idac_h4 idac_h5 idac_h6 VDD VSS idac wells={idac_wells}
xcdac ramp vstart_int pre_cdac cdac_h0 cdac_h1 cdac_h2 cdac_h3 cdac_h4 cdac_h5 cdac_h6 cdac_h7 VSS cdac
xcomp ramp_comp VSTOP reset nbias pbias VDD VSS comparator
* ramp: idac drains to cdac top plates, 100 um Metal3 1 um
rw_ramp_idac ramp_idac ramp 10
cw_ramp_idac ramp_idac VSS 10f
* ramp: cdac to comparator input, 60 um Metal3 0.5 um
rw_ramp_comp ramp ramp_comp 12
cw_ramp_a ramp VSS 13f
cw_ramp_comp ramp_comp VSS 6f
* vstart: pad to idac and cdac returns, 150 um Metal4 4 um
rw_vstart VSTART vstart_int 4
cw_vstart_a VSTART VSS 30f
cw_vstart_b vstart_int VSS 30f
* pre: latch to precharge gate, 80 um Metal2 0.5 um
rw_pre pre pre_cdac 16
cw_pre pre_cdac VSS 8f
* reset: comparator to latch, 60 um Metal2
cw_reset reset VSS 6f
* vstop: pad to comparator, 150 um Metal2
cw_vstop VSTOP VSS 15f

* pulse path
* run: latch to driver, 40 um Metal2
cw_run run VSS 4f
xdriver run pulse VDD VSS driver
* pulse: driver to mux, 30 um Metal5 2 um
rw_pulse pulse pulse_mux 2
cw_pulse pulse_mux VSS 6f
xmux pulse_mux sel_h0 sel_hb0 sel_h1 sel_hb1 site0_mux site1_mux site2_mux site3_mux VDD VSS site_mux
xdown pulse PULSE_LV VDD VDDL VSS ls_down

* site lines: mux to sites at 50, 100, 150 and 200 um, Metal5 1 um
rw_site0 site0_mux SITE0 5
cw_site0_a site0_mux VSS 5f
cw_site0_b SITE0 VSS 5f
rw_site1 site1_mux SITE1 10
cw_site1_a site1_mux VSS 10f
cw_site1_b SITE1 VSS 10f
rw_site2 site2_mux SITE2 15
cw_site2_a site2_mux VSS 15f
cw_site2_b SITE2 VSS 15f
rw_site3 site3_mux SITE3 20
cw_site3_a site3_mux VSS 20f
cw_site3_b SITE3 VSS 20f
.ends pulsegen
