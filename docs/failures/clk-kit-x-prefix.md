# Kit transistors need an X prefix

- Seen: "could not find a valid modelname" for M... sky130_fd_pr__nfet_01v8 lines in tb_clk_buf.
- Cause: the kit's (combined) devices are subcircuits, not .model cards.
- Fix: instantiate every kit transistor, resistor and capacitor as X... (XMn1 ..., XCc ..., XRb ...).
