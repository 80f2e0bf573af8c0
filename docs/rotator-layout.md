# The rotator's layout

`layout/rotator.tcl` draws one phase rotator (rx/rotator.sp: two cml_sel4, one cml_pi8, one cml2cmos) in
Magic's own commands: the kit's device generators for every transistor, res_high_po and MIM capacitor,
wires, vias, taps and rings painted by coordinates. `make layout` runs it and writes
build/gds/rotator.gds (a build product, not committed). `signoff/rotator.toml` checks it (DRC in the kit's
KLayout deck and Magic's full rules, LVS by Magic and netgen against signoff/rotator_schematic.sp, the
extraction with capacitance only) and judges the row rotator_inl on the extraction; in
`signoff/giquart.toml` the rotator is a listed cell with that layout, so every bench that holds it (lane,
model, rotator, supply) simulates the extraction in all four positions.

Picture: `docs/plots/rotator_layout.png` (drawn by KLayout from the GDS, `make docs/plots/rotator_layout.png`).

## In the receiver: the two drawn blocks

Two leaves are drawn in Magic from the kit's device generators, by coordinates, each by a short script of
its own (`make layout` writes build/gds/rotator.gds and build/gds/sa_sampler.gds, build products), and each
has its own configuration of kind analog: DRC clean in the kit's KLayout deck and Magic's full rules, LVS
matched, its row met on its extraction. In signoff/giquart.toml both are listed cells with their layouts,
so every bench that holds them simulates their extractions (capacitance only): the rotator in all four
positions, the sampler in all eight.

The rotator (`layout/rotator.tcl`, `plots/rotator_layout.png`; the floorplan below): 81.08 x
111.60 um, 9,049 um2, at a pitch of 83.08 um in a row of four; the selectors' make-before-break drivers
sit under each selector (cell rot_drv4), and IB runs between VSS shields (a met3 line beside it in the
control channel, met4 under its turns): SE3's line beside IB had put 9.4 fF onto it, and its step at an
octant boundary dropped every tail of the rotator ([failure note rot-sel4-boundary-kick](failures/rot-sel4-boundary-kick.md)).

The sampler: [the sampler's layout](sampler-layout.md).

## Floorplan

| | |
|---|---|
| size | 81.08 x 111.60 um, 9,049 um2 (`rotator.area_um2`; 81.08 x 100.00 um before the selectors' drivers) |
| pitch | 83.08 um: four rotators in a row between the phase bus (above) and the samplers (below), 332 um |
| ports | PH0..PH7 on the top edge (met2); CK, CKB (met2), SE0..3, SO0..3, W0..7, IB (met3) on the bottom edge; VDD and VSS as the met1 rails along the top and bottom edges, which abut from block to block |
| wiring | 777.9 fF in all (`rotator.wiring_fF`, coupling and ground, capacitance only; 700.9 fF before the drivers and IB's shield); each net's own total (to every other net, from the extraction build/signoff/rotator/netlists/rotator.spice of `signoff run signoff/rotator.toml --only drc,lvs,pex`, 2026-12-21): selector outputs ep / en / op / on 44.8 / 44.6 / 43.8 / 43.9 fF, interpolator outputs outp / outn 37.9 / 39.0 fF, converter gates gp / gn 10.7 / 10.7 fF, CK / CKB 5.8 / 5.7 fF, each phase input 8.4 fF, IB 46.4 fF (most of it to VSS: its shield) |
| devices | 192 in the extraction (160 before the selectors' 32 driver devices): the schematic's devices with each finger apart, and four dummies (one tail and one pair device at each end of the interpolator's rows, every terminal on VSS, dropped by the LVS) |
| rings | one ptap guard ring around the CML part (both selectors and the interpolator), one around the converter |
| supply | 0.76 mA from VDD at slow (bench supply, extracted: 761 uA, build/co/sup_fin_slow), plus IB's 69 uA on its own pin; met1 rails 3 um, met2 straps 1.5 um on each side: about 0.3 mA per um of width |

Inside, bottom up: the converter (40 x 25 um: P and N paths mirror images about the centre line, the replica
on it, the coupling MIMs next to the inputs with their top plates on the gate side, one n-well for the
pfets); the rows that turn W0..W7 and IB onto the interpolator; the interpolator (61.9 x 25 um: the eight
cells in the column order 6 4 2 0 | 1 3 5 7, so that a gradient cancels in the thermometer, each column
identical, a dummy at each end of the tail row and of the pair row, the loads in the middle, the buses side
by side between VSS shields); the rows that turn SE0..3, SO0..3 (onto the drivers' inputs), a VSS shield
row and IB; the selectors' drivers (rot_drv4, 24 x 10 um, right under each selector and mirrored with it:
four drivers of two inverter columns each, their outputs up on met2 into the selector's S pins); the two selectors (24 x 24 um each,
drawn once and placed twice, the odd one mirrored, so that the even and odd phases reach the interpolator by
mirror-equal wires; two 2 x 2 um MIMs over each selector's pairs, their bottom plates joined by a met4 bar
and tied to the VDD rail by a via stack, its loads beside them).

## The selectors' drivers and IB's shield (2026-12-21)

An octant boundary's selector change kicked one clock edge up to 81.58 ps beyond the step's range (the
rotator row bench at slow, build/co/base_rot_slow). The causes (docs/failures/rot-sel4-boundary-kick.md):
SE3's channel line ran beside IB's (9.4 fF), so a change of SE3 stepped every tail; the selector's tail
collapsed while both steering switches sat near VDD/2; the interpolator's weight switches broke before they
made when a W fell. The layout now has a VSS met3 line between IB and SE3 in the left channel and a VSS met4
row under each of IB's turns (IB's coupling to any control line under 0.6 fF), and a row of drivers
(rot_drv4) under each selector for cml_sel4's make-before-break drivers; the interpolator's W inverters have
a w=2 pfet (the inverter rows moved down 1.16 um to hold it). The block grew 11.6 um in height, not in width
(the pitch stays 83.08 um). DRC and LVS clean (`signoff run signoff/rotator.toml --only drc,lvs,pex`).

| figure | before (c40abdb) | now | bench, run folder |
|---|---|---|---|
| boundary excursion (row boundary_excursion, at most 31.25 ps), slow / tt / fast | 68.21 / 68.44 / 66.56 ps | 5.36 / 5.64 / 4.10 ps | boundary; build/co/bnd_fin_CORNER, the before column hand runs of the same deck on the old extraction, build/co/bnd_old_CORNER |
| INL (row rotator_inl), slow | 2.159 degrees (the row deck's former loads) | 2.159 degrees (ROT2's loads) | rotator; build/co/base_rot_slow, build/co/rot_fin_slow |
| boundary_excursion_ps, step_excursion_ps, slow | 81.58, 11.34 ps | 2.92, 5.92 ps | the same runs |
| supply sensitivity (row supply_sensitivity), slow | 0.525 ps/mV | 0.522 ps/mV | supply; hand run build/co/sup_old_slow, build/co/sup_fin_slow |
| rotator current from VDD, slow | 761 uA | 761 uA | the same supply runs (i_rotator_ua) |

## The 100 uA selectors and the smaller bias diodes

The selectors' tails halved (200 to 100 uA) with their loads doubled (res_high_po_0p69, 4 kohm) and their
shaping capacitor cut to two 2 x 2 um MIMs in series (their joined bottom plates were later tied to VDD:
docs/failures/rot-sel4-floating-mim.md); each CML leaf's bias diode w=2 (it was w=4), and none
in the converter, which lost its IB pin (rx/cml_sel4.sp, rx/cml_pi8.sp, rx/cml2cmos.sp give the reasons).
Same floorplan and size; DRC and LVS clean. The rotator's row benches at slow on the extraction, this
machine, 2026-12-20, with the rotator's IB at 69.4 uA (copies of the row decks with that one value changed,
build/priv/rotator.sp and supply.sp, run through a copy of signoff/giquart.toml; the decks in bench/rows
still give 200 uA). The 200 uA column is the earlier record (the mismatch table's sample without mismatch,
and the supply run below), not run again:

| figure | 200 uA selectors | 100 uA selectors | bench, run folder |
|---|---|---|---|
| INL (row rotator_inl, at most 15 degrees) | 1.834 degrees | 2.177 degrees (2.264 at tt, 2.690 at fast) | rotator; build/co/rot_s1 |
| DNL | 1.473 degrees | 1.758 degrees | the same run |
| CK delay at code 0 | 764 ps | 723 ps (570 at tt, 450 at fast) | the same run |
| code-step glitches | 0 | 0 | the same run |
| boundary excursion (boundary_excursion_ps) | 47.2 ps | 82.2 ps (83.9 at tt, 83.8 at fast: build/co/rot_t1, rot_f1; docs/failures/rot-sel4-boundary-kick.md) | the same run |
| supply sensitivity (row supply_sensitivity, at most 0.8 ps/mV) | 0.529 ps/mV | 0.600 ps/mV | supply; build/co/sup_s1 |
| rotator current from VDD | 954 uA | 759 uA | the same supply run (i_rotator_ua) |

The whole lane at tt with these rotators and the bias block's 69.3 uA outputs (bench lane on the codes that
the logic locked to, GIQUART_CODES=tests/cases/lane_codes_cm.txt, code 2, the deck alone; build/co/lane2; a
hand run, not a sign-off figure): 0 bit errors in 264, eye_width_ui 0.955 (0.953 before), 6.09 pJ/bit
(7.22 before).

The tables below are of the 200 uA design.

## Schematic against extraction

The same benches on the schematic (`--schematic`) and on the extraction, slow corner (the row's), this
machine, 2026-12-19:

| figure | schematic | extracted | bench, run folder |
|---|---|---|---|
| INL (row rotator_inl, at most 15 degrees) | 3.60 degrees | 1.85 degrees | rotator; build/cmp/rot_sch_slow, build/signoff/rotator (signoff run signoff/rotator.toml) |
| DNL | 2.50 degrees | 1.48 degrees | the same runs |
| CK delay at code 0 (from PH0 at the rotator's pins) | 433 ps | 764 ps | the same runs |
| code-step glitches | 0 | 0 | the same runs |
| supply sensitivity (rotator and clk_buf, row supply_sensitivity, at most 0.8 ps/mV) | 0.348 ps/mV | 0.529 ps/mV | supply; build/cmp/sup_sch_slow, build/cmp/sup_ext_slow |
| rotator current from VDD | 900 uA | 954 uA | the same supply runs (i_rotator_ua) |

The drawn wires load the CML nodes well beyond the first cut's estimates (the interpolator's output buses
about 29 fF each in the interpolator's cell alone, against 6 fF estimated): the CML edges are slower, which
makes the interpolation more linear (INL halves) but adds 330 ps of delay at code 0 and half again of supply
sensitivity, the slower edges into the converter spending longer near its threshold. Both rows stay met.
The schematic figures here are of the schematic as it now stands (its resistors the kit's standard widths,
no estimated wire loads inside the rotator); the first cut, with wire estimates, gave 3.21 degrees and
0.387 ps/mV at slow.

## Mismatch (make rotator-mismatch)

The row bench `rotator` at slow on the extracted rotator with the kit's mismatch models, eight fixed-seed
samples beside the sample without mismatch (`make rotator-mismatch`: `signoff sim signoff/giquart.toml
rotator --corner slow --samples 8`, run folder build/rotator/mismatch of a work tree at 1d2c120, 2026-12-22,
four runs at a time beside the lane runs of `make lane-cm` and a retime run; the measurement with inl_deg and
dnl_deg the worse of CK and CKB). The rotator as drawn now: the selectors' make-before-break drivers (rot_drv4),
IB shielded, loaded as ROT2. Not in CI. Each sample is one draw for the whole rotator (the interpolator's
cells and tails, the selectors, the converter):

| sample | inl_deg | CK's INL | CKB's INL | dnl_deg | boundary_excursion_ps | code-step glitches |
|---|---|---|---|---|---|---|
| none | 2.158 | 2.158 | 1.736 | 1.783 | 2.92 | 0 |
| 1 | 2.317 | 2.131 | 2.317 | 1.989 | 5.97 | 0 |
| 2 | 2.452 | 2.452 | 2.274 | 2.245 | 3.08 | 0 |
| 3 | 2.966 | 2.966 | 2.163 | 2.144 | 4.11 | 0 |
| 4 | 2.511 | 2.511 | 2.256 | 1.927 | 4.80 | 0 |
| 5 | 3.253 | 3.253 | 2.158 | 2.299 | 3.43 | 0 |
| 6 | 2.580 | 2.580 | 2.287 | 1.887 | 6.98 | 0 |
| 7 | 2.519 | 2.519 | 2.126 | 3.054 | 6.20 | 0 |
| 8 | 2.526 | 2.526 | 1.976 | 2.998 | 5.82 | 0 |

Mismatch raises the INL from 2.16 to 2.3 to 3.3 degrees (the row's limit is 15) and the DNL from 1.78 to
1.9 to 3.1 degrees; the boundary excursion, 2.9 ps without mismatch, is 3.1 to 7.0 ps over the samples (the
project's row boundary_excursion allows 31.25 ps; its own bench, boundary, gives 5.36 ps at slow without
mismatch), and no sample glitches. CK against CKB (ck_ckb_skew_ps, the largest offset over the codes of CKB from CK + 180
degrees) moves from 9.4 ps to 20.4 to 52.3 ps with mismatch. Eight samples show the spread, not a yield.

On the rotator before the drivers and the shield (200 uA selectors, run folder build/rotator/mismatch,
2026-12-20): INL 2.12 to 3.24 degrees, DNL 1.81 to 2.56, boundary excursion 44.1 to 49.9 ps (47.2 without
mismatch), no glitch.
