# Before floorplanning (ORFS PRE_FLOORPLAN_TCL): keep clk_div2's two buffers as they are. The SDC declares
# clk125 on u_ckbuf's output pin; u_phbuf carries phase to the clk250 domain's enables. The flow's buffer
# removal and repair would otherwise take them out or resize them: the clock would lose its source pin, or
# phase's loads would land on the divider flop's net, which the repair cannot buffer past the kept clock
# buffer (RSZ-3006 in global placement). The divider flop itself (u_divff) is not kept: the clock tree
# builder reconnects its clock pin (ODB-0370 on a kept instance).
# The same for reg_block's six hold delays (rtl/hold_delay.sv), on its clock gates' enables: the buffer
# removal would take them out, and with them the gates' hold margin on their own branch.
foreach giquart_name {u_div.u_ckbuf u_div.u_phbuf u_regs.u_hd_ctrl.u_dly u_regs.u_hd_irq_enable.u_dly
        u_regs.u_hd_stuck.u_dly u_regs.u_hd_lock_timeout.u_dly u_regs.u_hd_lock_cfg.u_dly u_regs.u_hd_mode.u_dly} {
    set giquart_cell [get_cells $giquart_name]
    if {[llength $giquart_cell] != 1} {
        error "pre_floorplan: no instance $giquart_name (clk_div2's buffers, reg_block's hold delays) in the netlist"
    }
    set_dont_touch $giquart_cell
    puts "pre_floorplan: dont_touch on $giquart_name"
}
