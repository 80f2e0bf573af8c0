* rotator: one CML phase rotator of giquart (hierarchy level; its leaves are listed cells).
*
* Topology (giquart specification, receiver description; the project's block list):
*   even cml_sel4 on (PH0,PH4),(PH2,PH6)  -> EP/EN: phases 0, 90, 180, 270 degrees
*   odd  cml_sel4 on (PH1,PH5),(PH3,PH7)  -> OP/ON: phases 45, 135, 225, 315 degrees
*   cml_pi8 blends them with eight thermometer cells (Wi = 1 puts cell i on the odd pair)
*   cml2cmos turns the blend into rail-to-rail CK/CKB.
* Code c (0..63) sets SE (one-hot), SO (one-hot) and W (thermometer); 31.25 ps a code (docs/interfaces.md).
* IB takes 69.3 uA (the bias block's IBRr): each of the three CML leaves (the two cml_sel4 and cml_pi8) ends
* IB in one nfet_01v8 w=2 l=0.5 diode, so they share it, about 23 uA each, and each w=4 l=0.5 tail finger
* carries 50 uA (docs/interfaces.md, Bias). cml2cmos takes no IB.
* Current from VDD: 761 uA at slow on the extraction (bench supply i_rotator_ua, signoff sim
* build/co/sup_fin_slow, 2026-12-21; 761 uA too for the rotator of c40abdb in the same deck, hand run
* build/co/sup_old_slow); the selectors' drivers and the interpolator's inverters draw only switching
* current at a code change.
* Octant boundaries (this revision): a selector changes through make-before-break drivers (rx/cml_sel4.sp),
* the interpolator's weight switches make before they break (rx/cml_pi8.sp), and the layout shields IB
* from the control lines (layout/rotator.tcl; SE3 had coupled 9.4 fF onto it). The boundary bench
* (bench/rows/boundary.sp, row boundary_excursion, at most 31.25 ps) gives 5.36 / 5.64 / 4.10 ps at slow /
* tt / fast (signoff sim, build/co/bnd_fin_CORNER, 2026-12-21), against 68.21 / 68.44 / 66.56 ps for the
* rotator of c40abdb (hand runs of the same deck on that extraction, build/co/bnd_old_CORNER); the rotator
* row bench at slow:
* INL 2.159 degrees, boundary_excursion_ps 2.92 (81.58 before), step_excursion_ps 5.92 (11.34 before;
* signoff sim build/co/rot_fin_slow against build/co/base_rot_slow, the row deck's former loads).
* docs/failures/rot-sel4-boundary-kick.md has the causes.
*
* Drawn in layout/rotator.tcl (Magic); the benches simulate its extraction (capacitance), so this level
* carries no estimated wire loads. The pitch and floorplan are in the layout script's header.
.subckt rotator PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SE0 SE1 SE2 SE3 SO0 SO1 SO2 SO3
+ W0 W1 W2 W3 W4 W5 W6 W7 CK CKB IB VDD VSS
Xsele PH0 PH4 PH2 PH6 SE0 SE1 SE2 SE3 ep en IB VDD VSS cml_sel4
Xselo PH1 PH5 PH3 PH7 SO0 SO1 SO2 SO3 op on IB VDD VSS cml_sel4
Xpi ep en op on W0 W1 W2 W3 W4 W5 W6 W7 outp outn IB VDD VSS cml_pi8
Xc2c outp outn CK CKB VDD VSS cml2cmos
.ends rotator
