# Rotator layout: resistors lost in extraction, shorted dummies kept by plain netgen, a floating inverter gate

Seen while drawing the rotator's cells (rot_pi8, rot_sel4, rot_c2c of layout/rotator.tcl) in Magic 8.3.629
with netgen 1.5.321 and the kit's setup, each cell alone, 2026-12-19.

- Seen: netgen reported `(no matching element) | sky130_fd_pr__res_high_po_1p41 (2)`; the extracted
  res_high_po_1p41 cells held no device. Cause: in one Magic session, a `gds write` (or `drc style drc(full)`
  with `drc check` and `drc catchup`) run before `extract all` makes the extraction drop the res_high_po
  devices; the same cell extracted first, in a fresh session, gives `sky130_fd_pr__res_high_po_1p41 l=3.58`.
  Reproduced on a cell holding one generated resistor and nothing else, and with res_high_po_0p35.
  Fix: in a session of one's own, extract first, then write the GDS and run the DRC. layout/rotator.tcl
  only draws and writes the GDS; signoff extracts that GDS in a session of its own, and its extraction
  holds all eight resistors (build/extracted/rotator.spice).
- Seen: with a dummy tail and a dummy pair device at each row end (every terminal on VSS), netgen reported
  `sky130_fd_pr__nfet_01v8_lvt (34->33) | (32) **Mismatch**`, `sky130_fd_pr__nfet_01v8 (35->34) | (33)
  **Mismatch**`, `Number of devices: 77 **Mismatch** | 75`, `Final result: Top level cell failed pin
  matching.` Cause: netgen merges the two parallel dummies of each kind into one and keeps it; a device with
  every terminal on one net is not dropped. An `ignore shorted` line for the two nfet classes added to a copy
  of the setup file changed nothing (the setup is read after the netlists, and in the layout's netlist the
  dummies are instances of the generated device cells). With the four dummies added to a copy of cml_pi8
  the plain comparison gives `Circuits match uniquely.` Fix: none needed in the design: signoff's LVS drops
  shorted dummies before it compares (`signoff run signoff/rotator.toml`: lvs 1 of 1 passed on the whole
  rotator, the schematic without dummies), so the dummies stay in the layout only.
- Seen: the inverters' pfets had floating gates (DRC poly.2 at the pfet's lower end). Cause: a pfet_01v8
  generated with neither gate contact (`topc 0 botc 0`) starts its poly 0.18 um above its box (the box is
  its n-well), so the nfet's poly ending at that box edge left a 0.18 um gap. Fix: a poly strip joins the two
  gates.
