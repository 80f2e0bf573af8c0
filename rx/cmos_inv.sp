* cmos_inv: static CMOS inverter, Y = not A. The feedback of the divide-by-2 (tspc_dff Q -> cmos_inv -> D).
* Ports: A Y VDD VSS
* Sizes (L = 0.15 um; ad=as=W*0.29, pd=ps=2*(W+0.29)):
*   MP 1.0 um / MN 0.5 um: about 2:1 for equal rise and fall; drives one tspc_dff D (about 2 fF of gate) plus
*   30 um of wire (4.5 fF) in a few tens of ps, far inside the 2 ns the divide-by-2 allows; small so that it
*   loads the divider's Q by only about 2 fF.
* Current: no static path; dynamic only, about C*V*f = 9 fF * 1.8 V * 250 MHz: 3.6 uA measured (tb_tspc_dff).
* Assumes: A is a full-swing CMOS signal.
.subckt cmos_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cmos_inv
