# front: decap draft had the MOS gate on VSS

- Seen: reading the draft decap before its first run, XMC's pins were `VDD VSS VSS VSS` (drain on VDD, gate
  on VSS): a grounded-gate transistor, off, giving only junction capacitance.
- Cause: the kit's MOS pin order is drain, gate, source, body; written as "VDD to VSS" from left to right.
- Fix: `XMC VSS VDD VSS VSS` (gate on VDD). tb_rx_front now measures each unit's capacitance (decap_pf,
  20.0..20.5 pF over the corners), so a swapped gate would read about 4 pF.
