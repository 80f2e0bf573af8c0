* clk_buf: giquart's non-inverting CMOS clock buffer: every sampler clock, retiming clock and 250 MHz clock.
*
* Topology: two static inverters, tapered about 1:3.6 (A -> x -> Y).
*   stage 1: nfet_01v8 W=1.5, pfet_01v8 W=3.5 (5 um of gate): 6.2 fF seen at A (charge over swing,
*            tb_clk_buf cin_ff 6.22, schematic, tt, build/co/clkbuf_tt, 2026-12-21), under the 10 fF limit of
*            docs/interfaces.md.
*   stage 2: nfet_01v8 3 x W=2 (6 um), pfet_01v8 7 x W=2 (14 um): 20 um of gate, a fan-out of ~4 from
*            stage 1.
*   L = 0.15 everywhere. P:N about 2.3:1 keeps rise and fall close.
* What it drives in giquart_afe (its wire estimates; each input capacitance is its own cell's figure):
*   - each of the eight sampler clocks: one sa_sampler CLK (13.1 fF by ac at tt, rx/sa_sampler.sp), 100 um of
*     wire (15 fF) and on E1's clock two clk_buf inputs (the RCK trees', 12.4 fF), on E3's one clk_buf input and
*     three cmos_inv, on each of the six others seven cmos_inv inputs (balanced to E1's, rx/giquart_afe.sp):
*     about 40 fF;
*   - RCK (two buffers): eight tspc_dff clocks each (5.6 fF each, rx/tspc_dff.sp: 45 fF) and 100 um (15 fF):
*     about 60 fF; RCKB: four flops and the divider (28 fF) and 100 um: about 43 fF;
*   - the 250 MHz trees: c250 three clk_buf inputs (18.6 fF) and 30 um (4.5 fF); c250a and c250b eight output
*     flops and 100 um each, about 60 fF; CLK250 100 um and the logic's input, about 17 fF.
* Not re-sized for these: the first cut was sized for a StrongARM clock of 20 to 30 fF plus 100 um of wire (35
* to 45 fF) and for eight TSPC clocks plus 100 um (about 55 fF), within an 80 fF budget, and the loads above
* are the same within a few fF (the sampler's CLK fell to 13.1 fF with its smaller devices, and the balancing
* gates put back about as much). One cell serves all of them, so its size is set by the heaviest, the 60 fF
* trees; a smaller output stage on the sampler clocks alone would slow their edges and raise the delay's
* supply sensitivity, which the row supply_sensitivity holds at 0.525 ps/mV at slow (limit 0.8; rotator
* extracted, clk_buf schematic, the clean-clone CI run of bf05f69, 2026-12-21).
* Figures at tt (tb_clk_buf, schematic, build/co/clkbuf_tt, 2026-12-21; its loads are stand-ins: the former
*   sampler's clock gates and 100 um, about 30 fF; eight TSPC clock inputs of 3 um of gate and 100 um; 80 fF):
*   delay rise/fall 92/95, 101/106 and 117/120 ps; 20-80 % edges 29/26, 40/34 and 57/48 ps; duty distortion
*   3 to 5 ps.
* Current: no static current; dynamic only, about C*VDD*f: 63, 82 and 115 uA from VDD at 500 MHz on those
*   three loads (the same run).
* Assumes: A is a rail-to-rail CMOS clock with edges of ~60 ps (cml2cmos CK/CKB); VDD/VSS decoupled.
* Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29) per finger (docs/interfaces.md). Wire loads: 0.15 fF/um of met1.
.subckt clk_buf A Y VDD VSS
XMn1 x A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1 x A VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMn2 Y x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 Y x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inner net x: about 5 um of met1 between the stages
Cwx x VSS 0.75f
.ends clk_buf
