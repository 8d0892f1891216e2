* @TITLE@
* ------------------------------------------------------------------------
* match_second.sp   inv_1 from an ideal shaped source into a stage pin
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
.include "@STAGE@"
.option method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16 noinit

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 'vdd'

* One source per edge: the pin rises from a falling input, and falls from a rising one
vrise in_rise 0 pwl(@FALLING@)
vfall in_fall 0 pwl(@RISING@)

* Into the stage pin, the matched capacitor and 1.3 times it
xpin_rise in_rise vgnd vgnd vpwr vpwr pin_rise sky130_fd_sc_hd__inv_1
xstage_rise pin_rise clk q_rise vpwr vgnd probe_rise @STAGE_CELL@
xcap_rise in_rise vgnd vgnd vpwr vpwr cap_rise sky130_fd_sc_hd__inv_1
ccap_rise cap_rise 0 @RISE_CAP@
xmore_rise in_rise vgnd vgnd vpwr vpwr more_rise sky130_fd_sc_hd__inv_1
cmore_rise more_rise 0 '1.3*@RISE_CAP@'

xpin_fall in_fall vgnd vgnd vpwr vpwr pin_fall sky130_fd_sc_hd__inv_1
xstage_fall pin_fall clk q_fall vpwr vgnd probe_fall @STAGE_CELL@
xcap_fall in_fall vgnd vgnd vpwr vpwr cap_fall sky130_fd_sc_hd__inv_1
ccap_fall cap_fall 0 @FALL_CAP@
xmore_fall in_fall vgnd vgnd vpwr vpwr more_fall sky130_fd_sc_hd__inv_1
cmore_fall more_fall 0 '1.3*@FALL_CAP@'

.control
tran 0.5p 3n 0 0.5p
@MEASURES@
quit
.endc
.end
