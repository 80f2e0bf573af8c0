# Logic: a net named `before` did not compile

Seen: the first compile of rtl/ in Icarus (iverilog -g2012) stopped with syntax errors in alexander_votes.sv.

Cause: `before` is a SystemVerilog keyword (constraint ordering); the vote stage had used it as a net name.

Fix: renamed to `prev_d`. Icarus and Yosys (read_slang) then compiled rtl/ with no warning.
