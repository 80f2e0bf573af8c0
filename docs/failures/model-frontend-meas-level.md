# Model front-end deck: the clock buffer's delay measures failed

Seen: the first run of bench/model/frontend.sp (tt, development) failed its four clock measures ("let: too
many args", "Cannot evaluate vexprint1"), so no clk_rise_delay_ps.

Cause: `let vh = vdd/2` in the .control section: vdd is a netlist parameter, which the control language does
not see.

Fix: `.csparam vhalf={vdd/2}` and `$&vhalf` in the measures (as the rotator row deck does with its own values).
