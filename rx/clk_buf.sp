* clk_buf: giquart's non-inverting CMOS clock buffer (first cut).
*
* Topology: two static inverters, tapered about 1:3.6 (A -> x -> Y).
*   stage 1: nfet_01v8 W=1.5, pfet_01v8 W=3.5 (5 um of gate): 6.2 fF seen at A (charge over swing,
*            tb_clk_buf), under the 10 fF limit of docs/interfaces.md.
*   stage 2: nfet_01v8 3 x W=2 (6 um), pfet_01v8 7 x W=2 (14 um): 20 um of gate, a fan-out of ~4 from
*            stage 1; sized for the whole 80 fF budget (one StrongARM clock, 20-30 fF, plus 100 um of wire;
*            or eight TSPC clock inputs, about 40 fF, plus 100 um), 20-80 % edges under 60 ps at tt.
*   L = 0.15 everywhere. P:N about 2.3:1 keeps rise and fall close: duty distortion 3-5 ps.
* Figures at tt (tb_clk_buf): sampler load 92/95 ps delay (rise/fall), 29/26 ps edges; eight TSPC
*   101/106 ps, 40/34 ps; 80 fF 117/120 ps, 57/48 ps (69/65 ps at slow).
* Current: no static current; dynamic only, about C*VDD*f: 63 uA (sampler), 82 uA (eight TSPC), 115 uA
*   (80 fF) at 500 MHz, tt.
* Assumes: A is a rail-to-rail CMOS clock with edges of ~60 ps (cml2cmos CK/CKB); VDD/VSS decoupled.
*   The delay moves with VDD like any CMOS gate: about 0.1 ps/mV (tb_cml2cmos reports converter plus buffer).
* Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29) per finger (docs/interfaces.md). Wire loads: 0.15 fF/um of met1.
.subckt clk_buf A Y VDD VSS
XMn1 x A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1 x A VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMn2 Y x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 Y x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inner net x: about 5 um of met1 between the stages
Cwx x VSS 0.75f
.ends clk_buf
