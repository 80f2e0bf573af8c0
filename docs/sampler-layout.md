# The sampler's layout

`layout/sa_sampler.tcl` draws one StrongARM sampler (rx/sa_sampler.sp) in Magic's own commands, the kit's
device generators for every transistor and wires, vias and taps painted by coordinates (the script's header
gives the floorplan). `make layout` writes build/gds/sa_sampler.gds (a build product, not committed);
signoff/sampler.toml checks it (DRC in the kit's KLayout deck and Magic's full rules, LVS against the
schematic, the extraction with capacitance only) and judges the row sampler_resolve on the extraction. In
signoff/giquart.toml the sampler is a listed cell with that layout, so every bench that holds it simulates
the extraction in all eight positions ([the rotator's layout](rotator-layout.md), "In the receiver: the two
drawn blocks").

The sampler (picture: `plots/sampler_layout.png`): 26.06 x 33.25 um, 866 um2
(the eight 6,930 um2); the input pair and both cross-coupled pairs are
common-centroid (ABBA, two fingers a device), each twin's wiring mirrors the other's with the tracks
changing places at the centre line, the input bars run between VSS shields, and the cell has its
substrate and well ties; every port is labelled on metal. Its wires replaced the schematic's estimates
(the first drawing's track channels put 10 to 26 fF on the latch's nodes and cost some 270 ps of
resolve: [failure note samp-layout-wiring](failures/samp-layout-wiring.md)).

Its row in the clean-clone CI run of d3cb5f4 (2026-12-22; signoff/sampler.toml and signoff/giquart.toml
alike, sample by sample: extracted, slow, 16 mismatch samples): resolve 375.3 to 384.9 ps against at most 400; trip points
-15.9 to +11.7 mV, hyst_mv -1.36 to +0.49 and runt_mv 84.2 to 551.0 (no rows; signoff/pending holds the
sampler's own aims).
